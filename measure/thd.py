import argparse
import math

import numpy as np

from measure.waves import (
    MeasureError, add_dir_argument, column, failures, prefixed, read_wrdata, report, run_dir,
    whole_cycles)


def harmonic_amplitudes(t, v, f0, harmonics=10, cycles=None):
    """Peak amplitudes of harmonics 1..harmonics of f0 over whole cycles."""
    if harmonics < 2:
        raise MeasureError(f"need at least 2 harmonics, got {harmonics}")
    _, values, per_cycle = whole_cycles(t, v, f0, cycles, min_per_cycle=2 * harmonics + 1)
    if harmonics >= per_cycle / 2:
        raise MeasureError(f"{per_cycle} samples per cycle cannot resolve harmonic {harmonics}")

    # whole cycles, so no window
    count = len(values) // per_cycle
    spectrum = np.fft.rfft(values) / len(values)
    amplitudes = 2 * np.abs(spectrum[count * np.arange(1, harmonics + 1)])

    if amplitudes[0] <= 1e-9 * np.max(np.abs(values)):
        raise MeasureError(f"no fundamental at {f0:g} Hz")
    return amplitudes


def distortion(t, v, f0, harmonics=10, cycles=None):
    """THD in percent and the fundamental's peak-to-peak."""
    amplitudes = harmonic_amplitudes(t, v, f0, harmonics, cycles)
    return 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0], 2 * amplitudes[0]


def thd_pct(t, v, f0, harmonics=10, cycles=None):
    return distortion(t, v, f0, harmonics, cycles)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.thd")
    parser.add_argument("--file", required=True)
    parser.add_argument("--vector", required=True)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--harmonics", type=int, default=10)
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("thd"):
        path = run_dir(args.dir) / args.file
        columns = read_wrdata(path)
        with prefixed(f"{path}: {args.vector}"):
            time = column(columns, "time")
            signal = column(columns, args.vector)
            thd, vpp = distortion(time, signal, args.f0, args.harmonics, args.cycles)
        report({"thd_pct": thd, "fund_vpp": vpp})


if __name__ == "__main__":
    main()

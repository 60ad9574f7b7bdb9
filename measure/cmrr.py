import argparse
import math

from measure.waves import (
    MeasureError, add_dir_argument, column, failures, prefixed, read_wrdata, report, run_dir,
    sine_fit)

MIN_INPUT_AMPLITUDE = 1e-9  # volts


def gain(t, output, drive, f, cycles=None):
    """Output over input sine amplitude at f."""
    input_amplitude = sine_fit(t, drive, f, cycles)[0]
    if input_amplitude <= MIN_INPUT_AMPLITUDE:
        raise MeasureError(f"input sine amplitude {input_amplitude:.3g} V at {f:g} Hz is zero")
    output_amplitude = sine_fit(t, output, f, cycles)[0]
    if output_amplitude == 0:
        raise MeasureError(f"output sine amplitude at {f:g} Hz is zero")
    return output_amplitude / input_amplitude


def file_gain(path, output, drive, f, cycles=None):
    columns = read_wrdata(path)
    with prefixed(path):
        time = column(columns, "time")
        return gain(time, column(columns, output), column(columns, drive), f, cycles)


def file_cmrr(dm_path, cm_path, f, cycles=None):
    """Differential gain and CM-to-differential gain at f, from the two runs of the cmrr stimulus."""
    return (file_gain(dm_path, "vod", "vid", f, cycles), file_gain(cm_path, "vod", "vcm", f, cycles))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.cmrr")
    parser.add_argument("--f", type=float, required=True)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--dm-file", default="dm.txt")
    parser.add_argument("--cm-file", default="cm.txt")
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("cmrr"):
        directory = run_dir(args.dir)
        adm, acm_dm = file_cmrr(directory / args.dm_file, directory / args.cm_file, args.f, args.cycles)
        report({
            "adm_db": 20 * math.log10(adm),
            "acm_dm_db": 20 * math.log10(acm_dm),
            "cmrr_db": 20 * math.log10(adm / acm_dm),
        })


if __name__ == "__main__":
    main()

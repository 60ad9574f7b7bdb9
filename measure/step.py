import argparse
import math

import numpy as np

from measure.waves import (
    MeasureError, add_dir_argument, check_record, column, failures, prefixed, read_wrdata, report,
    run_dir)

FINAL_FRACTION = 0.05
BEFORE_FRACTION = 0.01


def _tail(values, fraction):
    return values[-max(1, math.ceil(fraction * len(values))):]


def final_value(v):
    """Mean of the last 5 % of the samples."""
    return float(np.mean(_tail(np.asarray(v, dtype=float), FINAL_FRACTION)))


def overshoot_pct(t, v, t_step, v_before=None, v_final=None, min_step=1e-9):
    """Peak excursion beyond the final value, in percent of the step."""
    t, v = check_record(t, v, min_samples=20)
    before = t < t_step
    if not before.any() or before.all():
        raise MeasureError(f"step time {t_step:g} s is not inside the record")
    if v_before is None:
        v_before = float(np.mean(_tail(v[before], BEFORE_FRACTION)))
    if v_final is None:
        v_final = final_value(v)

    step = v_final - v_before
    if not abs(step) >= min_step:
        raise MeasureError(f"step of {step:.3g} is below the {min_step:.3g} floor")
    excursion = np.max(math.copysign(1.0, step) * (v[~before] - v_final))
    return 100 * max(0.0, float(excursion)) / abs(step)


def settle_time(t, v, tol, v_final=None):
    """Time after which the signal stays within tol of its final value."""
    t, v = check_record(t, v, min_samples=20)
    if not tol > 0:
        raise MeasureError(f"tolerance must be positive, got {tol}")
    tail = _tail(v, FINAL_FRACTION)
    if np.ptp(tail) > tol / 2:
        raise MeasureError(
            f"not settled at the end of the record ({np.ptp(tail):.3g} peak-to-peak "
            f"over the last 5 %, limit {tol / 2:.3g})")
    if v_final is None:
        v_final = float(np.mean(tail))

    entry = band_entry(t, v - v_final, tol)
    return float(t[0]) if entry is None else entry


def band_entry(t, error, tol):
    """Time after which |error| stays within tol, or None when it never leaves the band."""
    outside = np.flatnonzero(np.abs(error) > tol)
    if len(outside) == 0:
        return None
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("last sample is outside the tolerance band")

    # band crossing between the last sample outside and the next one
    edge = math.copysign(tol, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.step")
    commands = parser.add_subparsers(dest="command", required=True)

    overshoot = commands.add_parser("overshoot")
    overshoot.add_argument("--file", required=True)
    overshoot.add_argument("--vector", required=True)
    overshoot.add_argument("--t-step", type=float, required=True, help="step time, s")
    overshoot.add_argument("--name", required=True)
    overshoot.add_argument("--min-step", type=float, default=1e-9)
    add_dir_argument(overshoot)

    settle = commands.add_parser("settle")
    settle.add_argument("--file", required=True)
    settle.add_argument("--vectors", required=True, help="comma-separated")
    settle.add_argument("--tol", type=float, required=True)
    settle.add_argument("--name", required=True)
    settle.add_argument("--scale", type=float, default=1.0)
    add_dir_argument(settle)

    args = parser.parse_args(argv)

    with failures("step"):
        path = run_dir(args.dir) / args.file
        columns = read_wrdata(path)
        with prefixed(path):
            time = column(columns, "time")
            if args.command == "overshoot":
                value = overshoot_pct(time, column(columns, args.vector), args.t_step,
                                      min_step=args.min_step)
            else:
                vectors = [name for name in args.vectors.split(",") if name]
                if not vectors:
                    raise MeasureError("--vectors is empty")
                times = []
                for name in vectors:
                    with prefixed(name):
                        times.append(settle_time(time, column(columns, name), args.tol))
                value = args.scale * max(times)
        report({args.name: value})


if __name__ == "__main__":
    main()

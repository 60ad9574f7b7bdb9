import argparse

import numpy as np

from measure.step import overshoot_pct
from measure.waves import (
    MeasureError, add_dir_argument, column, failures, prefixed, read_lines, read_printed, read_wrdata,
    report, run_dir)

WINDOW = 40e-3      # seconds after each stimulus
BASELINE = 5e-3     # seconds before it
MIN_STEP = 1e-6     # volts

DM_STEP = 20e-3
CHARGE_STEP = 60e-3
SERVO_STEPS = {     # controlled node and the node it senses, with the step time
    "gate1": (("vg1", "vr1"), 100e-3),
    "gate2": (("vg2", "vr2"), 140e-3),
    "cmamp": (("vc", "ve"), 180e-3),
    "load": (("vocm",), 220e-3),
    "well": (("vocr",), 260e-3),
}
LOOPS = ("gate1", "gate2", "cmamp")   # the diodes VOCM and VOCR close no loop
MIN_LOOP_GAIN = 1.0


def _window(t, v, start):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = (t > start - BASELINE) & (t < start)
    after = (t >= start) & (t <= start + WINDOW)
    if t[0] > start - BASELINE or t[-1] < start + WINDOW or before.sum() < 5 or after.sum() < 20:
        raise MeasureError(f"record does not cover {start * 1e3:g} ms with its window")
    return float(v[before].mean()), t[before | after], v[before | after], v[after]


def step_overshoot_pct(t, v, start):
    """Overshoot after a step at start, with the record cut to that step's window."""
    _, window_t, window_v, _ = _window(t, v, start)
    return overshoot_pct(window_t, window_v, start, min_step=MIN_STEP)


def impulse_overshoot_pct(t, v, start):
    """Swing past the baseline after a charge step, in percent of the first excursion."""
    initial, _, _, response = _window(t, v, start)
    deviation = response - initial
    peak_index = int(np.argmax(np.abs(deviation)))
    peak = deviation[peak_index]
    if abs(peak) < MIN_STEP:
        raise MeasureError(f"charge step at {start * 1e3:g} ms moved the node by {peak:.3g} V only")
    rebound = -deviation[peak_index:] * np.sign(peak)
    return 100 * max(rebound.max(), 0.0) / abs(peak)


def counted_servos(loop_gains):
    """Servos whose overshoot counts: every diode node, and every loop that regulates."""
    counted = []
    for servo in SERVO_STEPS:
        if servo in LOOPS:
            name = f"{servo}_loop_gain"
            if name not in loop_gains:
                raise MeasureError(f"no {name} printed")
            if not loop_gains[name] > MIN_LOOP_GAIN:
                continue
        counted.append(servo)
    return counted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stability")
    parser.add_argument("--file", default="steps.txt")
    parser.add_argument("--log", default="run.log")
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("stability"):
        directory = run_dir(args.dir)
        with prefixed(directory / args.log):
            counted = counted_servos(read_printed(read_lines(directory / args.log)))
        columns = read_wrdata(directory / args.file)
        t = column(columns, "time")
        figures = {
            "dm_overshoot_pct": step_overshoot_pct(t, column(columns, "vod"), DM_STEP),
            "cm_overshoot_pct": impulse_overshoot_pct(t, column(columns, "ocm"), CHARGE_STEP),
        }
        worst = 0.0
        for servo, (nodes, start) in SERVO_STEPS.items():
            for node in nodes:
                value = step_overshoot_pct(t, column(columns, node), start)
                figures[f"{servo}_{node}_overshoot_pct"] = value
                if servo in counted:
                    worst = max(worst, value)
        figures["servo_overshoot_pct"] = worst
        figures["servo_loops_counted"] = sum(servo in counted for servo in LOOPS)
        report(figures)


if __name__ == "__main__":
    main()

import argparse
import math

import numpy as np

from measure.cmrr import gain
from measure.step import band_entry
from measure.testmode import rise_db
from measure.waves import (
    MeasureError, add_dir_argument, check_record, column, failures, prefixed, read_wrdata, report,
    run_dir, whole_cycles)

MIN_PIN_SWING = 0.5  # volts


# PIN EDGES

def crossings(t, v, level):
    """Rising and falling crossing times of a level, interpolated between samples."""
    t, v = check_record(t, v)
    above = v > level
    rises, falls = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - v[index]) / (v[index + 1] - v[index])
        time = float(t[index] + fraction * (t[index + 1] - t[index]))
        (rises if above[index + 1] else falls).append(time)
    return rises, falls


def pin_pulse(t, v, name):
    """Rise and fall time of a test pin that is asserted exactly once, at half its swing."""
    t, v = check_record(t, v)
    swing = float(np.max(v) - np.min(v))
    if swing < MIN_PIN_SWING:
        raise MeasureError(f"{name} swings {swing:.3g} V, never asserted")
    rises, falls = crossings(t, v, float(np.min(v)) + swing / 2)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"{name} has {len(rises)} rising and {len(falls)} falling edges, expected one each")
    if not falls[0] > rises[0]:
        raise MeasureError(f"{name} falls at {falls[0]:.6g} s before it rises at {rises[0]:.6g} s")
    return rises[0], falls[0]


def sequence(t, tm_obs, tm_open):
    """Times of the tester steps: TM_OBS rises, TM_OPEN rises, both are low again."""
    obs_rise, obs_fall = pin_pulse(t, tm_obs, "TM_OBS")
    open_rise, open_fall = pin_pulse(t, tm_open, "TM_OPEN")
    if not obs_rise < open_rise:
        raise MeasureError(f"TM_OPEN rises at {open_rise:.6g} s, not after TM_OBS at {obs_rise:.6g} s")
    if not open_rise < obs_fall:
        raise MeasureError(f"TM_OBS falls at {obs_fall:.6g} s, before TM_OPEN rises at {open_rise:.6g} s")
    return {
        "obs": obs_rise,
        "open": open_rise,
        "release_start": min(obs_fall, open_fall),
        "release": max(obs_fall, open_fall),
    }


# STATE WINDOWS

def window(t, v, end):
    """Samples up to a step."""
    t, v = check_record(t, v)
    inside = t <= end * (1 + 1e-12)
    if inside.sum() < 2:
        raise MeasureError(f"no samples before {end:.6g} s")
    return t[inside], v[inside]


def level(t, v, end, f, cycles):
    """Mean over the last whole cycles of f before end."""
    _, values, _ = whole_cycles(*window(t, v, end), f, cycles)
    return float(np.mean(values))


def state_gain(t, output, drive, end, f, cycles):
    t_window, output_window = window(t, output, end)
    _, drive_window = window(t, drive, end)
    return gain(t_window, output_window, drive_window, f, cycles)


# RECOVERY

def recovery_time(t, v, start, reference, tol, hold):
    """Time from start after which v stays within tol of reference, seen for at least hold."""
    t, v = check_record(t, v)
    if not tol > 0:
        raise MeasureError(f"tolerance must be positive, got {tol}")
    after = t >= start
    if not after.any():
        raise MeasureError(f"record ends before the release at {start:.6g} s")
    t, error = t[after], v[after] - reference
    if abs(error[-1]) > tol:
        raise MeasureError(
            f"still {1e3 * error[-1]:.3g} mV from the normal-mode level at the end of the record")
    settled = band_entry(t, error, tol)
    if settled is None:
        return 0.0
    if t[-1] - settled < hold:
        raise MeasureError(
            f"inside the band for only {1e3 * (t[-1] - settled):.3g} ms at the end of the record, "
            f"less than {1e3 * hold:.3g} ms")
    return settled - start


# TESTER FIGURES

def measure(columns, f, cycles, tol, hold):
    time = column(columns, "time")
    steps = sequence(time, column(columns, "tm_obs"), column(columns, "tm_open"))
    vic = column(columns, "vic")
    ends = {"normal": steps["obs"], "obs": steps["open"], "open": steps["release_start"]}

    figures = {}
    for state, end in ends.items():
        with prefixed(f"{state} state"):
            figures[f"idd_{state}_na"] = 1e9 * level(time, column(columns, "idd"), end, f, cycles)
    figures["idd_obs_rise_na"] = figures["idd_obs_na"] - figures["idd_normal_na"]
    figures["idd_open_drop_na"] = figures["idd_obs_na"] - figures["idd_open_na"]
    for state in ("obs", "open"):
        with prefixed(f"{state} state"):
            for pin in ("atp1", "atp2"):
                figures[f"{pin}_{state}_mv"] = 1e3 * level(time, column(columns, pin), ends[state], f, cycles)

    with prefixed("obs state"):
        closed = state_gain(time, column(columns, "atp2"), vic, ends["obs"], f, cycles)
    with prefixed("open state"):
        opened = state_gain(time, column(columns, "atp2"), vic, ends["open"], f, cycles)
    figures["atp2_gain_closed_db"] = 20 * math.log10(closed)
    figures["atp2_gain_open_db"] = 20 * math.log10(opened)
    figures["ocm_gain_rise_db"] = rise_db(closed, opened)

    times = []
    for name in ("outp", "outn"):
        with prefixed(name):
            output = column(columns, name)
            t_normal, v_normal = window(time, output, ends["normal"])
            if np.ptp(whole_cycles(t_normal, v_normal, f, cycles)[1]) > tol / 2:
                raise MeasureError("not settled in normal mode before TM_OBS rises")
            reference = level(time, output, ends["normal"], f, cycles)
            times.append(recovery_time(time, output, steps["release"], reference, tol, hold))
    figures["recovery_ms"] = 1e3 * max(times)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tester")
    parser.add_argument("--file", default="tester.txt")
    parser.add_argument("--f", type=float, required=True, help="CM tone, Hz")
    parser.add_argument("--cycles", type=int, required=True, help="whole cycles measured in each state")
    parser.add_argument("--tol", type=float, default=1e-3, help="recovery band, V")
    parser.add_argument("--hold", type=float, default=10e-3, help="least time seen inside the band, s")
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("tester"):
        path = run_dir(args.dir) / args.file
        columns = read_wrdata(path)
        with prefixed(path):
            report(measure(columns, args.f, args.cycles, args.tol, args.hold))


if __name__ == "__main__":
    main()

import argparse
import math

import numpy as np

from measure.step import band_entry
from measure.testmode import rise_db
from measure.waves import (
    MeasureError, add_dir_argument, check_record, column, failures, prefixed, read_wrdata, report,
    run_dir)

MIN_PIN_SWING = 0.5  # volts
MIN_DRIVE = 1e-3  # volts, least tone amplitude that counts as a stimulus
MIN_PER_CYCLE = 8  # samples in a cycle of the highest tone
CYCLE_TOLERANCE = 1e-6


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


# TONE FITS

class Fit:
    """Offset, optional slope and one phasor per tone of a least-squares fit; v = offset + Re(phasor e^(j w t))."""

    def __init__(self, offset, phasors, slope=None):
        self.offset = offset
        self.phasors = phasors
        self.slope = slope

    def phasor(self, f):
        if f not in self.phasors:
            raise MeasureError(f"no {f:g} Hz tone in the fit")
        return self.phasors[f]


def window(t, v, start, end):
    """Samples with start < t <= end."""
    t, v = check_record(t, v)
    if start < t[0] - 1e-9 * (end - start):
        raise MeasureError(f"window from {start:.6g} s starts before the record at {t[0]:.6g} s")
    if end > t[-1] + 1e-9 * (end - start):
        raise MeasureError(f"window to {end:.6g} s ends after the record at {t[-1]:.6g} s")
    margin = 1e-9 * (end - start)
    inside = (t > start + margin) & (t <= end + margin)
    return t[inside], v[inside]


def tones(t, v, start, end, freqs, slope=False):
    """Least-squares fit of an offset and the given tones over a window that holds whole cycles of each."""
    span = end - start
    if not span > 0:
        raise MeasureError(f"empty window from {start:.6g} to {end:.6g} s")
    for f in freqs:
        if not (math.isfinite(f) and f > 0):
            raise MeasureError(f"tone frequency must be positive, got {f}")
        cycles = span * f
        if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE * max(cycles, 1):
            raise MeasureError(f"window of {1e3 * span:.6g} ms holds {cycles:.6g} cycles of {f:g} Hz, not whole cycles")
    t, v = window(t, v, start, end)
    needed = MIN_PER_CYCLE * math.ceil(span * max(freqs, default=1 / span))
    if len(t) < needed:
        raise MeasureError(f"{len(t)} samples in the window from {start:.6g} to {end:.6g} s, need {needed}")

    middle = (start + end) / 2
    basis = [np.ones_like(t)]
    if slope:
        basis.append(t - middle)
    for f in freqs:
        angle = 2 * math.pi * f * t
        basis += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), v, rcond=None)
    coefficients = list(coefficients)
    offset = coefficients.pop(0)
    fitted_slope = coefficients.pop(0) if slope else None
    phasors = {f: complex(a, -b) for f, a, b in zip(freqs, coefficients[0::2], coefficients[1::2])}
    return Fit(float(offset), phasors, fitted_slope)


def drive(fit, f, name):
    phasor = fit.phasor(f)
    if abs(phasor) < MIN_DRIVE:
        raise MeasureError(f"{name} has {1e3 * abs(phasor):.3g} mV at {f:g} Hz, no tone")
    return phasor


def gain_db(ratio, name):
    if ratio == 0:
        raise MeasureError(f"{name} is zero")
    return 20 * math.log10(abs(ratio))


def single_pole_gain(f, f_low, gain_low, f_high, gain_high):
    """Gain magnitude at f between two measured ones, taking 1/|G|^2 as linear in f^2 (one pole)."""
    share = (f ** 2 - f_low ** 2) / (f_high ** 2 - f_low ** 2)
    inverse = (1 - share) / abs(gain_low) ** 2 + share / abs(gain_high) ** 2
    return 1 / math.sqrt(inverse)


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

def measure(columns, f_cm, f_low, f_high, cycles, tol, hold):
    time = column(columns, "time")
    steps = sequence(time, column(columns, "tm_obs"), column(columns, "tm_open"))
    if not f_low < f_cm < f_high:
        raise MeasureError(f"tones must rise from the low to the CM to the high one, got {f_low:g}, {f_cm:g}, {f_high:g} Hz")

    # The normal window is one cycle of the low tone; the others are whole cycles of the CM tone.
    windows = {
        "normal": (steps["obs"] - 1 / f_low, steps["obs"], (f_low, f_cm)),
        "obs": (steps["open"] - cycles / f_cm, steps["open"], (f_cm, f_high)),
        "open": (steps["release_start"] - cycles / f_cm, steps["release_start"], (f_cm,)),
    }
    if windows["obs"][0] < steps["obs"] or windows["open"][0] < steps["open"]:
        raise MeasureError(f"{cycles} cycles of {f_cm:g} Hz do not fit between the pin edges")

    def fit(state, name, slope=False):
        start, end, freqs = windows[state]
        with prefixed(f"{state} state, {name}"):
            return tones(time, column(columns, name), start, end, freqs, slope)

    differential = column(columns, "outp") - column(columns, "outn")

    def fit_vod(state):
        start, end, freqs = windows[state]
        with prefixed(f"{state} state, outp - outn"):
            return tones(time, differential, start, end, freqs)

    figures = {}
    for state in ("normal", "obs", "open"):
        figures[f"idd_{state}_na"] = 1e9 * fit(state, "idd").offset
    figures["idd_obs_rise_na"] = figures["idd_obs_na"] - figures["idd_normal_na"]
    figures["idd_open_drop_na"] = figures["idd_obs_na"] - figures["idd_open_na"]
    figures["itm_obs_na"] = 1e9 * fit("obs", "itm_obs").offset
    figures["itm_open_na"] = 1e9 * fit("open", "itm_open").offset

    # ATP PINS
    gains = {}
    for state in ("obs", "open"):
        with prefixed(f"{state} state"):
            vic = drive(fit(state, "vic"), f_cm, "vic")
        atp1 = fit(state, "atp1")
        atp2 = fit(state, "atp2")
        figures[f"atp1_{state}_mv"] = 1e3 * atp1.offset
        figures[f"atp2_{state}_mv"] = 1e3 * atp2.offset
        figures[f"atp1_tone_{state}_mv"] = 1e3 * abs(atp1.phasor(f_cm))
        gains[state] = atp2.phasor(f_cm) / vic
        if state == "obs":
            figures["atp1_cm_gain"] = (atp1.phasor(f_cm) / vic).real
    # VC less the output CM, through two followers of one design: both levels move together over process.
    figures["atp_difference_mv"] = figures["atp1_obs_mv"] - figures["atp2_obs_mv"]
    with prefixed("obs state"):
        figures["atp2_gain_closed_db"] = gain_db(gains["obs"], "ATP2 tone")
    with prefixed("open state"):
        figures["atp2_gain_open_db"] = gain_db(gains["open"], "ATP2 tone")
    figures["ocm_gain_rise_db"] = rise_db(abs(gains["obs"]), abs(gains["open"]))

    # DIFFERENTIAL GAIN AND CMRR
    low, high, cm = (f"{f:g}hz" for f in (f_low, f_high, f_cm))
    with prefixed("normal state"):
        normal = fit_vod("normal")
        gain_low = normal.phasor(f_low) / drive(fit("normal", "vid"), f_low, "vid")
        cm_to_dm = normal.phasor(f_cm) / drive(fit("normal", "vic"), f_cm, "vic")
        figures[f"gain_{low}_db"] = gain_db(gain_low, "differential output")
        figures["acm_dm_db"] = gain_db(cm_to_dm, "differential output at the CM tone")
    with prefixed("obs state"):
        gain_high = fit_vod("obs").phasor(f_high) / drive(fit("obs", "vid"), f_high, "vid")
        figures[f"gain_{high}_db"] = gain_db(gain_high, "differential output")
    figures[f"rolloff_{high}_db"] = figures[f"gain_{high}_db"] - figures[f"gain_{low}_db"]
    figures[f"adm_{cm}_db"] = 20 * math.log10(single_pole_gain(f_cm, f_low, gain_low, f_high, gain_high))
    figures["cmrr_db"] = figures[f"adm_{cm}_db"] - figures["acm_dm_db"]

    # RECOVERY
    times = []
    start, end, _ = windows["normal"]
    for name in ("outp", "outn"):
        normal = fit("normal", name, slope=True)
        with prefixed(name):
            if abs(normal.slope) * (end - start) > tol / 2:
                raise MeasureError(
                    f"drifts {1e3 * normal.slope * (end - start):.3g} mV over the normal window, not settled")
            times.append(recovery_time(time, column(columns, name), steps["release"], normal.offset, tol, hold))
    figures["recovery_ms"] = 1e3 * max(times)
    return figures


# SECOND INSERTION

def measure_high_cm(columns, f_cm, cycles):
    """ATP1 level and in-phase CM gain with TM_OBS high at the second insertion, before TM_OBS falls."""
    time = column(columns, "time")
    rise, fall = pin_pulse(time, column(columns, "tm_obs"), "TM_OBS")
    start = fall - cycles / f_cm
    if start < rise:
        raise MeasureError(f"{cycles} cycles of {f_cm:g} Hz do not fit inside the TM_OBS pulse")

    def fit(name):
        return tones(time, column(columns, name), start, fall, (f_cm,))

    vic = drive(fit("vic"), f_cm, "vic")
    atp1 = fit("atp1")
    return {
        "atp1_high_cm_mv": 1e3 * atp1.offset,
        "atp1_cm_gain_high_cm": (atp1.phasor(f_cm) / vic).real,
    }


def with_high_cm(figures, high):
    """Figures of both insertions; VC follows the input CM at DC, so ATP1 rises with the CM between them."""
    combined = dict(figures)
    combined.update(high)
    combined["atp1_cm_shift_mv"] = high["atp1_high_cm_mv"] - figures["atp1_obs_mv"]
    return combined


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tester")
    parser.add_argument("--file", default="tester.txt")
    parser.add_argument("--file-high", default="tester_high.txt", help="record of the second insertion")
    parser.add_argument("--f-cm", type=float, required=True, help="CM tone, Hz")
    parser.add_argument("--f-low", type=float, required=True, help="differential tone in normal mode, Hz")
    parser.add_argument("--f-high", type=float, required=True, help="differential tone with TM_OBS high, Hz")
    parser.add_argument("--cycles", type=int, required=True, help="whole cycles of the CM tone fitted in each test mode")
    parser.add_argument("--tol", type=float, default=1e-3, help="recovery band, V")
    parser.add_argument("--hold", type=float, default=10e-3, help="least time seen inside the band, s")
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("tester"):
        path = run_dir(args.dir) / args.file
        path_high = run_dir(args.dir) / args.file_high
        with prefixed(path):
            figures = measure(read_wrdata(path), args.f_cm, args.f_low, args.f_high, args.cycles, args.tol, args.hold)
        with prefixed(path_high):
            high = measure_high_cm(read_wrdata(path_high), args.f_cm, args.cycles)
        report(with_high_cm(figures, high))


if __name__ == "__main__":
    main()

"""Band noise and per-block noise shares from an ngspice noise1 plot.

ngspice 45 writes per-device output noise vectors only when the noise analysis is
given a points-per-summary of 1 (noise v(out) vin dec 10 1 1k 1, no option needed,
a larger count keeps only every n-th frequency), named onoise_r1 and onoise_r1_thermal
for a top-level resistor, onoise_r.x1.r1 in a subcircuit and onoise.m.x1.m1 with
onoise.m.x1.m1.id, .1overf, .rd and so on for a BSIM4 transistor, all in V/sqrt(Hz).
"""
import argparse
import math

import numpy as np

from measure.waves import (
    MeasureError, add_dir_argument, column, failures, prefixed, read_wrdata, report, run_dir)

SUM_TOLERANCE = 1e-3


# BAND INTEGRAL

def _edge_value(freq, spectrum, f):
    index = int(np.searchsorted(freq, f))
    if freq[index] == f:
        return spectrum[index]
    f1, f2 = freq[index - 1], freq[index]
    s1, s2 = spectrum[index - 1], spectrum[index]
    if s1 > 0 and s2 > 0:
        fraction = math.log(f / f1) / math.log(f2 / f1)
        return math.exp(math.log(s1) + fraction * math.log(s2 / s1))
    return s1 + (f - f1) / (f2 - f1) * (s2 - s1)


def _segment_power(f1, f2, s1, s2):
    """Integral of a power density over each segment, as the power law through its two ends.

    A segment with a zero end is taken as a straight line.
    """
    f1, f2, s1, s2 = (np.asarray(a, dtype=float) for a in (f1, f2, s1, s2))
    linear = 0.5 * (s1 + s2) * (f2 - f1)
    positive = (s1 > 0) & (s2 > 0)
    ratio = np.where(positive, s2, 1.0) / np.where(positive, s1, 1.0)
    span = f2 / f1
    exponent = np.log(ratio) / np.log(span) + 1
    near_log = np.abs(exponent) < 1e-9
    safe = np.where(near_log, 1.0, exponent)
    power_law = np.where(near_log, s1 * f1 * np.log(span), s1 * f1 * (span ** safe - 1) / safe)
    return np.where(positive, power_law, linear)


def band_power(freq, spectrum, f_lo, f_hi):
    """Integral of spectrum squared over [f_lo, f_hi]."""
    freq = np.asarray(freq, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if freq.ndim != 1 or freq.shape != spectrum.shape or len(freq) < 2:
        raise MeasureError("frequency and spectrum must be 1-D, equal length, 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(spectrum))):
        raise MeasureError("spectrum contains NaN or infinite values")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(spectrum < 0):
        raise MeasureError("negative noise density")
    if not (0 < f_lo < f_hi):
        raise MeasureError(f"bad band {f_lo:g} to {f_hi:g} Hz")

    # Edges within print rounding of the sweep ends are taken as covered.
    if f_lo < freq[0] * (1 - 1e-6) or f_hi > freq[-1] * (1 + 1e-6):
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is not covered by data "
                           f"from {freq[0]:g} to {freq[-1]:g} Hz")
    f_lo = max(f_lo, freq[0])
    f_hi = min(f_hi, freq[-1])

    inside = (freq > f_lo) & (freq < f_hi)
    x = np.concatenate([[f_lo], freq[inside], [f_hi]])
    y = np.concatenate([[_edge_value(freq, spectrum, f_lo)], spectrum[inside],
                        [_edge_value(freq, spectrum, f_hi)]])
    return float(np.sum(_segment_power(x[:-1], x[1:], y[:-1] ** 2, y[1:] ** 2)))


def band_rms(freq, spectrum, f_lo, f_hi):
    return math.sqrt(band_power(freq, spectrum, f_lo, f_hi))


# DEVICE CONTRIBUTIONS

def device_vectors(columns):
    """Per-device output noise vectors, without their generator breakdown."""
    names = {name for name in columns
             if name.startswith("onoise") and name != "onoise_spectrum"
             and not name.startswith("onoise_total")}
    devices = []
    for name in sorted(names):
        prefixes = (name[:index] for index, char in enumerate(name) if char in "._")
        if not any(prefix in names for prefix in prefixes):
            devices.append(name)
    return devices


def group_shares(columns, groups, f_lo, f_hi):
    """Each group's share of the band output noise power in percent, plus "other"."""
    freq = column(columns, "frequency")
    total = column(columns, "onoise_spectrum")
    devices = device_vectors(columns)
    if not devices:
        raise MeasureError("no per-device noise vectors (run noise with a points-per-summary of 1)")

    # The device vectors must add up to the total, so that nothing is left out
    # or counted twice by the name matching.
    summed = np.sqrt(sum(columns[name] ** 2 for name in devices))
    mismatch = np.abs(summed ** 2 - total ** 2) / np.maximum(total ** 2, np.finfo(float).tiny)
    if np.max(mismatch) > SUM_TOLERANCE:
        worst = int(np.argmax(mismatch))
        raise MeasureError(
            f"device noise vectors add up to {summed[worst]:.4g} V/rtHz at {freq[worst]:g} Hz, "
            f"onoise_spectrum is {total[worst]:.4g}")

    members = {group: [] for group in groups}
    members["other"] = []
    for name in devices:
        matched = [group for group in groups if group.lower() in name.lower()]
        if len(matched) > 1:
            raise MeasureError(f"{name} matches groups {', '.join(matched)}")
        members[matched[0] if matched else "other"].append(name)
    for group in groups:
        if not members[group]:
            raise MeasureError(f"group {group!r} matches no device noise vector")

    total_power = band_power(freq, total, f_lo, f_hi)
    if total_power <= 0:
        raise MeasureError("output noise power in band is zero")
    shares = {}
    for group, names in members.items():
        spectrum = np.sqrt(sum((columns[name] ** 2 for name in names), np.zeros_like(freq)))
        shares[group] = 100 * band_power(freq, spectrum, f_lo, f_hi) / total_power
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("--file", required=True)
    parser.add_argument("--lo", type=float, required=True, help="band start, Hz")
    parser.add_argument("--hi", type=float, required=True, help="band stop, Hz")
    parser.add_argument("--groups", help="comma-separated substrings of device vector names")
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("noise"):
        path = run_dir(args.dir) / args.file
        columns = read_wrdata(path)
        groups = [group for group in (args.groups or "").split(",") if group]
        if args.groups is not None and not groups:
            raise MeasureError("--groups is empty")
        if len(set(groups)) != len(groups) or "other" in groups:
            raise MeasureError(f"group list {args.groups!r} repeats a name or uses 'other'")
        with prefixed(path):
            freq = column(columns, "frequency")
            noise = band_rms(freq, column(columns, "inoise_spectrum"), args.lo, args.hi)
            figures = {"noise_uvrms": 1e6 * noise}
            if groups:
                shares = group_shares(columns, groups, args.lo, args.hi)
                figures.update({f"share_{group}_pct": share for group, share in shares.items()})
        report(figures)


if __name__ == "__main__":
    main()

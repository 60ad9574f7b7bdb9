#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import cases  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CENTRE = "tt"
INSERTION = {"temp": 27.0, "vdd": 0.65, "vtm": 1.8}
SAMPLES = 100
K = 4.5  # sigmas of process and mismatch together, root-sum-square
PROCESS = K / 3  # ss and ff are 3-sigma process corners
CONFIG = "signoff/slabdcm.toml"
LINE = re.compile(r"^(\w+) = (\S+)$")


class LimitError(Exception):
    pass


# FIGURES
@dataclass(frozen=True)
class Figure:
    label: str
    unit: str
    accuracy: float
    bound: tuple  # specification's (min, max), None where it sets none
    sides: str  # both, min or max
    step: float
    guard: str = "in"  # in: tightened by the accuracy; out: widened, for a defect screen finer than the tester


FIGURES = {
    "idd_normal_na": Figure("Supply current, normal", "nA", 1.0, (None, None), "both", 0.1),
    "idd_obs_rise_na": Figure("Current rise with TM_OBS", "nA", 0.3, (None, None), "both", 0.01),
    "idd_open_drop_na": Figure("Current drop with TM_OPEN", "nA", 0.3, (None, None), "both", 0.1),
    "itm_obs_na": Figure("TM_OBS pin current", "nA", 0.5, (None, None), "both", 0.1),
    "itm_open_na": Figure("TM_OPEN pin current", "nA", 0.3, (None, None), "both", 0.01),
    "atp1_obs_mv": Figure("ATP1, TM_OBS high", "mV", 2.0, (None, None), "both", 1),
    "atp2_obs_mv": Figure("ATP2, TM_OBS high", "mV", 2.0, (None, None), "both", 1),
    "atp1_open_mv": Figure("ATP1, both high", "mV", 2.0, (None, None), "both", 1),
    "atp_difference_mv": Figure("ATP1 less ATP2, TM_OBS high", "mV", 3.0, (None, None), "both", 1),
    "atp1_cm_gain": Figure("Input CM to ATP1, in phase", "", 0.01, (None, None), "both", 0.001),
    "atp1_tone_open_mv": Figure("ATP1 tone, both high", "mV", 0.02, (None, None), "max", 0.001),
    "ocm_gain_rise_db": Figure("Output-CM gain rise at ATP2", "dB", 3.0, (10, None), "both", 0.1),
    "gain_10hz_db": Figure("Gain at 10 Hz", "dB", 0.05, (-1.5, 1.5), "both", 0.01),
    "rolloff_150hz_db": Figure("Roll-off, 150 Hz less 10 Hz", "dB", 0.1, (None, None), "both", 0.01),
    "cmrr_db": Figure("CMRR at 50 Hz", "dB", 4.0, (55, None), "min", 0.1),
    "recovery_ms": Figure("Recovery", "ms", 0.1, (None, None), "max", 0.01),
    "atp1_cm_shift_mv": Figure("ATP1 rise from 0.27 to 0.32 V of input CM", "mV", 3.0, (None, None), "both", 1,
                               "out"),
    "atp1_cm_gain_high_cm": Figure("Input CM to ATP1, in phase, at 0.32 V", "", 0.01, (None, None), "both", 0.001),
}

# Runs made before measure.tester printed the ATP difference carry only the two levels.
DERIVED = {"atp_difference_mv": ("atp1_obs_mv", "atp2_obs_mv")}


# READING
def read_post(path):
    """Figures of one case, from the name = value lines of its post.log."""
    path = Path(path)
    if not path.is_file():
        raise LimitError(f"{path}: not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line)
        if not match:
            raise LimitError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LimitError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value) or match.group(1) in values:
            raise LimitError(f"{path}:{number}: {line!r} is not finite or repeats a figure")
        values[match.group(1)] = value
    for name, (first, second) in DERIVED.items():
        if name not in values and first in values and second in values:
            values[name] = values[first] - values[second]
    return values


def parse_case(name, corner):
    """Sample number (None for the nominal case) of a case folder such as tt_temp_27.0_vdd_0.65_vtm_1.8_sample_3."""
    try:
        found, sample, params = cases.parse_case(name, CORNERS)
    except cases.CaseError as error:
        raise LimitError(str(error)) from None
    if found != corner:
        raise LimitError(f"case {name} is not at corner {corner}")
    try:
        place = {key: float(text) for key, text in params}
    except ValueError:
        place = None
    if place != INSERTION:
        raise LimitError(f"case {name} is not at the insertion "
                         f"({', '.join(f'{key}={value:g}' for key, value in INSERTION.items())})")
    return sample


def read_run(folder, corner, minimum=SAMPLES):
    """Nominal case and mismatch samples of one corner's tester run, each with every figure of FIGURES."""
    cases = Path(folder) / "spec" / "tester"
    if not cases.is_dir():
        raise LimitError(f"{cases}: not found")
    nominal, samples = [], {}
    for case in sorted(path for path in cases.iterdir() if path.is_dir()):
        values = read_post(case / "post.log")
        missing = [figure for figure in FIGURES if figure not in values]
        if missing:
            raise LimitError(f"{case}: no {', '.join(missing)}")
        sample = parse_case(case.name, corner)
        if sample is None:
            nominal.append(values)
        else:
            samples[sample] = values
    if len(nominal) != 1:
        raise LimitError(f"{cases}: {len(nominal)} nominal cases, expected one")
    if sorted(samples) != list(range(1, len(samples) + 1)) or len(samples) < minimum:
        raise LimitError(f"{cases}: {len(samples)} samples numbered {min(samples, default=0)} to "
                         f"{max(samples, default=0)}, expected 1 to at least {minimum}")
    return nominal[0], [samples[number] for number in sorted(samples)]


# STATISTICS
@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    low: float
    high: float
    count: int


def spread(values, minimum=SAMPLES):
    values = np.asarray(values, dtype=float)
    if len(values) < max(minimum, 2):
        raise LimitError(f"{len(values)} samples, at least {max(minimum, 2)} needed")
    if not np.all(np.isfinite(values)):
        raise LimitError("a sample is not finite")
    return Spread(float(values.mean()), float(values.std(ddof=1)), float(values.min()), float(values.max()),
                  len(values))


def silicon_range(spreads):
    """K sigmas of process and mismatch by root-sum-square, on each side of the tt mean.

    A corner that moves the figure to one side sets a reach there of PROCESS times its shift from tt and K of
    its own mismatch sigmas, added in quadrature. tt's K mismatch sigmas are the least reach on either side.
    """
    centre = spreads[CENTRE].mean
    below = above = K * spreads[CENTRE].sigma
    for corner, corner_spread in spreads.items():
        shift = corner_spread.mean - centre
        if corner == CENTRE or shift == 0:
            continue
        reach = math.hypot(PROCESS * shift, K * corner_spread.sigma)
        if shift > 0:
            above = max(above, reach)
        else:
            below = max(below, reach)
    return centre - below, centre + above


def decimals(step):
    return max(0, -math.floor(math.log10(step) + 1e-9))


def inward(value, step, up):
    """Value rounded up or down to a multiple of step: up for a lower limit and down for an upper one, to round inward."""
    quotient = value / step
    multiple = math.ceil(quotient - 1e-9) if up else math.floor(quotient + 1e-9)
    return round(multiple * step, decimals(step))


@dataclass(frozen=True)
class Limit:
    spreads: dict
    silicon: tuple
    low: float  # None where the figure has no lower limit
    high: float
    outside: int
    count: int


def limit(samples, figure, minimum=SAMPLES):
    """Limit of one figure from its samples at each corner (a dict of corner to values)."""
    if CENTRE not in samples:
        raise LimitError(f"no {CENTRE} samples")
    if figure.sides not in ("both", "min", "max"):
        raise LimitError(f"{figure.label}: sides {figure.sides!r}")
    if figure.guard not in ("in", "out"):
        raise LimitError(f"{figure.label}: guard {figure.guard!r}")
    if figure.guard == "out" and figure.bound != (None, None):
        raise LimitError(f"{figure.label}: a figure that the specification bounds cannot be widened")
    spreads = {corner: spread(values, minimum) for corner, values in samples.items()}
    silicon = silicon_range(spreads)
    bound_low, bound_high = figure.bound
    allowed_low = silicon[0] if bound_low is None else max(bound_low, silicon[0])
    allowed_high = silicon[1] if bound_high is None else min(bound_high, silicon[1])
    guard = figure.accuracy if figure.guard == "in" else -figure.accuracy
    inside = figure.guard == "in"
    low = inward(allowed_low + guard, figure.step, inside) if figure.sides in ("both", "min") else None
    high = inward(allowed_high - guard, figure.step, not inside) if figure.sides in ("both", "max") else None
    if low is not None and high is not None and low >= high:
        raise LimitError(f"{figure.label}: no room between {low} and {high}")
    every = np.concatenate([np.asarray(values, dtype=float) for values in samples.values()])
    outside = int(np.sum(every < low) if low is not None else 0) + int(np.sum(every > high) if high is not None else 0)
    return Limit(spreads, silicon, low, high, outside, len(every))


def limits(runs, minimum=SAMPLES):
    """Limit of every figure from the runs, a dict of corner to (nominal, samples)."""
    return {name: limit({corner: [sample[name] for sample in run[1]] for corner, run in runs.items()}, figure, minimum)
            for name, figure in FIGURES.items()}


# CHECK AGAINST THE CONFIGURATION
def config_rows(text):
    """Row name and (min, max) of every tester row, by figure."""
    rows = {}
    for row in tomllib.loads(text).get("spec", []):
        source = str(row.get("figure", ""))
        if source.startswith("tester."):
            rows[source.removeprefix("tester.")] = (row["name"], row.get("min"), row.get("max"))
    return rows


def differences(found, rows):
    """Lines naming every figure whose limit differs from its row, and every row or figure without the other."""
    lines = []
    for name, result in found.items():
        if name not in rows:
            lines.append(f"{name}: no tester row")
            continue
        row, low, high = rows[name]
        tolerance = FIGURES[name].step * 1e-6
        for side, derived, held in (("min", result.low, low), ("max", result.high, high)):
            if (derived is None) != (held is None) or (derived is not None and abs(derived - held) > tolerance):
                lines.append(f"{row}: {side} {derived} derived, {held} in the configuration")
    lines += [f"{row}: no limit derived for tester.{name}" for name, (row, _, _) in rows.items() if name not in found]
    return lines


# TABLE
def number(value, step):
    text = f"{value:.{decimals(step)}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(result, figure):
    if result.low is None:
        return with_unit(f"at most {number(result.high, figure.step)}", figure.unit)
    if result.high is None:
        return with_unit(f"at least {number(result.low, figure.step)}", figure.unit)
    return with_unit(f"{number(result.low, figure.step)} to {number(result.high, figure.step)}", figure.unit)


def table(runs, found, rows):
    count = sum(result.count for result in found.values()) // len(found)
    lines = [f"| Figure (row) | tt, ss, ff, no mismatch | Sigma, tt, ss, ff | {count} samples | Silicon range "
             "| Accuracy | Limit | Samples outside |", "|---|---|---|---|---|---|---|---|"]
    for name, result in found.items():
        figure = FIGURES[name]
        nominal = ", ".join(f"{run[0][name]:#.4g}" for run in runs.values())
        sigma = ", ".join(f"{result.spreads[corner].sigma:.2g}" for corner in runs)
        low = min(spread.low for spread in result.spreads.values())
        high = max(spread.high for spread in result.spreads.values())
        cells = [f"{figure.label} ({rows[name][0] if name in rows else 'no row'})",
                 with_unit(nominal, figure.unit), with_unit(sigma, figure.unit),
                 with_unit(f"{low:#.4g} to {high:#.4g}", figure.unit),
                 with_unit(f"{result.silicon[0]:#.4g} to {result.silicon[1]:#.4g}", figure.unit),
                 with_unit(f"{figure.accuracy:g}", figure.unit), limit_text(result, figure), str(result.outside)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/tester_limits.py")
    for corner in CORNERS:
        parser.add_argument(corner, help=f"signoff sim --out folder of the {corner} mismatch run")
    parser.add_argument("--config", default=CONFIG, help="configuration whose tester rows must hold these limits")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="fewest mismatch samples a corner")
    args = parser.parse_args(argv)

    try:
        runs = {corner: read_run(getattr(args, corner), corner, args.samples) for corner in CORNERS}
        found = limits(runs, args.samples)
        config = Path(args.config)
        if not config.is_file():
            raise LimitError(f"{config}: not found")
        rows = config_rows(config.read_text())
    except LimitError as error:
        print(f"tester-limits: {error}", file=sys.stderr)
        return 1

    print(table(runs, found, rows))
    mismatches = differences(found, rows)
    for line in mismatches:
        print(f"tester-limits: {line}", file=sys.stderr)
    if mismatches:
        return 1
    print(f"tester-limits: every limit matches {config}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import contextlib
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

POINTS_PER_CYCLE = 256


class MeasureError(Exception):
    pass


# WRDATA FILES

def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames, keyed by vector name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}:1: empty header line")
    if all(_number(name) is not None for name in names):
        raise MeasureError(f"{path}:1: no header of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header only, no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        values = [_number(field) for field in fields]
        for field, value in zip(fields, values):
            if value is None:
                raise MeasureError(f"{path}:{number}: not a number: {field!r}")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value {field!r}")
        rows.append(values)
    table = np.array(rows, dtype=float)

    # Without wr_singlescale, and with "wrdata all", ngspice repeats the scale
    # column, so equal repeats are merged and unequal ones refused.
    columns = {}
    for index, name in enumerate(names):
        column = table[:, index]
        if name in columns:
            if not np.array_equal(columns[name], column):
                raise MeasureError(f"{path}: column {name!r} appears twice with different data")
            continue
        columns[name] = column
    return columns


BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


def thermal_voltage(temp_c):
    if not math.isfinite(temp_c) or temp_c < -273.15:
        raise MeasureError(f"temperature {temp_c} C is not physical")
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


PRINTED = re.compile(r"^\s*([A-Za-z_][\w.()#\[\]]*)\s*=\s*(\S+)\s*$")


def read_printed(lines):
    """Values that ngspice printed as name = number, the last one of each name."""
    values = {}
    for line in lines:
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def read_lines(path):
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def column(columns, name):
    """Look a vector up by name, lower case name or v(name)."""
    for key in (name, name.lower(), f"v({name.lower()})"):
        if key in columns:
            return columns[key]
    raise MeasureError(f"no column {name!r} (have {', '.join(columns)})")


# WHOLE CYCLES

def check_record(t, v, f=None, min_samples=2):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal must be 1-D and of equal length")
    if len(t) < min_samples:
        raise MeasureError(f"record has {len(t)} samples, too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record contains NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    if f is not None and not (math.isfinite(f) and f > 0):
        raise MeasureError(f"frequency must be positive, got {f}")
    return t, v


def whole_cycles(t, v, f, cycles=None, points_per_cycle=POINTS_PER_CYCLE, min_per_cycle=8):
    """Uniform samples over whole cycles of f ending at the last sample.

    Returns (times, values, samples per cycle). The raw samples are used as they
    are when they already form a uniform grid with an integer count per cycle.
    """
    t, v = check_record(t, v, f)
    period = 1.0 / f
    available = math.floor((t[-1] - t[0]) / period * (1 + 1e-9))
    if available < 1:
        raise MeasureError(
            f"record spans {(t[-1] - t[0]) * f:.3g} cycles of {f:g} Hz, less than one whole cycle")
    if cycles is None:
        cycles = available
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycle count must be a positive integer, got {cycles}")
    cycles = int(cycles)
    if cycles > available:
        raise MeasureError(f"{cycles} cycles of {f:g} Hz asked, record holds {available}")

    start = t[-1] - cycles * period
    first = int(np.searchsorted(t, start - 1e-9 * period))
    raw_count = len(t) - first
    if raw_count < min_per_cycle * cycles:
        raise MeasureError(
            f"{raw_count} samples over {cycles} cycles, need at least {min_per_cycle} per cycle")

    # uniform raw grid
    steps = np.diff(t[first:])
    step = steps.mean()
    per_cycle = period / step
    if (steps.max() - steps.min() <= 1e-4 * step
            and abs(per_cycle - round(per_cycle)) <= 1e-4 * per_cycle
            and abs(t[first] - start) <= 1e-3 * step
            and len(steps) == cycles * round(per_cycle)):
        return t[first + 1:], v[first + 1:], int(round(per_cycle))

    # Resample on a uniform grid by linear interpolation, at no fewer points than
    # the raw record has, because ngspice steps are uneven.
    per_cycle = max(points_per_cycle, math.ceil(raw_count / cycles))
    grid = start + np.arange(1, cycles * per_cycle + 1) * (period / per_cycle)
    grid[-1] = t[-1]
    return grid, np.interp(grid, t, v), per_cycle


def sine_fit(t, v, f, cycles=None):
    """Least-squares fit of offset + amplitude*cos(2*pi*f*t + phase)."""
    # resample on a uniform grid by linear interpolation unless the samples already form one
    grid, values, _ = whole_cycles(t, v, f, cycles)
    angle = 2 * math.pi * f * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle)])
    (offset, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(a, b), math.atan2(-b, a), offset


# COMMAND LINE

def add_dir_argument(parser):
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")


def run_dir(directory):
    directory = directory or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
    directory = Path(directory)
    if not directory.is_dir():
        raise MeasureError(f"run folder {directory} does not exist")
    return directory


def report(figures):
    """Print name = value lines, only once every figure is a finite number."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


@contextlib.contextmanager
def prefixed(prefix):
    """Name the file, vector or step in front of any measurement error raised inside."""
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{prefix}: {error}") from None


@contextlib.contextmanager
def failures(tool):
    try:
        yield
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        raise SystemExit(1) from None

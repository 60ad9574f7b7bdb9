#!/usr/bin/env python3
import argparse
import csv
import math
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.noise import band_rms  # noqa: E402
from measure.waves import MeasureError, column, read_lines, read_printed, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TYPICAL_CORNER = "tt"
TYPICAL_TEMP = 27.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CONFIG = ROOT / "signoff" / "slabdcm.toml"

BANDWIDTH_LIMITS = (90.0, 300.0)   # Hz
CMRR_LIMIT = 55.0                  # dB
THD_LIMIT = 1.0                    # %
NOISE_BAND = (0.5, 150.0)          # Hz
NOISE_LIMIT = 50.0                 # uVrms
THD_DEFAULT_VIDPP_MV = 50.0        # amplitude of bench/thd.sp without an at= override
MISMATCH_SAMPLES = 100
EXTRACTED = "extracted core, with GM2, bias and test-mode schematics"

MAX_PNG_BYTES = 150_000
DPI = 100
FOOTER_WIDTH = 115  # characters

BUILD = ROOT / "build"
DOC = ROOT / "doc"


class DatasheetError(Exception):
    pass


# VALUES.CSV

@dataclass
class Value:
    row: str
    where: str
    corner: str
    value: float
    unit: str
    sample: int | None = None
    params: dict = field(default_factory=dict)


def parse_where(where):
    """Corner, mismatch sample and at= parameters of a values.csv 'where' field."""
    tokens = where.split()
    if not tokens:
        raise DatasheetError("empty 'where' field")
    corner, rest = tokens[0], tokens[1:]
    if "=" in corner:
        raise DatasheetError(f"'where' {where!r} does not start with a corner")
    sample = None
    params = {}
    index = 0
    while index < len(rest):
        token = rest[index]
        if token == "sample":
            if index + 1 >= len(rest) or not rest[index + 1].isdigit() or sample is not None:
                raise DatasheetError(f"'where' {where!r} has a bad sample number")
            sample = int(rest[index + 1])
            index += 2
            continue
        name, equals, text = token.partition("=")
        if not equals or not name or not text:
            raise DatasheetError(f"'where' {where!r}: cannot read {token!r}")
        try:
            params[name] = float(text)
        except ValueError:
            raise DatasheetError(f"'where' {where!r}: {token!r} is not a number") from None
        index += 1
    return corner, sample, params


def read_values(path):
    """Rows of a signoff spec/values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text_value, unit, _ = fields
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: non-finite value {text_value!r}")
        try:
            corner, sample, params = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.append(Value(row, where, corner, value, unit, sample, params))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def select(values, row, corner=None):
    chosen = [value for value in values if value.row == row
              and (corner is None or value.corner == corner)]
    if not chosen:
        where = f" at {corner}" if corner else ""
        raise DatasheetError(f"no value of row {row!r}{where}")
    return chosen


def run_source(values_path):
    """EXTRACTED or 'schematic', from the core netlist that the run simulated.

    signoff labels a figure 'schematic' in values.csv while any cell of its bench is undrawn, which the
    extracted core's runs always have, so the run's own netlist folder tells the two apart.
    """
    run = Path(values_path).resolve().parent.parent
    extracted = run / "netlists" / "slabdcm_core.spice"
    if extracted.is_file():
        first = read_lines(extracted)[:1]
        if first and "extracted by Magic" in first[0]:
            return EXTRACTED
        raise DatasheetError(f"{extracted}: not a Magic extraction")
    if (run / "netlists" / "slabdcm_core.schematic.spice").is_file():
        return "schematic"
    raise DatasheetError(f"{run}: no slabdcm_core netlist, so its source is unknown")


# MIN, TYP AND MAX

@dataclass
class Summary:
    row: str
    unit: str
    least: float
    least_where: str
    typical: float | None
    greatest: float
    greatest_where: str
    count: int


def typical(values):
    """Value at the typical corner and 27 C, or the median of its mismatch samples."""
    chosen = [value for value in values if value.corner == TYPICAL_CORNER]
    temps = {value.params.get("temp") for value in chosen}
    if len(temps) > 1:
        chosen = [value for value in chosen if value.params.get("temp", TYPICAL_TEMP) == TYPICAL_TEMP]
    if not chosen:
        return None
    if any(value.sample is not None for value in chosen):
        if any(value.sample is None for value in chosen):
            raise DatasheetError(f"row {chosen[0].row!r} mixes samples and plain runs at {TYPICAL_CORNER}")
        return statistics.median(value.value for value in chosen)
    if len(chosen) > 1:
        places = ", ".join(value.where for value in chosen)
        raise DatasheetError(f"row {chosen[0].row!r} has {len(chosen)} typical values ({places})")
    return chosen[0].value


def summarize(values, row, corners=None):
    chosen = select(values, row)
    if corners is not None:
        chosen = [value for value in chosen if value.corner in corners]
        if not chosen:
            raise DatasheetError(f"no value of row {row!r} at {', '.join(corners)}")
    units = {value.unit for value in chosen}
    if len(units) > 1:
        raise DatasheetError(f"row {row!r} comes in units {', '.join(sorted(units))}")
    least = min(chosen, key=lambda value: value.value)
    greatest = max(chosen, key=lambda value: value.value)
    return Summary(row, chosen[0].unit, least.value, least.where, typical(chosen), greatest.value,
                   greatest.where, len(chosen))


def rows_in_order(values):
    return list(dict.fromkeys(value.row for value in values))


def spec_rows(config=CONFIG):
    """Every [[spec]] row of a configuration and its includes, by name."""
    rows = {}
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include")
    if include:
        rows.update(spec_rows(ROOT / include))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(paths, config=CONFIG):
    """Markdown rows of min, typ and max over the values of every given values.csv together.

    A row that names its corners is summarized at those alone, because signoff sim --corner
    also runs it elsewhere.
    """
    specs = spec_rows(config)
    values = []
    runs = {}
    sources = set()
    for path in paths:
        run_values = read_values(path)
        values += run_values
        sources.add(run_source(path))
        for row in rows_in_order(run_values):
            runs.setdefault(row, []).append(run_label(Path(path).parent.parent))
    if len(sources) > 1:
        raise DatasheetError(f"runs of different sources ({', '.join(sorted(sources))}) in one table")
    source = sources.pop()

    lines = ["| Row | Limit | Min | Typ | Max | Unit | Values | Worst at | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows_in_order(values):
        spec = specs.get(row, {})
        corners = spec.get("corners")
        if corners and not any(value.row == row and value.corner in corners for value in values):
            lines.append(f"| {row} | {limit_text(spec)} | | | | | 0 | not run at {', '.join(corners)} "
                         f"| {source} | {', '.join(runs[row])} |")
            continue
        summary = summarize(values, row, corners)
        if "min" in spec and "max" not in spec:
            worst = summary.least_where
        elif "max" in spec and "min" not in spec:
            worst = summary.greatest_where
        else:
            worst = f"{summary.least_where} / {summary.greatest_where}"
        lines.append(
            f"| {row} | {limit_text(spec)} | {number(summary.least)} | {number(summary.typical)} "
            f"| {number(summary.greatest)} | {summary.unit} | {summary.count} | {worst} | {source} "
            f"| {', '.join(runs[row])} |")
    return "\n".join(lines)


# INPUTS OF THE PLOTS

def read_response(path):
    columns = read_wrdata(path)
    freq = column(columns, "frequency")
    gain = column(columns, "gain_db")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise DatasheetError(f"{path}: frequencies must be positive and increasing")
    return freq, gain


def read_thd_sweep(path):
    """Model THD against amplitude: vidpp_mv and thd_pct, one line an amplitude."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: model THD sweep not found (run the model bench first)")
    columns = read_wrdata(path)
    amplitude = column(columns, "vidpp_mv")
    thd = column(columns, "thd_pct")
    if len(amplitude) < 2:
        raise DatasheetError(f"{path}: {len(amplitude)} amplitude, a curve needs two or more")
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise DatasheetError(f"{path}: amplitudes must be positive and increasing")
    if np.any(thd < 0):
        raise DatasheetError(f"{path}: negative THD")
    return amplitude, thd


def sweep_files(folder):
    """values.csv of the sweep runs, in the folder itself or one level down."""
    folder = Path(folder)
    paths = sorted({*folder.glob("spec/values.csv"), *folder.glob("*/spec/values.csv")})
    if not paths:
        raise DatasheetError(f"{folder}: no spec/values.csv of a THD sweep (make sweeps)")
    return paths


def sweep_points(paths, corner=TYPICAL_CORNER):
    """Transistor THD points (vidpp in mV, THD in %) of the row thd, and the files that hold them.

    Values of other sweeps in the same folder (another row, or thd at another temperature or input CM)
    are passed over.
    """
    points = []
    used = []
    for path in paths:
        for value in read_values(path):
            if value.row != "thd" or value.corner != corner or set(value.params) - {"vidpp"}:
                continue
            vidpp_mv = 1000 * value.params["vidpp"] if "vidpp" in value.params else THD_DEFAULT_VIDPP_MV
            points.append((vidpp_mv, value.value))
            if path not in used:
                used.append(path)
    if not points:
        raise DatasheetError(f"no value of row 'thd' at {corner} in {', '.join(map(str, paths))}")
    return sorted(points), used


def printed_figure(folder, name):
    """A figure that a bench printed as name = value in one of its logs."""
    found = set()
    for log in sorted(Path(folder).glob("*.log")):
        values = read_printed(read_lines(log))
        if name in values:
            found.add(values[name])
    if not found:
        raise DatasheetError(f"{folder}: no {name} printed in its logs")
    if len(found) > 1:
        raise DatasheetError(f"{folder}: {name} printed with {len(found)} different values")
    return found.pop()


def read_noise(path):
    columns = read_wrdata(path)
    return column(columns, "frequency"), column(columns, "inoise_spectrum")


def mismatch_samples(path, row="cmrr", expected=MISMATCH_SAMPLES):
    chosen = select(read_values(path), row)
    if any(value.sample is None for value in chosen):
        raise DatasheetError(f"{path}: row {row!r} has values that are no mismatch sample")
    numbers = [value.sample for value in chosen]
    if len(set(numbers)) != len(numbers):
        raise DatasheetError(f"{path}: row {row!r} repeats a sample")
    if expected is not None and len(chosen) != expected:
        raise DatasheetError(f"{path}: row {row!r} has {len(chosen)} samples, expected {expected}")
    return np.array([value.value for value in chosen])


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, footer):
    lines = textwrap.wrap(footer, FOOTER_WIDTH)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.012 + 0.022 * len(lines), 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    print(f"datasheet: wrote {run_label(path)} ({size} bytes)")


def run_label(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def plot_bode(run, out):
    values_path = Path(run) / "spec" / "values.csv"
    values = read_values(values_path)
    source = run_source(values_path)
    curves = {}
    for corner in CORNERS:
        freq, gain = read_response(Path(run) / "spec" / "bandwidth" / corner / "response.txt")
        curves[corner] = freq, gain, select(values, "bandwidth", corner)[0].value

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, (freq, gain, edge) in curves.items():
        line, = axes.semilogx(freq, gain, label=f"{corner}, -3 dB at {edge:.1f} Hz")
        axes.plot([edge], [np.interp(math.log(edge), np.log(freq), gain)], "o", color=line.get_color())
    axes.axvspan(*BANDWIDTH_LIMITS, color="0.9", zorder=0, label="-3 dB limits, 90 to 300 Hz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title("Differential gain")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, f"{source}, run {run_label(run)}")


def plot_thd(model_run, sweep_paths, out):
    amplitude, thd = read_thd_sweep(Path(model_run) / "thd_sweep.txt")
    at_typical = printed_figure(model_run, "thd_transistor_pct")
    points, used = sweep_points(sweep_paths)
    points = sorted(points + [(THD_DEFAULT_VIDPP_MV, at_typical)])
    sources = ", ".join(sorted({run_source(path) for path in used}))
    runs = ", ".join(run_label(Path(path).parent.parent) for path in used)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.semilogy(amplitude, thd, "-", label="Verilog-A model, tt")
    axes.semilogy([point[0] for point in points], [point[1] for point in points], "o",
                  label="transistors, tt")
    axes.axhline(THD_LIMIT, color="C3", linestyle="--", linewidth=0.8, label="limit, 1 % at 50 and 80 mVpp")
    axes.set_xlabel("Differential input amplitude (mVpp)")
    axes.set_ylabel("THD at 50 Hz (%)")
    axes.set_title("Distortion against amplitude")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, f"model and the 50 mVpp point: run {run_label(model_run)}; "
                      f"points at other amplitudes ({sources}): {runs}")


def plot_noise(run, out):
    path = Path(run) / "spec" / "noise" / "tt" / "noise.txt"
    freq, density = read_noise(path)
    source = run_source(Path(run) / "spec" / "values.csv")
    inside = freq[(freq > NOISE_BAND[0]) & (freq < NOISE_BAND[1])]
    edges = np.concatenate([inside, [NOISE_BAND[1]]])
    try:
        running = np.array([band_rms(freq, density, NOISE_BAND[0], edge) for edge in edges])
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    total = running[-1]

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.loglog(freq, 1e6 * density, label="density, tt")
    axes.axvspan(*NOISE_BAND, color="0.92", zorder=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred density (uV/sqrt(Hz))")
    axes.yaxis.set_major_formatter(plt.matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(plt.matplotlib.ticker.ScalarFormatter())
    axes.set_title(f"Input-referred noise, 0.5 to 150 Hz: {1e6 * total:.1f} uVrms (limit {NOISE_LIMIT:g})",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    integrated = axes.twinx()
    integrated.semilogx(edges, 1e6 * running, color="C1", label="integrated from 0.5 Hz")
    integrated.set_ylabel("Integrated noise (uVrms)")
    integrated.set_ylim(0, 1.1 * max(1e6 * total, NOISE_LIMIT))
    integrated.axhline(NOISE_LIMIT, color="C3", linestyle="--", linewidth=0.8, label="limit")
    handles = axes.get_legend_handles_labels()[0] + integrated.get_legend_handles_labels()[0]
    integrated.legend(handles, [handle.get_label() for handle in handles], fontsize=8, loc="center right")
    save(figure, out, f"{source}, run {run_label(run)}")


def plot_cmrr(runs, out, expected=MISMATCH_SAMPLES):
    samples = {}
    sources = set()
    for corner in CORNERS:
        path = Path(runs) / corner / "spec" / "values.csv"
        samples[corner] = mismatch_samples(path, expected=expected)
        sources.add(run_source(path))
    low = math.floor(min(CMRR_LIMIT, *(min(values) for values in samples.values())) / 2) * 2
    high = math.ceil(max(max(values) for values in samples.values()) / 2) * 2
    bins = np.arange(low, high + 2, 2)

    plt = pyplot()
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(6.4, 5.6), sharex=True)
    for plot, corner in zip(axes, CORNERS):
        values = samples[corner]
        plot.hist(values, bins=bins, color="C0")
        plot.axvline(CMRR_LIMIT, color="C3", linestyle="--", linewidth=0.8)
        plot.set_ylabel("Samples")
        plot.set_title(f"{corner}: {len(values)} samples, worst {min(values):.1f} dB, "
                       f"median {np.median(values):.1f} dB", fontsize=9)
    axes[-1].set_xlabel(f"CMRR at 50 Hz (dB), limit {CMRR_LIMIT:g} dB")
    save(figure, out, f"{', '.join(sorted(sources))}, runs {run_label(runs)}/{{{','.join(CORNERS)}}}")


# COMMAND LINE

PLOTS = ("bode", "thd", "noise", "cmrr")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)

    plot = commands.add_parser("plot")
    plot.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)} (default: all)")
    plot.add_argument("--runs", default=str(BUILD / "datasheet"), help="folder of the datasheet's runs")
    plot.add_argument("--mismatch", default=str(BUILD / "mismatch"))
    plot.add_argument("--sweeps", default=str(BUILD / "sweeps"))
    plot.add_argument("--samples", type=int, default=MISMATCH_SAMPLES)
    plot.add_argument("--doc", default=str(DOC))

    summary = commands.add_parser("table")
    summary.add_argument("values", nargs="+", help="spec/values.csv files")

    args = parser.parse_args(argv)
    if args.command == "table":
        try:
            print(table(args.values))
        except (DatasheetError, MeasureError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            raise SystemExit(1) from None
        return

    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        print(f"datasheet: no plot named {', '.join(unknown)} (have {', '.join(PLOTS)})", file=sys.stderr)
        raise SystemExit(1)
    runs = Path(args.runs)
    doc = Path(args.doc)
    sweeps = Path(args.sweeps)
    drawers = {
        "bode": lambda: plot_bode(runs / "bandwidth", doc / "datasheet_gain.png"),
        "thd": lambda: plot_thd(runs / "model" / "spec" / "model" / "tt", sweep_files(sweeps),
                                doc / "datasheet_thd.png"),
        "noise": lambda: plot_noise(runs / "noise", doc / "datasheet_noise.png"),
        "cmrr": lambda: plot_cmrr(args.mismatch, doc / "datasheet_cmrr.png", args.samples),
    }

    # Every plot is tried, so that one missing run does not hide the state of the others.
    failed = []
    for name in args.plots or PLOTS:
        try:
            drawers[name]()
        except (DatasheetError, MeasureError) as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet: not drawn: {', '.join(failed)}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()

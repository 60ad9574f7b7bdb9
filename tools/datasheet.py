#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import cases  # noqa: E402
from measure.noise import band_rms  # noqa: E402
from measure.waves import MeasureError, column, read_lines, read_printed, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED = "extracted core, with GM2, bias and test-mode schematics"
CONFIG = "signoff/slabdcm.toml"
BUILD = ROOT / "build"
DOC = ROOT / "doc"
SAMPLES = 30
CMRR_SAMPLES = 10

# RUNS
# Name: folder under build/, the target that makes it, and its signoff sim arguments. The CMRR runs of make
# mismatch and the model run of make sweeps take too long to repeat in make datasheet.
RUNS = {
    "corners": ("datasheet/corners", "make datasheet",
                "function bandwidth power offset thd noise startup --corner tt,ss_cold,ff_hot --samples 0"),
    "amplitudes": ("datasheet/amplitudes", "make datasheet", "thd --corner tt --at vidpp=0.02,0.08,0.15 --samples 0"),
    "iref": ("datasheet/iref", "make datasheet",
             "function bandwidth power offset --corner tt,ss_cold,ff_hot --at iref=4n,6n --samples 0"),
    "mismatch": ("datasheet/mismatch", "make datasheet",
                 f"power offset psrr --corner tt,ss_cold,ff_hot --samples {SAMPLES}"),
    "iref_cmrr": ("datasheet/iref_cmrr", "make datasheet",
                  f"cmrr --corner tt,ss_cold,ff_hot --at iref=4n,6n --samples {CMRR_SAMPLES}"),
    **{f"cmrr_{corner}": (f"mismatch/{corner}", "make mismatch", f"cmrr --corner {corner} --samples 100")
       for corner in CORNERS},
    "sweeps": ("sweeps/model", "make sweeps", "model --corner tt,ss_cold,ff_hot"),
}
CMRR_RUNS = tuple(f"cmrr_{corner}" for corner in CORNERS)

# TABLES
# Figure, condition, bench.figure, unit, runs, and the specification rows that give the limit
ELECTRICAL = [
    ("Passband gain", "20 mVpp differential at 10 Hz through the electrodes", "function.gain_db", "dB",
     ("corners",), ("function", "function_typical")),
    ("-3 dB bandwidth", "differential", "bandwidth.f3db_hz", "Hz", ("corners",), ("bandwidth",)),
    ("CMRR at 50 Hz", "20 mV CM sine, one lead doubled, 100 samples a corner", "cmrr.cmrr_db", "dB", CMRR_RUNS,
     ("cmrr",)),
    ("PSRR at 50 Hz", f"10 mV on VDD, {SAMPLES} samples a corner", "psrr.psrr_db", "dB", ("mismatch",), ()),
    ("Supply to output CM gain at 50 Hz", f"10 mV on VDD, {SAMPLES} samples a corner", "psrr.supply_cm_db", "dB",
     ("mismatch",), ()),
    ("Input-referred offset", f"{SAMPLES} samples a corner", "offset.offset_mv", "mV", ("mismatch",), ()),
    ("Output CM level", f"inputs at 0.27 V, corners and {SAMPLES} samples a corner", "offset.ocm_mv", "mV",
     ("corners", "mismatch"), ()),
    ("Supply power", f"IREF excluded, corners and {SAMPLES} samples a corner", "power.power_nw", "nW",
     ("corners", "mismatch"), ("power",)),
    ("THD", "50 mVpp differential at 50 Hz", "thd.thd_pct", "%", ("corners",), ("thd",)),
    ("Input-referred noise", "0.5 to 150 Hz, from .noise", "noise.noise_uvrms", "uVrms", ("corners",), ("noise",)),
    ("Start-up", "outputs within 1 mV after a 100 us VDD ramp", "startup.settle_ms", "ms", ("corners",),
     ("startup",)),
]
# At 5 nA from the runs named first, at 4 and 6 nA from the last
REFERENCE = [
    ("Passband gain", "function.gain_db", "dB", ("corners", "iref")),
    ("-3 dB bandwidth", "bandwidth.f3db_hz", "Hz", ("corners", "iref")),
    ("Supply power", "power.power_nw", "nW", ("corners", "iref")),
    ("Output CM level", "offset.ocm_mv", "mV", ("corners", "iref")),
    (f"CMRR at 50 Hz, {CMRR_SAMPLES} samples a corner", "cmrr.cmrr_db", "dB", (*CMRR_RUNS, "iref_cmrr")),
]

NOISE_BAND = (0.5, 150.0)  # Hz
NOISE_LIMIT = 50.0         # uVrms
THD_LIMIT = 1.0            # %
THD_VIDPP_MV = 50.0        # the thd bench without an at= override
CMRR_LIMIT = 55.0          # dB
BANDWIDTH_LIMITS = (90.0, 300.0)
MIM_MARGIN = 2.0           # um around each MIM plate
MAX_PNG_BYTES = 150_000

DEVICE = re.compile(r"^x\S+\s.*?(sky130_fd_pr__\w+)\s+(.*)$", re.I)
SUMMARY = re.compile(r"[A-Za-z_]\w*=[-+]?[\d.]+(e[-+]?\d+)?(\.\.[-+]?[\d.]+(e[-+]?\d+)?\(sigma [\d.e+-]+\))?")


class DatasheetError(Exception):
    pass


# RUN FOLDERS

@dataclass(frozen=True)
class Value:
    corner: str
    sample: int | None
    params: tuple
    value: float

    def place(self):
        words = [self.corner, *(f"{name}={text}" for name, text in self.params)]
        return " ".join(words + ([f"sample {self.sample}"] if self.sample else []))


def parse_case(name):
    """Corner, sample and at= parameters of a case folder such as ff_hot_iref_4n_sample_3."""
    try:
        return cases.parse_case(name, CORNERS)
    except cases.CaseError as error:
        raise DatasheetError(str(error)) from None


def run_folder(name):
    return BUILD / RUNS[name][0]


def check_run(folder):
    """Refuse a run whose log shows a failed simulation, or whose core was not extracted."""
    log = Path(f"{folder}.log")
    lines = read_lines(log)
    if not lines or not lines[-1].startswith("Not a sign-off."):
        raise DatasheetError(f"{log}: signoff sim did not finish")
    for line in lines[:-1]:
        label, colon, summary = line.partition(": ")
        if colon and not line.startswith("row ") and not all(map(SUMMARY.fullmatch, summary.split(", "))):
            raise DatasheetError(f"{log}: {label}: {summary}")
    netlist = Path(folder) / "netlists" / "slabdcm_core.spice"
    if not netlist.is_file() or "extracted by Magic" not in read_lines(netlist)[0]:
        raise DatasheetError(f"{folder}: the core was not extracted")


def read_figure(folder, source):
    """Every value of bench.figure printed in one run, in each case's run.log or post.log."""
    bench, figure = source.split(".")
    cases = Path(folder) / "spec" / bench
    if not cases.is_dir():
        raise DatasheetError(f"{cases}: not found")
    values = []
    for case in sorted(path for path in cases.iterdir() if path.is_dir()):
        printed = {}
        for log in ("run.log", "post.log"):
            if (case / log).is_file():
                printed |= read_printed(read_lines(case / log))
        if figure not in printed or not math.isfinite(printed[figure]):
            raise DatasheetError(f"{case}: no {figure} printed")
        values.append(Value(*parse_case(case.name), printed[figure]))
    if not values:
        raise DatasheetError(f"{cases}: no runs")
    return values


def select_cases(values, command, label):
    """The values of every corner, at= value and sample that a run's command asks for, each exactly once.

    A row of the bench can add cases of its own (a nominal run beside the samples, or its own at= values),
    which are left out.
    """
    words = command.split()
    option = dict(zip(words, words[1:]))
    wanted = list(range(1, int(option.get("--samples", 0)) + 1)) or [None]
    grid = [()]
    for name, texts in (words[index + 1].split("=") for index, word in enumerate(words) if word == "--at"):
        grid = [point + ((name, text),) for point in grid for text in texts.split(",")]
    chosen = []
    for corner in option["--corner"].split(","):
        for point in grid:
            found = [value for value in values if value.corner == corner and value.params == tuple(sorted(point))
                     and (value.sample is None) == (wanted == [None])]
            if sorted(value.sample or 0 for value in found) != [sample or 0 for sample in wanted]:
                raise DatasheetError(f"{label}: {' '.join([corner, *map('='.join, point)])} holds samples "
                                     f"{sorted(value.sample or 0 for value in found)}, expected {wanted}")
            chosen += found
    return chosen


def gather(source, runs):
    values = []
    for name in runs:
        folder = run_folder(name)
        check_run(folder)
        values += select_cases(read_figure(folder, source), RUNS[name][2], f"{folder}/spec/{source.split('.')[0]}")
    return values


# TABLES

def summarize(values):
    """Least, typical and greatest. Typical is tt without mismatch, else the median of the tt samples."""
    if not values:
        raise DatasheetError("no values")
    plain = [value.value for value in values if value.corner == "tt" and value.sample is None]
    samples = [value.value for value in values if value.corner == "tt" and value.sample is not None]
    if len(plain) > 1:
        raise DatasheetError(f"{len(plain)} typical values")
    typical = plain[0] if plain else statistics.median(samples) if samples else None
    return min(values, key=lambda value: value.value), typical, max(values, key=lambda value: value.value)


def cells(values):
    least, typical, greatest = summarize(values)
    return (f"{least.value:.4g} ({least.place()}) | {'' if typical is None else f'{typical:.4g}'} "
            f"| {greatest.value:.4g} ({greatest.place()})")


def spec_rows(config=ROOT / CONFIG):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = spec_rows(ROOT / data["include"]) if "include" in data else {}
    return rows | {row["name"]: row for row in data.get("spec", [])}


def limit(rows, names):
    texts = []
    for row in (rows[name] for name in names):
        low, high = (f"{row[key]:g}" if key in row else "" for key in ("min", "max"))
        text = f"{low} to {high}" if low and high else f"at least {low}" if low else f"at most {high}"
        texts.append(text + (" (tt)" if row.get("corners") == ["tt"] else ""))
    return "; ".join(texts)


def electrical_table(rows):
    lines = ["| Figure | Condition | Min | Typ | Max | Unit | Limit | Run |", "|---" * 8 + "|"]
    for figure, condition, source, unit, runs, names in ELECTRICAL:
        lines.append(f"| {figure} | {condition} | {cells(gather(source, runs))} | {unit} | {limit(rows, names)} "
                     f"| {', '.join(runs)} |")
    return "\n".join(lines)


def reference_table():
    lines = ["| Figure | IREF | Min | Typ | Max | Unit | Run |", "|---" * 7 + "|"]
    for figure, source, unit, runs in REFERENCE:
        # The first ten samples of make mismatch are the same draws as the iref_cmrr run's.
        nominal = [value for value in gather(source, runs[:-1]) if (value.sample or 0) <= CMRR_SAMPLES]
        varied = gather(source, runs[-1:])
        lines.append(f"| {figure} | 5 nA | {cells(nominal)} | {unit} | {', '.join(runs[:-1])} |")
        for level in ("4n", "6n"):
            chosen = [value for value in varied if ("iref", level) in value.params]
            lines.append(f"| {figure} | {level[:-1]} nA | {cells(chosen)} | {unit} | {runs[-1]} |")
    return "\n".join(lines)


def runs_table():
    lines = ["| Run | Target | Command | Finished |", "|---" * 4 + "|"]
    for name, (folder, target, command) in RUNS.items():
        log = Path(f"{BUILD / folder}.log")
        if not log.is_file():
            raise DatasheetError(f"{log}: not found ({target})")
        date = time.strftime("%Y-%m-%d %H:%M", time.localtime(log.stat().st_mtime))
        lines.append(f"| {name} | `{target}` | `signoff sim {CONFIG} {command} --out build/{folder}` | {date} |")
    return "\n".join(lines)


# AREA

def device_area(path):
    """Gate, source and drain area of the transistors, and the capacitors' area, in um2.

    A MOS device with drain, source and body on one net is a capacitor. A MIM capacitor counts with
    MIM_MARGIN on every side. A parasitic diode stands for wells that its devices already count.
    """
    mos = capacitors = 0.0
    for line in read_lines(path):
        match = DEVICE.match(line.split(";")[0].strip())
        if not match or "parasitic__diode" in match[1]:
            continue
        size = {key.lower(): float(text) for key, text in re.findall(r"(\w+)=([-+\d.e]+)", match[2])}
        nodes = line.split()[1:5]
        try:
            if "cap_mim" in match[1]:
                capacitors += (size["w"] + 2 * MIM_MARGIN) * (size["l"] + 2 * MIM_MARGIN)
            elif nodes[0] == nodes[2] == nodes[3]:
                capacitors += size["w"] * size["l"] + size["as"] + size["ad"]
            else:
                mos += size["w"] * size["l"] + size["as"] + size["ad"]
        except KeyError as error:
            raise DatasheetError(f"{path}: {line.split()[0]} has no {error.args[0]}") from None
    return mos, capacitors


def area_table(size_path):
    """The core's GDS area, and the other blocks' transistors scaled by the core's own routing factor."""
    fields = read_lines(size_path)[0].split() if Path(size_path).is_file() else []
    if len(fields) != 2:
        raise DatasheetError(f"{size_path}: expected the core's width and height in um")
    width, height = map(float, fields)
    core = sum(device_area(ROOT / "netlist" / f"slabdcm_{name}.spice")[0] for name in ("gm1", "extractor", "cmamp"))
    factor = width * height / core
    total = width * height
    lines = ["| Block | Transistors (um2) | Capacitors (um2) | Area (um2) | Source |", "|---" * 5 + "|",
             f"| slabdcm_core | {core:.0f} | | {total:.0f} | GDS, {width:g} x {height:g} um |"]
    for name in ("gm2", "bias", "testmode", "filter", "cd"):
        mos, capacitors = device_area(ROOT / "netlist" / f"slabdcm_{name}.spice")
        total += factor * mos + capacitors
        lines.append(f"| slabdcm_{name} | {mos:.0f} | {capacitors:.0f} | {factor * mos + capacitors:.0f} | estimate |")
    lines.append(f"| channel | | | {total:.0f} | estimate |")
    return "\n".join(lines) + f"\n\nRouting factor of the drawn core: {factor:.2f}."


def gds_size(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


# PLOTS

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (make datasheet installs it)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def axes_for(title, xlabel, ylabel, size=(6.4, 4.0)):
    figure, axes = pyplot().subplots(figsize=size)
    axes.set(title=title, xlabel=xlabel, ylabel=ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, path, runs):
    footer = f"{EXTRACTED}; {runs}"
    figure.text(0.01, 0.005, "\n".join(textwrap.wrap(footer, 115)), fontsize=7, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    if Path(path).stat().st_size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: more than {MAX_PNG_BYTES} bytes")
    print(f"datasheet: wrote {path}")


def read_thd_sweep(path):
    """Model THD against amplitude: columns vidpp_mv and thd_pct."""
    columns = read_wrdata(path)
    amplitude, thd = column(columns, "vidpp_mv"), column(columns, "thd_pct")
    if len(amplitude) < 2 or np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise DatasheetError(f"{path}: amplitudes must be two or more, positive and increasing")
    if np.any(thd < 0):
        raise DatasheetError(f"{path}: negative THD")
    return amplitude, thd


def plot_gain(path):
    figure, axes = axes_for("Differential gain", "Frequency (Hz)", "Differential gain (dB)")
    edges = {value.corner: value.value for value in gather("bandwidth.f3db_hz", ["corners"])}
    for corner in CORNERS:
        columns = read_wrdata(run_folder("corners") / "spec" / "bandwidth" / corner / "response.txt")
        freq, gain = column(columns, "frequency"), column(columns, "gain_db")
        line, = axes.semilogx(freq, gain, label=f"{corner}, -3 dB at {edges[corner]:.1f} Hz")
        axes.plot([edges[corner]], [np.interp(edges[corner], freq, gain)], "o", color=line.get_color())
    axes.axvspan(*BANDWIDTH_LIMITS, color="0.9", zorder=0, label="-3 dB limits, 90 to 300 Hz")
    axes.legend(fontsize=8)
    save(figure, path, "corners run")


def plot_thd(path):
    amplitude, thd = read_thd_sweep(run_folder("sweeps") / "spec" / "model" / "tt" / "thd_sweep.txt")
    points = [(THD_VIDPP_MV, value.value) for value in gather("thd.thd_pct", ["corners"]) if value.corner == "tt"]
    points += [(1000 * float(value.params[0][1]), value.value) for value in gather("thd.thd_pct", ["amplitudes"])]
    figure, axes = axes_for("Distortion against amplitude", "Differential input amplitude (mVpp)",
                            "THD at 50 Hz (%)")
    axes.semilogy(amplitude, thd, "-", label="Verilog-A model, tt")
    axes.semilogy(*zip(*sorted(points)), "o", label="transistors, tt")
    axes.axhline(THD_LIMIT, color="C3", linestyle="--", linewidth=0.8, label="limit, 1 % at 50 and 80 mVpp")
    axes.legend(fontsize=8)
    save(figure, path, "points from the corners and amplitudes runs, model curve from the sweeps run")


def plot_noise(path):
    gather("noise.noise_uvrms", ["corners"])
    columns = read_wrdata(run_folder("corners") / "spec" / "noise" / "tt" / "noise.txt")
    freq, density = column(columns, "frequency"), column(columns, "inoise_spectrum")
    edges = np.concatenate([freq[(freq > NOISE_BAND[0]) & (freq < NOISE_BAND[1])], [NOISE_BAND[1]]])
    running = 1e6 * np.array([band_rms(freq, density, NOISE_BAND[0], edge) for edge in edges])
    figure, axes = axes_for(f"Input-referred noise, 0.5 to 150 Hz: {running[-1]:.1f} uVrms (limit {NOISE_LIMIT:g})",
                            "Frequency (Hz)", "Input-referred density (uV/sqrt(Hz))")
    axes.title.set_fontsize(10)
    axes.loglog(freq, 1e6 * density, label="density, tt")
    axes.yaxis.set_major_formatter(pyplot().matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(pyplot().matplotlib.ticker.ScalarFormatter())
    axes.axvspan(*NOISE_BAND, color="0.92", zorder=0)
    integrated = axes.twinx()
    integrated.semilogx(edges, running, color="C1", label="integrated from 0.5 Hz")
    integrated.axhline(NOISE_LIMIT, color="C3", linestyle="--", linewidth=0.8, label="limit")
    integrated.set(ylabel="Integrated noise (uVrms)", ylim=(0, 1.1 * max(running[-1], NOISE_LIMIT)))
    handles = axes.get_legend_handles_labels()[0] + integrated.get_legend_handles_labels()[0]
    integrated.legend(handles, [handle.get_label() for handle in handles], fontsize=8, loc="center right")
    save(figure, path, "corners run")


def plot_cmrr(path):
    samples = {corner: np.array([value.value for value in gather("cmrr.cmrr_db", [f"cmrr_{corner}"])])
               for corner in CORNERS}
    low = math.floor(min(CMRR_LIMIT, *(values.min() for values in samples.values())) / 2) * 2
    high = math.ceil(max(values.max() for values in samples.values()) / 2) * 2
    figure, axes = pyplot().subplots(len(CORNERS), 1, figsize=(6.4, 5.6), sharex=True)
    for plot, (corner, values) in zip(axes, samples.items()):
        plot.hist(values, bins=np.arange(low, high + 2, 2), color="C0")
        plot.axvline(CMRR_LIMIT, color="C3", linestyle="--", linewidth=0.8)
        plot.set_ylabel("Samples")
        plot.set_title(f"{corner}: {len(values)} samples, worst {values.min():.1f} dB, "
                       f"median {np.median(values):.1f} dB", fontsize=9)
    axes[-1].set_xlabel(f"CMRR at 50 Hz (dB), limit {CMRR_LIMIT:g} dB")
    save(figure, path, f"{', '.join(CMRR_RUNS)} runs (make mismatch)")


# DOCUMENT

def splice(text, name, body):
    begin, end = f"<!-- {name}: written by tools/datasheet.py -->", f"<!-- end of {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"the datasheet has no single block {name!r}")
    return text[:text.index(begin) + len(begin)] + "\n" + body + "\n" + text[text.index(end):]


def write_tables(doc, size_path):
    blocks = {"runs": runs_table(), "electrical": electrical_table(spec_rows()), "reference": reference_table(),
              "area": area_table(size_path)}
    text = doc.read_text()
    for name, body in blocks.items():
        text = splice(text, name, body)
    doc.write_text(text)
    print(f"datasheet: wrote {doc}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("runs", help="each run of make datasheet: its name and signoff sim arguments")
    size = commands.add_parser("size", help="width and height of a GDS's top cell in um")
    size.add_argument("gds")
    write = commands.add_parser("write", help="the datasheet's tables and plots")
    write.add_argument("--doc", default=str(DOC / "datasheet.md"))
    write.add_argument("--size", default=str(BUILD / "datasheet" / "core_size.txt"))
    args = parser.parse_args(argv)

    if args.command == "runs":
        for name, (_, target, command) in RUNS.items():
            if target == "make datasheet":
                print(name, command)
        return
    if args.command == "size":
        print("{:.3f} {:.3f}".format(*gds_size(args.gds)))
        return

    # Every part is tried, so that one missing run does not hide the state of the others.
    doc = Path(args.doc)
    parts = {"tables": lambda: write_tables(doc, args.size)}
    for name, draw in {"gain": plot_gain, "thd": plot_thd, "noise": plot_noise, "cmrr": plot_cmrr}.items():
        parts[name] = lambda draw=draw, name=name: draw(doc.parent / f"datasheet_{name}.png")
    failed = []
    for name, part in parts.items():
        try:
            part()
        except (DatasheetError, MeasureError) as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet: not written: {', '.join(failed)}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()

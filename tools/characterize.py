#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "characterize"
DOC = ROOT / "doc" / "devices.md"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
JUNCTION_TEMP = 70.0
MAX_WORKERS = 3

# CORNERS
CORNERS = [
    # name, fet corner, res/cap parameter files, rescap pair, temperature (C)
    ("tt", "tt", "nom", "res_typical__cap_typical", 27.0),
    ("ss_cold", "ss", "high", "res_high__cap_high", 0.0),
    ("ff_hot", "ff", "low", "res_low__cap_low", 70.0),
]

# DEVICES
PU = dict(model="sky130_fd_pr__pfet_01v8", w=400, l=0.35, nf=40, area=58, drain_area=60.9,
          perimeter=411.6, drain_perimeter=432.18)
UNITS = [
    # name, model, polarity, W, L, as=ad, ps=pd
    ("TU", "sky130_fd_pr__pfet_01v8_lvt", "p", 4, 8, 1.16, 8.58),
    ("LU", "sky130_fd_pr__nfet_01v8_lvt", "n", 15, 20, 4.35, 30.58),
    ("SU", "sky130_fd_pr__nfet_01v8_lvt", "n", 0.42, 20, 0.1218, 1.42),
    ("NU", "sky130_fd_pr__nfet_01v8_lvt", "n", 2, 8, 0.58, 4.58),
]
JUNCTIONS = [
    # name, W, L, as=ad, ps=pd (source and drain tied, nf=1)
    ("JA", 10, 0.35, 2.9, 20.58),
    ("JB", 10, 0.35, 29.0, 25.8),
    ("JC", 10, 0.35, 2.9, 60.58),
    ("JD", 20, 0.35, 2.9, 20.58),
]

# BIAS POINTS
PU_SOURCE = [0.40, 0.45, 0.50, 0.55]
PU_FORWARD = [0.0, 0.1, 0.2, 0.3, 0.4]
PU_DRAIN = 0.20
PU_TARGET_CURRENT = 5e-9
UNIT_VGS = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
UNIT_VDS = 0.20
UNIT_VDS_GDS = 0.14
UNIT_CURRENT = 2e-9
JUNCTION_FORWARD = [0.10, 0.15, 0.20, 0.25, 0.30, 0.40]
SWEEP_STEP = 0.001
SWEEP_STOP = 0.8
MATCH = 1e-6
GMIN = 1e-18  # S
FIT_RESIDUAL = 5e-3


class CharacterizeError(Exception):
    pass


def inner(instance, model, parameter):
    return f"@m.{instance}.m{model}[{parameter}]"


def model_includes(fet, rescap_params, rescap):
    files = [
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{rescap_params}.spice",
        f"continuous/parameters_cap_{rescap_params}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"corners/{fet}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    paths = [COMBINED / name for name in files]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise CharacterizeError("model files not found: " + ", ".join(missing))
    return paths


# OUTPUT FILES AND THEIR COLUMNS
def output_columns():
    pu_model = PU["model"]
    pu = ["v(ps)", "v(fwd)"] + [inner("xpu", pu_model, p) for p in ("id", "gm", "gmbs", "gds")] + ["i(vpw)"]
    units = ["v(g)", "v(dn)"]
    for name, model, *_ in UNITS:
        units += [inner("x" + name.lower(), model, p) for p in ("id", "gm", "gds")]
    junction = ["v(jf)"] + [f"i(vw{name.lower()})" for name, *_ in JUNCTIONS]
    return {"pu.txt": pu, "unit_vds200.txt": units, "unit_vds140.txt": units, "junction.txt": junction}


def write_deck(corner, folder):
    name, fet, rescap_params, rescap, temperature = corner
    columns = output_columns()
    lines = [f"* device characterization, {name}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                      "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {path}" for path in model_includes(fet, rescap_params, rescap)]
    lines.append(f".option temp={temperature}")

    # The default gmin of 1 pS across every junction adds a current of the same size as the junction
    # currents at low forward bias, so it is lowered for these all-driven benches.
    lines.append(f".option gmin={GMIN}")

    lines.append("\n* BULK-DRIVEN PAIR UNIT")
    lines += [
        f"vpd pd 0 {PU_DRAIN}",
        "vpg pg 0 0",
        f"vps ps 0 {PU_SOURCE[0]}",
        "vfwd fwd 0 0",
        "epw pwe 0 ps fwd 1",
        "vpw pw pwe 0",
        f"xpu pd pg ps pw {PU['model']} w={PU['w']} l={PU['l']} nf={PU['nf']} as={PU['area']} "
        f"ad={PU['drain_area']} ps={PU['perimeter']} pd={PU['drain_perimeter']}",
    ]

    # The pfet unit shares the nfet gate and drain sources through inverting copies.
    lines.append("\n* MIRROR AND LOAD UNITS")
    lines += ["vg g 0 0", "egp gp 0 g 0 -1", f"vds dn 0 {UNIT_VDS}", "edp dp 0 dn 0 -1"]
    for unit, model, polarity, width, length, area, perimeter in UNITS:
        nodes = "dp gp 0 0" if polarity == "p" else "dn g 0 0"
        lines.append(f"x{unit.lower()} {nodes} {model} w={width} l={length} "
                     f"as={area} ad={area} ps={perimeter} pd={perimeter}")

    lines.append("\n* SOURCE-WELL JUNCTION")
    lines.append(f"vjf jf 0 {JUNCTION_FORWARD[0]}")
    for unit, width, length, area, perimeter in JUNCTIONS:
        well = "w" + unit.lower()
        lines.append(f"v{well} {well} 0 0")
        lines.append(f"x{unit.lower()} jf jf jf {well} sky130_fd_pr__pfet_01v8 w={width} l={length} "
                     f"as={area} ad={area} ps={perimeter} pd={perimeter}")

    saved = sorted({vector for vectors in columns.values() for vector in vectors})
    lines += [
        "\n.control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(saved),
        f"dc vfwd {PU_FORWARD[0]} {PU_FORWARD[-1]} 0.1 vps {PU_SOURCE[0]} {PU_SOURCE[-1]} 0.05",
        "wrdata pu.txt " + " ".join(columns["pu.txt"]),
        f"dc vg 0 {SWEEP_STOP} {SWEEP_STEP}",
        "wrdata unit_vds200.txt " + " ".join(columns["unit_vds200.txt"]),
        f"alter vds dc={UNIT_VDS_GDS}",
        f"dc vg 0 {SWEEP_STOP} {SWEEP_STEP}",
        "wrdata unit_vds140.txt " + " ".join(columns["unit_vds140.txt"]),
        f"option temp={JUNCTION_TEMP}",
        f"dc vjf {JUNCTION_FORWARD[0]} {JUNCTION_FORWARD[-1]} 0.05",
        "wrdata junction.txt " + " ".join(columns["junction.txt"]),
        "echo characterize done",
        ".endc",
        ".end",
    ]
    deck = folder / "characterize.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# RUN AND PARSE
LOG_PROBLEM = re.compile(r"error|warning|fail|abort|singular|converge|no such|unknown|not found", re.IGNORECASE)


def read_table(path, expected):
    if not path.is_file():
        raise CharacterizeError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CharacterizeError(f"{path} has no data")
    header = lines[0].split()
    if header[1:] != expected:
        raise CharacterizeError(f"{path} columns {header[1:]} differ from {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise CharacterizeError(f"{path}:{number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacterizeError(f"{path}:{number} cannot be parsed: {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharacterizeError(f"{path} contains NaN or infinite values")
    return {name: data[:, index + 1] for index, name in enumerate(expected)}


def run_corner(corner):
    folder = BUILD / corner[0]
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    deck = write_deck(corner, folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CharacterizeError(f"{corner[0]}: ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    problems = [line for line in log.splitlines() if LOG_PROBLEM.search(line)]
    if problems:
        raise CharacterizeError(f"{corner[0]}: ngspice reported: " + " | ".join(problems[:5]))
    if "characterize done" not in log:
        raise CharacterizeError(f"{corner[0]}: control block did not finish")
    return {name: read_table(folder / name, columns) for name, columns in output_columns().items()}


def pick(values, target, label):
    index = np.flatnonzero(np.abs(values - target) < MATCH)
    if len(index) != 1:
        raise CharacterizeError(f"{label}: bias {target} found {len(index)} times")
    return index[0]


def at_current(vgs, current, quantity, label):
    log_current = np.log(current)
    if not np.all(np.diff(log_current) > 0):
        raise CharacterizeError(f"{label}: current does not rise monotonically")
    target = math.log(UNIT_CURRENT)
    if not log_current[0] < target < log_current[-1]:
        raise CharacterizeError(f"{label}: {UNIT_CURRENT} A is outside the sweep")
    point = np.interp(target, log_current, vgs)
    return point, np.interp(point, vgs, quantity)


def positive(array, label):
    if np.any(array <= 0):
        raise CharacterizeError(f"{label} is not positive everywhere")
    return array


# EXTRACTION
def extract_pu(table, label):
    model = PU["model"]
    squares = PU["w"] / PU["l"]
    rows = []
    for source in PU_SOURCE:
        for forward in PU_FORWARD:
            index = np.flatnonzero((np.abs(table["v(ps)"] - source) < MATCH) & (np.abs(table["v(fwd)"] - forward) < MATCH))
            if len(index) != 1:
                raise CharacterizeError(f"{label} PU: point {source}/{forward} found {len(index)} times")
            index = index[0]
            current = abs(table[inner("xpu", model, "id")][index])
            gm = table[inner("xpu", model, "gm")][index]
            gmb = table[inner("xpu", model, "gmbs")][index]
            gds = table[inner("xpu", model, "gds")][index]
            positive(np.array([current, gm, gmb, gds]), f"{label} PU at {source}/{forward}")
            per_square = current / squares
            rows.append(dict(source=source, forward=forward, current=current, per_square=per_square,
                             gmb_over_i=gmb / current, gm_over_i=gm / current, slope=(gm + gmb) / gm,
                             gds=gds, ratio=PU_TARGET_CURRENT / per_square, well=table["i(vpw)"][index]))
    return rows


def extract_units(sweep, sweep_gds, temperature, label):
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    result = {}
    for unit, model, _, width, length, *_ in UNITS:
        instance = "x" + unit.lower()
        current = positive(np.abs(sweep[inner(instance, model, "id")]), f"{label} {unit} current")
        gm = sweep[inner(instance, model, "gm")]
        rows = []
        for vgs in UNIT_VGS:
            index = pick(sweep["v(g)"], vgs, f"{label} {unit}")
            gm_over_i = gm[index] / current[index]
            rows.append(dict(vgs=vgs, current=current[index], per_square=current[index] * length / width,
                             gm_over_i=gm_over_i, slope=1 / (thermal * gm_over_i)))

        # unit current point
        vgs_2n, gm_over_i_2n = at_current(sweep["v(g)"], current, gm / current, f"{label} {unit} at {UNIT_VDS} V")
        summary = dict(vgs=vgs_2n, gm_over_i=gm_over_i_2n, slope=1 / (thermal * gm_over_i_2n))
        if unit == "TU":
            current_gds = positive(np.abs(sweep_gds[inner(instance, model, "id")]), f"{label} TU current at 0.14 V")
            gds = positive(sweep_gds[inner(instance, model, "gds")], f"{label} TU gds")
            vgs_gds, log_gds = at_current(sweep_gds["v(g)"], current_gds, np.log(gds), f"{label} TU at {UNIT_VDS_GDS} V")
            summary.update(vgs_gds=vgs_gds, gds=math.exp(log_gds))
        result[unit] = dict(rows=rows, summary=summary)
    return result


def extract_junction(table, label):
    # Model is I = Ja*area + Jp*(perimeter - gate edge) + Jg*gate edge, source and drain together.
    design = np.array([[2 * area, 2 * perimeter - 2 * width, 2 * width] for _, width, _, area, perimeter in JUNCTIONS])
    rows = []
    for forward in JUNCTION_FORWARD:
        index = pick(table["v(jf)"], forward, f"{label} junction")
        currents = positive(np.array([table[f"i(vw{name.lower()})"][index] for name, *_ in JUNCTIONS]),
                            f"{label} junction current at {forward} V")
        solution, *_ = np.linalg.lstsq(design, currents, rcond=None)
        residual = np.max(np.abs(design @ solution - currents) / currents)
        if residual > FIT_RESIDUAL:
            raise CharacterizeError(f"{label} junction fit residual {residual:.2e} at {forward} V")
        area_density, perimeter_density, edge_density = solution
        if area_density <= 0 or perimeter_density <= 0:
            raise CharacterizeError(f"{label} junction fit gives non-positive density at {forward} V")
        rows.append(dict(forward=forward, area=area_density, perimeter=perimeter_density, edge=edge_density,
                         edge_share=edge_density * design[0, 2] / currents[0], residual=residual))
    return rows


# FORMATTING
def sig(value, digits=3):
    if not math.isfinite(value):
        raise CharacterizeError("non-finite value reached the document")
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude < 1e-3 or magnitude >= 1e6:
        return f"{value:.{digits - 1}e}"
    decimals = digits - 1 - math.floor(math.log10(magnitude))
    rounded = round(value, decimals)
    decimals = digits - 1 - math.floor(math.log10(abs(rounded)))
    return f"{rounded:.{max(decimals, 0)}f}"


def table(header, rows, text_columns=1):
    alignment = [":---" if index < text_columns else "---:" for index in range(len(header))]
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(alignment) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def corner_title(corner):
    return f"{corner[0]} ({corner[4]:g} °C)"


def render(results):
    squares = PU["w"] / PU["l"]
    text = ["# Device characterization", ""]
    text.append("This file is generated by `tools/characterize.py` (`make characterize`) and must not be edited by hand.")
    text.append(
        "The models are included file by file from `$PDK_ROOT/sky130A/libs.tech/combined` with the Monte Carlo "
        "switches at zero, for tt (fet tt, res/cap nominal, 27 °C), ss_cold (fet ss, res/cap high, 0 °C) and "
        "ff_hot (fet ff, res/cap low, 70 °C).")
    text.append(f"Every run sets gmin to {GMIN:g} S so that it does not add to the junction currents.")
    text.append("")

    text.append("## Bulk-driven input pair unit (PU)")
    text.append("")
    text.append(
        f"PU is a pfet_01v8 with W = {PU['w']} um, L = {PU['l']} um and nf = {PU['nf']} ({squares:.4g} squares). "
        f"The gate is at 0 V, the drain at {PU_DRAIN:.2f} V, and the well sits below the source by the forward bias. "
        "I_D is the channel current, I_well is the current leaving the well (both junctions), "
        "n = (gm + gmb)/gm, and W/L (5 nA) is the size that carries 5 nA at the same bias.")
    for corner in CORNERS:
        text += ["", f"### {corner_title(corner)}", ""]
        rows = [[f"{row['source']:.2f}", f"{row['forward']:.1f}", sig(row["current"] * 1e9), sig(row["per_square"] * 1e12),
                 sig(row["gmb_over_i"]), sig(row["gm_over_i"]), sig(row["slope"]), sig(row["gds"] * 1e9),
                 sig(row["ratio"]), sig(row["well"] * 1e12)] for row in results[corner[0]]["pu"]]
        text.append(table(["V_S (V)", "V_S - V_W (V)", "I_D (nA)", "I per square (pA)", "gmb/I (1/V)", "gm/I (1/V)",
                           "n", "gds (nS)", "W/L (5 nA)", "I_well (pA)"], rows))
    text.append("")

    text.append("## Mirror, load and sense units")
    text.append("")
    text.append(
        f"Source and bulk are tied and |V_DS| = {UNIT_VDS:.2f} V. The |V_GS| at {UNIT_CURRENT * 1e9:g} nA is "
        f"interpolated on a {SWEEP_STEP * 1e3:g} mV sweep, and n = 1/(U_T gm/I) with U_T = kT/q at the corner temperature.")
    text.append("")
    header = ["Unit", "Device", "W/L (um/um)"]
    header += [f"\\|V_GS\\| {corner[0]} (V)" for corner in CORNERS]
    header += [f"n {corner[0]}" for corner in CORNERS]
    rows = []
    for unit, model, _, width, length, *_ in UNITS:
        summaries = [results[corner[0]]["units"][unit]["summary"] for corner in CORNERS]
        rows.append([unit, model.removeprefix("sky130_fd_pr__"), f"{width:g}/{length:g}"]
                    + [f"{summary['vgs']:.3f}" for summary in summaries]
                    + [sig(summary["slope"]) for summary in summaries])
    text.append(table(header, rows, text_columns=3))
    text.append("")
    text.append(f"The TU output conductance is taken at {UNIT_CURRENT * 1e9:g} nA with |V_DS| = {UNIT_VDS_GDS:.2f} V.")
    text.append("")
    rows = []
    for corner in CORNERS:
        summary = results[corner[0]]["units"]["TU"]["summary"]
        rows.append([corner_title(corner), f"{summary['vgs_gds']:.3f}", sig(summary["gds"] * 1e9)])
    text.append(table(["Corner", "\\|V_GS\\| (V)", "gds (nS)"], rows))

    for unit, model, _, width, length, area, perimeter in UNITS:
        text += ["", f"### {unit} ({model.removeprefix('sky130_fd_pr__')}, W = {width:g} um, L = {length:g} um)", ""]
        rows = []
        for corner in CORNERS:
            for row in results[corner[0]]["units"][unit]["rows"]:
                rows.append([corner[0], f"{row['vgs']:.2f}", sig(row["current"] * 1e9), sig(row["per_square"] * 1e9),
                             sig(row["gm_over_i"]), sig(row["slope"])])
        text.append(table(["Corner", "\\|V_GS\\| (V)", "I_D (nA)", "I per square (nA)", "gm/I (1/V)", "n"], rows))
    text.append("")

    text.append(f"## Source-to-well junction of pfet_01v8 at {JUNCTION_TEMP:g} °C")
    text.append("")
    geometry = ", ".join(f"{name} (W = {width:g} um, as = ad = {area:g} um², ps = pd = {perimeter:g} um)"
                         for name, width, _, area, perimeter in JUNCTIONS)
    junction_rows = [row for corner in CORNERS for row in results[corner[0]]["junction"]]
    residual = max(row["residual"] for row in junction_rows)
    edge_share = max(abs(row["edge_share"]) for row in junction_rows)
    text.append(
        "Each device has gate, drain and source tied at the forward bias and the well at 0 V, and the well current "
        "is measured. We separate the terms by a least-squares fit of I = J_area·A + J_perimeter·(P − 2W) + J_edge·2W, "
        "with A and P summed over source and drain, to four devices of L = "
        f"{JUNCTIONS[0][2]:g} um and nf = 1. Three of them share W and differ in as or ps, and the fourth differs in W "
        f"only: {geometry}. The worst fit residual is {sig(residual * 100, 2)} %.")
    text.append("")
    spread = max(
        abs(results[corner[0]]["junction"][index][key] / results[CORNERS[0][0]]["junction"][index][key] - 1)
        for corner in CORNERS for index in range(len(JUNCTION_FORWARD)) for key in ("area", "perimeter"))
    if spread < 1e-4:
        corner_note = "The three process corners give the same densities to within 0.01 %."
    else:
        corner_note = f"The densities differ by up to {sig(spread * 100, 2)} % between process corners."
    text.append(
        f"The fitted gate-edge term stays below {sig(10 ** math.ceil(math.log10(edge_share * 100)), 1)} % of the JA current at every bias, "
        "so the gate edges carry no measurable junction current in these models and the table gives area and "
        f"perimeter only. {corner_note}")
    text.append("")
    rows = []
    for corner in CORNERS:
        for row in results[corner[0]]["junction"]:
            rows.append([corner[1], f"{row['forward']:.2f}", sig(row["area"] * 1e15), sig(row["perimeter"] * 1e12)])
    text.append(table(["Process", "V_S - V_W (V)", "Area (fA/um²)", "Perimeter (pA/um)"], rows))
    text.append("")
    return "\n".join(text)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=MAX_WORKERS) as pool:
        futures = {corner[0]: pool.submit(run_corner, corner) for corner in CORNERS}
    failures = []
    results = {}
    for corner in CORNERS:
        try:
            tables = futures[corner[0]].result()
            results[corner[0]] = dict(
                pu=extract_pu(tables["pu.txt"], corner[0]),
                units=extract_units(tables["unit_vds200.txt"], tables["unit_vds140.txt"], corner[4], corner[0]),
                junction=extract_junction(tables["junction.txt"], corner[0]),
            )
        except (CharacterizeError, OSError) as error:
            failures.append(str(error))
    if failures:
        for failure in failures:
            print("characterize: " + failure, file=sys.stderr)
        return 1
    try:
        document = render(results)
    except CharacterizeError as error:
        print("characterize: " + str(error), file=sys.stderr)
        return 1
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(document)
    print(f"characterize: wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import math
import os
import re
import subprocess
from pathlib import Path

from measure import fit
from measure.cmrr import file_cmrr
from measure.noise import band_rms
from measure.thd import distortion
from measure.waves import (
    MeasureError, column, failures, prefixed, read_lines, read_printed, read_wrdata, report)

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
OSDI = ROOT / "build" / "model" / "slabdcm.osdi"
CARDS = ROOT / "model" / "cards"   # tools/model_cards.py writes them (make cards)
CARD_RECORD = re.compile(r"^\*\s+(\w+)\s*=\s*(\S+)")
CARD_SHAPE = ("n1", "i2", "n2", "vos2")   # what a mismatch sample takes from its corner's card
F0 = 50.0
DRIVE_MVPP = 50.0
NOISE_BAND = (0.5, 150.0)
LOAD_CAP = 1e-12            # the bench's load on each output (bench/network.sp)
GM1_N_RANGE = (1.2, 1.8)    # pfet_01v8 pair unit
GM1_STEP = 0.005            # V, step of the GM1 sweeps from -0.15 to 0.15 V, 61 points, nominal case only
WELL_CORNER_HZ = 0.1        # the wells' conductance acts above this only (model/slabdcm.va, fwell)
GM2_N_RANGE = (1.05, 1.35)  # pfet_01v8_lvt GM2 unit, whose gmb/gm is about half the pair unit's
THD_CYCLES = 4              # as the thd bench's post script
CMRR_CYCLES = 3             # as the cmrr bench's post script
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

BLOCKS = ("slabdcm.spice", "slabdcm_gm2.spice", "slabdcm_bias.spice", "slabdcm_testmode.spice")
MODEL_NAMES = ("gin", "fwell", "cin", "gix", "cix", "i1", "n1", "vos1", "vicm", "gcm", "ccm", "i2", "n2",
               "vocr", "vos2", "vocm", "gpar", "cd", "co", "svw", "kvf")


# PARAMETERS

def half_conductance(n, centre, level, vocr, tail, temp_c):
    """Output conductance of one GM2 half-pair (tanh fit of n and centre, tail current of both halves)
    with its output at level against VOCR."""
    a2 = (n - 1) / (n * 2 * fit.thermal_voltage(temp_c))
    return tail / 2 * a2 / math.cosh(a2 * (level - vocr - centre)) ** 2


def gm2_halves(halves, tail, levels, vocr, temp_c):
    """Conductances of the OUTP and OUTN half-pairs, each at its own output level, and their
    difference over their mean in %."""
    g2 = [half_conductance(half["n"], half["centre"], level, vocr, tail, temp_c)
          for half, level in zip(halves, levels)]
    return g2, 100 * abs(g2[0] - g2[1]) / (sum(g2) / 2)


def channel_parameters(channel, gm1, gm1_cm, halves, tail, noise, temp_c):
    """Model parameters from the transistor runs of one corner.

    channel: figures printed by bench/model_channel.sp. gm1: the GM1 pair fit. gm1_cm: in-phase
    and quadrature parts of the input CM to differential current (S, F). halves: GM2 fits of the
    OUTP and OUTN half-pairs at the measured tail. tail: each half-pair's tail current.
    noise: white and flicker input noise densities.
    Returns (parameters, derived figures).
    """
    outp, outn, vocr = channel["outp_v"], channel["outn_v"], channel["vocr_v"]
    vocm = (outp + outn) / 2

    # GM2 from both halves, each at its own output level
    g2_halves, halves_pct = gm2_halves(halves, tail, (outp, outn), vocr, temp_c)
    n2 = sum(half["n"] for half in halves) / 2
    vos2 = sum(half["centre"] for half in halves) / 2
    g2 = half_conductance(n2, vos2, vocm, vocr, tail, temp_c)

    # output node
    gpar = channel["gout_s"] - g2
    if gpar < 0:
        raise MeasureError(f"output conductance {channel['gout_s']:.4g} S is below GM2's {g2:.4g} S")
    cd = (channel["cdm_f"] - channel["ccm_f"]) / 2
    co = channel["ccm_f"] - LOAD_CAP
    if cd <= 0 or co < 0:
        raise MeasureError(f"capacitances do not add up: {channel['cdm_f']:.4g} F differential, "
                           f"{channel['ccm_f']:.4g} F common mode per output")

    # INP driven alone puts minus the admittance between the inputs on INN
    parameters = {
        "gin": channel["cm_g_s"], "fwell": WELL_CORNER_HZ, "cin": channel["cm_c_f"],
        "gix": -channel["inn_g_s"], "cix": -channel["inn_c_f"],
        "i1": gm1["tail"], "n1": gm1["n"], "vos1": gm1["centre"], "vicm": channel["vicm_v"],
        "gcm": gm1_cm[0], "ccm": gm1_cm[1],
        "i2": tail, "n2": n2, "vocr": vocr, "vos2": vos2, "vocm": vocm,
        "gpar": gpar, "cd": cd, "co": co, "svw": noise[0], "kvf": noise[1],
    }
    derived = {"g2": g2, "g2_outp": g2_halves[0], "g2_outn": g2_halves[1],
               "gm2_halves_pct": halves_pct, "fit_gpar_pct": 100 * gpar / g2}
    return parameters, derived


def gain_error_db(model_db, model_sign, transistor_db, transistor_sign):
    """Model gain less the transistors' in dB, once both gains have the same sign."""
    if model_sign == 0 or transistor_sign == 0:
        raise MeasureError("a gain with no sign")
    if (model_sign > 0) != (transistor_sign > 0):
        raise MeasureError(f"the model's gain is {'positive' if model_sign > 0 else 'negative'} "
                           f"and the transistors' is not")
    return model_db - transistor_db


# RUNS

def environment():
    env = {}
    for key in ("header", "netlist", "dir", "temp"):
        variable = f"SIGNOFF_{key.upper()}"
        if not os.environ.get(variable):
            raise MeasureError(f"{variable} is not set")
        env[key] = os.environ[variable]
    directory = Path(env["dir"])
    if not directory.is_dir():
        raise MeasureError(f"run folder {directory} does not exist")
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise MeasureError(f"{env[key]}: file not found")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: not found (make model)")
    env["dir"] = directory
    env["temp"] = float(env["temp"])
    return env


def write_dut(env):
    """dut.sp: the corner's netlist with the blocks around the core, for the transistor decks."""
    lines = [f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'netlist' / block}" for block in BLOCKS]
    lines.append(".param tm_open=0 tm_obs=0 vdd_ramp=0")
    (env["dir"] / "dut.sp").write_text("\n".join(lines) + "\n")


def write_settings(directory, header=None, temp_c=None, params=None):
    """settings.sp, which every deck includes last, so that it overrides the decks' defaults."""
    lines = []
    if header:
        lines.append(f".include {header}")
    if temp_c is not None:
        lines.append(f".temp {temp_c:g}")
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.10g}")
    (directory / "settings.sp").write_text("\n".join(lines) + "\n")


def compose(directory, bench):
    """A copy of a bench deck in the run folder, on dut.sp and settings.sp in place of the netlist."""
    source = BENCH / f"{bench}.sp"
    lines = read_lines(source)
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{source}: no title line")
    body = [lines[0].rstrip("\n"), ".include dut.sp"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith("../netlist/"):
            continue
        if match:
            line = f".include {(BENCH / match.group(1)).resolve()}"
        if re.match(r"\s*\.end\s*$", line, re.IGNORECASE):
            body.append(".include settings.sp")
        body.append(line.rstrip("\n"))
    deck = directory / f"{bench}.sp"
    deck.write_text("\n".join(body) + "\n")
    return deck


def simulate(directory, deck, name):
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT)
    lines = read_lines(log)
    errors = [line for line in lines if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({detail}), see {log}")
    return read_printed(lines)


def printed(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)} printed")
    return {name: values[name] for name in names}


def wave_thd(path, cycles):
    columns = read_wrdata(path)
    with prefixed(path):
        return distortion(column(columns, "time"), column(columns, "vod"), F0, cycles=cycles)[0]


def model_sweep(directory):
    """THD of the model against amplitude, from the files that bench/model_thd.sp writes."""
    sweep = []
    for path in directory.glob("thd_model_*.txt"):
        amplitude = float(path.stem.removeprefix("thd_model_"))
        sweep.append((amplitude, wave_thd(path, 2)))
    sweep.sort()
    if not any(amplitude == DRIVE_MVPP for amplitude, _ in sweep):
        raise MeasureError(f"model THD sweep has no run at {DRIVE_MVPP:g} mVpp")
    return sweep


def read_card(path):
    """(recorded figures, parameters) of a parameter card of model/cards/."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not found (make cards)")
    recorded, parameters, model = {}, {}, None
    for line in read_lines(path):
        line = line.rstrip("\n")
        if match := CARD_RECORD.match(line):
            recorded[match[1]] = float(match[2])
        elif line.startswith(".model "):
            model = line.split()[1]
        elif line.startswith("+ ") and model:
            name, _, value = line[2:].partition("=")
            parameters[name.strip()] = float(value)
    if model is None:
        raise MeasureError(f"{path}: no .model line")
    return recorded, parameters


def corner_card(corner, temp_c):
    """The shape parameters of the corner's committed card, which a mismatch sample's fit keeps."""
    path = CARDS / f"slabdcm_{corner}.spice"
    recorded, parameters = read_card(path)
    if abs(recorded.get("temp_c", math.nan) - temp_c) > 0.01:
        raise MeasureError(f"{path} was fitted at {recorded.get('temp_c')} C, this run is at {temp_c:g} C; "
                           f"a mismatch sample takes {', '.join(CARD_SHAPE)} from its corner's card")
    missing = [name for name in CARD_SHAPE if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: parameters[name] for name in CARD_SHAPE}


def sample_fit(channel, gm1_ac, card, temp_c):
    """GM1 and GM2 of a mismatch sample for channel_parameters, from its small-signal figures.

    The sample's row is CMRR at 50 Hz with a 20 mV tone, so its model needs the small-signal part alone:
    i1 gives the measured transconductance gm1_ac with the card's n1, vos1 puts the outputs where the
    sample holds them, and GM2 keeps the card's shape (its conductance at the sample's levels, with gpar
    the rest of the measured output conductance).
    """
    a1 = (card["n1"] - 1) / (card["n1"] * 2 * fit.thermal_voltage(temp_c))
    if not gm1_ac > 0:
        raise MeasureError(f"GM1's transconductance at 50 Hz is {gm1_ac:.4g} S")
    gm1 = {"tail": gm1_ac / a1, "n": card["n1"],
           "centre": -(channel["outp_v"] - channel["outn_v"]) / channel["gain_dc"]}
    half = {"n": card["n2"], "centre": card["vos2"]}
    return gm1, (half, half), card["i2"]


def sample_seed():
    """The mismatch sample of this run, or None for the nominal case."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return None
    if not seed.isdigit():
        raise MeasureError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
    return int(seed)


def write_card(directory, env, seed, parameters, figures):
    """card.json: the fitted parameters and the figures they give, for tools/model_cards.py."""
    card = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": seed, "temp_c": env["temp"],
            "parameters": parameters, "figures": figures}
    (directory / "card.json").write_text(json.dumps(card, indent=1, sort_keys=True) + "\n")


def gm2_runs(env, channel):
    """GM2's two half-pairs swept at the channel's output levels: their tanh fits and the tail current."""
    directory, temp = env["dir"], env["temp"]
    write_settings(directory, env["header"],
                   params={"vout_p": channel["outp_v"], "vout_n": channel["outn_v"]})
    tail = printed(simulate(directory, BENCH / "model_gm2.sp", "gm2"), ("itail",), "gm2")["itail"]
    halves = []
    for half in ("gm2p", "gm2n"):
        columns = read_wrdata(directory / f"{half}.txt")
        with prefixed(directory / f"{half}.txt"):
            halves.append(fit.half_pair_fit(column(columns, "well"), column(columns, "iout"), temp,
                                            tail, -1, GM2_N_RANGE))
    return halves, tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("--gm2", action="store_true",
                        help="GM2's half-pairs alone at the channel's operating point, for model_gm2_halves")
    args = parser.parse_args(argv)

    with failures("model"):
        seed = sample_seed()
        if args.gm2 and seed is not None:
            # The GM2 deck holds GM2 and the bias block alone, whose draws would not be the channel's.
            raise MeasureError("--gm2 runs the nominal case only: the GM2 deck cannot take the channel's "
                               "mismatch sample")
        env = environment()
        directory = env["dir"]
        temp = env["temp"]
        (directory / ".spiceinit").write_text(SPICEINIT + f"osdi {OSDI}\n")
        write_dut(env)

        # OPERATING POINT, NOISE, INPUT WELLS AND OUTPUT NODE
        write_settings(directory, env["header"])
        values = simulate(directory, BENCH / "model_channel.sp", "channel")
        channel = printed(values, (
            "outp_v", "outn_v", "vocr_v", "vicm_v", "gain_dc", "inn_g_s", "inn_c_f", "cm_g_s", "cm_c_f",
            "gout_s", "cdm_f", "ccm_f"), "channel")
        if args.gm2:
            # GM2's half-pairs at the channel's output levels, with none of the fit's other runs
            halves, tail = gm2_runs(env, channel)
            g2, halves_pct = gm2_halves(halves, tail, (channel["outp_v"], channel["outn_v"]),
                                        channel["vocr_v"], temp)
            report({"g2_outp_ns": 1e9 * g2[0], "g2_outn_ns": 1e9 * g2[1], "gm2_halves_pct": halves_pct})
            return
        noise = read_wrdata(directory / "channel_noise.txt")
        with prefixed(directory / "channel_noise.txt"):
            noise_fit = fit.noise_fit(column(noise, "frequency"), column(noise, "inoise_spectrum"),
                                      *NOISE_BAND)

        # GM1, with the sample's own mismatch: every transistor deck here instantiates the whole channel
        # through bench/fixture.sp, so ngspice hands each device the same draw as in the cmrr bench. A
        # mismatch sample skips the DC sweeps, which need gmin stepping at every point (108 s at tt).
        write_settings(directory, env["header"], params={
            "gain": channel["gain_dc"], "vout_p": channel["outp_v"], "vout_n": channel["outn_v"],
            "gm1_step": GM1_STEP if seed is None else 0})
        values = simulate(directory, BENCH / "model_gm1.sp", "gm1")
        gm1_cm = printed(values, ("gcm_s", "ccm_f", "gm1_ac_s"), "gm1")

        if seed is None:
            gm1 = fit.loaded_fit(directory / "gm1.txt", directory / "node.txt", temp, 1, GM1_N_RANGE)
            halves, tail = gm2_runs(env, channel)
        else:
            # The GM2 deck holds GM2 and the bias block alone, so ngspice would hand its devices other
            # draws than the channel's: a sample keeps the card's GM2 and takes its output conductance whole
            # from the channel deck.
            card = corner_card(os.environ.get("SIGNOFF_CORNER", ""), temp)
            gm1, halves, tail = sample_fit(channel, gm1_cm["gm1_ac_s"], card, temp)

        parameters, derived = channel_parameters(
            channel, gm1, (gm1_cm["gcm_s"], gm1_cm["ccm_f"]), halves, tail, noise_fit, temp)

        figures = {
            "gin_ps": 1e12 * parameters["gin"],
            "cin_pf": 1e12 * parameters["cin"],
            "gix_ps": 1e12 * parameters["gix"],
            "cix_pf": 1e12 * parameters["cix"],
            "i1_na": 1e9 * parameters["i1"],
            "n1": parameters["n1"],
            "vos1_uv": 1e6 * parameters["vos1"],
            "gcm_ps": 1e12 * parameters["gcm"],
            "ccm_ff": 1e15 * parameters["ccm"],
            "gm1_ns": 1e9 * parameters["i1"] * (1 - 1 / parameters["n1"]) / (2 * fit.thermal_voltage(temp)),
            "i2_na": 1e9 * parameters["i2"],
            "n2": parameters["n2"],
            "vocr_v": parameters["vocr"],
            "vos2_mv": 1e3 * parameters["vos2"],
            "vocm_v": parameters["vocm"],
            "g2_ns": 1e9 * derived["g2"],
            "g2_outp_ns": 1e9 * derived["g2_outp"],
            "g2_outn_ns": 1e9 * derived["g2_outn"],
            "gm2_halves_pct": derived["gm2_halves_pct"],
            "gpar_ns": 1e9 * parameters["gpar"],
            "fit_gpar_pct": derived["fit_gpar_pct"],
            "cd_pf": 1e12 * parameters["cd"],
            "co_pf": 1e12 * parameters["co"],
            "noise_white_uv": 1e6 * math.sqrt(parameters["svw"]),
            "noise_flicker_uv": 1e6 * math.sqrt(parameters["kvf"]),
            "gm1_ac_ns": 1e9 * gm1_cm["gm1_ac_s"],
        }
        if seed is None:
            figures.update({
                "gm1_fit_residual_pct": 100 * gm1["residual"],
                "gm2_fit_residual_outp_pct": 100 * halves[0]["residual"],
                "gm2_fit_residual_outn_pct": 100 * halves[1]["residual"],
            })

        # CMRR, transistors and model, in every case
        write_settings(directory, env["header"])
        simulate(directory, compose(directory, "cmrr"), "cmrr")
        adm, acm_dm = file_cmrr(directory / "dm.txt", directory / "cm.txt", F0, CMRR_CYCLES)
        cmrr = adm / acm_dm
        write_settings(directory, temp_c=temp, params=parameters)
        simulate(directory, BENCH / "model_cmrr.sp", "model_cmrr")
        model_adm, model_acm_dm = file_cmrr(directory / "model_dm.txt", directory / "model_cm.txt", F0,
                                            CMRR_CYCLES)
        model_cmrr = model_adm / model_acm_dm
        figures.update({
            "cmrr_db": 20 * math.log10(model_cmrr),
            "cmrr_transistor_db": 20 * math.log10(cmrr),
            "cmrr_error_db": 20 * math.log10(model_cmrr / cmrr),
            "adm_error_db": 20 * math.log10(model_adm / adm),
            "acm_dm_error_db": 20 * math.log10(model_acm_dm / acm_dm),
        })
        if seed is not None:
            # A mismatch sample serves model_cmrr_mismatch_error alone.
            write_card(directory, env, seed, parameters, figures)
            report(figures)
            return

        # TRANSISTOR FIGURES OF THE FUNCTION, BANDWIDTH, THD AND NOISE BENCHES
        write_settings(directory, env["header"])
        gain = printed(simulate(directory, compose(directory, "function"), "function"),
                       ("gain_db",), "function")["gain_db"]
        f3db = printed(simulate(directory, compose(directory, "bandwidth"), "bandwidth"),
                       ("f3db_hz",), "bandwidth")["f3db_hz"]
        simulate(directory, compose(directory, "thd"), "thd")
        thd = wave_thd(directory / "thd.txt", THD_CYCLES)
        simulate(directory, compose(directory, "noise"), "noise")
        columns = read_wrdata(directory / "noise.txt")
        with prefixed(directory / "noise.txt"):
            noise_transistor = band_rms(column(columns, "frequency"), column(columns, "inoise_spectrum"),
                                        *NOISE_BAND)

        # MODEL RUNS
        write_settings(directory, temp_c=temp, params=parameters)
        model = printed(simulate(directory, BENCH / "model_ac.sp", "model_ac"),
                        ("gain_10hz_db", "gain_10hz_re", "f3db_hz"), "model_ac")
        simulate(directory, BENCH / "model_thd.sp", "model_thd")
        sweep = model_sweep(directory)
        lines = ["vidpp_mv thd_pct"] + [f"{amplitude:g} {value:.6g}" for amplitude, value in sweep]
        (directory / "thd_sweep.txt").write_text("\n".join(lines) + "\n")
        model_thd = dict(sweep)[DRIVE_MVPP]
        simulate(directory, BENCH / "model_noise.sp", "model_noise")
        columns = read_wrdata(directory / "noise_model.txt")
        with prefixed(directory / "noise_model.txt"):
            model_noise = band_rms(column(columns, "frequency"), column(columns, "inoise_spectrum"),
                                   *NOISE_BAND)
        amp_1pct = fit.amplitude_at([a for a, _ in sweep], [t for _, t in sweep], 1.0)

        figures.update({
            "gain_db": model["gain_10hz_db"],
            "gain_transistor_db": gain,
            "gain_error_db": gain_error_db(model["gain_10hz_db"], model["gain_10hz_re"], gain,
                                           channel["gain_dc"]),
            "f3db_hz": model["f3db_hz"],
            "f3db_transistor_hz": f3db,
            "f3db_error_pct": 100 * (model["f3db_hz"] - f3db) / f3db,
            "thd_pct": model_thd,
            "thd_transistor_pct": thd,
            "thd_error_pct": 100 * abs(model_thd - thd) / thd,
            "amp_1pct_mvpp": amp_1pct,
            "noise_uvrms": 1e6 * model_noise,
            "noise_transistor_uvrms": 1e6 * noise_transistor,
            "noise_error_pct": 100 * (model_noise - noise_transistor) / noise_transistor,
            "dynamic_range_db": 20 * math.log10(amp_1pct / 1000 / (2 * math.sqrt(2)) / model_noise),
        })
        write_card(directory, env, seed, parameters, figures)
        report(figures)


if __name__ == "__main__":
    main()

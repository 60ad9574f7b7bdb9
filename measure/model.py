import argparse
import math
import os
import subprocess
from pathlib import Path

from measure import fit
from measure.noise import band_rms
from measure.thd import distortion
from measure.waves import (
    MeasureError, column, failures, prefixed, read_lines, read_printed, read_wrdata, report)

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "slabdcm.osdi"
F0 = 50.0
DRIVE_MVPP = 50.0
SWEEP_MVPP = (10, 20, 30, 40, 50, 70, 80, 100, 130, 150, 160, 200, 250, 300)
NOISE_BAND = (0.5, 150.0)
LOAD_CAP = 1e-12          # the bench's load on each output (bench/fixture.sp)
GM1_SWEEP = 0.15          # volts of vid either side
GM2_SWEEP = 0.12          # volts of output either side of its quiescent level
GM1_N_RANGE = (1.2, 1.8)    # pfet_01v8 pair unit
GM2_N_RANGE = (1.05, 1.35)  # pfet_01v8_lvt GM2 unit, whose gmb/gm is about half the pair unit's
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

CHANNEL_BLOCKS = """.include {root}/netlist/slabdcm.spice
.include {root}/netlist/slabdcm_gm2.spice
.include {root}/netlist/slabdcm_bias.spice
.include {root}/netlist/slabdcm_testmode.spice
.param tm_open=0 tm_obs=0 vdd_ramp=0
.include {root}/bench/fixture.sp
"""


# DECKS

def channel_deck(env):
    return f"""* slabdcm model channel: operating point, input noise and output node admittance
.include {env['header']}
.include {env['netlist']}
{CHANNEL_BLOCKS.format(root=ROOT)}
.param ain=1 aod=0 aoc=0
vcm CM 0 {{vicm}}
vsn SN CM 0
vin SP SN dc 0 ac {{ain}}
iop 0 OUTP dc 0 ac {{aod + aoc}}
ion 0 OUTN dc 0 ac {{aoc - aod}}

* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

.control
set wr_vecnames
set wr_singlescale
op
let outp_v = v(outp)
let outn_v = v(outn)
let vocr_v = v(xdut.xfilter.vocr)
let vicm_v = (v(inp) + v(inn))/2
print outp_v outn_v vocr_v vicm_v

noise v(outp, outn) vin dec 10 0.4 200
setplot noise1
wrdata noise.txt inoise_spectrum

* DC GAIN
ac lin 1 0.1 0.1
let gain_dc = real((v(outp) - v(outn))/(v(inp) - v(inn)))
print gain_dc

* OUTPUT NODE
alterparam ain=0
alterparam aod=1
reset
ac lin 1 0.1 0.1
let gout_s = real(1/v(outp))
print gout_s
reset
ac lin 1 10k 10k
let cdm_f = real(imag(1/v(outp))/(2*pi*frequency))
print cdm_f
alterparam aod=0
alterparam aoc=1
reset
ac lin 1 10k 10k
let ccm_f = real(imag(1/v(outp))/(2*pi*frequency))
print ccm_f
.endc
.end
"""


def gm1_deck(env, vocm, gain):
    return f"""* slabdcm model gm1: differential output current of the core against vid, outputs driven
.include {env['header']}
.include {env['netlist']}
{CHANNEL_BLOCKS.format(root=ROOT)}
* The outputs follow vid at the channel's DC gain, as GM2 and the filter capacitors hold them in
* operation. A second sweep with vid at zero gives the current that the output node itself draws.
.param gain={gain:.6g} drive=1
vcm CM 0 {{vicm}}
vic CMS CM dc 0 ac 1
vdm DM 0 dc 0
esp SP CMS DM 0 {{drive/2}}
esn SN CMS DM 0 {{-drive/2}}
voc OC 0 {vocm:.6g}
vhp OUTP XP 0
ehp XP OC DM 0 {{gain/2}}
vhn OUTN XN 0
ehn XN OC DM 0 {{-gain/2}}

.control
set wr_vecnames
set wr_singlescale
save i(vhp) i(vhn) inp inn outp outn
dc vdm {-GM1_SWEEP} {GM1_SWEEP} 0.005
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let idiff = i(vhp) - i(vhn)
wrdata gm1.txt vid vod idiff

* RESIDUAL CM GAIN
ac lin 1 {F0} {F0}
let gcm_s = real(i(vhp) - i(vhn))
print gcm_s

alterparam drive=0
reset
dc vdm {-GM1_SWEEP} {GM1_SWEEP} 0.005
let vod = v(outp) - v(outn)
let idiff = i(vhp) - i(vhn)
wrdata node.txt vod idiff
.endc
.end
"""


def gm2_deck(env, outp, outn):
    return f"""* slabdcm model gm2: output current of the OUTP half-pair against its well, from the bias block
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/netlist/slabdcm_gm2.spice
.include {ROOT}/netlist/slabdcm_bias.spice
vdd VDD 0 {{vdd}}
iref 0 IREF 5n
* The control-well servo's inputs sit on VCQ, where it rests; GM2 sees none of it.
xbias VDD 0 IREF VBP VBPC VG1 VG2 VOCM VOCR VCQ VCQ VCQ VCQ slabdcm_bias
xgm2 VDD 0 OUTP OUTN VOCR VG2 VBP slabdcm_gm2
vhp OUTP 0 {outp:.6g}
vhn OUTN 0 {outn:.6g}

.control
set wr_vecnames
set wr_singlescale
save i(vhp) outp vocr
dc vhp {outp - GM2_SWEEP:.6g} {outp + GM2_SWEEP:.6g} 0.005
let well = v(outp) - v(vocr)
let iout = i(vhp)
wrdata gm2.txt well iout
.endc
.end
"""


def thd_deck(env):
    # Stimulus and tolerances of bench/thd.sp. The run is half as long with a 50 us step, and the last
    # two of its five cycles are analysed, to keep the extracted channel within the bench's time budget.
    return f"""* slabdcm model thd: transistor THD of a 50 mVpp differential sine at 50 Hz
.include {env['header']}
.include {env['netlist']}
{CHANNEL_BLOCKS.format(root=ROOT)}
.param vidpp={DRIVE_MVPP / 1000:g}
vcm CM 0 {{vicm}}
vsp SP CM dc 0 sin(0 {{vidpp/4}} 50)
vsn SN CM dc 0 sin(0 {{-vidpp/4}} 50)

.options reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set wr_vecnames
set wr_singlescale
save outp outn
tran 50u 100m 0 50u
linearize
let vod = v(outp) - v(outn)
wrdata thd_transistor.txt vod
.endc
.end
"""


MODEL_FIXTURE = """.param vicm=0.27
vcm CM 0 {vicm}
rp SP INP 51k
cp SP INP 47n
rn SN INN 102k
cn SN INN 23.5n
clp OUTP 0 1p
cln OUTN 0 1p
nmodel INP INN OUTP OUTN channel
"""


def model_card(parameters):
    names = ("i1", "n1", "vos1", "vicm", "gcm", "i2", "n2", "vocr", "vos2", "vocm", "gpar", "cd",
             "co", "svw", "kvf")
    values = " ".join(f"{name}={parameters[name]:.8g}" for name in names)
    return f".model channel slabdcm_channel {values}\n"


def model_thd_deck(parameters, temp_c):
    runs = []
    for index, mvpp in enumerate(SWEEP_MVPP):
        runs.append(f"""alterparam vidpp={mvpp / 1000:g}
reset
tran 20u 200m 0 20u
linearize
let vod = v(outp) - v(outn)
wrdata thd_model_{index}.txt vod""")
    body = "\n\n".join(runs)
    return f"""* slabdcm model thd sweep: Verilog-A channel in the bench's electrode networks
.temp {temp_c:g}
{model_card(parameters)}{MODEL_FIXTURE}.param vidpp=0.05
vsp SP CM dc 0 sin(0 {{vidpp/4}} 50)
vsn SN CM dc 0 sin(0 {{-vidpp/4}} 50)

.options reltol=1e-5 abstol=1e-15 vntol=1e-9

.control
set wr_vecnames
set wr_singlescale
{body}
.endc
.end
"""


def model_noise_deck(parameters, temp_c):
    return f"""* slabdcm model noise: input-referred noise of the Verilog-A channel
.temp {temp_c:g}
{model_card(parameters)}{MODEL_FIXTURE}vsn SN CM 0
vin SP SN dc 0 ac 1
.options sparse

.control
set wr_vecnames
set wr_singlescale
noise v(outp, outn) vin dec 20 0.4 200
setplot noise1
wrdata noise_model.txt inoise_spectrum
.endc
.end
"""


# RUNS

def simulate(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT)
    lines = read_lines(log)
    errors = [line for line in lines if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({detail}), see {log}")
    return read_printed(lines)


def printed(values, name, where):
    if name not in values:
        raise MeasureError(f"{where}: no {name} printed")
    return values[name]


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


def wave_thd(path):
    columns = read_wrdata(path)
    with prefixed(path):
        return distortion(column(columns, "time"), column(columns, "vod"), F0, cycles=2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.parse_args(argv)

    with failures("model"):
        env = environment()
        directory = env["dir"]
        temp = env["temp"]
        ut = fit.thermal_voltage(temp)
        (directory / ".spiceinit").write_text(SPICEINIT + f"osdi {OSDI}\n")

        # CHANNEL OPERATING POINT, NOISE AND OUTPUT NODE
        values = simulate(directory, "channel", channel_deck(env))
        outp = printed(values, "outp_v", "channel")
        outn = printed(values, "outn_v", "channel")
        vocr = printed(values, "vocr_v", "channel")
        vicm = printed(values, "vicm_v", "channel")
        gout = printed(values, "gout_s", "channel")
        cdm = printed(values, "cdm_f", "channel")
        ccm = printed(values, "ccm_f", "channel")
        noise = read_wrdata(directory / "noise.txt")
        with prefixed(directory / "noise.txt"):
            freq = column(noise, "frequency")
            density = column(noise, "inoise_spectrum")
            svw, kvf = fit.noise_fit(freq, density, *NOISE_BAND)
            noise_transistor = band_rms(freq, density, *NOISE_BAND)

        # GM1 AND GM2 TRANSFERS
        gain = printed(values, "gain_dc", "channel")
        vocm = (outp + outn) / 2
        values = simulate(directory, "gm1", gm1_deck(env, vocm, gain))
        gcm = printed(values, "gcm_s", "gm1")
        gm1 = fit.loaded_fit(directory / "gm1.txt", directory / "node.txt", temp, 1, GM1_N_RANGE)
        simulate(directory, "gm2", gm2_deck(env, outp, outn))
        gm2 = fit.sweep_fit(directory / "gm2.txt", "well", "iout", temp, -1, GM2_N_RANGE)

        # The half-pair's current falls by I2/2 across its tanh, so its tail is twice the amplitude.
        i2 = 2 * gm2["tail"]
        a2 = (gm2["n"] - 1) / (gm2["n"] * 2 * ut)
        g2 = i2 / 2 * a2 / math.cosh(a2 * (vocm - vocr - gm2["centre"])) ** 2
        gpar = gout - g2
        if gpar < 0:
            raise MeasureError(f"output conductance {gout:.4g} S is below GM2's {g2:.4g} S")
        cd = (cdm - ccm) / 2
        co = ccm - LOAD_CAP
        if cd <= 0 or co < 0:
            raise MeasureError(f"capacitances do not add up: {cdm:.4g} F differential, "
                               f"{ccm:.4g} F common mode per output")
        parameters = {
            "i1": gm1["tail"], "n1": gm1["n"], "vos1": gm1["centre"], "vicm": vicm, "gcm": gcm,
            "i2": i2, "n2": gm2["n"], "vocr": vocr, "vos2": gm2["centre"], "vocm": vocm,
            "gpar": gpar, "cd": cd, "co": co, "svw": svw, "kvf": kvf,
        }

        # TRANSISTOR THD
        simulate(directory, "thd", thd_deck(env))
        thd_transistor = wave_thd(directory / "thd_transistor.txt")[0]

        # MODEL THD AND NOISE
        simulate(directory, "model_thd", model_thd_deck(parameters, temp))
        sweep = [wave_thd(directory / f"thd_model_{index}.txt")[0]
                 for index in range(len(SWEEP_MVPP))]
        lines = ["vidpp_mv thd_pct"] + [f"{mvpp:g} {thd:.6g}" for mvpp, thd in zip(SWEEP_MVPP, sweep)]
        (directory / "thd_sweep.txt").write_text("\n".join(lines) + "\n")
        thd_model = sweep[SWEEP_MVPP.index(DRIVE_MVPP)]
        simulate(directory, "model_noise", model_noise_deck(parameters, temp))
        noise = read_wrdata(directory / "noise_model.txt")
        with prefixed(directory / "noise_model.txt"):
            noise_model = band_rms(column(noise, "frequency"), column(noise, "inoise_spectrum"),
                                   *NOISE_BAND)
        amp_1pct = fit.amplitude_at(SWEEP_MVPP, sweep, 1.0)

        report({
            "i1_na": 1e9 * parameters["i1"],
            "n1": parameters["n1"],
            "vos1_uv": 1e6 * parameters["vos1"],
            "gcm_ps": 1e12 * gcm,
            "i2_na": 1e9 * i2,
            "n2": parameters["n2"],
            "vocr_v": vocr,
            "vos2_mv": 1e3 * parameters["vos2"],
            "vocm_v": vocm,
            "g2_ns": 1e9 * g2,
            "gpar_ns": 1e9 * gpar,
            "gpar_pct": 100 * gpar / g2,
            "cd_pf": 1e12 * cd,
            "co_pf": 1e12 * co,
            "noise_white_uv": 1e6 * math.sqrt(svw),
            "noise_flicker_uv": 1e6 * math.sqrt(kvf),
            "gm1_fit_residual_pct": 100 * gm1["residual"],
            "gm2_fit_residual_pct": 100 * gm2["residual"],
            "thd_pct": thd_model,
            "thd_transistor_pct": thd_transistor,
            "thd_error_pct": 100 * abs(thd_model - thd_transistor) / thd_transistor,
            "amp_1pct_mvpp": amp_1pct,
            "noise_uvrms": 1e6 * noise_model,
            "noise_transistor_uvrms": 1e6 * noise_transistor,
            "dynamic_range_db": 20 * math.log10(amp_1pct / 1000 / (2 * math.sqrt(2)) / noise_model),
        })


if __name__ == "__main__":
    main()

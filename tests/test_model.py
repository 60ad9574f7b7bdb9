import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import fit, model  # noqa: E402
from measure.waves import MeasureError, read_printed, read_wrdata, thermal_voltage  # noqa: E402

UT = thermal_voltage(27)


# PARAMETER ARITHMETIC

def channel_figures(**changes):
    figures = {
        "outp_v": 0.24, "outn_v": 0.24, "vocr_v": 0.25, "vicm_v": 0.27, "gain_dc": 1.0,
        "inn_g_s": -1e-12, "inn_c_f": -2e-12,
        "cm_g_s": 2e-12, "cm_c_f": 4e-12,
        "gout_s": 60e-9, "cdm_f": 61e-12, "ccm_f": 3e-12,
    }
    figures.update(changes)
    return figures


GM1 = {"tail": 12e-9, "n": 1.3, "centre": 1e-6}
HALF = {"n": 1.15, "centre": -0.01}


def parameters(channel=None, halves=(HALF, HALF), tail=24e-9):
    return model.channel_parameters(channel or channel_figures(), GM1, (2e-12, 5e-15), halves,
                                    tail, (1e-11, 2e-11), 27)


def test_parameters_known_answer():
    values, derived = parameters()
    a2 = (1.15 - 1) / (1.15 * 2 * UT)
    g2 = 24e-9 / 2 * a2 / math.cosh(a2 * (0.24 - 0.25 + 0.01)) ** 2
    assert derived["g2"] == pytest.approx(g2, rel=1e-12)
    assert values["gpar"] == pytest.approx(60e-9 - g2, rel=1e-12)
    assert derived["fit_gpar_pct"] == pytest.approx(100 * (60e-9 - g2) / g2, rel=1e-12)
    assert values["cd"] == pytest.approx(29e-12)
    assert values["co"] == pytest.approx(2e-12)
    assert values["i2"] == 24e-9
    assert (values["gin"], values["cin"]) == (2e-12, 4e-12)
    assert values["fwell"] == model.WELL_CORNER_HZ
    # INP driven alone draws minus the inter-input admittance out of INN
    assert (values["gix"], values["cix"]) == (1e-12, 2e-12)
    assert (values["gcm"], values["ccm"]) == (2e-12, 5e-15)
    assert derived["gm2_halves_pct"] == 0
    assert set(values) == set(model.MODEL_NAMES)


def test_parameters_halves_disagree_in_both_orders():
    # one TU of twelve missing from a half: its fitted slope, so its conductance, falls by 1/12
    weak = dict(HALF)
    slope = (HALF["n"] - 1) / (HALF["n"] * 2 * UT) * 11 / 12
    weak["n"] = 1 / (1 - 2 * UT * slope)
    expected = 100 * (1 / 12) / (1 - 1 / 24)
    assert parameters(halves=(HALF, weak))[1]["gm2_halves_pct"] == pytest.approx(expected, rel=1e-9)
    assert parameters(halves=(weak, HALF))[1]["gm2_halves_pct"] == pytest.approx(expected, rel=1e-9)


def test_gm2_halves_known_answer_in_both_orders():
    # the --gm2 bench's figure: the same conductances and difference as the full fit's
    a2 = (HALF["n"] - 1) / (HALF["n"] * 2 * UT)
    g2 = 24e-9 / 2 * a2 / math.cosh(a2 * (0.24 - 0.25 + 0.01)) ** 2
    assert model.half_conductance(HALF["n"], HALF["centre"], 0.24, 0.25, 24e-9, 27) == pytest.approx(g2, rel=1e-12)
    weak = dict(HALF)
    weak["n"] = 1 / (1 - 2 * UT * a2 * 11 / 12)
    expected = 100 * (1 / 12) / (1 - 1 / 24)
    for halves in ((HALF, weak), (weak, HALF)):
        conductances, pct = model.gm2_halves(halves, 24e-9, (0.24, 0.24), 0.25, 27)
        assert pct == pytest.approx(expected, rel=1e-9)
        assert min(conductances) == pytest.approx(max(conductances) * 11 / 12, rel=1e-9)


def test_parameters_halves_at_their_own_outputs():
    # equal devices at unequal output levels carry unequal conductances
    derived = parameters(channel_figures(outp_v=0.20, outn_v=0.26))[1]
    assert derived["g2_outp"] != pytest.approx(derived["g2_outn"], rel=1e-3)


def test_parameters_conductance_below_gm2_fails():
    with pytest.raises(MeasureError, match="below GM2"):
        parameters(channel_figures(gout_s=1e-9))


def test_parameters_capacitances_fail():
    with pytest.raises(MeasureError, match="do not add up"):
        parameters(channel_figures(cdm_f=2e-12))
    with pytest.raises(MeasureError, match="do not add up"):
        parameters(channel_figures(ccm_f=0.5e-12))


def test_gain_error_signed():
    assert model.gain_error_db(-0.1, 0.98, -0.3, 0.97) == pytest.approx(0.2)
    assert model.gain_error_db(-0.3, 0.97, -0.1, 0.98) == pytest.approx(-0.2)
    with pytest.raises(MeasureError, match="negative and the transistors' is not"):
        model.gain_error_db(-0.1, -0.98, -0.1, 0.98)
    with pytest.raises(MeasureError, match="positive and the transistors' is not"):
        model.gain_error_db(-0.1, 0.98, -0.1, -0.98)


# GM2 HALF-PAIR FIT

def half_sweep(n=1.15, centre=-0.012, tail=24e-9, sign=-1):
    well = np.linspace(-0.12, 0.12, 49)
    slope = (n - 1) / (n * 2 * UT)
    return well, tail / 2 * (1 + sign * np.tanh(slope * (well - centre)))


def test_half_pair_fit_known_answer():
    well, current = half_sweep()
    result = fit.half_pair_fit(well, current, 27, 24e-9, -1, (1.05, 1.35))
    assert result["n"] == pytest.approx(1.15, rel=1e-6)
    assert result["centre"] == pytest.approx(-0.012, abs=1e-8)
    assert result["residual"] < 1e-6


def test_half_pair_fit_wrong_tail_moves_n():
    # fitted at twice the true tail the slope halves, which n must show
    well, current = half_sweep(tail=12e-9)
    current = current + 6e-9
    result = fit.half_pair_fit(well, current, 27, 24e-9, -1, (1.0001, 1.35))
    assert result["n"] < 1.1


def test_half_pair_fit_swapped_sign_fails():
    well, current = half_sweep(sign=1)
    with pytest.raises(MeasureError, match="against the expected sign"):
        fit.half_pair_fit(well, current, 27, 24e-9, -1, (1.05, 1.35))


def test_half_pair_fit_current_beyond_tail_fails():
    well, current = half_sweep()
    with pytest.raises(MeasureError, match="tail it is fitted to"):
        fit.half_pair_fit(well, current, 27, 12e-9, -1, (1.05, 1.35))


def test_half_pair_fit_garbled_fails():
    well, current = half_sweep()
    current[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit.half_pair_fit(well, current, 27, 24e-9, -1, (1.05, 1.35))


# SAMPLES

def test_sample_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert model.sample_seed() is None
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert model.sample_seed() is None
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert model.sample_seed() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "x")
    with pytest.raises(MeasureError, match="not a sample number"):
        model.sample_seed()


# DECKS

def test_model_bench_without_its_run_folder_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit_info:
        model.main([])
    assert exit_info.value.code not in (0, None)
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_gm2_bench_refuses_a_mismatch_sample(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(SystemExit) as exit_info:
        model.main(["--gm2"])
    assert exit_info.value.code not in (0, None)
    assert "nominal case only" in capsys.readouterr().err


def test_model_card_lists_every_parameter():
    va = (ROOT / "model" / "slabdcm.va").read_text()
    declared = re.findall(r"parameter real (\w+)", va)
    card = (ROOT / "bench" / "model_dut.sp").read_text()
    given = re.findall(r"(\w+)=\{(\w+)\}", card)
    assert sorted(declared) == sorted(model.MODEL_NAMES)
    assert given == [(name, name) for name in declared]


def test_compose_puts_the_bench_on_dut_and_settings(tmp_path):
    deck = model.compose(tmp_path, "function").read_text().splitlines()
    assert deck[0].startswith("* slabdcm function")
    assert deck[1] == ".include dut.sp"
    assert not any("../netlist" in line for line in deck)
    assert f".include {ROOT / 'bench' / 'fixture.sp'}" in deck
    assert deck[-2:] == [".include settings.sp", ".end"]


def test_model_sweep_needs_the_drive_amplitude(tmp_path):
    t = np.arange(0, 0.2 + 1e-9, 20e-6)
    for mvpp in (20, 80):
        vod = mvpp / 1000 / 2 * np.sin(2 * np.pi * 50 * t)
        lines = [" time vod"] + [f" {a:.10e} {b:.10e}" for a, b in zip(t, vod)]
        (tmp_path / f"thd_model_{mvpp}.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no run at 50"):
        model.model_sweep(tmp_path)


# VERILOG-A KNOWN ANSWER

KNOWN = {"gin": 1e-9, "fwell": 0.1, "cin": 5e-12, "gix": 0.5e-9, "cix": 1e-12, "i1": 12e-9, "n1": 1.4,
         "vos1": 0, "vicm": 0.27, "gcm": 0, "ccm": 0, "i2": 24e-9, "n2": 1.4, "vocr": 0.3,
         "vos2": 0, "vocm": 0.3, "gpar": 2e-9, "cd": 10e-12, "co": 1e-12, "svw": 1e-12,
         "kvf": 4e-12}


def test_verilog_a_known_answer(tmp_path):
    osdi = tmp_path / "slabdcm.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "slabdcm.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    card = " ".join(f"{name}={value:g}" for name, value in KNOWN.items())
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {osdi}\n")
    (tmp_path / "deck.sp").write_text(f"""* slabdcm model known answer
.model channel slabdcm_channel {card}
nmodel INP INN OUTP OUTN channel
vp INP 0 dc 0.4 ac 1
vn INN 0 dc 0.4
.control
op
let ip_dc = -i(vp)
let in_dc = -i(vn)
print ip_dc in_dc
noise v(outp, outn) vp lin 2 1 100
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt inoise_spectrum
ac lin 1 1 1
let gain = real((v(outp) - v(outn))/v(inp))
print gain
ac lin 1 50 50
let ip_g = real(-i(vp))
let ip_c = real(imag(-i(vp))/(2*pi*frequency))
print ip_g ip_c
ac dec 100 10 10k
let mag = vdb(outp, outn)
meas ac low find mag at=10
let edge = low - 3
meas ac f3db when mag=edge fall=1
print f3db
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    values = read_printed(lines)

    a = (1.4 - 1) / (1.4 * 2 * UT)
    g = 24e-9 * a / 2 + 2e-9
    assert values["gain"] == pytest.approx(12e-9 * a / g, rel=1e-4)
    # the wells draw nothing at DC, with both inputs 0.13 V away from vicm
    assert values["ip_dc"] == 0 and values["in_dc"] == 0
    # above fwell gin acts in full: gin * s tw/(1 + s tw) beside cin and the inter-input admittance
    w = 2 * math.pi * 50
    wt = w / (2 * math.pi * 0.1)
    well = 1e-9 * 1j * wt / (1 + 1j * wt)
    assert values["ip_g"] == pytest.approx(well.real + 0.5e-9, rel=1e-6, abs=0)
    assert values["ip_c"] == pytest.approx(well.imag / w + 6e-12, rel=1e-6, abs=0)
    assert values["ip_g"] == pytest.approx(1.5e-9, rel=1e-5, abs=0)
    assert values["f3db"] == pytest.approx(g / (2 * math.pi * 21e-12), rel=2e-3)

    noise = read_wrdata(tmp_path / "noise.txt")
    assert list(noise["frequency"]) == pytest.approx([1, 100])
    assert list(noise["inoise_spectrum"]) == pytest.approx(
        [math.sqrt(1e-12 + 4e-12), math.sqrt(1e-12 + 4e-14)], rel=1e-4)


# MISMATCH SAMPLES: SMALL-SIGNAL FIT ON THE CORNER'S CARD

CARD = {"n1": 1.3, "i2": 24e-9, "n2": 1.25, "vos2": -0.007}


def test_sample_fit_keeps_the_measured_transconductance():
    channel = channel_figures(outp_v=0.243, outn_v=0.237, gain_dc=0.96)
    gm1, halves, tail = model.sample_fit(channel, 60e-9, CARD, 27)
    a1 = (1.3 - 1) / (1.3 * 2 * UT)
    assert gm1["tail"] * a1 == pytest.approx(60e-9, rel=1e-12)
    assert gm1["n"] == 1.3
    # the model's outputs sit 6 mV apart, as the sample's: vod = -gain * vos1
    assert gm1["centre"] == pytest.approx(-0.006 / 0.96, rel=1e-12)
    assert halves == ({"n": 1.25, "centre": -0.007}, {"n": 1.25, "centre": -0.007})
    assert tail == 24e-9
    # the output conductance stays the channel's whole, GM2's share from the card
    values, derived = model.channel_parameters(channel, gm1, (1e-12, 1e-15), halves, tail, (1e-11, 2e-11), 27)
    assert values["gpar"] + derived["g2"] == pytest.approx(channel["gout_s"], rel=1e-12)


def test_sample_fit_refuses_a_dead_pair():
    with pytest.raises(MeasureError, match="transconductance"):
        model.sample_fit(channel_figures(), 0.0, CARD, 27)


def test_corner_card_is_the_committed_card():
    card = model.corner_card("tt", 27)
    recorded, parameters = model.read_card(model.CARDS / "slabdcm_tt.spice")
    assert card == {name: parameters[name] for name in model.CARD_SHAPE}
    assert recorded["temp_c"] == 27


def test_corner_card_at_another_temperature_fails():
    with pytest.raises(MeasureError, match="fitted at 27"):
        model.corner_card("tt", 70)
    with pytest.raises(MeasureError, match="not found"):
        model.corner_card("nowhere", 27)

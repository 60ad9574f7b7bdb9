import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import tester  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

STEP = 50e-6
T_OBS, T_OPEN, T_RELEASE, T_END = 110e-3, 150e-3, 185e-3, 200e-3
F_LOW, F_CM, F_HIGH = 10, 50, 150
OCM = 0.238
KICK = 5e-3
EDGE_MS = 1e3 * STEP / 2  # a 1 us edge on a 50 us grid crosses half-way between two samples
ARGS = (F_CM, F_LOW, F_HIGH, 1, 1e-3, 10e-3)


def pulse(t, rise, fall, high=1.8, edge=1e-6):
    return high * np.clip((t - rise) / edge, 0, 1) * np.clip((fall + edge - t) / edge, 0, 1)


def tone(t, amplitude, f, phase=0.0):
    return amplitude * np.sin(2 * np.pi * f * t + phase)


def response(t, gain, amplitude, f):
    """Output of a complex gain to amplitude * sin(2 pi f t)."""
    return tone(t, amplitude * abs(gain), f, cmath.phase(gain))


def sequence_record(tau_p=1e-3, tau_n=2e-3, closed=1e-3, opened=1e-2, atp1_gain=-0.95, gain_low=0.9 * cmath.exp(-0.06j),
                    gain_high=0.7 * cmath.exp(-0.8j), cm_to_dm=1e-3 * cmath.exp(0.3j), end=T_END,
                    obs=(T_OBS, T_RELEASE), open_=(T_OPEN, T_RELEASE)):
    t = np.round(np.arange(0, end + STEP / 2, STEP), 9)
    normal = t <= T_OBS
    obs_state = (t > obs[0]) & (t <= obs[1])
    open_state = (t > open_[0]) & (t <= open_[1])
    observe_only = obs_state & ~open_state

    vic = np.where(normal, tone(t, 50e-3, F_CM), tone(t, 20e-3, F_CM))
    low = normal * tone(t, 10e-3, F_LOW)
    high = observe_only * tone(t, 10e-3, F_HIGH)
    vod = (normal * (response(t, gain_low, 10e-3, F_LOW) + response(t, cm_to_dm, 50e-3, F_CM))
           + observe_only * response(t, gain_high, 10e-3, F_HIGH))

    idd = np.where(open_state, 105e-9, np.where(obs_state, 120e-9, 100e-9))
    itm_obs = np.where(obs_state, 25e-9, 0.0)
    itm_open = np.where(open_state, 5e-9, 0.0)
    atp1 = np.where(open_state, 0.40 + 2e-3 * np.sin(2 * np.pi * F_CM * t),
                    np.where(obs_state, 0.45 + response(t, atp1_gain, 20e-3, F_CM), 0.0))
    gain = np.where(open_state, opened, closed)
    atp2 = np.where(obs_state | open_state, 0.43 + gain * vic, 0.0)

    after = np.clip(t - T_RELEASE, 0, None)
    released = t > T_RELEASE
    outp = OCM + vod / 2 + np.where(released, KICK * np.exp(-after / tau_p), 0.0)
    outn = OCM - vod / 2 + np.where(released, KICK * np.exp(-after / tau_n), 0.0)
    return {
        "time": t, "outp": outp, "outn": outn, "atp1": atp1, "atp2": atp2,
        "tm_obs": pulse(t, *obs), "tm_open": pulse(t, *open_), "vic": vic, "vid": low + high, "idd": idd,
        "itm_obs": itm_obs, "itm_open": itm_open,
    }


def high_record(level=0.50, gain=-0.93, obs=(10e-3, 50e-3), end=55e-3):
    """Second insertion: TM_OBS alone, ATP1 at a level and following a 20 mV CM tone with a complex gain."""
    t = np.round(np.arange(0, end + STEP / 2, STEP), 9)
    vic = tone(t, 20e-3, F_CM)
    inside = (t > obs[0]) & (t <= obs[1])
    atp1 = np.where(inside, level + response(t, gain, 20e-3, F_CM), 0.0)
    atp2 = np.where(inside, 0.43 + 1e-3 * vic, 0.0)
    return {"time": t, "atp1": atp1, "atp2": atp2, "tm_obs": pulse(t, *obs), "vic": vic}


def write(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def db(value):
    return 20 * math.log10(value)


# SEQUENCE FIGURES

def test_known_sequence():
    figures = tester.measure(sequence_record(), *ARGS)
    assert figures["idd_normal_na"] == pytest.approx(100, abs=1e-6)
    assert figures["idd_obs_na"] == pytest.approx(120, abs=1e-6)
    assert figures["idd_open_na"] == pytest.approx(105, abs=1e-6)
    assert figures["idd_obs_rise_na"] == pytest.approx(20, abs=1e-6)
    assert figures["idd_open_drop_na"] == pytest.approx(15, abs=1e-6)
    assert figures["itm_obs_na"] == pytest.approx(25, abs=1e-6)
    assert figures["itm_open_na"] == pytest.approx(5, abs=1e-6)
    assert figures["atp1_obs_mv"] == pytest.approx(450, abs=1e-3)
    assert figures["atp1_open_mv"] == pytest.approx(400, abs=1e-3)
    assert figures["atp2_obs_mv"] == pytest.approx(430, abs=1e-2)
    assert figures["atp_difference_mv"] == pytest.approx(20, abs=1e-2)
    assert figures["atp1_cm_gain"] == pytest.approx(-0.95, abs=1e-4)
    assert figures["atp1_tone_obs_mv"] == pytest.approx(19, abs=1e-3)
    assert figures["atp1_tone_open_mv"] == pytest.approx(2, abs=1e-3)
    assert figures["atp2_gain_closed_db"] == pytest.approx(-60, abs=0.01)
    assert figures["atp2_gain_open_db"] == pytest.approx(-40, abs=0.01)
    assert figures["ocm_gain_rise_db"] == pytest.approx(20, abs=0.01)
    assert figures["recovery_ms"] == pytest.approx(2 * math.log(KICK / 1e-3) - EDGE_MS, abs=2e-3)


def test_known_gains_and_cmrr():
    figures = tester.measure(sequence_record(), *ARGS)
    assert figures["gain_10hz_db"] == pytest.approx(db(0.9), abs=1e-4)
    assert figures["gain_150hz_db"] == pytest.approx(db(0.7), abs=1e-4)
    assert figures["rolloff_150hz_db"] == pytest.approx(db(0.7 / 0.9), abs=1e-4)
    assert figures["acm_dm_db"] == pytest.approx(-60, abs=1e-3)
    share = (50 ** 2 - 10 ** 2) / (150 ** 2 - 10 ** 2)
    adm = 1 / math.sqrt((1 - share) / 0.81 + share / 0.49)
    assert figures["adm_50hz_db"] == pytest.approx(db(adm), abs=1e-4)
    assert figures["cmrr_db"] == pytest.approx(db(adm) + 60, abs=1e-3)


def test_atp1_in_phase_with_the_input_cm_is_positive():
    figures = tester.measure(sequence_record(atp1_gain=0.95), *ARGS)
    assert figures["atp1_cm_gain"] == pytest.approx(0.95, abs=1e-4)


def test_atp_difference_is_vc_less_the_output_cm():
    record = sequence_record()
    record["atp2"] = np.where(record["atp2"] > 0, record["atp2"] + 0.05, 0.0)
    figures = tester.measure(record, *ARGS)
    assert figures["atp_difference_mv"] == pytest.approx(-30, abs=1e-2)


def test_gain_fall_is_negative():
    figures = tester.measure(sequence_record(closed=1e-2, opened=1e-3), *ARGS)
    assert figures["ocm_gain_rise_db"] == pytest.approx(-20, abs=0.01)


def test_small_cm_to_dm_beside_a_large_tone():
    figures = tester.measure(sequence_record(cm_to_dm=1e-5), *ARGS)
    assert figures["acm_dm_db"] == pytest.approx(-100, abs=0.01)


def test_rolloff_rise_is_positive():
    figures = tester.measure(sequence_record(gain_low=0.7, gain_high=0.9), *ARGS)
    assert figures["rolloff_150hz_db"] == pytest.approx(db(0.9 / 0.7), abs=1e-4)


def test_single_pole_gain_is_exact_for_one_pole():
    def pole(f):
        return 0.95 / math.sqrt(1 + (f / 155) ** 2)

    assert tester.single_pole_gain(50, 10, pole(10), 150, pole(150)) == pytest.approx(pole(50), rel=1e-12)
    assert tester.single_pole_gain(50, 10, pole(10), 150, pole(150)) != pytest.approx(pole(10), rel=1e-3)


def test_tones_fit_known_phasors():
    t = np.arange(0, 0.2, 1e-4)
    v = 0.3 + tone(t, 2e-3, 10, 0.4) + tone(t, 5e-6, 50, -1.0)
    fit = tester.tones(t, v, 0.05, 0.15, (10, 50))
    assert fit.offset == pytest.approx(0.3, abs=1e-12)
    assert abs(fit.phasor(10)) == pytest.approx(2e-3, rel=1e-9)
    assert abs(fit.phasor(50)) == pytest.approx(5e-6, rel=1e-6)
    # sin(x + p) = Re(e^(j(p - pi/2)) e^(jx))
    assert cmath.phase(fit.phasor(10)) == pytest.approx(0.4 - math.pi / 2, abs=1e-9)


def test_tones_fit_a_known_slope():
    t = np.arange(0, 0.2, 1e-4)
    fit = tester.tones(t, 0.1 + 2e-3 * t + tone(t, 1e-3, 50), 0.1, 0.12, (50,), slope=True)
    assert fit.slope == pytest.approx(2e-3, rel=1e-6)
    assert fit.offset == pytest.approx(0.1 + 2e-3 * 0.11, abs=1e-12)


@pytest.mark.parametrize("tau_p, tau_n", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_recovery_is_the_slower_output(tau_p, tau_n):
    figures = tester.measure(sequence_record(tau_p, tau_n), *ARGS)
    assert figures["recovery_ms"] == pytest.approx(3 * math.log(KICK / 1e-3) - EDGE_MS, abs=2e-3)


@pytest.mark.parametrize("obs, open_", [
    ((T_OBS, T_RELEASE - 2e-3), (T_OPEN, T_RELEASE)),
    ((T_OBS, T_RELEASE), (T_OPEN, T_RELEASE - 2e-3)),
])
def test_recovery_counts_from_the_later_fall(obs, open_):
    record = sequence_record(obs=obs, open_=open_)
    figures = tester.measure(record, F_CM, F_LOW, F_HIGH, 1, 1e-3, 10e-3)
    assert figures["recovery_ms"] == pytest.approx(2 * math.log(KICK / 1e-3) - EDGE_MS, abs=2e-3)


def test_recovery_against_a_known_band():
    t = np.arange(0, 50e-3, 10e-6)
    v = 1.0 + 4e-3 * np.exp(-t / 2e-3)
    assert tester.recovery_time(t, v, 0.0, 1.0, 1e-3, 10e-3) == pytest.approx(2e-3 * math.log(4), rel=1e-3)
    assert tester.recovery_time(t, 2.0 - v, 0.0, 1.0, 1e-3, 10e-3) == pytest.approx(2e-3 * math.log(4), rel=1e-3)


def test_crossings_of_both_edges():
    t = np.linspace(0, 1, 1001)
    rises, falls = tester.crossings(t, pulse(t, 0.3, 0.7, edge=1e-3), 0.9)
    assert rises == pytest.approx([0.3005], abs=1e-6)
    assert falls == pytest.approx([0.7005], abs=1e-6)


# SECOND INSERTION

def test_known_high_cm_insertion():
    figures = tester.measure_high_cm(high_record(), F_CM, 1)
    assert figures["atp1_high_cm_mv"] == pytest.approx(500, abs=1e-3)
    assert figures["atp1_cm_gain_high_cm"] == pytest.approx(-0.93, abs=1e-4)
    in_quadrature = tester.measure_high_cm(high_record(gain=0.5j), F_CM, 1)
    assert in_quadrature["atp1_cm_gain_high_cm"] == pytest.approx(0, abs=1e-4)


def test_high_cm_gain_in_phase_is_positive():
    figures = tester.measure_high_cm(high_record(gain=0.93), F_CM, 1)
    assert figures["atp1_cm_gain_high_cm"] == pytest.approx(0.93, abs=1e-4)


@pytest.mark.parametrize("level, shift", [(0.50, 50), (0.40, -50)])
def test_atp1_shift_between_insertions(level, shift):
    first = tester.measure(sequence_record(), *ARGS)
    combined = tester.with_high_cm(first, tester.measure_high_cm(high_record(level=level), F_CM, 1))
    assert combined["atp1_obs_mv"] == pytest.approx(450, abs=1e-3)
    assert combined["atp1_cm_shift_mv"] == pytest.approx(shift, abs=1e-2)
    assert combined["cmrr_db"] == first["cmrr_db"]


def test_high_cm_window_is_the_last_cycle_before_the_fall():
    record = high_record()
    t = record["time"]
    # A settling tail in the first 20 ms after TM_OBS rises must not reach the window.
    record["atp1"] = record["atp1"] + np.where((t > 10e-3) & (t <= 30e-3), 0.1, 0.0)
    assert tester.measure_high_cm(record, F_CM, 1)["atp1_high_cm_mv"] == pytest.approx(500, abs=1e-3)


def test_high_cm_without_tm_obs_fails():
    record = high_record()
    record["tm_obs"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="TM_OBS swings"):
        tester.measure_high_cm(record, F_CM, 1)


def test_high_cm_without_cm_tone_fails():
    record = high_record()
    record["vic"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="vic has"):
        tester.measure_high_cm(record, F_CM, 1)


def test_high_cm_pulse_too_short_fails():
    with pytest.raises(MeasureError, match="do not fit inside the TM_OBS pulse"):
        tester.measure_high_cm(high_record(obs=(40e-3, 50e-3)), F_CM, 1)


# FAILURES

def test_swapped_pin_order_fails():
    record = sequence_record(obs=(T_OPEN, T_RELEASE), open_=(T_OBS, T_RELEASE))
    with pytest.raises(MeasureError, match="not after TM_OBS"):
        tester.measure(record, *ARGS)


def test_pin_never_asserted_fails():
    record = sequence_record()
    record["tm_open"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="TM_OPEN swings"):
        tester.measure(record, *ARGS)


def test_pin_pulsed_twice_fails():
    record = sequence_record()
    t = record["time"]
    record["tm_obs"] = pulse(t, T_OBS, 120e-3) + pulse(t, 125e-3, T_RELEASE)
    with pytest.raises(MeasureError, match="2 rising"):
        tester.measure(record, *ARGS)


def test_not_recovered_fails():
    with pytest.raises(MeasureError, match="end of the record"):
        tester.measure(sequence_record(tau_n=30e-3), *ARGS)


def test_recovery_seen_too_briefly_fails():
    with pytest.raises(MeasureError, match="less than 10 ms"):
        tester.measure(sequence_record(tau_n=5e-3), *ARGS)


def test_unsettled_normal_mode_fails():
    record = sequence_record()
    record["outn"] = record["outn"] + np.where(record["time"] <= T_OBS, 2e-3 * record["time"] / T_OBS, 0.0)
    with pytest.raises(MeasureError, match="not settled"):
        tester.measure(record, *ARGS)


def test_too_many_cycles_between_the_pins_fails():
    with pytest.raises(MeasureError, match="do not fit between the pin edges"):
        tester.measure(sequence_record(), F_CM, F_LOW, F_HIGH, 3, 1e-3, 10e-3)


def test_window_of_part_cycles_fails():
    t = np.arange(0, 0.2, 1e-4)
    with pytest.raises(MeasureError, match="not whole cycles"):
        tester.tones(t, tone(t, 1e-3, 50), 0.1, 0.125, (50, 150))


def test_window_before_the_record_fails():
    t = np.arange(0.05, 0.2, 1e-4)
    with pytest.raises(MeasureError, match="starts before the record"):
        tester.tones(t, tone(t, 1e-3, 10), 0.0, 0.1, (10,))


@pytest.mark.parametrize("name, message", [("vid", "vid has"), ("vic", "vic has")])
def test_missing_tone_fails(name, message):
    record = sequence_record()
    record[name] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match=message):
        tester.measure(record, *ARGS)


def test_tones_in_the_wrong_order_fail():
    with pytest.raises(MeasureError, match="tones must rise"):
        tester.measure(sequence_record(), F_CM, F_HIGH, F_LOW, 1, 1e-3, 10e-3)


# COMMAND LINE

def command(tmp_path):
    return ["--f-cm", "50", "--f-low", "10", "--f-high", "150", "--cycles", "1", "--dir", str(tmp_path)]


def test_command_line(tmp_path, capsys):
    write(tmp_path / "tester.txt", sequence_record())
    write(tmp_path / "tester_high.txt", high_record())
    tester.main(command(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ocm_gain_rise_db"]) == pytest.approx(20, abs=0.01)
    assert float(printed["idd_open_drop_na"]) == pytest.approx(15, abs=1e-3)
    assert float(printed["cmrr_db"]) > 55
    assert float(printed["atp1_cm_shift_mv"]) == pytest.approx(50, abs=0.01)
    assert float(printed["atp1_cm_gain_high_cm"]) == pytest.approx(-0.93, abs=1e-4)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "not found"),
    (lambda path: path.write_text(path.read_text().replace("tm_open", "tm_opened")), "no column 'tm_open'"),
    (lambda path: path.write_text(path.read_text().replace("vid", "vix")), "no column 'vid'"),
    (lambda path: path.write_text(path.read_text().replace("itm_open", "itm_shut")), "no column 'itm_open'"),
    (lambda path: path.write_text(path.read_text()[:-40]), "fields"),
])
def test_command_line_bad_input(tmp_path, capsys, damage, message):
    path = write(tmp_path / "tester.txt", sequence_record())
    write(tmp_path / "tester_high.txt", high_record())
    damage(path)
    with pytest.raises(SystemExit) as exit_info:
        tester.main(command(tmp_path))
    assert exit_info.value.code not in (0, None)
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "tester_high.txt: file not found"),
    (lambda path: path.write_text(path.read_text().replace("atp1", "atp3")), "no column 'atp1'"),
    (lambda path: path.write_text(path.read_text()[:-40]), "fields"),
])
def test_command_line_bad_second_insertion(tmp_path, capsys, damage, message):
    write(tmp_path / "tester.txt", sequence_record())
    damage(write(tmp_path / "tester_high.txt", high_record()))
    with pytest.raises(SystemExit) as exit_info:
        tester.main(command(tmp_path))
    assert exit_info.value.code not in (0, None)
    assert message in capsys.readouterr().err

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import tester  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

STEP = 50e-6
T_OBS, T_OPEN, T_RELEASE, T_END = 40e-3, 100e-3, 160e-3, 200e-3
OCM = 0.238
KICK = 5e-3
EDGE_MS = 1e3 * STEP / 2  # a 1 us edge on a 50 us grid crosses half-way between two samples


def pulse(t, rise, fall, high=1.8, edge=1e-6):
    return high * np.clip((t - rise) / edge, 0, 1) * np.clip((fall + edge - t) / edge, 0, 1)


def sequence_record(tau_p=1e-3, tau_n=2e-3, closed=1e-3, opened=1e-2, end=T_END,
                    obs=(T_OBS, T_RELEASE), open_=(T_OPEN, T_RELEASE)):
    t = np.round(np.arange(0, end + STEP / 2, STEP), 9)
    obs_state = (t > obs[0]) & (t <= obs[1])
    open_state = (t > open_[0]) & (t <= open_[1])
    tone = (t >= T_OBS) & (t < T_RELEASE)
    vic = np.where(tone, 20e-3 * np.sin(2 * np.pi * 50 * (t - T_OBS)), 0.0)

    idd = np.where(open_state, 105e-9, np.where(obs_state, 120e-9, 100e-9))
    atp1 = np.where(open_state, 0.40, np.where(obs_state, 0.45, 0.0))
    gain = np.where(open_state, opened, closed)
    atp2 = np.where(obs_state | open_state, 0.43 + gain * vic, 0.0)

    after = np.clip(t - T_RELEASE, 0, None)
    released = t > T_RELEASE
    outp = OCM + np.where(released, KICK * np.exp(-after / tau_p), 0.0)
    outn = OCM + np.where(released, KICK * np.exp(-after / tau_n), 0.0)
    return {
        "time": t, "outp": outp, "outn": outn, "atp1": atp1, "atp2": atp2,
        "tm_obs": pulse(t, *obs), "tm_open": pulse(t, *open_), "vic": vic, "idd": idd,
    }


def write(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


# SEQUENCE FIGURES

def test_known_sequence():
    figures = tester.measure(sequence_record(), 50, 2, 1e-3, 10e-3)
    assert figures["idd_normal_na"] == pytest.approx(100, abs=1e-6)
    assert figures["idd_obs_na"] == pytest.approx(120, abs=1e-6)
    assert figures["idd_open_na"] == pytest.approx(105, abs=1e-6)
    assert figures["idd_obs_rise_na"] == pytest.approx(20, abs=1e-6)
    assert figures["idd_open_drop_na"] == pytest.approx(15, abs=1e-6)
    assert figures["atp1_obs_mv"] == pytest.approx(450, abs=1e-3)
    assert figures["atp1_open_mv"] == pytest.approx(400, abs=1e-3)
    assert figures["atp2_obs_mv"] == pytest.approx(430, abs=1e-2)
    assert figures["atp2_gain_closed_db"] == pytest.approx(-60, abs=0.01)
    assert figures["atp2_gain_open_db"] == pytest.approx(-40, abs=0.01)
    assert figures["ocm_gain_rise_db"] == pytest.approx(20, abs=0.01)
    assert figures["recovery_ms"] == pytest.approx(2 * math.log(KICK / 1e-3) - EDGE_MS, abs=2e-3)


def test_gain_fall_is_negative():
    figures = tester.measure(sequence_record(closed=1e-2, opened=1e-3), 50, 2, 1e-3, 10e-3)
    assert figures["ocm_gain_rise_db"] == pytest.approx(-20, abs=0.01)


@pytest.mark.parametrize("tau_p, tau_n", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_recovery_is_the_slower_output(tau_p, tau_n):
    figures = tester.measure(sequence_record(tau_p, tau_n), 50, 2, 1e-3, 10e-3)
    assert figures["recovery_ms"] == pytest.approx(3 * math.log(KICK / 1e-3) - EDGE_MS, abs=2e-3)


@pytest.mark.parametrize("obs, open_", [
    ((T_OBS, T_RELEASE - 5e-3), (T_OPEN, T_RELEASE)),
    ((T_OBS, T_RELEASE), (T_OPEN, T_RELEASE - 5e-3)),
])
def test_recovery_counts_from_the_later_fall(obs, open_):
    record = sequence_record(obs=obs, open_=open_)
    figures = tester.measure(record, 50, 1, 1e-3, 10e-3)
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


# FAILURES

def test_swapped_pin_order_fails():
    record = sequence_record(obs=(T_OPEN, T_RELEASE), open_=(T_OBS, T_RELEASE))
    with pytest.raises(MeasureError, match="not after TM_OBS"):
        tester.measure(record, 50, 2, 1e-3, 10e-3)


def test_pin_never_asserted_fails():
    record = sequence_record()
    record["tm_open"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="TM_OPEN swings"):
        tester.measure(record, 50, 2, 1e-3, 10e-3)


def test_pin_pulsed_twice_fails():
    record = sequence_record()
    t = record["time"]
    record["tm_obs"] = pulse(t, T_OBS, 60e-3) + pulse(t, 70e-3, T_RELEASE)
    with pytest.raises(MeasureError, match="2 rising"):
        tester.measure(record, 50, 2, 1e-3, 10e-3)


def test_not_recovered_fails():
    with pytest.raises(MeasureError, match="end of the record"):
        tester.measure(sequence_record(tau_n=30e-3), 50, 2, 1e-3, 10e-3)


def test_recovery_seen_too_briefly_fails():
    with pytest.raises(MeasureError, match="less than 10 ms"):
        tester.measure(sequence_record(tau_n=20e-3), 50, 2, 1e-3, 10e-3)


def test_unsettled_normal_mode_fails():
    record = sequence_record()
    record["outn"] = record["outn"] + np.where(record["time"] < T_OBS, 2e-3 * record["time"] / T_OBS, 0.0)
    with pytest.raises(MeasureError, match="not settled in normal mode"):
        tester.measure(record, 50, 2, 1e-3, 10e-3)


def test_too_few_cycles_before_a_step_fails():
    with pytest.raises(MeasureError, match="3 cycles of 50 Hz asked"):
        tester.measure(sequence_record(), 50, 3, 1e-3, 10e-3)


# COMMAND LINE

def test_command_line(tmp_path, capsys):
    write(tmp_path / "tester.txt", sequence_record())
    tester.main(["--f", "50", "--cycles", "2", "--dir", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ocm_gain_rise_db"]) == pytest.approx(20, abs=0.01)
    assert float(printed["idd_open_drop_na"]) == pytest.approx(15, abs=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "not found"),
    (lambda path: path.write_text(path.read_text().replace("tm_open", "tm_opened")), "no column 'tm_open'"),
    (lambda path: path.write_text(path.read_text()[:-40]), "fields"),
])
def test_command_line_bad_input(tmp_path, capsys, damage, message):
    path = write(tmp_path / "tester.txt", sequence_record())
    damage(path)
    with pytest.raises(SystemExit) as exit_info:
        tester.main(["--f", "50", "--cycles", "2", "--dir", str(tmp_path)])
    assert exit_info.value.code not in (0, None)
    assert message in capsys.readouterr().err

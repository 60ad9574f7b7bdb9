import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import stability, testmode  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

from test_measure import fails, uneven_time, write  # noqa: E402

DAMPING = 0.5
OMEGA = 2 * math.pi * 200
STEP_OVERSHOOT = 100 * math.exp(-math.pi * DAMPING / math.sqrt(1 - DAMPING ** 2))


def second_order_step(t, start, size):
    after = np.clip(t - start, 0, None)
    ringing = OMEGA * math.sqrt(1 - DAMPING ** 2) * after
    response = 1 - np.exp(-DAMPING * OMEGA * after) * (
        np.cos(ringing) + DAMPING / math.sqrt(1 - DAMPING ** 2) * np.sin(ringing))
    return size * response


def second_order_impulse(t, start, size):
    after = np.clip(t - start, 0, None)
    ringing = OMEGA * math.sqrt(1 - DAMPING ** 2) * after
    return size * np.exp(-DAMPING * OMEGA * after) * np.sin(ringing) * (t >= start)


def impulse_rebound_pct():
    # the first minimum of e^(-a t) sin(w t) against its first maximum, half a period later
    ratio = math.exp(-math.pi * DAMPING / math.sqrt(1 - DAMPING ** 2))
    return 100 * ratio


TIME = np.arange(0, 0.31, 20e-6)


# STEPS

@pytest.mark.parametrize("size", [4e-3, -7e-3])
def test_step_overshoot_both_directions(size):
    v = 0.25 + second_order_step(TIME, 0.1, size)
    assert stability.step_overshoot_pct(TIME, v, 0.1) == pytest.approx(STEP_OVERSHOOT, rel=2e-3)


def test_step_window_ignores_other_steps():
    v = 0.25 + second_order_step(TIME, 0.1, 5e-3) + second_order_step(TIME, 0.18, 50e-3)
    assert stability.step_overshoot_pct(TIME, v, 0.1) == pytest.approx(STEP_OVERSHOOT, rel=2e-3)


def test_step_without_ringing_is_zero():
    v = 0.1 + 2e-3 * (1 - np.exp(-np.clip(TIME - 0.1, 0, None) / 1e-3))
    assert stability.step_overshoot_pct(TIME, v, 0.1) == pytest.approx(0, abs=1e-6)


def test_step_too_small_fails():
    v = 0.1 + 1e-9 * (TIME > 0.1)
    with pytest.raises(MeasureError, match="floor"):
        stability.step_overshoot_pct(TIME, v, 0.1)


def test_step_outside_record_fails():
    with pytest.raises(MeasureError, match="does not cover"):
        stability.step_overshoot_pct(TIME, np.zeros_like(TIME), 0.29)


# CHARGE STEPS

@pytest.mark.parametrize("size", [10e-3, -10e-3])
def test_impulse_rebound_both_directions(size):
    v = 0.2 + second_order_impulse(TIME, 0.06, size)
    assert stability.impulse_overshoot_pct(TIME, v, 0.06) == pytest.approx(impulse_rebound_pct(), rel=1e-2)


def test_impulse_decay_is_zero():
    v = 0.2 + 10e-3 * np.exp(-np.clip(TIME - 0.06, 0, None) / 1e-3) * (TIME >= 0.06)
    assert stability.impulse_overshoot_pct(TIME, v, 0.06) == pytest.approx(0, abs=1e-9)


def test_impulse_too_small_fails():
    with pytest.raises(MeasureError, match="moved the node"):
        stability.impulse_overshoot_pct(TIME, np.full_like(TIME, 0.2), 0.06)


# BENCH FILE

def loop_log(directory, gains=(45.0, 56.0, 9.4)):
    names = [f"{servo}_loop_gain" for servo in stability.LOOPS]
    (directory / "run.log").write_text(
        "".join(f"{name} = {gain:e}\n" for name, gain in zip(names, gains)))


def steps_file(path, ringing_node=None):
    columns = {"vod": second_order_step(TIME, 0.02, 10e-3),
               "ocm": 0.23 + np.exp(-np.clip(TIME - 0.06, 0, None) / 1e-3) * 10e-3 * (TIME >= 0.06)}
    for servo, (nodes, start) in stability.SERVO_STEPS.items():
        for node in nodes:
            shape = second_order_step if node == ringing_node else None
            if shape:
                columns[node] = 0.3 + shape(TIME, start, 2e-3)
            else:
                columns[node] = 0.3 + 2e-3 * (1 - np.exp(-np.clip(TIME - start, 0, None) / 1e-3))
    return write(path, ["time", *columns], TIME, *columns.values())


@pytest.mark.parametrize("ringing_node", ["vr1", "vocr"])
def test_cli_reports_worst_servo(tmp_path, capsys, ringing_node):
    steps_file(tmp_path / "steps.txt", ringing_node)
    loop_log(tmp_path)
    stability.main(["--dir", str(tmp_path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["dm_overshoot_pct"]) == pytest.approx(STEP_OVERSHOOT, rel=2e-3)
    assert float(figures["cm_overshoot_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["servo_overshoot_pct"]) == pytest.approx(STEP_OVERSHOOT, rel=2e-3)
    assert float(figures[f"{'gate1' if ringing_node == 'vr1' else 'well'}_{ringing_node}_overshoot_pct"]) \
        == pytest.approx(STEP_OVERSHOOT, rel=2e-3)


def test_cli_skips_a_loop_that_does_not_regulate(tmp_path, capsys):
    steps_file(tmp_path / "steps.txt", "ve")
    loop_log(tmp_path, gains=(45.0, 56.0, 0.8))
    stability.main(["--dir", str(tmp_path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["cmamp_ve_overshoot_pct"]) == pytest.approx(STEP_OVERSHOOT, rel=2e-3)
    assert float(figures["servo_overshoot_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["servo_loops_counted"]) == 2


def test_counted_servos():
    gains = {"gate1_loop_gain": 1.5, "gate2_loop_gain": 0.5, "cmamp_loop_gain": 1.0}
    assert stability.counted_servos(gains) == ["gate1", "load", "well"]


def test_cli_missing_loop_gain_fails(tmp_path, capsys):
    steps_file(tmp_path / "steps.txt")
    (tmp_path / "run.log").write_text("gate1_loop_gain = 4.5e+01\ngate2_loop_gain = 5.6e+01\n")
    fails(stability.main, ["--dir", str(tmp_path)], capsys, "no cmamp_loop_gain printed")


def test_cli_missing_node_fails(tmp_path, capsys):
    loop_log(tmp_path)
    path = steps_file(tmp_path / "steps.txt")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("ve")
    path.write_text("\n".join(" ".join(f for i, f in enumerate(line.split()) if i != drop)
                              for line in lines) + "\n")
    fails(stability.main, ["--dir", str(tmp_path)], capsys, "no column 've'")


def test_cli_missing_file_fails(tmp_path, capsys):
    loop_log(tmp_path)
    fails(stability.main, ["--dir", str(tmp_path)], capsys, "steps.txt: file not found")


def test_cli_missing_log_fails(tmp_path, capsys):
    steps_file(tmp_path / "steps.txt")
    fails(stability.main, ["--dir", str(tmp_path)], capsys, "run.log: file not found")


# TEST MODE

def test_rise_db_sign():
    assert testmode.rise_db(0.001, 0.01) == pytest.approx(20)
    assert testmode.rise_db(0.01, 0.001) == pytest.approx(-20)


def cm_file(path, output, gain, with_vocm=False):
    t = np.arange(0, 0.1, 50e-6)
    drive = 20e-3 * np.sin(2 * math.pi * 50 * t)
    names, columns = ["time", output, "vic"], [t, 0.2 + gain * drive, drive]
    if with_vocm:
        names.append("vocm")
        columns.append(0.25 + 1e-6 * drive)
    write(path, names, *columns)


FOLLOWER_LAG = math.radians(8)


def observe_file(path, atp2_cm_gain, atp1_gain=0.95, atp2_gain=0.9, vc_cm_gain=-1.0):
    """A TM_OBS run: ATP2 moves by atp2_cm_gain of the CM tone, each follower lags its input."""
    t = np.arange(0, 0.1, 50e-6)
    angle = 2 * math.pi * 50 * t
    tone = 20e-3 * np.sin(angle)
    ocm_amplitude = atp2_cm_gain * 20e-3 / abs(atp2_gain)
    columns = {
        "atp1": 0.47 + atp1_gain * vc_cm_gain * 20e-3 * np.sin(angle - FOLLOWER_LAG),
        "atp2": 0.43 + atp2_gain * ocm_amplitude * np.sin(angle - FOLLOWER_LAG),
        "vc": 0.28 + vc_cm_gain * tone,
        "ocm": 0.24 + ocm_amplitude * np.sin(angle),
        "vic": tone,
    }
    return write(path, ["time", *columns], t, *columns.values())


def write_testmode_files(directory, atp1_gain=0.95, atp2_gain=0.9):
    cm_file(directory / "closed.txt", "ocm", 0.001, with_vocm=True)
    cm_file(directory / "open.txt", "ocm", 0.01)
    observe_file(directory / "observe_closed.txt", 0.002, atp1_gain, atp2_gain)
    observe_file(directory / "observe_open.txt", 0.05, atp1_gain, atp2_gain, vc_cm_gain=0.0)


def run_testmode(directory, capsys):
    testmode.main(["--f", "50", "--dir", str(directory)])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_testmode_cli(tmp_path, capsys):
    write_testmode_files(tmp_path)
    figures = run_testmode(tmp_path, capsys)
    assert figures["ocm_gain_rise_out_db"] == pytest.approx(20, abs=1e-3)
    assert figures["ocm_gain_rise_db"] == pytest.approx(20 * math.log10(25), abs=1e-3)
    assert figures["vocm_cm_gain_db"] == pytest.approx(-120, abs=1e-2)
    assert figures["atp1_gain"] == pytest.approx(0.95 * math.cos(FOLLOWER_LAG), abs=1e-4)
    assert figures["atp2_gain"] == pytest.approx(0.9 * math.cos(FOLLOWER_LAG), abs=1e-4)
    assert figures["obs_follower_gain"] == figures["atp2_gain"]


def test_testmode_inverting_follower_reads_negative(tmp_path, capsys):
    write_testmode_files(tmp_path, atp1_gain=-0.95)
    figures = run_testmode(tmp_path, capsys)
    assert figures["atp1_gain"] == pytest.approx(-0.95 * math.cos(FOLLOWER_LAG), abs=1e-4)
    assert figures["obs_follower_gain"] == figures["atp1_gain"]


@pytest.mark.parametrize("gain, phase_deg, expected", [
    (0.9, 0, 0.9),
    (0.45, 0, 0.45),
    (0.9, -30, 0.9 * math.cos(math.radians(30))),
    (0.9, 180, -0.9),
    (0.9, 90, 0.0),
])
def test_in_phase_gain(gain, phase_deg, expected):
    t = uneven_time(0.1, 4000)
    angle = 2 * math.pi * 50 * t
    drive = 0.3 + 5e-3 * np.sin(angle + 0.4)
    output = 0.5 + gain * 5e-3 * np.sin(angle + 0.4 + math.radians(phase_deg))
    assert testmode.in_phase_gain(t, output, drive, 50, 4) == pytest.approx(expected, abs=1e-3)


def test_in_phase_gain_still_input_fails():
    t = np.arange(0, 0.1, 50e-6)
    drive = 0.3 + 10e-6 * np.sin(2 * math.pi * 50 * t)
    with pytest.raises(MeasureError, match="input moves"):
        testmode.in_phase_gain(t, 0.5 + 0.9 * (drive - 0.3), drive, 50)


def test_testmode_still_output_cm_fails(tmp_path, capsys):
    write_testmode_files(tmp_path)
    observe_file(tmp_path / "observe_open.txt", 1e-3, vc_cm_gain=0.0)
    fails(testmode.main, ["--f", "50", "--dir", str(tmp_path)], capsys, "input moves")


def test_testmode_missing_run_fails(tmp_path, capsys):
    write_testmode_files(tmp_path)
    (tmp_path / "observe_closed.txt").unlink()
    fails(testmode.main, ["--f", "50", "--dir", str(tmp_path)], capsys, "observe_closed.txt: file not found")


def test_testmode_garbled_file_fails(tmp_path, capsys):
    write_testmode_files(tmp_path)
    path = tmp_path / "observe_open.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(testmode.main, ["--f", "50", "--dir", str(tmp_path)], capsys, "observe_open.txt:41: not a number")


def test_testmode_missing_vc_fails(tmp_path, capsys):
    write_testmode_files(tmp_path)
    path = tmp_path / "observe_closed.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    drop = rows[0].index("vc")
    path.write_text("\n".join(" ".join(f for i, f in enumerate(row) if i != drop) for row in rows) + "\n")
    fails(testmode.main, ["--f", "50", "--dir", str(tmp_path)], capsys, "no column 'vc'")

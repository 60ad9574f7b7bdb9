import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import op  # noqa: E402
from measure.waves import MeasureError, read_printed  # noqa: E402

from test_measure import fails  # noqa: E402

ROOM = 27.0
FOUR_UT_ROOM = 4 * 8.617333e-5 * 300.15    # 0.10346 V


def block(devices):
    """A show block as ngspice prints it: one row a parameter, one column a device."""
    names = [device["name"] for device in devices]
    rows = [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
            "     device " + " ".join(f"{name:>21}" for name in names),
            "      model " + " ".join(f"{'x:model':>21}" for _ in names)]
    for parameter in op.PARAMETERS:
        rows.append(f"{parameter:>11} " + " ".join(f"{device[parameter]:>21.6g}" for device in devices))
    return rows + [""]


def device(name, vds, vdsat=0.04, vbs=0.0, current=2e-9, ibs=0.0):
    return {"name": name, "vds": vds, "vdsat": vdsat, "vbs": vbs, "id": current, "ibs": ibs}


LOAD = device("m.load", 0.20)
SENSE = device("m.sense", 0.12)                       # the least margin, 16.5 mV at 27 C
PAIR = device("m.pair", -0.18, vbs=0.15, current=6e-9, ibs=12e-12)
OFF = device("m.switch", 0.001, current=1e-18)        # off, never counted


# SHOW TABLE

def test_reads_every_block():
    devices = op.read_show(block([LOAD, SENSE]) + block([PAIR, OFF]))
    assert [d["name"] for d in devices] == ["m.load", "m.sense", "m.pair", "m.switch"]
    assert devices[2]["vds"] == pytest.approx(-0.18)


@pytest.mark.parametrize("order", [[LOAD, SENSE, PAIR], [PAIR, SENSE, LOAD]])
def test_least_margin_in_either_order(order):
    margin, name = op.saturation_margin(op.read_show(block(order[:2]) + block(order[2:])), ROOM)
    assert name == "m.sense"
    assert margin == pytest.approx(0.12 - FOUR_UT_ROOM, abs=1e-6)


def test_vdsat_counts_above_four_ut():
    strong = device("m.strong", 0.30, vdsat=0.25)
    margin, _ = op.saturation_margin([LOAD, strong], ROOM)
    assert margin == pytest.approx(0.05, abs=1e-9)


def test_floor_follows_temperature():
    margin, _ = op.saturation_margin([SENSE], 70.0)
    assert margin == pytest.approx(0.12 - 4 * 8.617333e-5 * 343.15, abs=1e-6)


def test_off_devices_are_skipped():
    margin, name = op.saturation_margin([OFF, LOAD], ROOM)
    assert name == "m.load"
    with pytest.raises(MeasureError, match="no device carries"):
        op.saturation_margin([OFF], ROOM)


def test_junction_share_counts_forward_biased_only():
    tail = device("m.tail", 0.2, vbs=0.0, current=12e-9, ibs=1e-12)
    reverse = device("m.reverse", 0.2, vbs=-0.3, current=5e-9, ibs=-4e-12)
    assert op.junction_share([PAIR, tail, reverse, LOAD]) == pytest.approx(100 * 12e-12 / 6e-9)
    with pytest.raises(MeasureError, match="no bulk-driven"):
        op.junction_share([tail, LOAD])


@pytest.mark.parametrize("vg1, vg2, expected", [(0.10, 0.35, 0.10), (0.35, 0.62, 0.03)])
def test_gate_margin_from_either_rail(vg1, vg2, expected):
    values = {"vdd": 0.65, "vg1_v": vg1, "vg2_v": vg2}
    assert op.gate_margin(values, ["vg1_v", "vg2_v"]) == pytest.approx(expected)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:5] + rows[6:], "lacks"),
    (lambda rows: [r.replace("0.12", "0.12x") for r in rows], "not a number"),
    (lambda rows: rows[:3] + [rows[3] + " 0.5"] + rows[4:], "values for 2 devices"),
    (lambda rows: [r for r in rows if "model" not in r], "without a matching model"),
    (lambda rows: [], "no device table"),
])
def test_garbled_table_fails(edit, message):
    with pytest.raises(MeasureError, match=message):
        op.read_show(edit(block([LOAD, SENSE])))


# BENCH FILE

def log(path, vg1=0.17):
    lines = ["vdd = 6.500000e-01", f"vg1_v = {vg1:e}", "vg2_v = 2.1e-01"]
    path.write_text("\n".join(lines + block([LOAD, SENSE, PAIR, OFF])) + "\n")


def test_cli(tmp_path, capsys):
    log(tmp_path / "run.log")
    op.main(["--dir", str(tmp_path), "--temp", "27"])
    figures = read_printed(capsys.readouterr().out.splitlines())
    assert figures["sat_margin_mv"] == pytest.approx(1000 * (0.12 - FOUR_UT_ROOM), abs=1e-3)
    assert figures["servo_gate_margin_v"] == pytest.approx(0.17)
    assert figures["junction_pct"] == pytest.approx(0.2)


def test_cli_leaves_out_skipped_devices(tmp_path, capsys):
    # a bench's own copy with a worse margin and a forward-biased well must not set the figures
    copy = device("m.xg2t.x1.msky130_fd", 0.11, vbs=0.15, current=6e-9, ibs=60e-12)
    lines = ["vdd = 6.500000e-01", "vg1_v = 1.7e-01", "vg2_v = 2.1e-01"]
    (tmp_path / "run.log").write_text("\n".join(lines + block([LOAD, SENSE, PAIR, OFF, copy])) + "\n")
    op.main(["--dir", str(tmp_path), "--temp", "27", "--skip", "m.xg2t."])
    figures = read_printed(capsys.readouterr().out.splitlines())
    assert figures["sat_margin_mv"] == pytest.approx(1000 * (0.12 - FOUR_UT_ROOM), abs=1e-3)
    assert figures["junction_pct"] == pytest.approx(0.2)
    op.main(["--dir", str(tmp_path), "--temp", "27"])
    figures = read_printed(capsys.readouterr().out.splitlines())
    assert figures["sat_margin_mv"] == pytest.approx(1000 * (0.11 - FOUR_UT_ROOM), abs=1e-3)


def test_cli_needs_a_temperature(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    log(tmp_path / "run.log")
    fails(op.main, ["--dir", str(tmp_path)], capsys, "SIGNOFF_TEMP")


def test_cli_missing_gate_fails(tmp_path, capsys):
    log(tmp_path / "run.log")
    fails(op.main, ["--dir", str(tmp_path), "--temp", "27", "--gates", "vg1_v,vg3_v"], capsys,
          "no vg3_v value")


def test_cli_missing_file_fails(tmp_path, capsys):
    fails(op.main, ["--dir", str(tmp_path), "--temp", "27"], capsys, "file not found")

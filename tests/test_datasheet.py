import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

from test_measure import fails  # noqa: E402

HEADER = "row,where,value,unit,netlist"
EXTRACTED = "* slabdcm_core, extracted by Magic"


def run_folder(folder, rows, netlist=EXTRACTED, name="slabdcm_core.spice"):
    """A signoff run folder holding spec/values.csv and the core netlist."""
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / name).write_text(netlist + "\n")
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


# WHERE FIELD

@pytest.mark.parametrize("where, corner, sample, params", [
    ("tt", "tt", None, {}),
    ("ss_cold sample 17", "ss_cold", 17, {}),
    ("ff_hot temp=70 vdd=0.6", "ff_hot", None, {"temp": 70.0, "vdd": 0.6}),
    ("tt vidpp=0.08", "tt", None, {"vidpp": 0.08}),
])
def test_where(where, corner, sample, params):
    assert datasheet.parse_where(where) == (corner, sample, params)


@pytest.mark.parametrize("where", ["", "temp=70", "tt sample", "tt sample x", "tt vdd=", "tt vdd=high",
                                   "tt sample 1 sample 2", "tt hot"])
def test_where_garbled(where):
    with pytest.raises(DatasheetError):
        datasheet.parse_where(where)


# VALUES.CSV

def test_read_values(tmp_path):
    path = run_folder(tmp_path, ["thd,tt,0.0786,%,schematic", "cmrr,ss_cold sample 3,63.99,dB,schematic"])
    values = datasheet.read_values(path)
    assert [(value.row, value.corner, value.sample, value.value) for value in values] == [
        ("thd", "tt", None, 0.0786), ("cmrr", "ss_cold", 3, 63.99)]
    assert values[0].unit == "%"


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\nthd,tt,1\n", "header"),
    (HEADER + "\n", "no values"),
    (HEADER + "\nthd,tt,0.07x,%,schematic\n", ":2: not a number"),
    (HEADER + "\nthd,tt,nan,%,schematic\n", ":2: non-finite"),
    (HEADER + "\nthd,tt,0.07,%\n", ":2: 4 fields"),
    (HEADER + "\nthd,tt sample,0.07,%,schematic\n", ":2: 'where'"),
])
def test_read_values_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_read_values_missing(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_values(tmp_path / "values.csv")


def test_run_source(tmp_path):
    assert datasheet.run_source(run_folder(tmp_path / "a", ["thd,tt,1,%,schematic"])) == datasheet.EXTRACTED
    assert datasheet.run_source(run_folder(tmp_path / "b", ["thd,tt,1,%,schematic"], "* slabdcm_core",
                                           "slabdcm_core.schematic.spice")) == "schematic"
    with pytest.raises(DatasheetError, match="not a Magic extraction"):
        datasheet.run_source(run_folder(tmp_path / "c", ["thd,tt,1,%,schematic"], "* slabdcm_core"))
    path = run_folder(tmp_path / "d", ["thd,tt,1,%,schematic"])
    (path.parent.parent / "netlists" / "slabdcm_core.spice").unlink()
    with pytest.raises(DatasheetError, match="source is unknown"):
        datasheet.run_source(path)


# MIN, TYP AND MAX

BANDWIDTH = [("tt", 154.1), ("ss_cold", 132.8), ("ff_hot", 181.7)]


def values_of(row, pairs, unit="Hz"):
    values = []
    for where, value in pairs:
        corner, sample, params = datasheet.parse_where(where)
        values.append(datasheet.Value(row, where, corner, value, unit, sample, params))
    return values


@pytest.mark.parametrize("pairs", [BANDWIDTH, BANDWIDTH[::-1]])
def test_summary_in_both_orders(pairs):
    summary = datasheet.summarize(values_of("bandwidth", pairs), "bandwidth")
    assert (summary.least, summary.typical, summary.greatest) == (132.8, 154.1, 181.7)
    assert (summary.least_where, summary.greatest_where) == ("ss_cold", "ff_hot")
    assert summary.count == 3


def test_typical_is_median_of_samples():
    # median 70, mean 75, least 60
    pairs = [("tt sample 1", 60.0), ("tt sample 2", 95.0), ("tt sample 3", 70.0), ("ff_hot sample 1", 58.0)]
    summary = datasheet.summarize(values_of("cmrr", pairs), "cmrr")
    assert summary.typical == 70.0
    assert (summary.least, summary.least_where) == (58.0, "ff_hot sample 1")


def test_typical_at_room_temperature():
    pairs = [("tt temp=0", 2.76), ("tt temp=27", 1.05), ("tt temp=70", 0.44), ("ss_cold temp=27", 0.9)]
    summary = datasheet.summarize(values_of("vc_cm_gain", pairs), "vc_cm_gain")
    assert (summary.least, summary.typical, summary.greatest) == (0.44, 1.05, 2.76)


def test_typical_missing_or_ambiguous():
    assert datasheet.summarize(values_of("x", [("ss_cold", 1.0), ("ff_hot", 2.0)]), "x").typical is None
    with pytest.raises(DatasheetError, match="2 typical values"):
        datasheet.summarize(values_of("x", [("tt", 1.0), ("tt", 2.0)]), "x")


def test_summary_keeps_the_rows_corners():
    pairs = [("tt", -0.11), ("ss_cold", 0.27), ("ff_hot", -0.78)]
    summary = datasheet.summarize(values_of("function_typical", pairs), "function_typical", ["tt"])
    assert (summary.least, summary.greatest, summary.count) == (-0.11, -0.11, 1)
    with pytest.raises(DatasheetError, match="no value of row"):
        datasheet.summarize(values_of("bandwidth", BANDWIDTH), "thd")


def test_table_worst_side(tmp_path):
    path = run_folder(tmp_path, [f"bandwidth,{where},{value},Hz,schematic" for where, value in BANDWIDTH]
                      + ["thd,tt,0.0786,%,schematic", "thd,ss_cold,0.0886,%,schematic",
                         "cmrr,tt sample 1,70,dB,schematic", "cmrr,tt sample 2,60,dB,schematic"])
    lines = datasheet.table([path]).splitlines()
    assert lines[2].startswith("| bandwidth | at least 90, at most 300 | 132.8 | 154.1 | 181.7 | Hz | 3 "
                               f"| ss_cold / ff_hot | {datasheet.EXTRACTED} |")
    assert "| thd | at most 1 | 0.0786 | 0.0786 | 0.0886 | % | 2 | ss_cold |" in lines[3]
    assert "| cmrr | at least 55 | 60 | 65 | 70 | dB | 2 | tt sample 2 |" in lines[4]


def test_table_row_off_its_corners(tmp_path):
    path = run_folder(tmp_path, ["function_typical,ss_cold vdd=0.7,0.3,dB,schematic",
                                 "function,ss_cold vdd=0.7,0.3,dB,schematic"])
    lines = datasheet.table([path]).splitlines()
    assert "| function_typical | at least -0.5, at most 0.5 | | | | | 0 | not run at tt |" in lines[2]
    assert "| function | at least -1.5, at most 1.5 | 0.3 |  | 0.3 | dB | 1 |" in lines[3]


# MISMATCH SAMPLES

def test_mismatch_samples(tmp_path):
    rows = [f"cmrr,tt sample {index},{60 + index},dB,schematic" for index in range(1, 6)]
    path = run_folder(tmp_path / "a", rows + ["cmrr_30,tt sample 1,1,dB,schematic"])
    assert list(datasheet.mismatch_samples(path, expected=5)) == [61, 62, 63, 64, 65]
    with pytest.raises(DatasheetError, match="5 samples, expected 100"):
        datasheet.mismatch_samples(path)
    with pytest.raises(DatasheetError, match="repeats a sample"):
        datasheet.mismatch_samples(run_folder(tmp_path / "b", rows + rows[:1]), expected=6)
    with pytest.raises(DatasheetError, match="no mismatch sample"):
        datasheet.mismatch_samples(run_folder(tmp_path / "c", rows + ["cmrr,tt,70,dB,schematic"]),
                                   expected=6)


# MODEL THD SWEEP AND TRANSISTOR POINTS

def test_thd_sweep(tmp_path):
    path = tmp_path / "thd_sweep.txt"
    path.write_text("vidpp_mv thd_pct\n20 0.0126\n50 0.0785\n150 0.71\n")
    amplitude, thd = datasheet.read_thd_sweep(path)
    assert list(amplitude) == [20, 50, 150]
    assert list(thd) == [0.0126, 0.0785, 0.71]


@pytest.mark.parametrize("text, message", [
    ("vidpp_mv thd_pct\n50 0.08\n", "a curve needs two"),
    ("vidpp_mv thd_pct\n50 0.08\n20 0.01\n", "increasing"),
    ("vidpp_mv thd_pct\n20 0.01\n50 -0.08\n", "negative"),
    ("vidpp_mv thd\n20 0.01\n50 0.08\n", "no column 'thd_pct'"),
    ("vidpp_mv thd_pct\n20 0.01\n50 0.08x\n", "not a number"),
])
def test_thd_sweep_garbled(tmp_path, text, message):
    path = tmp_path / "thd_sweep.txt"
    path.write_text(text)
    with pytest.raises((DatasheetError, datasheet.MeasureError), match=message):
        datasheet.read_thd_sweep(path)


def test_thd_sweep_missing_fails_the_plot(tmp_path, capsys):
    sweeps = tmp_path / "sweeps"
    run_folder(sweeps / "a", ["thd,tt vidpp=0.02,0.0125,%,schematic"])
    fails(datasheet.main, ["plot", "thd", "--runs", str(tmp_path / "runs"), "--sweeps", str(sweeps)],
          capsys, "model THD sweep not found")
    fails(datasheet.main, ["plot", "thd", "--runs", str(tmp_path / "runs"), "--sweeps", str(tmp_path)],
          capsys, "make sweeps")


def test_sweep_points(tmp_path):
    path = run_folder(tmp_path, ["thd,tt vidpp=0.15,0.71,%,schematic", "thd,tt vidpp=0.02,0.0125,%,schematic",
                                 "thd,ss_cold vidpp=0.02,0.02,%,schematic", "thd,tt,0.0786,%,schematic",
                                 "thd,tt temp=70 vidpp=0.02,0.03,%,schematic",
                                 "thd_80mvpp_stretch,tt vidpp=0.08,0.2,%,schematic"])
    assert datasheet.sweep_points([path]) == ([(20.0, 0.0125), (50.0, 0.0786), (150.0, 0.71)], [path])
    other = run_folder(tmp_path / "cmrr", ["cmrr,tt vicm=0.22,63,dB,schematic"])
    points, used = datasheet.sweep_points([other, path])
    assert (points[0], used) == ((20.0, 0.0125), [path])
    with pytest.raises(DatasheetError, match="no value of row 'thd'"):
        datasheet.sweep_points([other])
    assert datasheet.sweep_files(tmp_path) == sorted([path, other])


def test_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("thd_pct = 0.0801\nthd_transistor_pct = 0.0786\n")
    assert datasheet.printed_figure(tmp_path, "thd_transistor_pct") == 0.0786
    with pytest.raises(DatasheetError, match="no amp_1pct_mvpp printed"):
        datasheet.printed_figure(tmp_path, "amp_1pct_mvpp")
    (tmp_path / "post.log").write_text("thd_transistor_pct = 0.09\n")
    with pytest.raises(DatasheetError, match="2 different values"):
        datasheet.printed_figure(tmp_path, "thd_transistor_pct")


# AC RESPONSE AND COMMAND LINE

def test_response(tmp_path):
    path = tmp_path / "response.txt"
    freq = np.logspace(0, 3, 31)
    gain = -10 * np.log10(1 + (freq / 154.0) ** 2)
    path.write_text(" frequency gain_db\n" + "".join(f" {f:.8e} {g:.8e}\n" for f, g in zip(freq, gain)))
    read_freq, read_gain = datasheet.read_response(path)
    assert np.interp(154.0, read_freq, read_gain) == pytest.approx(-3.01, abs=0.02)
    path.write_text(" frequency gain_db\n 10 -1\n 1 0\n")
    with pytest.raises(DatasheetError, match="increasing"):
        datasheet.read_response(path)


def test_command_line_failures(tmp_path, capsys):
    fails(datasheet.main, ["table", str(tmp_path / "values.csv")], capsys, "not found")
    fails(datasheet.main, ["plot", "bode", "--runs", str(tmp_path)], capsys, "not found")
    fails(datasheet.main, ["plot", "spectrum"], capsys, "no plot named spectrum")
    fails(datasheet.main, ["plot", "cmrr", "--mismatch", str(tmp_path)], capsys, "not found")

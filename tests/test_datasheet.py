import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Value  # noqa: E402

from test_measure import fails  # noqa: E402

EXTRACTED = "* slabdcm_core, extracted by Magic"
FINISHED = "Not a sign-off. Schematic of slabdcm_testmode, slabdcm_gm2, slabdcm_bias; runs in build/x/spec"


def make_run(build, name, bench, cases, log=None, netlist=EXTRACTED):
    """A signoff sim folder under build/datasheet: one case folder per (name, figures) and the run's log."""
    folder = build / "datasheet" / name
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    (folder / "netlists" / "slabdcm_core.spice").write_text(netlist + "\n")
    for case, figures in cases.items():
        (folder / "spec" / bench / case).mkdir(parents=True)
        text = "".join(f"{figure} = {value}\n" for figure, value in figures.items())
        (folder / "spec" / bench / case / "run.log").write_text("vdd#branch  -1.2e-07\n" + text)
    lines = log if log is not None else [f"{bench} {case}: x=1" for case in cases] + [FINISHED]
    Path(f"{folder}.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "BUILD", tmp_path)
    return tmp_path


# RUN FOLDER NAMES

@pytest.mark.parametrize("name, corner, sample, params", [
    ("tt", "tt", None, ()),
    ("ss_cold_sample_17", "ss_cold", 17, ()),
    ("ff_hot_iref_4n", "ff_hot", None, (("iref", "4n"),)),
    ("tt_vidpp_0.08", "tt", None, (("vidpp", "0.08"),)),
    ("ff_hot_vicm_0.22_sample_3", "ff_hot", 3, (("vicm", "0.22"),)),
    ("tt_tm_open_1_temp_70.0", "tt", None, (("temp", "70.0"), ("tm_open", "1"))),
])
def test_parse_case(name, corner, sample, params):
    assert datasheet.parse_case(name) == (corner, sample, params)


@pytest.mark.parametrize("name", ["", "ff", "typical", "tt_iref", "tt_sample", "tt_sample_x", "ss_cold_hot"])
def test_parse_case_garbled(name):
    with pytest.raises(DatasheetError):
        datasheet.parse_case(name)


# RUNS AND THEIR LOGS

def test_read_figure(build):
    folder = make_run(build, "corners", "power", {"tt": {"power_nw": 78.12}, "ff_hot_sample_2": {"power_nw": 91.5}})
    values = datasheet.read_figure(folder, "power.power_nw")
    assert values == [Value("ff_hot", 2, (), 91.5), Value("tt", None, (), 78.12)]
    with pytest.raises(DatasheetError, match="no idd_na printed"):
        datasheet.read_figure(folder, "power.idd_na")
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_figure(folder, "offset.ocm_mv")


def test_read_figure_post_log(build):
    folder = make_run(build, "mismatch", "psrr", {"tt_sample_1": {}})
    (folder / "spec" / "psrr" / "tt_sample_1" / "post.log").write_text("psrr_db = 81.36\n")
    assert datasheet.read_figure(folder, "psrr.psrr_db")[0].value == 81.36


@pytest.mark.parametrize("lines, message", [
    (["power tt: power_nw=78.1"], "did not finish"),
    (["power tt: ngspice: Error: no such vector", FINISHED], "ngspice: Error"),
    (["psrr tt mismatch: 2 of 30 runs failed: the post of bench psrr printed: x", FINISHED], "runs failed"),
    (["power tt: power_nw=none", FINISHED], "power_nw=none"),
    (["power tt: no line 'name = number' was printed", FINISHED], "no line"),
    ([], "did not finish"),
])
def test_check_run_refuses_failures(build, lines, message):
    folder = make_run(build, "corners", "power", {"tt": {"power_nw": 78.1}}, log=lines)
    with pytest.raises(DatasheetError, match=message):
        datasheet.check_run(folder)


def test_check_run_passes_missed_rows_and_ranges(build):
    lines = ["psrr tt mismatch: adm_db=-0.59..-0.56(sigma 0.0206), psrr_db=81.357..95.734(sigma 10.2)",
             "power tt iref=6n: idd=-1.4296e-07, power_nw=92.922",
             "row power, missed on the schematic: 92.92 nW (at most 85) at tt iref=6n; 2 values", FINISHED]
    datasheet.check_run(make_run(build, "corners", "power", {"tt": {"power_nw": 78.1}}, log=lines))
    with pytest.raises(DatasheetError, match="not extracted"):
        datasheet.check_run(make_run(build, "iref", "power", {"tt": {}}, netlist="* slabdcm_core"))


def test_select_cases():
    command = "power --corner tt,ff_hot --at iref=4n,6n --samples 2"
    values = [Value(corner, sample, (("iref", level),), 1.0) for corner in ("tt", "ff_hot")
              for level in ("4n", "6n") for sample in (1, 2)]
    extra = [Value("tt", None, (("iref", "4n"),), 1.0), Value("tt", 1, (("iref", "4n"), ("vidpp", "0.08")), 1.0)]
    assert datasheet.select_cases(values + extra, command, "run") == values
    with pytest.raises(DatasheetError, match=r"ff_hot iref=6n holds samples \[1\], expected \[1, 2\]"):
        datasheet.select_cases(values[:-1], command, "run")
    with pytest.raises(DatasheetError, match=r"tt holds samples \[0, 0\], expected \[None\]"):
        datasheet.select_cases([Value("tt", None, (), 1.0)] * 2, "power --corner tt --samples 0", "run")
    with pytest.raises(DatasheetError, match=r"ss_cold holds samples \[\]"):
        datasheet.select_cases([Value("tt", None, (), 1.0)], "power --corner tt,ss_cold --samples 0", "run")


# MIN, TYP AND MAX

BANDWIDTH = [Value("tt", None, (), 154.1), Value("ss_cold", None, (), 132.6), Value("ff_hot", None, (), 181.6)]


@pytest.mark.parametrize("values", [BANDWIDTH, BANDWIDTH[::-1]])
def test_summary_in_both_orders(values):
    least, typical, greatest = datasheet.summarize(values)
    assert (least.value, least.corner, typical, greatest.value, greatest.corner) == (
        132.6, "ss_cold", 154.1, 181.6, "ff_hot")


def test_summary_typical():
    # median of the tt samples 70, mean 75; a plain tt run wins over the samples
    samples = [Value("tt", 1, (), 60.0), Value("tt", 2, (), 95.0), Value("tt", 3, (), 70.0),
               Value("ff_hot", 1, (), 58.0)]
    least, typical, _ = datasheet.summarize(samples)
    assert (typical, least.place()) == (70.0, "ff_hot sample 1")
    assert datasheet.summarize(samples + [Value("tt", None, (), 80.0)])[1] == 80.0
    assert datasheet.summarize([Value("ff_hot", None, (), 1.0)])[1] is None
    with pytest.raises(DatasheetError, match="2 typical values"):
        datasheet.summarize([Value("tt", None, (), 1.0)] * 2)
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.summarize([])


def test_signed_offset_keeps_its_sign():
    values = [Value("tt", 1, (), -3.1), Value("tt", 2, (), 0.4), Value("ss_cold", 1, (), 2.2)]
    least, _, greatest = datasheet.summarize(values)
    assert (least.value, greatest.value) == (-3.1, 2.2)


def test_limit_text():
    rows = {"function": {"min": -1.5, "max": 1.5}, "function_typical": {"min": -0.5, "max": 0.5, "corners": ["tt"]},
            "cmrr": {"min": 55}, "power": {"max": 85, "corners": ["tt"]}}
    assert datasheet.limit(rows, ["function", "function_typical"]) == "-1.5 to 1.5; -0.5 to 0.5 (tt)"
    assert datasheet.limit(rows, ["cmrr"]) == "at least 55"
    assert datasheet.limit(rows, ["power"]) == "at most 85 (tt)"
    assert datasheet.spec_rows()["power"]["max"] == 85


# AREA

def test_device_area(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("* block\n.subckt block A B C\n"
                    "xm1 A B C C sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; one TU\n"
                    "xm2 C B C C sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=2 as=3 ad=3 ps=8.58 pd=8.58\n"
                    "xc1 A B sky130_fd_pr__cap_mim_m3_1 w=60 l=60\n"
                    "xd1 C A sky130_fd_pr__model__parasitic__diode_ps2nw area=820 pj=200\n"
                    "xsub A B block2\n.ends\n")
    mos, capacitors = datasheet.device_area(path)
    assert mos == pytest.approx(32 + 2.32)
    assert capacitors == pytest.approx(200 + 6 + 64 * 64)
    path.write_text("xm1 A B C C sky130_fd_pr__nfet_01v8 w=2 l=8\n")
    with pytest.raises(DatasheetError, match="xm1 has no as"):
        datasheet.device_area(path)


def test_area_table(tmp_path):
    size = tmp_path / "core_size.txt"
    size.write_text("263.765 125.180\n")
    table = datasheet.area_table(size)
    core = sum(datasheet.device_area(ROOT / "netlist" / f"slabdcm_{name}.spice")[0]
               for name in ("gm1", "extractor", "cmamp"))
    assert "| slabdcm_core |" in table and "| 33018 |" in table
    assert f"Routing factor of the drawn core: {263.765 * 125.18 / core:.2f}." in table
    size.write_text("263.765\n")
    with pytest.raises(DatasheetError, match="width and height"):
        datasheet.area_table(size)
    with pytest.raises(DatasheetError, match="width and height"):
        datasheet.area_table(tmp_path / "missing.txt")


# MODEL THD SWEEP

def test_thd_sweep(tmp_path):
    path = tmp_path / "thd_sweep.txt"
    path.write_text("vidpp_mv thd_pct\n20 0.0126\n50 0.0785\n150 0.71\n")
    amplitude, thd = datasheet.read_thd_sweep(path)
    assert list(amplitude) == [20, 50, 150] and list(thd) == [0.0126, 0.0785, 0.71]


@pytest.mark.parametrize("text, message", [
    ("vidpp_mv thd_pct\n50 0.08\n", "two or more"),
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


# DOCUMENT AND COMMAND LINE

def test_splice():
    text = "a\n<!-- runs: written by tools/datasheet.py -->\nold\n<!-- end of runs -->\nb\n"
    assert datasheet.splice(text, "runs", "new") == text.replace("old", "new")
    with pytest.raises(DatasheetError, match="no single block 'area'"):
        datasheet.splice(text, "area", "new")
    with pytest.raises(DatasheetError, match="no single block 'runs'"):
        datasheet.splice(text + text, "runs", "new")


def test_table_line(build, monkeypatch):
    make_run(build, "corners", "bandwidth", {"tt": {"f3db_hz": 154.1}, "ss_cold": {"f3db_hz": 132.6},
                                             "ff_hot": {"f3db_hz": 181.6}})
    monkeypatch.setattr(datasheet, "ELECTRICAL", [
        ("-3 dB bandwidth", "differential", "bandwidth.f3db_hz", "Hz", ("corners",), ("bandwidth",))])
    lines = datasheet.electrical_table(datasheet.spec_rows()).splitlines()
    assert lines[2] == ("| -3 dB bandwidth | differential | 132.6 (ss_cold) | 154.1 | 181.6 (ff_hot) | Hz "
                        "| 90 to 300 | corners |")


def test_write_fails_on_missing_runs(build, tmp_path, capsys):
    doc = tmp_path / "datasheet.md"
    doc.write_text("no blocks\n")
    fails(datasheet.main, ["write", "--doc", str(doc), "--size", str(tmp_path / "size.txt")], capsys,
          "not written: tables, gain, thd, noise, cmrr")
    assert doc.read_text() == "no blocks\n"



def test_runs(build, capsys):
    datasheet.main(["runs"])
    printed = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in printed] == ["corners", "amplitudes", "iref", "mismatch", "iref_cmrr"]
    assert all("--corner" in line and "--samples" in line for line in printed)
    with pytest.raises(DatasheetError, match="corners.log: not found"):
        datasheet.runs_table()

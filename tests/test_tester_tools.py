import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import tester_coverage as coverage  # noqa: E402
import tester_limits as limits  # noqa: E402
from tester_coverage import CoverageError  # noqa: E402
from tester_limits import Figure, LimitError, Spread  # noqa: E402

PLACE = "temp_27.0_vdd_0.65_vtm_1.8"
FIGURE = Figure("Test figure", "nA", 0.47, (None, None), "both", 0.1)


def spread_values(mean, sigma, count=limits.SAMPLES):
    """Samples with exactly this mean and sample sigma."""
    z = np.linspace(-1, 1, count)
    return mean + sigma * (z - z.mean()) / z.std(ddof=1)


# LIMIT OF ONE FIGURE

BELOW = math.hypot(1.5 * 2, 4.5 * 1)  # ss 2 below tt, process to 4.5 sigma, with 4.5 of its mismatch sigmas
ABOVE = math.hypot(1.5 * 3, 4.5 * 2)  # ff 3 above tt, sigma 2


def test_known_limit():
    samples = {"tt": spread_values(10, 1), "ss_cold": spread_values(8, 1), "ff_hot": spread_values(13, 2)}
    result = limits.limit(samples, FIGURE)
    assert result.spreads["ff_hot"].mean == pytest.approx(13)
    assert result.spreads["ff_hot"].sigma == pytest.approx(2)
    assert result.silicon == pytest.approx((10 - BELOW, 10 + ABOVE))
    assert result.silicon == pytest.approx((4.592, 20.062), abs=1e-3)
    assert (result.low, result.high) == (5.1, 19.5)
    assert (result.outside, result.count) == (0, 300)


def test_process_and_mismatch_add_in_quadrature():
    spreads = {"tt": Spread(0, 1, 0, 0, 100), "ss_cold": Spread(0, 1, 0, 0, 100), "ff_hot": Spread(3, 1, 0, 0, 100)}
    # Linearly the ff side would reach 4.5 + 4.5 = 9; twice the shift would reach 13.5.
    assert limits.silicon_range(spreads) == pytest.approx((-4.5, math.hypot(4.5, 4.5)))
    spreads["ff_hot"] = Spread(6, 1, 0, 0, 100)
    assert limits.silicon_range(spreads)[1] == pytest.approx(math.hypot(9, 4.5))


def test_corners_on_one_side_leave_tt_on_the_other():
    spreads = {"tt": Spread(10, 1, 0, 0, 100), "ss_cold": Spread(8, 1, 0, 0, 100),
               "ff_hot": Spread(7, 2, 0, 0, 100)}
    assert limits.silicon_range(spreads) == pytest.approx((10 - math.hypot(4.5, 9), 14.5))


def test_limit_cut_to_the_specification():
    samples = {"tt": spread_values(10, 1), "ss_cold": spread_values(8, 1), "ff_hot": spread_values(13, 2)}
    cut = Figure("Test figure", "dB", 0.47, (5, 20), "both", 0.1)
    result = limits.limit(samples, cut)
    assert result.silicon == pytest.approx((10 - BELOW, 10 + ABOVE))
    assert (result.low, result.high) == (5.5, 19.5)

    lower_only = Figure("Test figure", "dB", 0.47, (5, None), "min", 0.1)
    assert (limits.limit(samples, lower_only).low, limits.limit(samples, lower_only).high) == (5.5, None)
    upper_only = Figure("Test figure", "ms", 0.47, (None, 20), "max", 0.1)
    assert (limits.limit(samples, upper_only).low, limits.limit(samples, upper_only).high) == (None, 19.5)


def test_widened_limit_for_a_screen_finer_than_the_tester():
    samples = {"tt": spread_values(48.6, 0.07), "ss_cold": spread_values(48.7, 0.06), "ff_hot": spread_values(48.5, 0.08)}
    with pytest.raises(LimitError, match="no room"):
        limits.limit(samples, Figure("Shift", "mV", 3, (None, None), "both", 1))
    result = limits.limit(samples, Figure("Shift", "mV", 3, (None, None), "both", 1, "out"))
    assert result.silicon[0] == pytest.approx(48.6 - math.hypot(0.15, 4.5 * 0.08))
    assert result.silicon[1] == pytest.approx(48.6 + 4.5 * 0.07)  # tt reaches further than ss
    assert (result.low, result.high, result.outside) == (45, 52, 0)


def test_widened_limit_with_a_specification_bound_fails():
    samples = {"tt": spread_values(10, 1), "ss_cold": spread_values(8, 1), "ff_hot": spread_values(13, 2)}
    with pytest.raises(LimitError, match="cannot be widened"):
        limits.limit(samples, Figure("Gain", "dB", 0.5, (-1.5, None), "both", 0.1, "out"))
    with pytest.raises(LimitError, match="guard 'sideways'"):
        limits.limit(samples, Figure("Gain", "dB", 0.5, (None, None), "both", 0.1, "sideways"))


def test_limit_without_room_fails():
    samples = {"tt": spread_values(10, 0.01), "ss_cold": spread_values(10, 0.01), "ff_hot": spread_values(10, 0.01)}
    with pytest.raises(LimitError, match="no room"):
        limits.limit(samples, FIGURE)


WIDE = math.hypot(1.5, 13.5)  # a corner 1 from tt with sigma 3
NARROW = math.hypot(1.5, 4.5)  # with sigma 1


@pytest.mark.parametrize("wide, silicon", [("ss_cold", (-WIDE, NARROW)), ("ff_hot", (-NARROW, WIDE)),
                                           ("tt", (-22.5, 22.5))])
def test_silicon_range_takes_the_widest_corner(wide, silicon):
    sigmas = {"tt": 1, "ss_cold": 1, "ff_hot": 1, wide: 3 if wide != "tt" else 5}
    means = {"tt": 0, "ss_cold": -1, "ff_hot": 1}
    spreads = {corner: Spread(means[corner], sigmas[corner], 0, 0, 100) for corner in ("ff_hot", "ss_cold", "tt")}
    assert limits.silicon_range(spreads) == pytest.approx(silicon)


def test_limit_does_not_depend_on_corner_order():
    samples = {"tt": spread_values(0, 1), "ss_cold": spread_values(-1, 3), "ff_hot": spread_values(1, 1)}
    forward = limits.limit(samples, FIGURE)
    backward = limits.limit(dict(reversed(samples.items())), FIGURE)
    assert forward.silicon == pytest.approx((-WIDE, NARROW))
    assert (forward.low, forward.high) == (backward.low, backward.high) == (-13.1, 4.2)


@pytest.mark.parametrize("order", [1, -1])
def test_samples_outside_both_ends(order):
    tt = list(spread_values(10, 1))
    tt[0], tt[-1] = [5.4, 19.6][::order]
    samples = {"tt": tt, "ss_cold": spread_values(8, 1), "ff_hot": spread_values(13, 2)}
    result = limits.limit(samples, Figure("Test figure", "dB", 0.47, (5, 20), "both", 0.1))
    assert (result.low, result.high, result.outside) == (5.5, 19.5, 2)


def test_too_few_samples_fail():
    samples = {"tt": spread_values(10, 1, 99), "ss_cold": spread_values(8, 1), "ff_hot": spread_values(13, 2)}
    with pytest.raises(LimitError, match="99 samples"):
        limits.limit(samples, FIGURE)
    with pytest.raises(LimitError, match="not finite"):
        limits.spread([1.0, float("nan"), 2.0], minimum=2)


def test_inward_rounding():
    assert limits.inward(2.97, 0.1, True) == 3.0
    assert limits.inward(3.0, 0.1, True) == 3.0
    assert limits.inward(23.03, 0.1, False) == 23.0
    assert limits.inward(-1.0371, 0.001, True) == -1.037
    assert limits.inward(-0.8959, 0.001, False) == -0.896
    assert limits.inward(331.7 + 2, 1, True) == 334
    assert limits.inward(619.2 - 2, 1, False) == 617


# RUN FOLDERS

def figures(sample=None):
    """Every figure but the ATP difference, inside its specification, spread by three accuracies a sample."""
    offset = 0 if sample is None else sample - 2
    values = {}
    for index, (name, figure) in enumerate(limits.FIGURES.items()):
        low, high = figure.bound
        if low is not None and high is not None:
            centre = (low + high) / 2
        else:
            centre = low + 20 if low is not None else 10.0 * (index + 1)
        sign = -1 if name == "atp2_obs_mv" else 1
        values[name] = centre + sign * 3 * figure.accuracy * offset
    values.pop("atp_difference_mv")
    return values


def write_case(folder, corner, sample, values, place=PLACE):
    name = f"{corner}_{place}" + (f"_sample_{sample}" if sample else "")
    case = folder / "spec" / "tester" / name
    case.mkdir(parents=True, exist_ok=True)
    (case / "post.log").write_text("".join(f"{key} = {value:g}\n" for key, value in values.items()))
    return case / "post.log"


def write_run(folder, corner, count=3):
    write_case(folder, corner, None, figures())
    for sample in range(1, count + 1):
        write_case(folder, corner, sample, figures(sample))
    return folder


def test_read_run(tmp_path):
    nominal, samples = limits.read_run(write_run(tmp_path / "ss", "ss_cold"), "ss_cold", minimum=3)
    assert nominal["idd_normal_na"] == 10
    assert [sample["idd_normal_na"] for sample in samples] == [7, 10, 13]
    assert [sample["atp_difference_mv"] for sample in samples] == [-22, -10, 2]


@pytest.mark.parametrize("line, message", [
    ("cmrr_db = 8o.1", "not a number"),
    ("cmrr_db 80.1", "cannot read"),
    ("cmrr_db = nan", "not finite"),
    ("idd_normal_na = 2", "repeats"),
])
def test_garbled_post_line_fails(tmp_path, line, message):
    folder = write_run(tmp_path / "tt", "tt")
    post = folder / "spec" / "tester" / f"tt_{PLACE}_sample_2" / "post.log"
    post.write_text(post.read_text() + line + "\n")
    with pytest.raises(LimitError, match=message):
        limits.read_run(folder, "tt", minimum=3)


def test_sample_without_a_figure_fails(tmp_path):
    folder = write_run(tmp_path / "tt", "tt")
    values = figures()
    values.pop("recovery_ms")
    write_case(folder, "tt", 3, values)
    with pytest.raises(LimitError, match="sample_3: no recovery_ms"):
        limits.read_run(folder, "tt", minimum=3)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: None, "expected 1 to at least 4"),
    (lambda folder: (folder / "spec" / "tester" / f"tt_{PLACE}_sample_2" / "post.log").unlink(), "post.log: not found"),
    (lambda folder: (folder / "spec" / "tester" / f"tt_{PLACE}_sample_2").rename(
        folder / "spec" / "tester" / f"tt_{PLACE}_sample_9"), "expected 1 to"),
    (lambda folder: write_case(folder, "tt", 4, figures(), "temp_27.0_vdd_0.60_vtm_1.8"), "not at the insertion"),
    (lambda folder: write_case(folder, "ss_cold", 4, figures()), "not at corner tt"),
    (lambda folder: write_case(folder, "tt", None, figures(), "temp_27_vdd_0.65_vtm_1.8"), "2 nominal cases"),
])
def test_bad_run_folder_fails(tmp_path, damage, message):
    folder = write_run(tmp_path / "tt", "tt")
    damage(folder)
    with pytest.raises(LimitError, match=message):
        limits.read_run(folder, "tt", minimum=4)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(LimitError, match="not found"):
        limits.read_run(tmp_path / "nothing", "tt")


# CHECK AGAINST THE CONFIGURATION

def test_differences_from_the_configuration():
    found = {"idd_normal_na": limits.Limit({}, (0, 0), 90.3, 153.1, 0, 300),
             "cmrr_db": limits.Limit({}, (0, 0), 59.0, None, 0, 300)}
    rows = {"idd_normal_na": ("tester_idd_normal", 90.3, 153.1), "cmrr_db": ("tester_cmrr", 59, None)}
    assert limits.differences(found, rows) == []
    assert limits.differences(found, rows | {"cmrr_db": ("tester_cmrr", 59.1, None)}) == \
        ["tester_cmrr: min 59.0 derived, 59.1 in the configuration"]
    assert limits.differences(found, rows | {"cmrr_db": ("tester_cmrr", 59, 120)}) == \
        ["tester_cmrr: max None derived, 120 in the configuration"]
    assert limits.differences(found, {"cmrr_db": rows["cmrr_db"], "x_db": ("tester_x", 1, 2)}) == \
        ["idd_normal_na: no tester row", "tester_x: no limit derived for tester.x_db"]


def test_config_rows():
    text = ('[[spec]]\nname = "tester_a"\nfigure = "tester.a_db"\nmin = 1\n'
            '[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_db"\nmin = 55\n')
    assert limits.config_rows(text) == {"a_db": ("tester_a", 1, None)}


def config_text(found, changed=None):
    rows = []
    for name, result in found.items():
        low, high = changed if name == "recovery_ms" and changed else (result.low, result.high)
        rows.append(f'[[spec]]\nname = "tester_{name}"\nfigure = "tester.{name}"\n'
                    + (f"min = {low}\n" if low is not None else "") + (f"max = {high}\n" if high is not None else ""))
    return "".join(rows)


def test_main_reports_a_changed_limit(tmp_path, capsys):
    folders = [str(write_run(tmp_path / corner, corner)) for corner in limits.CORNERS]
    runs = {corner: limits.read_run(folder, corner, 3) for corner, folder in zip(limits.CORNERS, folders)}
    found = limits.limits(runs, 3)
    config = tmp_path / "config.toml"
    config.write_text(config_text(found))
    assert limits.main([*folders, "--config", str(config), "--samples", "3"]) == 0
    assert "| Recovery (tester_recovery_ms) |" in capsys.readouterr().out

    config.write_text(config_text(found, (None, 99)))
    assert limits.main([*folders, "--config", str(config), "--samples", "3"]) == 1
    assert f"tester_recovery_ms: max {found['recovery_ms'].high} derived, 99 in" in capsys.readouterr().err
    assert limits.main([*folders, "--config", str(config)]) == 1
    assert "expected 1 to at least 100" in capsys.readouterr().err
    assert limits.main([folders[0], folders[0], folders[2], "--config", str(config), "--samples", "3"]) == 1
    assert "not at corner ss_cold" in capsys.readouterr().err
    assert limits.main([*folders, "--config", str(tmp_path / "none.toml"), "--samples", "3"]) == 1
    assert "none.toml: not found" in capsys.readouterr().err


# COVERAGE

VERDICT_LOG = """tester tt temp=27.0 vdd=0.65 vtm=1.8: idd_normal_na=120.17
row tester_idd_normal, met on the schematic: 120.17 nA (at least 100, at most 140) at tt
row tester_cmrr, missed on the schematic: 40.1 dB (at least 59) at tt
row tester_recovery, failed on the schematic: no recovery_ms at tt
row function, met on the schematic: 0.1 dB at tt
Not a sign-off.
""".splitlines()
ROWS = ["tester_idd_normal", "tester_cmrr", "tester_recovery"]


def test_coverage_verdicts():
    found = coverage.verdicts(VERDICT_LOG, ROWS)
    assert found == {"tester_idd_normal": "met", "tester_cmrr": "missed", "tester_recovery": "failed"}
    assert coverage.rejecting(found) == ["tester_cmrr", "tester_recovery"]
    assert coverage.rejecting({"b": "missed", "a": "met"}) == ["b"]
    assert coverage.rejecting({"b": "met", "a": "missed"}) == ["a"]


def test_coverage_readings():
    assert coverage.readings(VERDICT_LOG, ROWS) == {
        "tester_idd_normal": "120.17 nA", "tester_cmrr": "40.1 dB", "tester_recovery": "no recovery_ms"}
    line = ("row tester_cmrr, not measured: 1 of 1 runs gave no value: at tt temp=27.0, the post of bench tester "
            "exited with 1")
    assert coverage.readings([line], ROWS) == {"tester_cmrr": "1 of 1 runs gave no value"}


def corner_results(**rejected_at):
    """Coverage results of one defect: rows rejected at the named corners, every row met elsewhere."""
    results = {}
    for corner in coverage.CORNERS:
        found = {row: "met" for row in ROWS}
        values = {row: "1 nA" for row in ROWS}
        for row in rejected_at.get(corner, ()):
            found[row], values[row] = "missed", "9 nA"
        results[corner] = (found, values)
    return results


def test_coverage_table_and_misses():
    results = {"late": corner_results(ff_hot=["tester_cmrr"]), "none": corner_results(),
               "early": corner_results(tt=["tester_idd_normal", "tester_recovery"])}
    assert coverage.missed(results) == ["none"]
    assert coverage.missed(dict(reversed(results.items()))) == ["none"]
    lines = coverage.table(results, coverage.CORNERS).splitlines()
    assert lines[0] == "| Defect | tt | ss_cold | ff_hot |"
    assert lines[2] == "| late | none | none | cmrr (9 nA) |"
    assert lines[3] == "| none | none | none | none |"
    assert lines[4] == "| early | idd_normal (9 nA), recovery (9 nA) | none | none |"


def test_coverage_missing_verdict_fails():
    with pytest.raises(CoverageError, match="no verdict for tester_itm_obs"):
        coverage.verdicts(VERDICT_LOG, [*ROWS, "tester_itm_obs"])
    with pytest.raises(CoverageError, match="no verdict"):
        coverage.verdicts([], ROWS)


def test_coverage_duplicate_verdict_fails():
    with pytest.raises(CoverageError, match="tester_cmrr has two verdicts"):
        coverage.verdicts(VERDICT_LOG + VERDICT_LOG[2:3], ROWS)


def test_coverage_tester_rows(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "tester.x"\n[[spec]]\nname = "b"\nfigure = "cmrr.y"\n')
    assert coverage.tester_rows(config) == ["a"]
    config.write_text('[[spec]]\nname = "b"\nfigure = "cmrr.y"\n')
    with pytest.raises(CoverageError, match="no tester rows"):
        coverage.tester_rows(config)


def test_coverage_patch_header():
    body = "--- a/netlist/x.spice\n+++ b/netlist/x.spice\n@@ -1 +1 @@\n-a\n+b\n"
    coverage.check_patch(f"{coverage.HEADER}: a short.\n\n{body}", "good.patch")
    with pytest.raises(CoverageError, match="bare.patch does not open with"):
        coverage.check_patch(body, "bare.patch")
    with pytest.raises(CoverageError, match="empty.patch changes no file"):
        coverage.check_patch(f"{coverage.HEADER}: nothing.\n", "empty.patch")


def test_coverage_finds_the_patches():
    patches = sorted(coverage.PATCHES.glob("*.patch"))
    assert patches and coverage.PATCHES == ROOT / "tests" / "faults" / "tester"
    for patch in patches:
        coverage.check_patch(patch.read_text(), patch.name)

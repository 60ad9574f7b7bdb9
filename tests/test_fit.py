import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import fit  # noqa: E402
from measure.noise import band_rms  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

TEMP = 27.0
PAIR_RANGE = (1.2, 1.8)
UT = fit.thermal_voltage(TEMP)


def pair_current(x, tail, n, sign=1, ut=UT, offset=0.0, centre=0.0):
    return offset + sign * tail * np.tanh((n - 1) / n * (x - centre) / (2 * ut))


def write_sweep(path, x, y, names=("vid", "idiff")):
    lines = [f" {names[0]:<15} {names[1]:<15}"]
    lines += [f" {a: .10e} {b: .10e}" for a, b in zip(x, y)]
    path.write_text("\n".join(lines) + "\n")
    return path


# TANH FIT

@pytest.mark.parametrize("tail, n, sign", [(12e-9, 1.4, 1), (24e-9, 1.3, -1), (5e-9, 1.7, 1)])
def test_pair_fit_returns_known_tail_and_n(tail, n, sign):
    x = np.linspace(-0.2, 0.2, 41)
    current = pair_current(x, tail, n, sign, offset=3e-9, centre=4e-3)
    result = fit.pair_fit(x, current, TEMP, sign, PAIR_RANGE)
    assert result["tail"] == pytest.approx(tail, rel=0.02)
    assert result["n"] == pytest.approx(n, rel=0.02)
    assert result["centre"] == pytest.approx(4e-3, abs=1e-4)


def test_pair_fit_uses_temperature():
    x = np.linspace(-0.2, 0.2, 41)
    hot = fit.thermal_voltage(70)
    result = fit.pair_fit(x, pair_current(x, 12e-9, 1.4, ut=hot), 70, 1, PAIR_RANGE)
    assert result["n"] == pytest.approx(1.4, rel=0.02)


def test_pair_fit_rejects_swapped_sign():
    x = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasureError, match="expected sign"):
        fit.pair_fit(x, pair_current(x, 12e-9, 1.4, sign=-1), TEMP, 1, PAIR_RANGE)
    with pytest.raises(MeasureError, match="expected sign"):
        fit.pair_fit(x, pair_current(x, 12e-9, 1.4, sign=1), TEMP, -1, PAIR_RANGE)


@pytest.mark.parametrize("ut_factor", [2.0, 0.5])
def test_pair_fit_rejects_thermal_voltage_off_by_two(ut_factor):
    x = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasureError, match="slope factor"):
        fit.pair_fit(x, pair_current(x, 12e-9, 1.4, ut=UT * ut_factor), TEMP, 1, PAIR_RANGE)


def test_pair_fit_rejects_a_curve_that_is_no_tanh():
    x = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasureError, match="residual"):
        fit.pair_fit(x, 12e-9 * np.sign(x) * np.abs(x / 0.2) ** 0.3, TEMP, 1, PAIR_RANGE)


def test_sweep_file_round_trip(tmp_path):
    x = np.linspace(-0.2, 0.2, 41)
    path = write_sweep(tmp_path / "gm1.txt", x, pair_current(x, 12e-9, 1.4))
    result = fit.sweep_fit(path, "vid", "idiff", TEMP, 1, PAIR_RANGE)
    assert result["tail"] == pytest.approx(12e-9, rel=0.02)


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "empty file"),
    (" vid idiff\n 0 1e-9\n 1e-2 oops\n", "not a number"),
    (" vid other\n" + "".join(f" {k * 1e-2} {k * 1e-9}\n" for k in range(12)), "no column 'idiff'"),
    (" vid idiff\n" + "".join(f" {k * 1e-2} 1e-9\n" for k in range(12)), "does not move"),
    (" vid idiff\n 0 1e-9\n 1e-2 2e-9\n", "at least"),
])
def test_sweep_file_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "gm1.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        fit.sweep_fit(path, "vid", "idiff", TEMP, 1, PAIR_RANGE)


# LOADED FIT

def test_loaded_fit_takes_the_node_current_off(tmp_path):
    vid = np.linspace(-0.15, 0.15, 61)
    vod = 0.98 * vid
    node = -30e-9 * np.tanh(vod / 0.2) - 20e-9 * vod
    lines = [" vid vod idiff"] + [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in
                                  zip(vid, vod, pair_current(vid, 14e-9, 1.3) + node)]
    (tmp_path / "gm1.txt").write_text("\n".join(lines) + "\n")
    write_sweep(tmp_path / "node.txt", vod, node, ("vod", "idiff"))
    result = fit.loaded_fit(tmp_path / "gm1.txt", tmp_path / "node.txt", TEMP, 1, PAIR_RANGE)
    assert result["tail"] == pytest.approx(14e-9, rel=0.02)
    assert result["n"] == pytest.approx(1.3, rel=0.02)


def test_loaded_fit_needs_the_node_sweep_to_cover_vod(tmp_path):
    vid = np.linspace(-0.15, 0.15, 61)
    lines = [" vid vod idiff"] + [f" {a:.10e} {a:.10e} {b:.10e}" for a, b in
                                  zip(vid, pair_current(vid, 14e-9, 1.3))]
    (tmp_path / "gm1.txt").write_text("\n".join(lines) + "\n")
    short = np.linspace(-0.1, 0.1, 21)
    write_sweep(tmp_path / "node.txt", short, 0 * short, ("vod", "idiff"))
    with pytest.raises(MeasureError, match="does not cover"):
        fit.loaded_fit(tmp_path / "gm1.txt", tmp_path / "node.txt", TEMP, 1, PAIR_RANGE)
    with pytest.raises(MeasureError, match="not found"):
        fit.loaded_fit(tmp_path / "gm1.txt", tmp_path / "absent.txt", TEMP, 1, PAIR_RANGE)


# NOISE FIT

def test_noise_fit_recovers_white_and_flicker():
    freq = np.logspace(math.log10(0.4), math.log10(200), 40)
    white, flicker = 4e-14, 2e-12
    density = np.sqrt(white + flicker / freq)
    got_white, got_flicker = fit.noise_fit(freq, density, 0.5, 150)
    assert got_white == pytest.approx(white, rel=1e-3)
    assert got_flicker == pytest.approx(flicker, rel=1e-3)
    assert band_rms(freq, np.sqrt(got_white + got_flicker / freq), 0.5, 150) == pytest.approx(
        band_rms(freq, density, 0.5, 150), rel=1e-3)


def test_noise_fit_white_only_drops_flicker():
    freq = np.logspace(0, 2, 20)
    white, flicker = fit.noise_fit(freq, np.full(20, 2e-7), 0.5, 150)
    assert white == pytest.approx(4e-14, rel=1e-6)
    assert flicker == pytest.approx(0, abs=1e-20)


@pytest.mark.parametrize("density, message", [
    (np.full(20, np.nan), "NaN"),
    (np.zeros(20), "zero or negative"),
])
def test_noise_fit_rejects_bad_density(density, message):
    with pytest.raises(MeasureError, match=message):
        fit.noise_fit(np.logspace(0, 2, 20), density, 0.5, 150)


# AMPLITUDE AT 1 % THD

def test_amplitude_at_level_between_points():
    # THD rising with the square of the amplitude crosses 1 % at exactly 100
    amplitudes = np.array([10, 30, 50, 80, 120, 200], dtype=float)
    thd = (amplitudes / 100) ** 2
    assert fit.amplitude_at(amplitudes, thd, 1.0) == pytest.approx(100, rel=1e-9)


def test_amplitude_at_takes_the_first_crossing():
    amplitudes = [10, 20, 40, 80]
    assert fit.amplitude_at(amplitudes, [0.5, 2.0, 0.5, 2.0], 1.0) == pytest.approx(
        10 * 2 ** 0.5, rel=1e-9)
    assert fit.amplitude_at(amplitudes, [0.5, 0.6, 0.5, 2.0], 1.0) > 40


@pytest.mark.parametrize("thd, message", [
    ([0.1, 0.2, 0.4], "stays below"),
    ([1.5, 2.0, 3.0], "already"),
    ([0.1, float("nan"), 3.0], "NaN"),
])
def test_amplitude_at_without_crossing_fails(thd, message):
    with pytest.raises(MeasureError, match=message):
        fit.amplitude_at([10, 20, 40], thd, 1.0)

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cmrr, noise, step, thd  # noqa: E402
from measure.waves import MeasureError, read_wrdata, sine_fit  # noqa: E402

CASES = Path(__file__).parent / "cases"
RC_GAIN = 1 / math.hypot(1, 2 * math.pi * 50 * 1e-3)


def write(path, names, *columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()


def fails(main, argv, capsys, text):
    with pytest.raises(SystemExit) as exit_info:
        main(argv)
    assert exit_info.value.code not in (0, None)
    assert text in capsys.readouterr().err


# WRDATA

def test_read_ngspice_files():
    linear = read_wrdata(CASES / "rc_tran_linear.txt")
    assert list(linear) == ["time", "vod", "vid"]
    assert len(linear["time"]) == 601
    assert list(read_wrdata(CASES / "rc_tran_raw.txt")) == ["time", "v(out)", "v(in)"]
    spectra = read_wrdata(CASES / "rc_noise.txt")
    assert list(spectra)[:3] == ["frequency", "inoise_spectrum", "onoise.m.xcma.m1"]


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time vod\n", "header only"),
    (" time vod\n 0 1\n 1e-3\n", ":3: 1 fields"),
    (" time vod\n 0 1\n 1e-3 2.0e-3x\n", ":3: not a number"),
    (" time vod\n 0 1\n 1e-3 nan\n", ":3: non-finite"),
    (" 0 1\n 1e-3 2\n", "no header"),
    (" time vod time\n 0 1 0\n 1 2 5\n", "appears twice"),
])
def test_read_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


# SINE FIT

def test_sine_fit_uneven_steps():
    t = uneven_time(0.1, 3000)
    amplitude, phase, offset = sine_fit(t, 0.2 + 0.5 * np.cos(2 * np.pi * 50 * t + 0.7), 50)
    assert amplitude == pytest.approx(0.5, rel=1e-4)
    assert phase == pytest.approx(0.7, abs=1e-4)
    assert offset == pytest.approx(0.2, abs=1e-5)


@pytest.mark.parametrize("name, output, drive", [
    ("rc_tran_linear.txt", "vod", "vid"),
    ("rc_tran_raw.txt", "v(out)", "v(in)"),
])
def test_sine_fit_rc_fixture(name, output, drive):
    columns = read_wrdata(CASES / name)
    t = columns["time"]
    out, out_phase, _ = sine_fit(t, columns[output], 50, cycles=2)
    into, into_phase, _ = sine_fit(t, columns[drive], 50, cycles=2)
    assert out / into == pytest.approx(RC_GAIN, rel=1e-4)
    assert out_phase - into_phase == pytest.approx(-math.atan(2 * math.pi * 50e-3), abs=1e-3)


def test_sine_fit_needs_a_whole_cycle():
    t = np.linspace(0, 0.019, 200)
    with pytest.raises(MeasureError, match="less than one whole cycle"):
        sine_fit(t, np.sin(2 * np.pi * 50 * t), 50)


# THD

def distorted(t):
    phase = 2 * np.pi * 50 * t
    return 0.1 + np.sin(phase) + 0.01 * np.sin(2 * phase + 0.3) + 0.005 * np.cos(3 * phase)


@pytest.mark.parametrize("t", [np.arange(0, 0.1 + 5e-6, 1e-5), uneven_time(0.1, 20000)])
def test_thd_known_harmonics(t):
    thd_value, vpp = thd.distortion(t, distorted(t), 50)
    assert thd_value == pytest.approx(math.sqrt(1.25), rel=1e-3)
    assert vpp == pytest.approx(2.0, rel=1e-3)


def test_thd_cli(tmp_path, capsys):
    t = np.arange(0, 0.1 + 5e-6, 1e-4)
    write(tmp_path / "thd.txt", ["time", "vod"], t, distorted(t))
    thd.main(["--dir", str(tmp_path), "--file", "thd.txt", "--vector", "vod", "--f0", "50",
              "--cycles", "4"])
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("thd_pct = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(math.sqrt(1.25), rel=1e-3)
    assert float(lines[1].split("=")[1]) == pytest.approx(2.0, rel=1e-3)


def test_thd_rc_fixture_is_clean(capsys):
    thd.main(["--dir", str(CASES), "--file", "rc_tran_linear.txt", "--vector", "vod",
              "--f0", "50", "--cycles", "2"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_pct"]) < 0.01
    columns = read_wrdata(CASES / "rc_tran_linear.txt")
    drive = sine_fit(columns["time"], columns["vid"], 50, cycles=2)[0]
    assert float(figures["fund_vpp"]) == pytest.approx(2 * drive * RC_GAIN, rel=1e-4)


def test_thd_cli_failures(tmp_path, capsys):
    t = np.arange(0, 0.03, 1e-4)
    write(tmp_path / "thd.txt", ["time", "vod"], t, np.sin(2 * np.pi * 50 * t))
    arguments = ["--dir", str(tmp_path), "--f0", "50"]
    fails(thd.main, arguments + ["--file", "none.txt", "--vector", "vod"], capsys, "not found")
    fails(thd.main, arguments + ["--file", "thd.txt", "--vector", "vox"], capsys, "no column")
    fails(thd.main, arguments + ["--file", "thd.txt", "--vector", "vod", "--cycles", "2"],
          capsys, "record holds 1")
    write(tmp_path / "flat.txt", ["time", "vod"], t, np.full_like(t, 0.9))
    fails(thd.main, arguments + ["--file", "flat.txt", "--vector", "vod"], capsys,
          "no fundamental")


# CMRR

def write_cmrr_pair(folder, adm, acm, drive=0.01):
    t = uneven_time(0.1, 4000)
    sine = np.sin(2 * np.pi * 50 * t)
    write(folder / "dm.txt", ["time", "vod", "vid"], t, adm * drive * sine + 1e-3, drive * sine)
    write(folder / "cm.txt", ["time", "vod", "vcm"], t, -acm * 0.1 * sine, 0.1 * sine + 0.6)


@pytest.mark.parametrize("adm, acm, cmrr_db", [(10, 0.01, 60), (0.5, 2, -12.0412)])
def test_cmrr_known_gains(tmp_path, capsys, adm, acm, cmrr_db):
    write_cmrr_pair(tmp_path, adm, acm)
    cmrr.main(["--dir", str(tmp_path), "--f", "50", "--cycles", "2"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["adm_db"]) == pytest.approx(20 * math.log10(adm), abs=1e-3)
    assert float(figures["acm_dm_db"]) == pytest.approx(20 * math.log10(acm), abs=1e-3)
    assert float(figures["cmrr_db"]) == pytest.approx(cmrr_db, abs=1e-3)


def test_cmrr_failures(tmp_path, capsys, monkeypatch):
    write_cmrr_pair(tmp_path, 10, 0.01, drive=0)
    fails(cmrr.main, ["--dir", str(tmp_path), "--f", "50"], capsys, "is zero")
    write_cmrr_pair(tmp_path, 10, 0.01)
    (tmp_path / "cm.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fails(cmrr.main, ["--f", "50"], capsys, "cm.txt: file not found")
    monkeypatch.delenv("SIGNOFF_DIR")
    fails(cmrr.main, ["--f", "50"], capsys, "SIGNOFF_DIR is not set")


# NOISE

def test_band_flat_spectrum():
    freq = np.logspace(-1, 3, 41)
    assert noise.band_rms(freq, np.full_like(freq, 1e-6), 0.5, 150) == pytest.approx(
        math.sqrt(149.5) * 1e-6, rel=1e-9)


def test_band_edges_log_log():
    # two points on f**-0.5: a power law through them gives the 1/f integral exactly
    freq = np.array([1.0, 1000.0])
    power = noise.band_power(freq, freq ** -0.5, 10, 100)
    assert power == pytest.approx(math.log(10), rel=1e-9)


@pytest.mark.parametrize("exponent", [-2.0, -1.0, 0.0, 1.5])
def test_band_power_law_exact(exponent):
    # ten points a decade: a straight line between them would read 1/f about 1 % high
    freq = np.logspace(-1, 3, 41)
    density = np.sqrt(3e-12 * freq ** exponent)
    if exponent == -1:
        expected = 3e-12 * math.log(150 / 0.5)
    else:
        expected = 3e-12 * (150 ** (exponent + 1) - 0.5 ** (exponent + 1)) / (exponent + 1)
    assert noise.band_power(freq, density, 0.5, 150) == pytest.approx(expected, rel=1e-9)


def test_band_zero_density_segment():
    freq = np.array([1.0, 2.0, 3.0])
    assert noise.band_power(freq, np.array([0.0, 1.0, 1.0]), 1, 3) == pytest.approx(0.5 + 1.0)


@pytest.mark.parametrize("band", [(0.05, 150), (0.5, 2000), (150, 0.5)])
def test_band_not_covered(band):
    freq = np.logspace(-1, 3, 41)
    with pytest.raises(MeasureError):
        noise.band_rms(freq, np.ones_like(freq), *band)


def test_noise_fixture_devices():
    columns = read_wrdata(CASES / "rc_noise.txt")
    assert noise.device_vectors(columns) == [
        "onoise.m.xcma.m1", "onoise_r.xbias.r1", "onoise_r.xgm1.r1", "onoise_rother"]


def test_noise_cli_shares(capsys):
    noise.main(["--dir", str(CASES), "--file", "rc_noise.txt", "--lo", "0.5", "--hi", "150",
                "--groups", "xgm1,xbias,xcma"])
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert list(figures) == ["noise_uvrms", "share_xgm1_pct", "share_xbias_pct",
                             "share_xcma_pct", "share_other_pct"]

    # noise currents of 10k, 30k and 60k into the same node
    assert figures["share_xgm1_pct"] / figures["share_xbias_pct"] == pytest.approx(3, rel=1e-4)
    assert figures["share_xgm1_pct"] / figures["share_other_pct"] == pytest.approx(6, rel=1e-4)
    assert sum(figures.values()) - figures["noise_uvrms"] == pytest.approx(100, rel=1e-4)
    assert 0 < figures["noise_uvrms"] < 10


def test_noise_cli_failures(tmp_path, capsys):
    arguments = ["--dir", str(CASES), "--file", "rc_noise.txt", "--lo", "0.5", "--hi", "150"]
    fails(noise.main, arguments + ["--groups", "xgm1,xext"], capsys, "'xext' matches no")
    fails(noise.main, arguments + ["--groups", "xgm1,r1"], capsys, "matches groups")

    columns = read_wrdata(CASES / "rc_noise.txt")
    kept = [name for name in columns if not name.startswith("onoise_rother")]
    write(tmp_path / "partial.txt", kept, *(columns[name] for name in kept))
    fails(noise.main, ["--dir", str(tmp_path), "--file", "partial.txt", "--lo", "0.5",
                       "--hi", "150", "--groups", "xgm1"], capsys, "add up to")

    shutil.copy(CASES / "rc_tran_linear.txt", tmp_path / "tran.txt")
    fails(noise.main, ["--dir", str(tmp_path), "--file", "tran.txt", "--lo", "1", "--hi", "2"],
          capsys, "no column 'frequency'")


# STEP

def second_order(t, t_step, v_before, size, damping=0.5, omega=10.0):
    after = np.clip(t - t_step, 0, None)
    decay = np.exp(-damping * omega * after)
    ringing = omega * math.sqrt(1 - damping ** 2) * after
    response = 1 - decay * (np.cos(ringing) + damping / math.sqrt(1 - damping ** 2)
                            * np.sin(ringing))
    return v_before + size * response


@pytest.mark.parametrize("v_before, size", [(0.2, 1.0), (2.0, -1.5)])
def test_overshoot_second_order(v_before, size):
    t = np.arange(0, 9, 5e-4)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    value = step.overshoot_pct(t, second_order(t, 1.0, v_before, size), 1.0)
    assert value == pytest.approx(expected, rel=1e-3)


def test_overshoot_none_and_floor():
    t = np.linspace(0, 10, 2001)
    falling = np.where(t < 1, 1.0, np.exp(-(t - 1) * 3))
    assert step.overshoot_pct(t, falling, 1.0) == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasureError, match="floor"):
        step.overshoot_pct(t, 1 + 1e-12 * (t > 1), 1.0)
    with pytest.raises(MeasureError, match="not inside"):
        step.overshoot_pct(t, falling, 12.0)


def test_overshoot_cli(tmp_path, capsys):
    t = np.arange(0, 9, 5e-4)
    write(tmp_path / "step.txt", ["time", "v(outp)"], t, second_order(t, 1.0, 0.9, -0.3))
    step.main(["overshoot", "--dir", str(tmp_path), "--file", "step.txt", "--vector", "outp",
               "--t-step", "1", "--name", "overshoot_pct"])
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "overshoot_pct"
    assert float(value) == pytest.approx(16.303, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_exponential(sign):
    t = np.arange(0, 0.02, 1e-6)
    v = 0.6 + sign * 0.4 * (1 - np.exp(-t / 1e-3))
    assert step.settle_time(t, v, 1e-4) == pytest.approx(1e-3 * math.log(4000), rel=1e-3)


@pytest.mark.parametrize("slow", ["outp", "outn"])
def test_settle_cli_takes_latest(tmp_path, capsys, slow):
    t = np.arange(0, 0.04, 2e-6)
    tau = {"outp": 1e-3, "outn": 1e-3}
    tau[slow] = 2e-3
    write(tmp_path / "settle.txt", ["time", "outp", "outn"], t,
          0.9 + 0.5 * np.exp(-t / tau["outp"]), 0.9 - 0.5 * np.exp(-t / tau["outn"]))
    step.main(["settle", "--dir", str(tmp_path), "--file", "settle.txt", "--vectors",
               "outp,outn", "--tol", "1e-3", "--name", "settle_ms", "--scale", "1e3"])
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "settle_ms"
    assert float(value) == pytest.approx(2 * math.log(500), rel=1e-3)


def test_settle_failures(tmp_path, capsys):
    t = np.arange(0, 3e-3, 1e-6)
    write(tmp_path / "short.txt", ["time", "outp", "outn"], t, 1 - np.exp(-t / 1e-3),
          np.ones_like(t))
    arguments = ["settle", "--dir", str(tmp_path), "--file", "short.txt", "--tol", "1e-3",
                 "--name", "settle_ms"]
    fails(step.main, arguments + ["--vectors", "outn,outp"], capsys, "outp: not settled")
    fails(step.main, arguments + ["--vectors", "outn,outq"], capsys, "no column 'outq'")

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import psrr  # noqa: E402

from test_measure import fails, uneven_time, write  # noqa: E402


def write_psrr_pair(folder, adm, supply_dm, supply_cm, ripple=0.01):
    t = uneven_time(0.08, 4000)
    sine = np.sin(2 * np.pi * 50 * t)
    write(folder / "dm.txt", ["time", "vod", "vid"], t, adm * 0.01 * sine - 2e-4, 0.01 * sine)
    write(folder / "supply.txt", ["time", "vod", "ocm", "vsupply"], t, -supply_dm * ripple * sine,
          0.24 + supply_cm * ripple * sine, 0.65 + ripple * sine)


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# PSRR is adm over supply_dm, both ways round, and the supply's sign does not enter it
@pytest.mark.parametrize("adm, supply_dm, supply_cm, psrr_db", [
    (0.94, 1e-4, 0.04, 79.4626), (1e-4, 0.94, 0.5, -79.4626), (0.94, -1e-4, -0.04, 79.4626)])
def test_psrr_known_gains(tmp_path, capsys, adm, supply_dm, supply_cm, psrr_db):
    write_psrr_pair(tmp_path, adm, supply_dm, supply_cm)
    psrr.main(["--dir", str(tmp_path), "--f", "50", "--cycles", "3"])
    found = figures(capsys)
    assert found["adm_db"] == pytest.approx(20 * math.log10(adm), abs=1e-3)
    assert found["supply_dm_db"] == pytest.approx(20 * math.log10(abs(supply_dm)), abs=1e-3)
    assert found["supply_cm_db"] == pytest.approx(20 * math.log10(abs(supply_cm)), abs=1e-3)
    assert found["psrr_db"] == pytest.approx(psrr_db, abs=1e-3)


def test_psrr_failures(tmp_path, capsys):
    write_psrr_pair(tmp_path, 0.94, 1e-4, 0.04, ripple=0)
    fails(psrr.main, ["--dir", str(tmp_path), "--f", "50"], capsys, "is zero")
    write_psrr_pair(tmp_path, 0.94, 1e-4, 0.04)
    (tmp_path / "supply.txt").unlink()
    fails(psrr.main, ["--dir", str(tmp_path), "--f", "50"], capsys, "supply.txt: file not found")
    write_psrr_pair(tmp_path, 0.94, 1e-4, 0.04)
    text = (tmp_path / "supply.txt").read_text().replace("ocm", "cm ", 1)
    (tmp_path / "supply.txt").write_text(text)
    fails(psrr.main, ["--dir", str(tmp_path), "--f", "50"], capsys, "no column 'ocm'")

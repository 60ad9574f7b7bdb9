import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable


def draw_copy(tmp_path, block, *edits, timeout=300):
    """Run a copy of layout/<block>.py, with each (old, new) text edit applied once, into tmp_path/<block>.gds.

    The copy sits in a tree of its own beside the project's netlists, and imports the project's units.py.
    """
    text = (ROOT / "layout" / f"{block}.py").read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in the script exactly once"
        text = text.replace(old, new)
    (tmp_path / "layout").mkdir()
    (tmp_path / "netlist").symlink_to(ROOT / "netlist")
    script = tmp_path / "layout" / f"{block}.py"
    script.write_text(text)
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "layout")}
    return subprocess.run([PYTHON, str(script), str(tmp_path / f"{block}.gds")], capture_output=True, text=True,
                          timeout=timeout, env=environment)

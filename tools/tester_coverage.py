#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ROOT / "tests" / "faults" / "tester"
HEADER = "Deliberate test bug"
VERDICT = re.compile(r"^row (\w+), (\w+)\b")
CORNERS = ("tt", "ss_cold", "ff_hot")
COPIED_BUILDS = ("build/gds", "build/model")


class CoverageError(Exception):
    pass


def tester_rows(config):
    """Names of the rows whose figure the tester bench prints, in the configuration's order."""
    rows = [row["name"] for row in tomllib.loads(Path(config).read_text()).get("spec", [])
            if str(row.get("figure", "")).startswith("tester.")]
    if not rows:
        raise CoverageError(f"{config} has no tester rows")
    return rows


def verdicts(lines, rows):
    """Verdict word of each row from the lines that signoff sim prints; every row must have exactly one."""
    found = {}
    for line in lines:
        match = VERDICT.match(line)
        if match and match.group(1) in rows:
            if match.group(1) in found:
                raise CoverageError(f"row {match.group(1)} has two verdicts")
            found[match.group(1)] = match.group(2)
    missing = [row for row in rows if row not in found]
    if missing:
        raise CoverageError(f"no verdict for {', '.join(missing)}")
    return {row: found[row] for row in rows}


def readings(lines, rows):
    """Value that signoff sim printed with each row's verdict, without its limits and place."""
    found = {}
    for line in lines:
        match = VERDICT.match(line)
        if match and match.group(1) in rows:
            text = line.split(": ", 1)[1] if ": " in line else ""
            found[match.group(1)] = text.split(" (")[0].split(" at ")[0].rstrip(":")
    return found


def check_patch(text, name):
    """Refuse a patch that does not describe its bug first or changes no file."""
    if not text.startswith(HEADER):
        raise CoverageError(f"{name} does not open with '{HEADER}'")
    if not any(line.startswith("+++ b/") for line in text.splitlines()):
        raise CoverageError(f"{name} changes no file")


def rejecting(found):
    """Rows whose verdict is anything but met."""
    return [row for row, verdict in found.items() if verdict != "met"]


def run(command, cwd, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return result.returncode


def run_corners(commands, cwd, logs):
    """Run one signoff sim a corner, all at once, each with one ngspice job."""
    streams = [open(log, "w") for log in logs]
    try:
        processes = [subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                      stdin=subprocess.DEVNULL) for command, stream in zip(commands, streams)]
        return [process.wait() for process in processes]
    finally:
        for stream in streams:
            stream.close()


def copy_tree(target):
    if target.exists():
        shutil.rmtree(target)
    ignore = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache")
    shutil.copytree(ROOT, target, ignore=ignore, symlinks=True)
    for part in COPIED_BUILDS:
        if not (ROOT / part).is_dir():
            raise CoverageError(f"{part} is missing; run make layout and make model first")
        shutil.copytree(ROOT / part, target / part)


def case(name, patch, out, at, corners):
    """Verdicts and readings of the tester rows at each corner on a copy of the tree with a patch, or none."""
    folder = out / name
    tree = folder / "tree"
    folder.mkdir(parents=True, exist_ok=True)
    copy_tree(tree)
    if patch is not None:
        text = patch.read_text()
        check_patch(text, patch.name)
        if run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], tree, folder / "patch.log"):
            raise CoverageError(f"{patch.name} does not apply (see {folder / 'patch.log'})")
        if "+++ b/layout/" in text:
            (tree / "build/gds/slabdcm_core.gds").unlink()
            if run(["make", "layout"], tree, folder / "layout.log"):
                raise CoverageError(f"{patch.name}: make layout failed (see {folder / 'layout.log'})")

    config = "signoff/slabdcm.toml"
    rows = tester_rows(tree / config)
    logs = [folder / f"tester_{corner}.log" for corner in corners]
    commands = [["signoff", "sim", config, "tester", "--corner", corner, *at, "-j", "1",
                 "--out", f"build/tester/run_{corner}"] for corner in corners]
    codes = run_corners(commands, tree, logs)
    results = {}
    for corner, log, code in zip(corners, logs, codes):
        lines = log.read_text().splitlines()
        if any(line.startswith("SIGNOFF ERROR") for line in lines):
            raise CoverageError(f"{name}: signoff could not read the configuration (see {log})")
        try:
            found = verdicts(lines, rows)
        except CoverageError as error:
            raise CoverageError(f"{name} at {corner} (exit {code}, see {log}): {error}") from None
        results[corner] = (found, readings(lines, rows))
    return results


def missed(results):
    """Defects that no row rejects at any corner."""
    return [name for name, corners in results.items() if not any(rejecting(found) for found, _ in corners.values())]


def table(results, corners):
    lines = ["| Defect | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name, by_corner in results.items():
        cells = []
        for corner in corners:
            found, values = by_corner[corner]
            rejected = rejecting(found)
            cells.append(", ".join(f"{row.removeprefix('tester_')} ({values[row]})" for row in rejected)
                         if rejected else "none")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/tester_coverage.py")
    parser.add_argument("--out", required=True, help="folder for the copies and their runs")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, comma separated, run at once")
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUE, as signoff sim takes it")
    args = parser.parse_args(argv)

    at = [part for value in args.at for part in ("--at", value)]
    corners = [corner for corner in args.corner.split(",") if corner]
    out = Path(args.out).resolve()
    patches = sorted(PATCHES.glob("*.patch"))
    start = time.monotonic()
    try:
        if not corners:
            raise CoverageError("no corner given")
        if not patches:
            raise CoverageError(f"no patches in {PATCHES}")
        good = case("good", None, out, at, corners)
        for corner, (found, _) in good.items():
            if rejecting(found):
                raise CoverageError(f"the part without a patch misses {', '.join(rejecting(found))} at {corner}, "
                                    "so no defect can be judged")
        results = {}
        for patch in patches:
            print(f"tester-coverage: {patch.stem}", flush=True)
            results[patch.stem] = case(patch.stem, patch, out, at, corners)
    except CoverageError as error:
        print(f"tester-coverage: {error}", file=sys.stderr)
        return 1

    text = table(results, corners)
    (out / "coverage.md").write_text(text + "\n")
    print(text)
    for corner in corners:
        caught = sum(bool(rejecting(by_corner[corner][0])) for by_corner in results.values())
        print(f"tester-coverage: {caught} of {len(results)} defects rejected at {corner}")
    print(f"tester-coverage: {len(results)} defects, {len(missed(results))} missed at every corner"
          f"{': ' + ', '.join(missed(results)) if missed(results) else ''}, {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

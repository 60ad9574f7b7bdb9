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


def copy_tree(target):
    if target.exists():
        shutil.rmtree(target)
    ignore = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache")
    shutil.copytree(ROOT, target, ignore=ignore, symlinks=True)
    for part in COPIED_BUILDS:
        if not (ROOT / part).is_dir():
            raise CoverageError(f"{part} is missing; run make layout and make model first")
        shutil.copytree(ROOT / part, target / part)


def case(name, patch, out, at, corner):
    """Verdicts of the tester rows on a copy of the tree with a patch applied, or none for the good part."""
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
    log = folder / "tester.log"
    command = ["signoff", "sim", config, "tester", "--corner", corner, *at, "-j", "1", "--out", "build/tester/run"]
    code = run(command, tree, log)
    lines = log.read_text().splitlines()
    if any(line.startswith("SIGNOFF ERROR") for line in lines):
        raise CoverageError(f"{name}: signoff could not read the configuration (see {log})")
    with_context = f"{name} (exit {code}, see {log})"
    try:
        found = verdicts(lines, tester_rows(tree / config))
    except CoverageError as error:
        raise CoverageError(f"{with_context}: {error}") from None
    return found


def table(results):
    lines = ["| Defect | Rows that reject it |", "|---|---|"]
    for name, found in results.items():
        rejected = rejecting(found)
        lines.append(f"| {name} | {', '.join(rejected) if rejected else 'none: a listed miss'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/tester_coverage.py")
    parser.add_argument("--out", required=True, help="folder for the copies and their runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUE, as signoff sim takes it")
    args = parser.parse_args(argv)

    at = [part for value in args.at for part in ("--at", value)]
    out = Path(args.out).resolve()
    patches = sorted(PATCHES.glob("*.patch"))
    start = time.monotonic()
    try:
        if not patches:
            raise CoverageError(f"no patches in {PATCHES}")
        good = case("good", None, out, at, args.corner)
        if rejecting(good):
            raise CoverageError(f"the part without a patch misses {', '.join(rejecting(good))}, so no defect can be judged")
        results = {}
        for patch in patches:
            print(f"tester-coverage: {patch.stem}", flush=True)
            results[patch.stem] = case(patch.stem, patch, out, at, args.corner)
    except CoverageError as error:
        print(f"tester-coverage: {error}", file=sys.stderr)
        return 1

    text = table(results)
    (out / "coverage.md").write_text(text + "\n")
    print(text)
    print(f"tester-coverage: {len(results)} defects, {sum(not rejecting(found) for found in results.values())} missed, "
          f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Antenna rules of the kit's KLayout deck on one GDS: python3 layout/antenna.py GDS RUN_FOLDER.

Prints antenna_violations and the count of each rule that fired; exits 1 on any violation,
and fails when the deck does not run or leaves no readable report.
"""
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def violations(report):
    """Items of a KLayout report database, counted by rule."""
    root = ET.parse(report).getroot()
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ValueError(f"{report} is not a KLayout report database")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ValueError(f"{report} has an item without a rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run(gds, folder):
    """Runs the deck's antenna rules alone, on one thread, and reads its report."""
    if not DECK.is_file():
        raise FileNotFoundError(f"no antenna deck at {DECK}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*_antenna.lyrdb"):
        old.unlink()
    command = [sys.executable, str(DECK), f"--path={Path(gds).resolve()}", "--antenna_only", "--mp=1",
               f"--run_dir={folder.resolve()}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = f"{result.stdout[-2000:]}{result.stderr[-2000:]}"
    reports = list(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise RuntimeError(f"expected one antenna report in {folder}, found {len(reports)}:\n{log}")
    counts = violations(reports[0])
    # the deck exits 1 on violations, so only a failure with a clean report is a crash
    if result.returncode != 0 and not counts:
        raise RuntimeError(f"antenna deck failed on {gds}:\n{log}")
    return counts


def main(gds, folder):
    counts = run(gds, folder)
    print(f"antenna_violations = {sum(counts.values())}")
    for rule, count in sorted(counts.items()):
        print(f"antenna_{rule} = {count}")
    return 1 if counts else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[0])
    sys.exit(main(*sys.argv[1:3]))

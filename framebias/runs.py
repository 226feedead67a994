"""Figures, samples and freshness of signoff runs, for the datasheet."""

import csv
import hashlib
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "FAIL")
NO_LAYOUT_NOTE = re.compile(r"^(.+): simulated from the SPICE netlist, with no layout extracted$")
SIM_SCHEMATIC_LINE = re.compile(r"^Not a sign-off\. Schematic of ([^;]+); runs in ", re.M)
# a command bench reads "Configured": it runs on the configuration's netlists, which are the
# extractions, since every block of the project has its layout
SIM_EXTRACTED_LINE = re.compile(r"^Not a sign-off\. (Extracted|Configured) netlists; runs in ", re.M)
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (\w+)")


class RunError(Exception):
    """A run's output is missing, garbled or older than its sources."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not finite")
    return value


# printed figures

def printed_figures(text, where):
    """Figures printed as 'name = number', the last value of each name."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = _number(match.group(2), f"{where} line {number}")
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise RunError(f"{where} prints no {name}")
    return figures[name]


# values.csv

@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split(",")[0].strip()


def read_values(path, allow_empty=False):
    """Rows of a values.csv, as row name -> list of Value in file order."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no {path}")
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise RunError(f"{path}: header {header}, expected {VALUES_HEADER}")
        rows = {}
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise RunError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            row, where, value, unit, netlist = fields
            if not row or not where or not netlist:
                raise RunError(f"{path} line {number}: empty row, corner or netlist")
            rows.setdefault(row, []).append(Value(where, _number(value, f"{path} line {number}"), unit, netlist))
    if not rows and not allow_empty:
        raise RunError(f"{path}: no values")
    return rows


# least, typical and greatest over the corners

@dataclass(frozen=True)
class Summary:
    least: float
    typical: tuple
    greatest: float


def summarize(values, side, typical_corner="tt"):
    """Least and greatest over every value, and the value at the typical corner.

    side is "max" for a row with a max limit alone, "min" for a min limit alone,
    anything else otherwise. Where the typical corner has several values, a
    one-sided row gives its worst there and any other row both ends. Runs at the
    typical corner under a qualifier stand in where it has no plain run. A row
    not run at the typical corner has an empty typical.
    """
    if not values:
        raise RunError("no values to summarize")
    numbers = [value.value for value in values]
    at_typical = [value.value for value in values if value.corner == typical_corner]
    if not at_typical:
        # runs at the typical corner with a qualifier (vdd=1.32, temp=27, trim_mode=2)
        at_typical = [value.value for value in values if value.corner.split()[0] == typical_corner]
    if not at_typical:
        typical = ()
    elif len(at_typical) == 1:
        typical = (at_typical[0],)
    elif side == "max":
        typical = (max(at_typical),)
    elif side == "min":
        typical = (min(at_typical),)
    else:
        typical = (min(at_typical), max(at_typical))
    return Summary(min(numbers), typical, max(numbers))


def worst(values, side):
    """The value that lies worst against a one-sided limit, and its corner."""
    if not values:
        raise RunError("no values to pick from")
    if side == "max":
        pick = max(values, key=lambda value: value.value)
    elif side == "min":
        pick = min(values, key=lambda value: value.value)
    else:
        raise RunError(f"no worst for a row limited on side {side!r}")
    return pick.value, pick.corner


def at_corner(values, corner):
    found = [value.value for value in values if value.corner == corner]
    if len(found) != 1:
        raise RunError(f"{len(found)} values at {corner}, expected one")
    return found[0]


# mismatch samples

def sample_figures(folder, corner, name, count):
    """The figure name printed by each of count samples at a corner of a whole run's bench folder."""
    folder = Path(folder)
    found = sorted(folder.glob(f"{corner}_sample_*"))
    if len(found) != count:
        raise RunError(f"{folder}: {len(found)} samples at {corner}, expected {count}")
    values = []
    for index in range(1, count + 1):
        log = folder / f"{corner}_sample_{index}" / "run.log"
        if not log.is_file():
            raise RunError(f"no {log}")
        values.append(figure(printed_figures(log.read_text(), log), name, log))
    return np.array(values)


def statistic(samples, kind):
    """sigma (sample standard deviation) or 3sigma (mean minus and plus three of them)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise RunError("a spread needs at least two samples")
    sigma = float(np.std(samples, ddof=1))
    if kind == "sigma":
        return (sigma,)
    if kind == "3sigma":
        mean = float(np.mean(samples))
        return (mean - 3 * sigma, mean + 3 * sigma)
    raise RunError(f"unknown statistic {kind!r}")


def check_statistic(samples, kind, reported, where, tolerance=1e-6):
    """Refuse samples whose statistic differs from the run's own value of it."""
    computed = statistic(samples, kind)
    reported = tuple(sorted(reported))
    if len(computed) != len(reported):
        raise RunError(f"{where}: {len(reported)} reported values for a {kind} of {len(computed)}")
    for mine, theirs in zip(computed, reported):
        if abs(mine - theirs) > tolerance * max(1.0, abs(theirs)):
            raise RunError(f"{where}: the samples give {kind} {computed}, the run reports {reported}")
    return computed


# report.json and freshness

def read_report(path, name):
    """A whole run's report.json, refused unless it is complete and of the named configuration."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no {path}: run `signoff run` on that configuration first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise RunError(f"{path}: not a report")
    for key in ("name", "verdict", "figures", "checks", "inputs", "not_run"):
        if key not in report:
            raise RunError(f"{path}: no {key}")
    if report["name"] != name:
        raise RunError(f"{path}: a run of {report['name']}, expected {name}")
    if report["verdict"] not in VERDICTS:
        raise RunError(f"{path}: verdict {report['verdict']}, expected a whole run ({', '.join(VERDICTS)})")
    if report["not_run"]:
        raise RunError(f"{path}: checks not run: {report['not_run']}")
    return report


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def stale_inputs(report_path, report, root, sources=()):
    """What a report is older than, as (path, reason) pairs.

    Inputs that the run lists outside build/ must still have the digest that it
    read. Built inputs, which differ from build to build in dates and paths, and
    the source files given (glob patterns under root) must not be newer than the
    report.
    """
    root = Path(root)
    made = Path(report_path).stat().st_mtime
    stale = []
    for name, digest in report["inputs"].items():
        relative = os.path.normpath(name)
        path = root / relative
        if not path.is_file():
            stale.append((relative, "gone"))
        elif relative.split(os.sep)[0] == "build":
            if path.stat().st_mtime > made:
                stale.append((relative, "built after the run"))
        elif _sha256(path) != digest:
            stale.append((relative, "changed since the run"))
    for pattern in sources:
        matches = sorted(root.glob(pattern))
        if not matches:
            stale.append((pattern, "no such source"))
        for path in matches:
            if path.stat().st_mtime > made:
                stale.append((str(path.relative_to(root)), "newer than the run"))
    return stale


def check_fresh(report_path, report, root, sources=()):
    """Refuse a report older than what it was made from."""
    stale = stale_inputs(report_path, report, root, sources)
    if stale:
        listed = ", ".join(f"{path} ({reason})" for path, reason in stale)
        raise RunError(f"{report_path} is older than its sources: {listed}")


def check_status(report, check):
    if check not in report["checks"]:
        raise RunError(f"the report has no {check} check")
    return report["checks"][check]["status"]


def row_status(report, name, stretch):
    """Status of a spec row in a whole run: pass or fail with its pending reason, or a stretch row's word."""
    spec = report["checks"].get("spec")
    if spec is None:
        raise RunError("the report has no spec check")
    if stretch:
        for note in spec["notes"]:
            match = STRETCH_NOTE.match(note)
            if match and match.group(1) == name:
                return match.group(2), ""
        raise RunError(f"the report has no note on stretch row {name}")
    for item in spec["items"]:
        if item["name"] == name:
            return item["status"], item.get("pending", "")
    raise RunError(f"the report has no spec item {name}")


# which netlists a run simulated

def schematic_cells_of_report(report):
    """Cells that a whole run simulated from their schematics, from its spec notes."""
    spec = report["checks"].get("spec")
    if spec is None:
        raise RunError("the report has no spec check")
    for note in spec["notes"]:
        match = NO_LAYOUT_NOTE.match(note)
        if match:
            return {cell.strip() for cell in match.group(1).split(",")}
    return set()


def schematic_cells_of_sim(output):
    """Cells that a signoff sim simulated from their schematics, from its closing line; none
    when it extracted every cell."""
    match = SIM_SCHEMATIC_LINE.search(output)
    if match:
        return {cell.strip() for cell in match.group(1).split(",")}
    if SIM_EXTRACTED_LINE.search(output):
        return set()
    raise RunError("signoff sim printed no 'Schematic of', 'Extracted netlists' or 'Configured netlists' line")


def sim_netlist_words(output):
    """Words for the netlist of a signoff sim, from its closing line."""
    cells = schematic_cells_of_sim(output)
    return netlist_words("schematic" if cells else "extracted", cells)


BLOCKS = ("fb_core", "fb_bias", "fb_pd")


def netlist_words(netlist, schematic_cells, blocks=BLOCKS):
    """Words for the netlist of a figure: every block extracted, the extracted core, or the schematic.

    signoff calls a run "schematic" while any cell it simulates has no layout, and the benches'
    kit drivers never have one, so the blocks' own cells decide.
    """
    if netlist == "configured":
        return "kit device"
    if netlist == "extracted":
        return "extracted layout"
    if netlist == "schematic":
        drawn = [block for block in blocks if block not in schematic_cells]
        if not schematic_cells or blocks[0] not in drawn:
            return "schematic"
        return "extracted blocks" if len(drawn) == len(blocks) else "extracted core"
    raise RunError(f"unknown netlist {netlist!r}")


# configurations

def read_config(path, root):
    """A configuration with its includes, as (corners, spec rows by name, bench decks by name)."""
    root = Path(root)
    corners, rows, benches = [], {}, {}
    pending = [path]
    seen = set()
    while pending:
        name = pending.pop(0)
        if name in seen:
            continue
        seen.add(name)
        file = root / name
        if not file.is_file():
            raise RunError(f"no {file}")
        try:
            config = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{file}: {error}") from None
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        corners += config.get("corner", [])
        for row in config.get("spec", []):
            rows[row["name"]] = row
        for bench in config.get("bench", []):
            benches[bench["name"]] = bench.get("deck", "")
    if not corners or not rows:
        raise RunError(f"{path}: no corners or no rows")
    return corners, rows, benches


def limit_side(row):
    if "min" in row and "max" in row:
        return "both"
    if "max" in row:
        return "max"
    if "min" in row:
        return "min"
    return "none"


# layout rules

def read_rules(path):
    """Figures that layout/check_rules.py printed, as name -> number."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no {path}: run make layout")
    text = path.read_text()
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise RunError(f"{path} line {number}: not a figure: {line!r}")
        figures[match.group(1)] = _number(match.group(2), f"{path} line {number}")
    if not figures:
        raise RunError(f"{path}: no figures")
    return figures

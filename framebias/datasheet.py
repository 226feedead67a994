"""framebias datasheet: python3 -m framebias.datasheet (make datasheet) writes doc/datasheet.md and its plots."""

import argparse
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from framebias import measure, runs
from framebias.post import read_wrdata
from framebias.runs import RunError

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "framebias/datasheet.py (make datasheet)"

MAIN_CONFIG = "signoff/framebias.toml"
MAIN_RUN = "build/signoff/framebias"
CORE_CONFIG = "signoff/framebias_core.toml"
CORE_RUN = "build/signoff/framebias_core"
MACRO_CONFIG = "signoff/framebias_macro.toml"
MACRO_RUN = "build/signoff/framebias_macro"
DUTY_CONFIG = "signoff/framebias_duty.toml"
DUTY_RUN = "build/signoff/framebias_duty"
SHEET_CONFIG = "doc/datasheet/framebias_datasheet.toml"
SHEET_NAME = "framebias_datasheet"
CORE_LAYOUT = "build/layout/fb_core.gds"
LAYOUT = "build/layout/framebias.gds"
BLOCK_LAYOUTS = {"fb_core": CORE_LAYOUT, "fb_bias": "build/layout/fb_bias.gds", "fb_pd": "build/layout/fb_pd.gds"}
RULES = "build/layout/check_rules.txt"
LAYOUT_PLOT = "doc/framebias_layout.png"
OUTPUT = "doc/datasheet.md"

# sources of each whole run besides the inputs that its report lists
MAIN_SOURCES = ["signoff/framebias.toml", "signoff/framebias.limits.toml", "framebias/post.py",
                "framebias/model.py", "framebias/model_bench.py", "benches/model/*",
                "framebias/measure.py", "xschem/*.sch", "spice/*.spice", "layout/fb_core.tcl",
                "layout/fb_bias.tcl", "layout/fb_pd.tcl", "layout/rows.tcl", "layout/gds_fix.py"]
CORE_SOURCES = ["signoff/framebias_core.toml", "signoff/framebias_core.limits.toml", "xschem/fb_ota.sch",
                "xschem/fb_array.sch", "xschem/fb_rset.sch", "spice/fb_core.spice", "layout/fb_core.tcl",
                "layout/rows.tcl", "layout/gds_fix.py"]
MACRO_SOURCES = ["signoff/framebias_macro.toml", "signoff/framebias_macro.limits.toml", "benches/macro.sp",
                 "xschem/*.sch", "spice/*.spice", "layout/*.tcl", "layout/gds_fix.py"]
DUTY_SOURCES = ["signoff/framebias_duty.toml", "benches/duty.sp", "benches/fixture.spice", "framebias/post.py",
                "framebias/measure.py", "xschem/*.sch", "spice/*.spice", "layout/*.tcl", "layout/gds_fix.py"]
DUTY_ROWS = {"duty_device_voltage_high": "5 uA", "duty_device_voltage_low": "0.5 uA"}

TYPICAL = "tt"
PLOT_CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RANGE_STYLES = {"high": "-", "low": "--"}
RANGE_WORDS = {"high": "5 uA", "low": "0.5 uA"}
WAKE_START = 0.5005e-6
LU_B_UM = 20.0
AGREEMENT = 1e-3


class DatasheetError(Exception):
    """The datasheet cannot be made from what the build holds."""


# numbers and words

def number(value, digits=4):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def frequency_words(hertz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{number(hertz / scale)} {unit}"
    return f"{number(hertz)} Hz"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "max" in row:
        return f"at most {number(row['max'])}"
    if "min" in row:
        return f"at least {number(row['min'])}"
    return "none"


def corner_list(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# small-signal figures

def supply_rejection(response, level):
    """|i_out/v_dd| of a 1 V ac run in uA/V, and the same over the output's level in %/V."""
    response = np.asarray(response)
    if response.size == 0 or not np.all(np.isfinite(response)):
        raise DatasheetError("supply response is empty or not finite")
    level = float(level)
    if not np.isfinite(level) or level <= 0:
        raise DatasheetError(f"output level {level:g} A is not a positive current")
    gain = np.abs(response)
    return gain * 1e6, gain / level * 100


def value_at(frequency, values, at):
    """values at frequency at, interpolated log-log between the two points around it."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size < 2 or frequency.size != values.size:
        raise DatasheetError("a spectrum needs at least two points and one value a frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DatasheetError("frequency is not positive and increasing")
    if np.any(values <= 0):
        raise DatasheetError("a log-log reading needs positive values")
    if not frequency[0] <= at <= frequency[-1]:
        raise DatasheetError(f"{at:g} Hz is outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(values)))


def output_spread(outputs):
    """Largest distance of any output from the first, in percent of the first's final value."""
    if len(outputs) < 2:
        raise DatasheetError("an output spread needs at least two outputs")
    first = outputs[0]
    final = final_value(first)
    if final <= 0:
        raise DatasheetError(f"final value {final:g} is not positive")
    return float(max(np.max(np.abs(other - first)) for other in outputs[1:]) / final * 100)


def final_value(values):
    count = max(1, int(np.ceil(measure.TAIL_FRACTION * len(values))))
    return float(np.mean(values[-count:]))


# runs

@dataclass
class Sim:
    bench: str
    corner: str
    netlist: str
    figures: dict
    rows: dict
    data: dict


@dataclass
class Sheet:
    report: dict
    values: dict
    corners: list
    rows: dict
    benches: dict
    netlist: str
    core_report: dict
    macro_report: dict
    duty_report: dict
    stale: list
    sims: dict = field(default_factory=dict)
    plots: list = field(default_factory=list)

    def row(self, name):
        if name not in self.values:
            raise DatasheetError(f"the whole run has no values for row {name}")
        return self.values[name]

    def worst(self, name):
        return runs.worst(self.row(name), runs.limit_side(self.rows[name]))

    def at(self, name, corner=TYPICAL):
        return runs.at_corner(self.row(name), corner)

    def simulate(self, bench, corner, files, complex_files=()):
        """One signoff sim of a datasheet bench, its files read before the next run empties the folder."""
        key = (bench, corner)
        if key in self.sims:
            return self.sims[key]
        # the rows under mismatch keep their samples at the corners they name, in the whole run
        command = ["signoff", "sim", SHEET_CONFIG, bench, "--corner", corner, "--samples", "0"]
        print(" ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = result.stdout + result.stderr
        if result.returncode != 0:
            tail = " ".join(output.split()[-40:])
            raise DatasheetError(f"{' '.join(command)} exited {result.returncode}: {tail}")
        folder = ROOT / "build" / "signoff" / f"{SHEET_NAME}.sim.{bench}" / "spec"
        run_folder = folder / bench / corner
        netlist = runs.sim_netlist_words(output)
        figures = {}
        for log in ("run.log", "post.log"):
            path = run_folder / log
            if path.is_file():
                figures.update(runs.printed_figures(path.read_text(), path))
            elif log == "run.log":
                raise DatasheetError(f"no {path}")
        values = folder / "values.csv"
        rows = runs.read_values(values, allow_empty=True) if values.is_file() else {}
        data = {}
        for name in files:
            path = run_folder / name
            if not path.is_file():
                raise DatasheetError(f"{' '.join(command)} wrote no {name}: see {run_folder / 'run.log'}")
            try:
                data[name] = read_wrdata(path, complex_values=name in complex_files)
            except ValueError as error:
                raise DatasheetError(str(error)) from None
        sim = Sim(bench, corner, netlist, figures, rows, data)
        self.agree(sim)
        self.sims[key] = sim
        return sim

    def agree(self, sim):
        """A datasheet run must give the whole run's figures at the same corner, or the build has moved."""
        for name, values in sim.rows.items():
            if name not in self.values:
                continue
            for value in values:
                whole = self.at(name, value.corner)
                if abs(value.value - whole) > AGREEMENT * max(abs(whole), 1e-3):
                    raise DatasheetError(
                        f"{sim.bench} at {sim.corner} gives {name} = {value.value:g} where the whole run "
                        f"gave {whole:g}: the build has changed since that run")

    def plot(self, name, figure, caption):
        """Save a figure as doc/NAME.png and give its markdown."""
        from matplotlib import pyplot

        path = ROOT / "doc" / f"{name}.png"
        figure.savefig(path, dpi=100, metadata={"Title": f"generated by {GENERATOR}"})
        pyplot.close(figure)
        self.plots.append(path)
        return f"![{caption}]({path.name})\n"


def load(root=None, allow_stale=False):
    """The whole runs, checked complete and fresh, with the configuration's corners and rows.

    With allow_stale a run older than its sources is still read, and what it is older than is kept
    for the datasheet to state.
    """
    root = ROOT if root is None else Path(root)
    report_path = root / MAIN_RUN / "report.json"
    core_path = root / CORE_RUN / "report.json"
    macro_path = root / MACRO_RUN / "report.json"
    duty_path = root / DUTY_RUN / "report.json"
    try:
        report = runs.read_report(report_path, "framebias")
        core_report = runs.read_report(core_path, "framebias_core")
        macro_report = runs.read_report(macro_path, "framebias_macro")
        duty_report = runs.read_report(duty_path, "framebias_duty")
        stale = [(MAIN_RUN, path, reason) for path, reason in runs.stale_inputs(report_path, report, root, MAIN_SOURCES)]
        stale += [(CORE_RUN, path, reason) for path, reason in runs.stale_inputs(core_path, core_report, root, CORE_SOURCES)]
        stale += [(MACRO_RUN, path, reason) for path, reason in runs.stale_inputs(macro_path, macro_report, root, MACRO_SOURCES)]
        stale += [(DUTY_RUN, path, reason) for path, reason in runs.stale_inputs(duty_path, duty_report, root, DUTY_SOURCES)]
        values = runs.read_values(root / MAIN_RUN / "spec" / "values.csv")
        corners, rows, benches = runs.read_config(MAIN_CONFIG, root)
    except RunError as error:
        raise DatasheetError(str(error)) from None
    if stale and not allow_stale:
        listed = ", ".join(f"{path} ({reason})" for _, path, reason in stale)
        raise DatasheetError(f"the whole runs are older than their sources: {listed}; run make signoff first")
    if report["inputs"].get(CORE_LAYOUT) != core_report["inputs"].get(CORE_LAYOUT):
        raise DatasheetError(f"{MAIN_RUN} and {CORE_RUN} were run on different builds of {CORE_LAYOUT}")
    netlist = runs.netlist_words("schematic", runs.schematic_cells_of_report(report))
    return Sheet(report, values, corners, rows, benches, netlist, core_report, macro_report, duty_report, stale)


# sections

def description(sheet):
    high, low = sheet.worst("wake_high"), sheet.worst("wake_low")
    return f"""\
## Description

framebias is a two-range bias current generator for a duty-cycled biopotential front end on IHP SG13G2, built from sg13_lv devices alone. It sources four equal currents of VREF/R, 5 uA with RANGE high and 0.5 uA with RANGE low. While PD is high every gate is parked at its rail and the block draws leakage only, so the front end can sleep between samples. After PD falls, every output is within 1% of its final value in {number(high[0])} us (5 uA) and {number(low[0])} us (0.5 uA) at the worst corner ({corner_list(sorted({high[1], low[1]}))}).

A two-stage Miller OTA forces VREF across an rhigh set resistor of 120 kOhm (5 uA) or 1.2 MOhm (0.5 uA). Its second stage is the reference unit of a cascoded PMOS array whose other four units are the outputs. The Miller capacitor and the VREF filter are switched with RANGE, so the closed-loop Q stays between 0.5 and 0.707 in both ranges, and a 34 kOhm nulling resistor moves the Miller zero into the left half plane. The OTA tail copies a small tap on the array gate, so the ratio of the two stages' transconductances holds over the corners. At wake a boost feeds the OTA bias. It regulates on a second tap of the output current against a target held at VREF over its own rhigh leg, so it stops the outputs near 1.5 times their final value at either supply end, and a comparator with hysteresis on the sensed resistor voltage ends it. While it runs the VREF filter is bypassed, and a clamp holds dref near 0 V as gp falls at release. Nothing latches, so a late VREF or a slow supply ramp still starts the loop.

Each range's set resistance has its own six-bit trim code (TRIMH0 to TRIMH5, TRIML0 to TRIML5), whose all-zero value is the design value. A search at 27 C brings the mean output within about half a step of 5.00 uA and the 0.5 uA range within half a step of a tenth of it, which removes the resistor's process spread and what the outputs share of the mismatch. The VREF filter and the boost target follow the active range's code.
"""


def pins(sheet):
    return """\
## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | supply, -20 to 85 C |
| VSS | supply | 0 V | ground and substrate |
| VREF | input | 0.6 V | reference from the front end, a MOS gate and the VREF filter only |
| PD | input | VSS to VDD, CMOS | power-down, active high |
| RANGE | input | VSS to VDD, CMOS | 1 selects 5 uA, 0 selects 0.5 uA |
| IOUT1 to IOUT4 | output | 0.2 to 0.7 V | sourced bias currents |
| TRIMH0 to TRIMH5 | input | VSS to VDD, CMOS | 5 uA range trim code, two's complement, TRIMH5 the sign; all low is the design value |
| TRIML0 to TRIML5 | input | VSS to VDD, CMOS | 0.5 uA range trim code, the same form |
"""


NETLIST_WORDS = {
    "extracted blocks": "fb_core, fb_bias and fb_pd each from its extracted layout (capacitance only), joined by the top-level netlist",
    "extracted core": "fb_core from its extracted layout (capacitance only), fb_bias and fb_pd from their schematics with estimated wire loads",
    "schematic": "every cell from its schematic with estimated wire loads",
}


def conditions(sheet):
    lines = [
        "## Default conditions",
        "",
        "Unless a figure says otherwise it is simulated at the conditions below. The corners are those of signoff/framebias.limits.toml.",
        "",
        "| Condition | Value |",
        "|---|---|",
        "| Corner | tt, 1.2 V, 27 C |",
        "| VREF | 0.6 V through 2 kOhm |",
        "| PD, RANGE | driven by two sg13g2_inv_1 on their own supply at the corner's VDD, ns edges |",
        "| Outputs | each into a diode-connected sg13_lv_nmos (W 2u L 2u) with 0.5 pF of cap_cmim |",
        f"| Netlist | {NETLIST_WORDS[sheet.netlist]} |",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in sheet.corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {number(corner['vdd'])} | {number(corner['temp'])} | {passives} |")
    return "\n".join(lines) + "\n"


# parameter and conditions of each row, in the order of the table
CHARACTERISTICS = [
    ("Accuracy", [
        ("accuracy_high", "Output error against VREF/R, 5 uA", "outputs held at 0.2, 0.45 and 0.7 V, worst output, before trim"),
        ("accuracy_low", "Output error against VREF/R, 0.5 uA", "outputs held at 0.2, 0.45 and 0.7 V, worst output, before trim"),
        ("range_ratio", "Range ratio, 5 uA over 0.5 uA", "each output, held at 0.2, 0.45 and 0.7 V"),
        ("mismatch_high", "Output-to-output mismatch sigma, 5 uA", "IOUT1 against IOUT2 held at 0.45 V"),
        ("self_error_high", "Error against the circuit's own VREF/R under mismatch, 5 uA", "IOUT1 held at 0.45 V, mean minus and plus 3 sigma"),
        ("self_error_low", "Error against the circuit's own VREF/R under mismatch, 0.5 uA", "IOUT1 held at 0.45 V, mean minus and plus 3 sigma"),
        ("range_ratio_spread", "Range ratio under mismatch", "IOUT1 held at 0.45 V, mean minus and plus 3 sigma"),
        ("line_high", "Output change over the supply range, 5 uA", "VDD 1.08 to 1.32 V, outputs held at 0.2, 0.45 and 0.7 V"),
        ("line_low", "Output change over the supply range, 0.5 uA", "VDD 1.08 to 1.32 V, outputs held at 0.2, 0.45 and 0.7 V"),
        ("no_latch_low", "Error after a start from the latch candidate, 0.5 uA", "gp low and vsense at VDD at the start, VDD 1.08 and 1.32 V"),
    ]),
    ("Wake-up and transients", [
        ("wake_high", "Wake-up to 1% of final, 5 uA", "every output, from PD falling"),
        ("wake_low", "Wake-up to 1% of final, 0.5 uA", "every output, from PD falling"),
        ("wake_high_stretch", "Wake-up to 1% of final, 5 uA, stretch goal", "every output, from PD falling"),
        ("wake_peak_high", "Wake peak over final value, 5 uA", "largest output sample after PD falls"),
        ("wake_peak_low", "Wake peak over final value, 0.5 uA", "largest output sample after PD falls"),
        ("wake_high_mismatch", "Wake-up to 1% of final under mismatch, 5 uA", "ss_cold, 30 samples, mean plus 3 sigma"),
        ("wake_low_mismatch", "Wake-up to 1% of final under mismatch, 0.5 uA", "ss_cold, 30 samples, mean plus 3 sigma"),
        ("wake_high_supply_ends", "Wake-up to 1% of final at both supply ends, 5 uA", "VDD 1.08 and 1.32 V at each corner"),
        ("wake_low_supply_ends", "Wake-up to 1% of final at both supply ends, 0.5 uA", "VDD 1.08 and 1.32 V at each corner"),
        ("wake_peak_high_supply_ends", "Wake peak over final value at both supply ends, 5 uA", "VDD 1.08 and 1.32 V at each corner"),
        ("wake_peak_low_supply_ends", "Wake peak over final value at both supply ends, 0.5 uA", "VDD 1.08 and 1.32 V at each corner"),
        ("device_voltage", "Largest voltage across a device on dref, nd or gp", "power-down and wake, both ranges, VDD 1.08 and 1.32 V"),
        ("dref_least", "Least dref through the wake", "power-down and wake, both ranges, VDD 1.08 and 1.32 V"),
        ("wake_charge_high", "Wake charge above the settled supply current, 5 uA", "from PD falling until the outputs settle"),
        ("wake_charge_low", "Wake charge above the settled supply current, 0.5 uA", "from PD falling until the outputs settle"),
        ("range_rise", "Re-settling to 1% after RANGE rises (to 5 uA)", "awake, every output"),
        ("range_fall", "Re-settling to 1% after RANGE falls (to 0.5 uA)", "awake, every output"),
        ("supply_step_high", "Peak output change on a 100 mV supply step, 5 uA", "10 ns edges, 1.32 to 1.22 V and 1.08 to 1.18 V and back"),
        ("supply_step_low", "Peak output change on a 100 mV supply step, 0.5 uA", "10 ns edges, 1.32 to 1.22 V and 1.08 to 1.18 V and back"),
        ("no_boost_awake", "Boost switch current during those supply steps", "both ranges, peak"),
        ("overshoot_high", "Overshoot on a VREF step, 5 uA", "6 mV step with 10 ns edges"),
        ("overshoot_low", "Overshoot on a VREF step, 0.5 uA", "6 mV step with 10 ns edges"),
        ("pm_high", "Loop phase margin, 5 uA", "loop broken at vsense"),
        ("pm_low", "Loop phase margin, 0.5 uA", "loop broken at vsense"),
        ("q_high", "Closed-loop pole Q, 5 uA", "model with its parameters from the block benches"),
        ("q_low", "Closed-loop pole Q, 0.5 uA", "model with its parameters from the block benches"),
        ("function_tt", "Whole sequence, worst output error", "PD, wake and RANGE sequence, every output"),
        ("function", "Whole sequence, worst output error", "PD, wake and RANGE sequence, every output"),
        ("bias_startup", "Bias start-up, OTA tail to 90%", "PD release in either range, slow supply ramp"),
        ("start_any_order", "Start with VREF late or ramping, or on a 1 ms supply ramp", "tail to 90% and the loop in regulation at the end"),
        ("late_vref_high", "Output settling after a late VREF, 5 uA", "VREF 20 us after PD release, every output to 1% from VREF valid"),
        ("late_vref_low", "Output settling after a late VREF, 0.5 uA", "VREF 20 us after PD release, every output to 1% from VREF valid"),
        ("vref_ramp_settle", "Output settling after a VREF ramp, 0.5 uA", "20 us ramp after PD release, every output to 1% from its end"),
        ("supply_ramp_settle", "Output settling after a 10 us supply ramp, 0.5 uA", "PD low, every output to 1% from the end of the ramp"),
        ("supply_ramp_1ms_settle", "Output settling after a 1 ms supply ramp, 0.5 uA", "PD low, VREF valid at the end of the ramp, every output to 1% from there"),
    ]),
    ("Supply and noise", [
        ("supply_high", "Supply current, 5 uA", "outputs loaded"),
        ("pd_current", "Power-down current", "PD high"),
        ("noise_high", "Output noise current, 1 Hz to 1 MHz, 5 uA", "IOUT1 held at 0.45 V, from .noise"),
        ("rhigh_thermal_noise", "rhigh unit noise over 4kT/R", "one set-resistor unit, unbiased"),
    ]),
]


# ratios near 10 need a fifth digit to show their spread
DIGITS = {"range_ratio": 5, "range_ratio_spread": 5}


def _status_words(sheet, name, row):
    deck = sheet.benches.get(row["figure"].split(".")[0], "")
    if any(path == deck for _, path, _ in sheet.stale):
        return "from an older deck"
    stretch = bool(row.get("stretch"))
    try:
        status, pending = runs.row_status(sheet.report, name, stretch)
    except RunError as error:
        raise DatasheetError(str(error)) from None
    if stretch:
        return {"measured": "printed", "met": "stretch, met", "missed": "stretch, missed"}.get(status, status)
    if status == "pass":
        return "met"
    return "missed, pending" if pending else "missed"


def _conditions_words(sheet, row, words):
    every = [corner["name"] for corner in sheet.corners]
    named = row.get("corners", every)
    if "samples" in row:
        words += f", {row['samples']} samples a corner"
    if list(named) != every:
        words += f", at {corner_list(named)} only"
    return words


def characteristics(sheet):
    described = {name for _, group in CHARACTERISTICS for name, _, _ in group}
    lines = [
        "## Electrical characteristics",
        "",
        f"Every figure in this table comes from one whole `signoff run {MAIN_CONFIG}`, which ended in SIGNOFF {sheet.report['verdict']}. "
        f"Its netlist has {NETLIST_WORDS[sheet.netlist]}, and the wiring between the blocks is extracted only in the macro's own run ({MACRO_CONFIG}). "
        "signoff's own table calls such a run 'schematic', because the benches' kit drivers have no layout. "
        f"Least and greatest are taken over the corners that a row names (all five unless it says otherwise), and typical is the value at {TYPICAL}, its worst or both ends where the bench prints several. "
        "Rows with samples give a statistic of fixed-seed mismatch samples at each corner. The limits are the specification's and the project's own rows of signoff/framebias.toml.",
        "",
        "| Parameter | Conditions | Least | Typical | Greatest | Unit | Limit | Status | Bench, netlist |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    extra = [name for name in sheet.values if name not in described]
    groups = CHARACTERISTICS + ([("Other rows", [(name, sheet.rows[name]["about"], "as its description says") for name in extra])] if extra else [])
    for title, group in groups:
        lines.append(f"| **{title}** | | | | | | | | |")
        for name, parameter, words in group:
            if name not in sheet.rows:
                raise DatasheetError(f"{MAIN_CONFIG} has no row {name}")
            row = sheet.rows[name]
            values = sheet.row(name)
            summary = runs.summarize(values, runs.limit_side(row), TYPICAL)
            digits = DIGITS.get(name, 4)
            typical = " to ".join(number(value, digits) for value in summary.typical) if summary.typical else f"not run at {TYPICAL}"
            netlists = {value.netlist for value in values}
            if len(netlists) != 1:
                raise DatasheetError(f"row {name} mixes netlists {sorted(netlists)}")
            bench = row["figure"].split(".")[0]
            netlist_name = netlists.pop()
            # a command bench runs on the configuration's netlists of its cells, which signoff calls configured
            if netlist_name == "configured" and not sheet.benches.get(bench):
                netlist_name = "schematic"
            netlist = runs.netlist_words(netlist_name, runs.schematic_cells_of_report(sheet.report))
            lines.append(f"| {parameter} | {_conditions_words(sheet, row, words)} | {number(summary.least, digits)} | {typical} | "
                         f"{number(summary.greatest, digits)} | {row.get('unit', '')} | {limit_text(row)} | "
                         f"{_status_words(sheet, name, row)} | {bench}, {netlist} |")
    unmeasured = [name for name in sheet.rows if name not in sheet.values]
    if unmeasured:
        lines += ["", f"The run measured no value for {corner_list(unmeasured)}, which wait for the Python model and stand in signoff/pending."]
    missed = [name for name, row in sheet.rows.items() if name in sheet.values and not row.get("stretch")
              and runs.row_status(sheet.report, name, False)[0] != "pass"]
    if missed:
        lines += ["", f"The rows {corner_list(missed)} miss their limits and stand in signoff/pending with their best figures and the attempts recorded in doc/attempts."]
    return "\n".join(lines) + "\n"


def _axes(rows=1, columns=1, **options):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6, "lines.linewidth": 1.0})
    return pyplot.subplots(rows, columns, figsize=(6, 4), layout="constrained", **options)


def wake(sheet):
    figure, axes = _axes(1, 2)
    spans = {"high": 3e-6, "low": 15e-6}
    spread = 0.0
    for corner in PLOT_CORNERS:
        sim = sheet.simulate("wake", corner, ["wake_high.txt", "wake_low.txt"])
        for axis, name in zip(axes, ("high", "low")):
            time_axis, outputs = sim.data[f"wake_{name}.txt"]
            current = outputs[0]
            spread = max(spread, output_spread(outputs))
            shown = (time_axis >= WAKE_START) & (time_axis <= WAKE_START + spans[name])
            axis.plot((time_axis[shown] - WAKE_START) * 1e6, current[shown] / final_value(current),
                      color=CORNER_COLOURS[corner], label=corner)
    for axis, name in zip(axes, ("high", "low")):
        axis.axhspan(0.99, 1.01, color="0.85", label="1% band")
        axis.set_title(f"{RANGE_WORDS[name]} range")
        axis.set_xlabel("time after PD falls (us)")
        axis.set_ylabel("IOUT1 over its final value")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower right")
    plot = sheet.plot("datasheet_wake", figure, "Wake-up of IOUT1 in both ranges")

    peak_high, peak_low = sheet.worst("wake_peak_high"), sheet.worst("wake_peak_low")
    charge_high, charge_low = sheet.row("wake_charge_high"), sheet.row("wake_charge_low")
    rise, fall = sheet.worst("range_rise"), sheet.worst("range_fall")
    step_high, step_low = sheet.row("supply_step_high"), sheet.row("supply_step_low")
    return f"""\
## Wake-up and range change

{plot}
IOUT1 after PD falls at {corner_list(PLOT_CORNERS)}, over its final value, each output into its bench load (wake bench, `signoff sim {SHEET_CONFIG} wake --corner CORNER`, {sim.netlist}). The other three outputs never differ from IOUT1 by more than {number(spread, 2)}% of its final value, so they are not drawn.

The boost stops the outputs at {number(peak_high[0])} times their final value at most in the 5 uA range ({peak_high[1]}) and {number(peak_low[0])} times in the 0.5 uA range ({peak_low[1]}). The supply charge drawn from PD falling until the outputs settle, above the settled supply current, is {number(min(v.value for v in charge_high))} to {number(max(v.value for v in charge_high))} pC in the 5 uA range and {number(min(v.value for v in charge_low))} to {number(max(v.value for v in charge_low))} pC in the 0.5 uA range over the five corners. A negative charge means that the wake drew less than the settled supply current over that time, because the outputs rise from zero. A RANGE edge while awake re-settles every output to 1% within {number(rise[0])} us when RANGE rises ({rise[1]}) and {number(fall[0])} us when it falls ({fall[1]}). A 100 mV supply step with 10 ns edges moves the outputs by {number(min(v.value for v in step_high))} to {number(max(v.value for v in step_high))}% in the 5 uA range and {number(min(v.value for v in step_low))} to {number(max(v.value for v in step_low))}% in the 0.5 uA range at the peak of the excursion, while the loop recovers without the boost. These figures come from the whole run (wake, range and supply benches, {sheet.netlist}).
"""


def loop(sheet):
    sim = sheet.simulate("loop", TYPICAL, ["loop_high_v.txt", "loop_high_i.txt", "loop_low_v.txt", "loop_low_i.txt"],
                         complex_files=["loop_high_v.txt", "loop_high_i.txt", "loop_low_v.txt", "loop_low_i.txt"])
    figure, (gain_axis, phase_axis) = _axes(2, 1, sharex=True)
    words = []
    for name in ("high", "low"):
        frequency, (v1, i1) = sim.data[f"loop_{name}_v.txt"]
        frequency_current, (v2, i2) = sim.data[f"loop_{name}_i.txt"]
        if not np.array_equal(frequency, frequency_current):
            raise DatasheetError(f"loop_{name}: the two injection runs have different frequencies")
        try:
            loop_gain = measure.tian_loop_gain(v1, i1, v2, i2)
            margin, unity = measure.phase_margin(frequency, loop_gain)
        except ValueError as error:
            raise DatasheetError(f"loop_{name}: {error}") from None
        printed = runs.figure(sim.figures, f"pm_{name}_deg", "loop post")
        if abs(printed - margin) > 1e-3 * abs(printed):
            raise DatasheetError(f"loop_{name}: phase margin {margin:g} here, {printed:g} from the bench's post script")
        label = f"{RANGE_WORDS[name]}, phase margin {number(margin, 3)} deg at {frequency_words(unity)}"
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), RANGE_STYLES[name], color="black", label=label)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop_gain))), RANGE_STYLES[name], color="black")
        words.append(f"{number(20 * np.log10(abs(loop_gain[0])))} dB at {frequency_words(frequency[0])} and {number(margin)} degrees of phase margin at {frequency_words(unity)} in the {RANGE_WORDS[name]} range")
    gain_axis.axhline(0, color="0.6", linewidth=0.5)
    phase_axis.axhline(-180, color="0.6", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title(f"Loop gain at vsense, {TYPICAL}")
    gain_axis.legend(loc="lower left")
    phase_axis.set_xlim(frequency[0], 1e8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, linewidth=0.3)
    plot = sheet.plot("datasheet_loop", figure, "Loop gain and phase in both ranges")
    pm_high, pm_low = sheet.worst("pm_high"), sheet.worst("pm_low")
    return f"""\
## Loop gain

{plot}
Loop gain and phase at {TYPICAL}, from Tian's two injections at the break between the set-resistor tap and the OTA's feedback input, outputs loaded (loop bench, `signoff sim {SHEET_CONFIG} loop --corner {TYPICAL}`, {sim.netlist}). The loop has {words[0]}, and {words[1]}. The least margin over the five corners is {number(pm_high[0])} degrees ({pm_high[1]}) in the 5 uA range and {number(pm_low[0])} degrees ({pm_low[1]}) in the 0.5 uA range (whole run).
"""


def output_iv(sheet):
    figure, axis = _axes()
    changes = {"high": [], "low": []}
    for corner in PLOT_CORNERS:
        sim = sheet.simulate("output_iv", corner, ["iv_high.txt", "iv_low.txt"])
        for name in ("high", "low"):
            voltage, (current, expected) = sim.data[f"iv_{name}.txt"]
            axis.plot(voltage, (current / expected - 1) * 100, RANGE_STYLES[name], color=CORNER_COLOURS[corner],
                      label=f"{RANGE_WORDS[name]}, {corner}")
            changes[name].append(runs.figure(sim.figures, f"iv_change_{name}_pct", f"output_iv at {corner}"))
    axis.set_xlabel("IOUT1 voltage (V)")
    axis.set_ylabel("IOUT1 error against VREF/R at the corner (%)")
    axis.set_title("IOUT1 against its voltage, IOUT2 to IOUT4 loaded")
    axis.grid(True, linewidth=0.3)
    axis.legend(ncol=2)
    plot = sheet.plot("datasheet_output_iv", figure, "IOUT1 against its voltage in both ranges")
    return f"""\
## Output compliance

{plot}
IOUT1 swept by a source from 0.2 to 0.7 V in 10 mV steps while the other outputs drive their bench loads, against VREF/R of the corner's own set-resistor unit (output_iv bench, a DC sweep checked for regulation and a started bias at every point, `signoff sim {SHEET_CONFIG} output_iv --corner CORNER` at {corner_list(PLOT_CORNERS)}, {sim.netlist}). Over the sweep IOUT1 changes by at most {number(max(changes['high']))}% in the 5 uA range and {number(max(changes['low']))}% in the 0.5 uA range.
"""


def supply_ac(sheet):
    figure, (gain_axis, relative_axis) = _axes(2, 1, sharex=True)
    words = []
    for corner in PLOT_CORNERS:
        sim = sheet.simulate("supply_ac", corner, ["supply_ac_high.txt", "supply_ac_low.txt"],
                             complex_files=["supply_ac_high.txt", "supply_ac_low.txt"])
        for name in ("high", "low"):
            frequency, (response,) = sim.data[f"supply_ac_{name}.txt"]
            level = runs.figure(sim.figures, f"iout1_{name}_ua", f"supply_ac at {corner}") * 1e-6
            gain, relative = supply_rejection(response, level)
            style = dict(color=CORNER_COLOURS[corner], label=f"{RANGE_WORDS[name]}, {corner}")
            gain_axis.loglog(frequency, gain, RANGE_STYLES[name], **style)
            relative_axis.loglog(frequency, relative, RANGE_STYLES[name], **style)
            if corner == TYPICAL:
                peak = int(np.argmax(gain))
                words.append(f"{number(gain[0] * 1e3, 3)} nA/V ({number(relative[0], 3)}%/V) at {frequency_words(frequency[0])} in the {RANGE_WORDS[name]} range, "
                             f"rising to {number(gain[peak], 3)} uA/V ({number(relative[peak], 3)}%/V) at {frequency_words(frequency[peak])}")
    gain_axis.set_ylabel("|i(IOUT1)/v(VDD)| (uA/V)")
    relative_axis.set_ylabel("over the output current (%/V)")
    relative_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Supply rejection of IOUT1, outputs loaded")
    gain_axis.legend(ncol=2)
    for axis in (gain_axis, relative_axis):
        axis.grid(True, linewidth=0.3)
    plot = sheet.plot("datasheet_supply_ac", figure, "Supply rejection of IOUT1 in both ranges")
    return f"""\
## Supply rejection

{plot}
The current of IOUT1 into its bench load for 1 V of ac on VDD, from 1 Hz to 10 MHz, in uA/V and over the output's own current (supply_ac bench, an .ac run from an operating point checked for regulation and a started bias, `signoff sim {SHEET_CONFIG} supply_ac --corner CORNER` at {corner_list(PLOT_CORNERS)}, {sim.netlist}). At {TYPICAL} it is {words[0]}, and {words[1]}.
"""


def noise(sheet):
    figure, axis = _axes()
    spots = []
    for corner in PLOT_CORNERS:
        sim = sheet.simulate("noise_density", corner, ["noise_high.txt"])
        frequency, (density,) = sim.data["noise_high.txt"]
        total = runs.figure(sim.figures, "noise_high_na", f"noise_density at {corner}")
        whole = sheet.at("noise_high", corner)
        if abs(total - whole) > AGREEMENT * whole:
            raise DatasheetError(f"noise_density at {corner} gives {total:g} nA rms where the whole run gave {whole:g}")
        axis.loglog(frequency, density * 1e12, color=CORNER_COLOURS[corner], label=f"{corner}, {number(total)} nA rms")
        if corner == TYPICAL:
            spots = [(at, value_at(frequency, density, at) * 1e12) for at in (10.0, 1e3, 1e5)]
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("IOUT1 noise current (pA/sqrt(Hz))")
    axis.set_title("Output noise current density, 5 uA range, from .noise")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    plot = sheet.plot("datasheet_noise", figure, "Output noise current density of IOUT1 in the 5 uA range")
    low, high = min(v.value for v in sheet.row("noise_high")), max(v.value for v in sheet.row("noise_high"))
    spot_words = corner_list([f"{number(value, 3)} pA/sqrt(Hz) at {frequency_words(at)}" for at, value in spots])
    return f"""\
## Noise

{plot}
The noise current of IOUT1 in the 5 uA range with the outputs held at 0.45 V, from an ngspice .noise run at the awake operating point (noise_density bench, `signoff sim {SHEET_CONFIG} noise_density --corner CORNER`, {sim.netlist}). At {TYPICAL} the density is {spot_words}. Integrated from 1 Hz to 1 MHz it is {number(low)} to {number(high)} nA rms over the five corners (noise bench, whole run). ngspice has no periodic noise analysis and its devices are silent in transient, so these figures are an estimate from .noise of the settled, awake circuit. They leave out the noise of the wake itself and whatever the PD duty cycle folds into the band.
"""


MISMATCH_PANELS = [
    ("mismatch_high", "IOUT1 against IOUT2, 5 uA (%)"),
    ("self_error_high", "error against own VREF/R, 5 uA (%)"),
    ("self_error_low", "error against own VREF/R, 0.5 uA (%)"),
    ("range_ratio_spread", "range ratio on IOUT1"),
]


def _samples(sheet, name):
    """Per-sample values of a row, by corner, checked against the whole run's statistic."""
    row = sheet.rows[name]
    bench, printed = row["figure"].split(".")
    every = [corner["name"] for corner in sheet.corners]
    folder = ROOT / MAIN_RUN / "spec" / bench
    samples = {}
    try:
        for corner in row.get("corners", every):
            values = runs.sample_figures(folder, corner, printed, row["samples"])
            reported = [value.value for value in sheet.row(name) if value.corner == corner]
            runs.check_statistic(values, row["statistic"], reported, f"{name} at {corner}")
            samples[corner] = values
    except RunError as error:
        raise DatasheetError(str(error)) from None
    return samples


def mismatch(sheet):
    figure, axes = _axes(2, 2)
    colours = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_cold_bcs": "tab:cyan", "ff_hot_lowvdd": "tab:orange"}
    for axis, (name, label) in zip(axes.flat, MISMATCH_PANELS):
        samples = _samples(sheet, name)
        axis.hist(list(samples.values()), bins=12, stacked=True, label=list(samples),
                  color=[colours.get(corner, "0.5") for corner in samples])
        axis.set_xlabel(label)
        axis.set_ylabel("samples")
        axis.grid(True, linewidth=0.3)
    axes.flat[1].legend(loc="upper right")
    plot = sheet.plot("datasheet_mismatch", figure, "Spread of the mismatch samples")
    pair = sheet.worst("mismatch_high")
    high, low, ratio = (sheet.row(name) for name in ("self_error_high", "self_error_low", "range_ratio_spread"))
    spread = lambda values: f"{number(min(v.value for v in values))} to {number(max(v.value for v in values))}"
    samples = sheet.rows["self_error_high"]["samples"]
    return f"""\
## Mismatch

{plot}
Each panel stacks the {samples} fixed-seed mismatch samples of every corner that its row names, from the whole run's per-sample logs (match and selferror benches, {sheet.netlist}). The spread of the samples at each corner is checked against the run's own statistic.

IOUT1 and IOUT2 differ with a sigma of at most {number(pair[0])}% in the 5 uA range ({pair[1]}). Against the circuit's own set resistor, read at its return, the output error spans {spread(high)}% in the 5 uA range and {spread(low)}% in the 0.5 uA range (mean minus and plus 3 sigma, over the five corners), which misses the specification's 2% before trim. The range ratio spreads over {spread(ratio)}, because the 5 uA range uses one set-resistor unit against the ten of the other range.

The trim below corrects what is common to the outputs: the resistor's own value and mismatch, hence the ratio spread, the OTA offset and the reference unit's error. It cannot correct the outputs against one another, so what stays after trim is the output-to-output mismatch above, measured in the 5 uA range.
"""


# trim curves of the whole run, at 27 C
TRIM_PASSIVES = {"tt": "typical", "ff_hot": "bcs", "ss_cold": "wcs"}
TRIM_COLOURS = {"tt": "black", "ff_hot": "tab:red", "ss_cold": "tab:blue"}
TRIM_NETLIST = "build/xschem/fb_rset.spice"
TRIM_UNITS = {"high": "R1", "low": ",".join(f"R{unit}" for unit in range(1, 11))}
TRIM_PREFIX = {"high": "RH", "low": "RL"}
TRIM_TARGETS = {"high": 5.0, "low": 0.5}
FIVE_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_cold_bcs": "tab:cyan", "ff_hot_lowvdd": "tab:orange"}


def _trim_sweep(corner, name):
    folder = ROOT / MAIN_RUN / "spec" / "trim"
    found = [path for path in sorted(folder.glob(f"{corner}_temp_27*")) if "sample" not in path.name]
    if len(found) != 1:
        raise DatasheetError(f"{folder}: {len(found)} runs at {corner} and 27 C, expected one")
    try:
        return read_wrdata(found[0] / f"trim_{name}.txt")
    except (OSError, ValueError) as error:
        raise DatasheetError(str(error)) from None


def _at_27(sheet, name, corner):
    """A trim row's value at a corner, run at 27 C."""
    try:
        return runs.at_corner(sheet.row(name), f"{corner} temp=27")
    except RunError as error:
        raise DatasheetError(f"{name}: {error}") from None


def trim(sheet):
    from framebias import model

    netlist = (ROOT / TRIM_NETLIST).read_text()
    figure, axes = _axes(1, 2)
    for axis, name in zip(axes, ("high", "low")):
        for corner, passives in TRIM_PASSIVES.items():
            code, (current,) = _trim_sweep(corner, name)
            axis.plot(code, current * 1e6, color=TRIM_COLOURS[corner], label=f"{corner}, {passives} passives")
        fixed = sum(model.rhigh(length, width) for length, width in model.trim_string(netlist, TRIM_UNITS[name]))
        modelled = model.Trim(fixed, model.trim_segments(netlist, TRIM_PREFIX[name])).currents()
        axis.plot(np.arange(-32, 32), modelled * 1e6, ":", color="0.4", label="model, typical passives")
        axis.axhline(TRIM_TARGETS[name], color="0.7", linewidth=0.5)
        axis.set_title(f"{RANGE_WORDS[name]} range")
        axis.set_xlabel("trim code")
        axis.set_ylabel("mean output at 27 C (uA)")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right")
    plot = sheet.plot("datasheet_trim", figure, "Mean output against trim code at 27 C")

    figure, axis = _axes()
    for corner in (c["name"] for c in sheet.corners):
        for name in ("high", "low"):
            cold = _at_27(sheet, f"trimmed_cold_{name}", corner)
            hot = _at_27(sheet, f"trimmed_hot_{name}", corner)
            # at 27 C the low range is searched against a tenth of the trimmed high range
            room = 5 * (1 + _at_27(sheet, "trim_error_high", corner) / 100)
            if name == "low":
                room = room / 10 * (1 + _at_27(sheet, "trim_error_low", corner) / 100)
            scale = 1 if name == "high" else 10
            axis.plot([-20, 27, 85], np.array([cold, room, hot]) * scale, RANGE_STYLES[name], marker="o", markersize=2,
                      color=FIVE_COLOURS.get(corner, "0.5"),
                      label=f"{corner}, {RANGE_WORDS[name]}" + (" x 10" if name == "low" else ""))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("trimmed mean output (uA)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", ncol=2)
    temperature_plot = sheet.plot("datasheet_trim_temperature", figure, "Trimmed output against temperature")

    steps = {name: (sheet.worst(f"trim_step_least_{name}"), sheet.worst(f"trim_step_largest_{name}")) for name in ("high", "low")}
    span = {name: (sheet.worst(f"trim_span_least_{name}"), sheet.worst(f"trim_span_most_{name}")) for name in ("high", "low")}
    error = {name: sheet.row(f"trim_error_{name}") for name in ("high", "low")}
    spread = lambda values: f"{number(min(v.value for v in values))} to {number(max(v.value for v in values))}"
    sampled = {name: sheet.row(f"trim_error_{name}_mismatch") for name in ("high", "low")}
    ratio, ratio_sampled = sheet.row("trim_ratio"), sheet.row("trim_ratio_mismatch")
    cold = {name: sheet.row(f"trimmed_cold_{name}") for name in ("high", "low")}
    hot = {name: sheet.row(f"trimmed_hot_{name}") for name in ("high", "low")}
    rows = [(name, sheet.worst(name)) for name in (
        "wake_high_trimmed_supply_ends", "wake_low_trimmed_supply_ends", "wake_peak_high_trimmed_supply_ends",
        "wake_peak_low_trimmed_supply_ends", "overshoot_high_trimmed", "overshoot_low_trimmed", "pm_high_trimmed",
        "pm_low_trimmed", "trim_change_up_high", "trim_change_down_high", "trim_change_up_low", "trim_change_down_low")]
    table = "\n".join(f"| {name} | {limit_text(sheet.rows[name])} | {number(value)} ({where}) |" for name, (value, where) in rows)
    return f"""\
## Trim

Each range has its own six-bit code, TRIMH0 to TRIMH5 for 5 uA and TRIML0 to TRIML5 for 0.5 uA, in two's complement. The all-zero code, which a cleared register or pins tied low give, is the design value, so every row of the characteristics table holds with the pins at VSS. A code scales only its own range's set resistance. The 5 uA segments sit at the string's grounded end, where the NMOS switches that short them have the whole supply as gate drive, and are shorted in the 0.5 uA range, so equal codes keep the ratio at 10. The 0.5 uA segments sit between the upper units and tap1, which the 5 uA range bypasses. Each switch gate is a NOR of its bit and its range's disable, so a range's gates sit at VSS in power-down and while the other range is active, and their gate current costs no power-down current. The VREF filter capacitance and the boost target's resistor follow the active range's code.

{plot}
The mean output against code at 27 C at the typical, bcs (ff_hot) and wcs (ss_cold) passive corners, with the model's current computed from the segments at typical passives (trim bench, whole run, {sheet.netlist}). Codes -32 and 31 give {number(span["high"][0][0])} and {number(span["high"][1][0])} times the design resistance in the 5 uA range and {number(span["low"][0][0])} and {number(span["low"][1][0])} in the 0.5 uA range, at the worst corner. The steps between neighbouring codes are {number(steps["high"][0][0])} to {number(steps["high"][1][0])}% (5 uA) and {number(steps["low"][0][0])} to {number(steps["low"][1][0])}% (0.5 uA), largest at the least-resistance end, so the LSB is about 1.2% of the design current. The step from code -1 to 0 is 0.6 of the others, because the top segment is 0.4 LSB short.

The production search runs at 27 C with the part awake and the outputs at 0.45 V. It steps through all 64 codes of the 5 uA range and keeps the one whose mean output is nearest 5.00 uA, then steps through the 0.5 uA codes and keeps the one nearest a tenth of the trimmed 5 uA current, so the pair also holds the range ratio. At the five corners' process, supply and passives the residual is {spread(error["high"])}% (5 uA) and {spread(error["low"])}% (0.5 uA), and the trimmed ratio {spread(ratio)}. Over 30 mismatch samples at tt every sample is within {spread(sampled["high"])}% and {spread(sampled["low"])}%, with ratios of {spread(ratio_sampled)}.

{temperature_plot}
The trimmed current still follows the resistor's temperature coefficient: {spread(cold["high"])} uA at -20 C and {spread(hot["high"])} uA at 85 C in the 5 uA range, and {spread(cold["low"])} and {spread(hot["low"])} uA in the 0.5 uA range, over the five corners' process and passives with the code found at 27 C.

Rows at the code that each run's own search finds, run at the corner's temperature, and a code change between the end codes while awake:

| Row | Limit | Worst (where) |
|---|---|---|
{table}
"""


def _box(path):
    import klayout.db as db

    gds = db.Layout()
    gds.read(str(ROOT / path))
    return gds.top_cell().dbbox()


def layout(sheet):
    try:
        rules = runs.read_rules(ROOT / RULES)
        checks = {name: runs.check_status(sheet.macro_report, name) for name in ("drc", "lvs", "pex", "lef", "spec")}
        core_checks = {name: runs.check_status(sheet.core_report, name) for name in ("drc", "lvs")}
        wake_rows = runs.read_values(ROOT / MACRO_RUN / "spec" / "values.csv")
        duty_rows = runs.read_values(ROOT / DUTY_RUN / "spec" / "values.csv")
    except RunError as error:
        raise DatasheetError(str(error)) from None
    if (ROOT / RULES).stat().st_mtime < (ROOT / LAYOUT).stat().st_mtime:
        raise DatasheetError(f"{RULES} is older than {LAYOUT}: run make layout")
    for name in ("lu_b_um", "antenna_violations"):
        if name not in rules:
            raise DatasheetError(f"{RULES} has no {name}")
    if not (ROOT / LAYOUT_PLOT).is_file():
        raise DatasheetError(f"no {LAYOUT_PLOT}: run make plot")
    figures = sheet.macro_report["figures"]
    for name in ("framebias.area_um2", "framebias.wiring_fF"):
        if not isinstance(figures.get(name), (int, float)):
            raise DatasheetError(f"{MACRO_RUN}/report.json has no figure {name}")
    if "macro_wake_high" not in wake_rows:
        raise DatasheetError(f"{MACRO_RUN} has no values for macro_wake_high")
    wake = runs.worst(wake_rows["macro_wake_high"], "max")
    for name in DUTY_ROWS:
        if name not in duty_rows:
            raise DatasheetError(f"{DUTY_RUN} has no values for {name}")
    duty = [(words, runs.worst(duty_rows[name], "max")) for name, words in DUTY_ROWS.items()]
    duty_words = " and ".join(f"{number(value)} V in the {words} range ({corner})" for words, (value, corner) in duty)
    box = _box(LAYOUT)
    blocks = ", ".join(f"{cell} {number(_box(path).width())} x {number(_box(path).height())} um"
                       for cell, path in BLOCK_LAYOUTS.items())
    lvs_words = " ".join(item["text"] for item in sheet.macro_report["checks"]["lvs"]["items"])
    lines = [
        "## Layout",
        "",
        f"![Macro layout]({Path(LAYOUT_PLOT).name})",
        "",
        f"The macro measures {number(box.width())} x {number(box.height())} um ({figures['framebias.area_um2']:,.0f} um^2) "
        f"and carries {number(figures['framebias.wiring_fF'])} fF of extracted wiring capacitance. "
        f"layout/framebias.tcl places the three drawn blocks ({blocks}) with their margins facing one vertical channel, "
        "where each net has one Metal4 track and Metal5 stubs reach the blocks' port lanes. Every pin of the macro is the end of its Metal4 track "
        "on the bottom edge, and Magic writes the LEF abstract (build/layout/framebias.lef). "
        f"`signoff run {MACRO_CONFIG}` judges the macro extracted whole: DRC {checks['drc']}, LVS {checks['lvs']} ({lvs_words}), "
        f"extraction {checks['pex']}, LEF {checks['lef']}, and every output is within 1% of final {number(wake[0])} us after PD falls in the 5 uA range "
        f"at worst ({wake[1]}, limit 2 us). The core alone reads DRC {core_checks['drc']} and LVS {core_checks['lvs']} in `signoff run {CORE_CONFIG}`.",
        "",
        f"`signoff run {DUTY_CONFIG}` runs the macro extracted whole through a duty cycle in each range: it wakes, settles, PD rises while "
        "it is awake, it sleeps 10 us and wakes again. The largest voltage between two terminals of any of its MOS devices over that cycle, "
        "at the five corners and at ff, -20 C, 1.32 V, bcs, each at VDD 1.08 and 1.32 V, is "
        f"{duty_words}, against the kit's 1.6 V. That run ends in SIGNOFF {sheet.duty_report['verdict']}.",
        "",
        "The kit rules that the sign-off DRC leaves out or reads more loosely are measured on the macro's GDS: LU.b and the wide-line spacing by "
        "layout/check_rules.py, and the antenna rules by the kit's own KLayout deck (layout/antenna.py). LU.b is measured to every part of each "
        "N+ area, where the kit's deck flags only an area that lies wholly beyond 20 um of a tie. Their output is copied below.",
        "",
        "| Rule | Figure | Printed | Limit | Margin |",
        "|---|---|---|---|---|",
    ]
    window = rules.get("wide_space_window_um")
    for name, value in rules.items():
        if name == "lu_b_um":
            lines.append(f"| LU.b, any part of N+ outside NWell to a substrate tie | largest distance (um, 0.5 um steps) | {number(value)} | at most {number(LU_B_UM)} | {number(LU_B_UM - value)} um |")
        elif name == "antenna_violations":
            lines.append(f"| antenna rules (Ant.a to Ant.i) | violations | {number(value)} | 0 | |")
        elif name.startswith("wide_space_errors_"):
            layer = name.removeprefix("wide_space_errors_")
            margin = rules.get(f"wide_space_margin_{layer}_um")
            if margin is None and rules.get(f"wide_lines_{layer}") != 0:
                raise DatasheetError(f"{RULES} gives {layer} neither a margin nor an absence of wide lines")
            if margin is None:
                margin_words = "no line wide enough for the rule"
            elif window is not None and margin >= window:
                margin_words = f"at least {number(window)} um"
            else:
                margin_words = f"{number(margin, 3)} um"
            lines.append(f"| wide-line spacing, {layer} | edge pairs closer than the rule | {number(value)} | 0 | {margin_words} |")
        elif name in ("lu_b_margin_um", "wide_space_window_um") or name.startswith(("wide_space_margin_", "wide_lines_")):
            continue
        else:
            lines.append(f"| {name} | as printed | {number(value)} | | |")
    return "\n".join(lines) + "\n"


MODEL_CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_bcs", "ff_hot_lowvdd"]
SAMPLE_RATES = [100.0, 250.0, 500.0, 1e3, 2e3, 5e3, 10e3, 20e3]
ON_TIME = 10e-6


def wake_supply(data, name):
    """Power-down current, wake charge, wake time and settled current of one transistor wake.

    The charge is the whole supply charge from PD falling until every output has settled to 1%.
    """
    time_axis, outputs = data[f"wake_{name}.txt"]
    supply_time, (supply,) = data[f"supply_{name}.txt"]
    if not np.array_equal(time_axis, supply_time):
        raise DatasheetError(f"wake_{name}.txt and supply_{name}.txt differ in their time points")
    settle = measure.worst_settling(time_axis, {f"iout{k + 1}": np.abs(y) for k, y in enumerate(outputs)},
                                    WAKE_START)[0]
    asleep = (time_axis > 0.2e-6) & (time_axis < WAKE_START - 5e-9)
    if not asleep.any():
        raise DatasheetError(f"wake_{name}.txt holds no time in power-down")
    charge = measure.excess_charge(time_axis, supply, WAKE_START, settle, final=0.0)
    return {"pd": float(np.mean(supply[asleep])), "charge": charge, "time": settle,
            "on": final_value(supply)}


def model_runs(sheet):
    """The model bench at every corner in one signoff sim, its figures and transistor wakes read per corner."""
    key = ("model", "all")
    if key in sheet.sims:
        return sheet.sims[key]
    command = ["signoff", "sim", SHEET_CONFIG, "model"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} exited {result.returncode}: {' '.join(output.split()[-40:])}")
    netlist = runs.sim_netlist_words(output)
    folder = ROOT / "build" / "signoff" / f"{SHEET_NAME}.sim.model" / "spec" / "model"
    found = {}
    for corner in MODEL_CORNERS:
        run_folder = folder / corner
        log = run_folder / "command.log"
        if not log.is_file():
            raise DatasheetError(f"the model bench wrote no {log}")
        figures = runs.printed_figures(log.read_text(), log)
        data = {}
        for name in ("wake_high.txt", "wake_low.txt", "supply_high.txt", "supply_low.txt"):
            path = run_folder / name
            if not path.is_file():
                raise DatasheetError(f"the model bench wrote no {path}")
            data[name] = read_wrdata(path)
        found[corner] = {"figures": figures, "supply": {name: wake_supply(data, name) for name in ("high", "low")}}
    sheet.sims[key] = (found, netlist)
    return found, netlist


def model(sheet):
    from framebias.model import average_current

    found, netlist = model_runs(sheet)
    lines = ["| Corner | Range | Transistors (us) | Model (us) | Error | Q | f0 (MHz) | Model phase margin | Loop bench phase margin |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in MODEL_CORNERS:
        figures = found[corner]["figures"]
        for name in ("high", "low"):
            where = f"model bench at {corner}"
            pm_bench = sheet.at(f"pm_{name}", corner)
            lines.append(f"| {corner} | {RANGE_WORDS[name]} | {number(runs.figure(figures, f'wake_transistor_{name}_us', where))} "
                         f"| {number(runs.figure(figures, f'wake_model_{name}_us', where))} "
                         f"| {number(runs.figure(figures, f'wake_error_{name}_pct', where), 2)}% "
                         f"| {number(runs.figure(figures, f'q_{name}', where), 3)} "
                         f"| {number(runs.figure(figures, f'f0_{name}_mhz', where), 3)} "
                         f"| {number(runs.figure(figures, f'pm_{name}_deg', where), 3)} deg | {number(pm_bench, 3)} deg |")
    agreement = "\n".join(lines)
    noise_model = runs.figure(found[TYPICAL]["figures"], "noise_model_high_na", "model bench at tt")
    noise_transistor = runs.figure(found[TYPICAL]["figures"], "noise_transistor_high_na", "model bench at tt")
    noise_ratios = [runs.figure(found[corner]["figures"], "noise_ratio_high", f"model bench at {corner}")
                    for corner in MODEL_CORNERS]

    # average current
    figure, axis = _axes()
    table = ["| Sample rate | " + " | ".join(f"{RANGE_WORDS[name]}, {corner}" for name in ("high", "low") for corner in PLOT_CORNERS) + " |",
             "|---|" + "---|" * (2 * len(PLOT_CORNERS))]
    means = {}
    for name in ("high", "low"):
        for corner in PLOT_CORNERS:
            supply = found[corner]["supply"][name]
            rates = np.logspace(1, np.log10(0.9 / (supply["time"] + ON_TIME)), 200)
            current = average_current(rates, supply["charge"], supply["time"], supply["on"], ON_TIME, supply["pd"])
            axis.loglog(rates, current * 1e6, RANGE_STYLES[name], color=CORNER_COLOURS[corner],
                        label=f"{RANGE_WORDS[name]}, {corner}")
            means[(name, corner)] = average_current(SAMPLE_RATES, supply["charge"], supply["time"], supply["on"],
                                                    ON_TIME, supply["pd"])
    for k, rate in enumerate(SAMPLE_RATES):
        table.append(f"| {frequency_words(rate)} | " + " | ".join(
            f"{number(means[(name, corner)][k] * 1e6, 3)} uA" for name in ("high", "low") for corner in PLOT_CORNERS) + " |")
    axis.set_xlabel("sample rate (Hz)")
    axis.set_ylabel("average supply current (uA)")
    axis.set_title(f"woken once a sample, {number(ON_TIME * 1e6)} us on after settling")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper left")
    plot = sheet.plot("datasheet_average_current", figure, "Average supply current against sample rate")

    supply_words = []
    for name in ("high", "low"):
        typical = found[TYPICAL]["supply"][name]
        supply_words.append(f"{number(typical['charge'] * 1e12, 3)} pC over {number(typical['time'] * 1e6, 3)} us, "
                            f"then {number(typical['on'] * 1e6, 3)} uA ({RANGE_WORDS[name]})")
    pd_typical = found[TYPICAL]["supply"]["high"]["pd"]
    return f"""## Model

framebias/model.py is a behavioural model of the loop and of the wake. The loop is three nodes (gp with C_1, the Miller branch of C_C and R_Z, dref with C_L and the set resistor) around the OTA's g_md and the reference unit's g_mo, and gives the closed-loop Q, f0 and phase margin. The wake integrates the same nodes from the park state with the large-signal parts: the OTA's tail split by a tanh of its input, its PMOS mirror starting from its park, the gp tap and the regulated boost as gp sweeps gave them, the boost's start after release, the comparator's trip with hysteresis, and the gate capacitance over gp. The model bench (`python3 -m framebias.model_bench`) takes every parameter from block benches at the corner (a gp sweep with the boost held off and on, admittances at the settled gp, a trip sweep, a start transient with gp held at VDD), runs the transistor wake of the wake bench beside it, and prints the error of the model's wake-up time against it. The specification asks for agreement within 20%.

{agreement}

Every figure in this table comes from one `signoff sim {SHEET_CONFIG} model` at the five corners ({netlist} for the transistors, the model for the rest). The loop bench's phase margin comes from the whole run. The model takes the cascode gate pc as settled and the comparator as prompt, and its VREF is the pin's own, so a circuit that slows pc, the comparator or the VREF filter is what it does not follow. One planted fault (cascode_bias_long) is such a slip and is caught by this row.

The model's output noise from 1 Hz to 1 MHz at tt, 5 uA range, is {number(noise_model, 3)} nA rms, against {number(noise_transistor, 3)} nA rms from the noise bench's .noise run inside the same model bench. Its terms are the output unit's own drain-current noise, the reference unit's and the set resistor's noise as the loop passes them, and the OTA's input noise with the sense switch in series, each a white floor plus a 1/f part fitted to block .noise runs at the corner. The ratio of model to transistors lies between {number(min(noise_ratios), 3)} and {number(max(noise_ratios), 3)} over the five corners.

### Average supply current

{plot}
The front end wakes framebias once a sample, holds the bias for {number(ON_TIME * 1e6)} us after the outputs settle, and puts it back into power-down. Each sample then costs the wake's supply charge, the settled current over the on-time and power-down current for the rest of the period (`average_current` in framebias/model.py). At tt a wake draws {supply_words[0]} and {supply_words[1]}, and power-down draws {number(pd_typical * 1e9, 3)} nA. The charge, times and currents come from the transistor wakes of the same model bench runs ({netlist}). The on-time is an example, and the formula takes any.

{chr(10).join(table)}
"""


SECTIONS = [description, pins, conditions, characteristics, wake, loop, output_iv, supply_ac, noise, mismatch, trim, model,
            layout]


def stale_note(sheet):
    if not sheet.stale:
        return ""
    listed = ", ".join(f"{path} ({reason}, {run})" for run, path, reason in sheet.stale)
    return (f"**This datasheet was made with --allow-stale from whole runs older than their sources:** {listed}. "
            "Rows whose bench deck changed since the run read 'from an older deck' in the table, and every other figure "
            "comes from the sources as they were at that run. `make datasheet` refuses such runs.\n")


def write(sheet, output):
    parts = [f"<!-- generated by {GENERATOR} from {MAIN_RUN}, {CORE_RUN}, {MACRO_RUN}, {DUTY_RUN} and the runs of {SHEET_CONFIG}; do not edit -->",
             "# framebias datasheet", ""]
    note = stale_note(sheet)
    if note:
        parts.append(note)
    for section in SECTIONS:
        parts.append(section(sheet))
    text = "\n".join(parts)
    output.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the framebias datasheet and its plots.")
    parser.add_argument("--output", default=OUTPUT, help="markdown file, relative to the project")
    parser.add_argument("--allow-stale", action="store_true",
                        help="read whole runs older than their sources, and say so in the datasheet")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        sheet = load(allow_stale=arguments.allow_stale)
        write(sheet, ROOT / arguments.output)
    except (DatasheetError, RunError) as error:
        print(f"framebias.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.output} and {len(sheet.plots)} plots written after {len(sheet.sims)} runs in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

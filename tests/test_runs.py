import hashlib
import json
import os
import time

import numpy as np
import pytest

from framebias import runs
from framebias.runs import RunError, Value

VALUES_CSV = """row,where,value,unit,netlist
wake_high,tt,0.828036,us,schematic
wake_high,ss_cold,1.21807,us,schematic
pm_high,tt,76.4809,deg,schematic
pm_high,ss_cold_bcs,68.4037,deg,schematic
range_ratio,tt,9.99856,,schematic
range_ratio,tt,9.99987,,schematic
range_ratio,ff_hot_lowvdd,9.98125,,schematic
mismatch_high,"ss_cold, sigma of 30 samples",0.6543,%,schematic
"""


def values(*pairs):
    return [Value(corner, value, "", "schematic") for corner, value in pairs]


# printed figures

def test_printed_figures_reads_echo_lines_only():
    text = ("current1            =  4.994834e-06 from=  7.5e-06 to=  8e-06\n"
            "pair_mismatch_pct = -0.985107\n"
            "iout1_ua = 4.99483\n"
            "iout1_ua = 5.5\n")
    figures = runs.printed_figures(text, "run.log")
    assert figures == {"pair_mismatch_pct": -0.985107, "iout1_ua": 5.5}


@pytest.mark.parametrize("line", ["noise_high_na = abc", "noise_high_na = nan", "noise_high_na = inf"])
def test_printed_figures_refuses_garbled_values(line):
    with pytest.raises(RunError):
        runs.printed_figures(line + "\n", "run.log")


def test_missing_figure_fails():
    with pytest.raises(RunError, match="prints no pm_high_deg"):
        runs.figure({"pm_low_deg": 70.0}, "pm_high_deg", "post.log")


# values.csv

def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_CSV)
    rows = runs.read_values(path)
    assert [value.value for value in rows["wake_high"]] == [0.828036, 1.21807]
    assert rows["mismatch_high"][0].corner == "ss_cold"
    assert rows["range_ratio"][0].unit == ""


@pytest.mark.parametrize("text", [
    "",
    "row,corner,value,unit,netlist\nwake_high,tt,0.8,us,schematic\n",
    "row,where,value,unit,netlist\nwake_high,tt,fast,us,schematic\n",
    "row,where,value,unit,netlist\nwake_high,tt,0.8,us\n",
    "row,where,value,unit,netlist\nwake_high,,0.8,us,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_read_values_refuses_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunError):
        runs.read_values(path)


def test_read_values_missing_file(tmp_path):
    with pytest.raises(RunError, match="no "):
        runs.read_values(tmp_path / "values.csv")


def test_read_values_header_only_when_allowed(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    assert runs.read_values(path, allow_empty=True) == {}


# least, typical and greatest

@pytest.mark.parametrize("order", [1, -1])
def test_summarize_max_row_gives_worst_typical_in_either_order(order):
    pairs = [("tt", 0.07), ("tt", 0.13), ("ss_cold", 0.22), ("ff_hot", 0.04)]
    summary = runs.summarize(values(*pairs[::order]), "max")
    assert summary == runs.Summary(0.04, (0.13,), 0.22)


@pytest.mark.parametrize("order", [1, -1])
def test_summarize_min_row_gives_worst_typical_in_either_order(order):
    pairs = [("tt", 76.5), ("tt", 71.7), ("ss_cold_bcs", 68.4)]
    summary = runs.summarize(values(*pairs[::order]), "min")
    assert summary == runs.Summary(68.4, (71.7,), 76.5)


def test_summarize_two_sided_row_gives_both_typical_ends():
    summary = runs.summarize(values(("tt", 10.2275), ("tt", 9.7783), ("ss_cold", 9.7486)), "both")
    assert summary == runs.Summary(9.7486, (9.7783, 10.2275), 10.2275)


def test_summarize_row_without_typical_corner():
    summary = runs.summarize(values(("ff_hot", 30.69)), "max")
    assert summary.typical == () and summary.least == summary.greatest == 30.69


@pytest.mark.parametrize("order", [1, -1])
def test_summarize_qualified_typical_runs_in_either_order(order):
    pairs = [("tt vdd=1.08", 1.21), ("tt vdd=1.32", 1.47), ("ss_cold vdd=1.08", 1.95)][::order]
    summary = runs.summarize(values(*pairs), "max")
    assert summary == runs.Summary(1.21, (1.47,), 1.95)


def test_summarize_plain_typical_run_wins_over_qualified():
    summary = runs.summarize(values(("tt trim_mode=2", 4.3), ("tt", 0.25), ("ff_hot", 2.1)), "max")
    assert summary.typical == (0.25,)


def test_summarize_other_corner_with_typical_prefix_is_not_typical():
    summary = runs.summarize(values(("ttx", 3.0), ("ff_hot", 2.0)), "max")
    assert summary.typical == ()


def test_summarize_nothing_fails():
    with pytest.raises(RunError):
        runs.summarize([], "max")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_side_and_corner_in_either_order(order):
    pairs = [("tt", 0.83), ("ss_cold", 1.22), ("ff_hot", 0.49)][::order]
    assert runs.worst(values(*pairs), "max") == (1.22, "ss_cold")
    assert runs.worst(values(*pairs), "min") == (0.49, "ff_hot")


def test_worst_needs_a_side():
    with pytest.raises(RunError):
        runs.worst(values(("tt", 1.0)), "both")


def test_at_corner_needs_exactly_one_value():
    assert runs.at_corner(values(("tt", 2.1), ("ss_cold", 1.8)), "ss_cold") == 1.8
    with pytest.raises(RunError):
        runs.at_corner(values(("tt", 2.1), ("tt", 1.8)), "tt")
    with pytest.raises(RunError):
        runs.at_corner(values(("tt", 2.1)), "ff_hot")


# mismatch samples

def test_statistic_known_answers():
    assert runs.statistic([1.0, 2.0, 3.0], "sigma") == pytest.approx((1.0,))
    assert runs.statistic([1.0, 2.0, 3.0], "3sigma") == pytest.approx((-1.0, 5.0))


def test_check_statistic_refuses_a_factor_of_two():
    samples = [1.0, 2.0, 3.0]
    assert runs.check_statistic(samples, "3sigma", [5.0, -1.0], "row") == pytest.approx((-1.0, 5.0))
    with pytest.raises(RunError):
        runs.check_statistic(samples, "sigma", [2.0], "row")
    with pytest.raises(RunError):
        runs.check_statistic(samples, "3sigma", [1.0, -5.0], "row")


def test_statistic_refuses_one_sample_and_unknown_kind():
    with pytest.raises(RunError):
        runs.statistic([1.0], "sigma")
    with pytest.raises(RunError):
        runs.statistic([1.0, 2.0], "mean")


def write_samples(folder, corner, values, name="pair_mismatch_pct"):
    for index, value in enumerate(values, 1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"some ngspice output\n{name} = {value}\n")


def test_sample_figures_in_sample_order(tmp_path):
    write_samples(tmp_path, "tt", [0.5, -0.2, 1.5, 0.1, 0.3, 0.7, 0.9, -1.0, 0.0, 0.2, 0.4])
    samples = runs.sample_figures(tmp_path, "tt", "pair_mismatch_pct", 11)
    assert samples[1] == -0.2 and samples[9] == 0.2 and samples[10] == 0.4


def test_sample_figures_missing_sample_or_figure(tmp_path):
    write_samples(tmp_path, "tt", [0.5, -0.2, 1.5])
    with pytest.raises(RunError, match="3 samples"):
        runs.sample_figures(tmp_path, "tt", "pair_mismatch_pct", 4)
    with pytest.raises(RunError, match="prints no"):
        runs.sample_figures(tmp_path, "tt", "self_error_high_pct", 3)
    (tmp_path / "tt_sample_2" / "run.log").write_text("pair_mismatch_pct = \n")
    with pytest.raises(RunError):
        runs.sample_figures(tmp_path, "tt", "pair_mismatch_pct", 3)


# reports and freshness

REPORT = {"name": "framebias", "verdict": "OPEN", "figures": {}, "not_run": [], "inputs": {},
          "checks": {"spec": {"status": "open", "notes": [
              "sg13g2_inv_1, fb_bias, fb_pd: simulated from the SPICE netlist, with no layout extracted",
              "stretch row noise_high, measured on the schematic: 2.1 nA rms (no limit) at tt"],
              "items": [{"name": "pm_high", "status": "pass", "text": ""},
                        {"name": "self_error_high", "status": "fail", "text": "", "pending": "2.31% at ss_cold"}]}}}


def write_report(path, **changes):
    report = json.loads(json.dumps(REPORT))
    report.update(changes)
    path.write_text(json.dumps(report))
    return path


def test_read_report(tmp_path):
    report = runs.read_report(write_report(tmp_path / "report.json"), "framebias")
    assert report["verdict"] == "OPEN"


@pytest.mark.parametrize("changes", [
    {"name": "framebias_core"},
    {"verdict": "PARTIAL"},
    {"verdict": "ERROR"},
    {"not_run": ["spec"]},
])
def test_read_report_refuses_partial_or_foreign_runs(tmp_path, changes):
    with pytest.raises(RunError):
        runs.read_report(write_report(tmp_path / "report.json", **changes), "framebias")


def test_read_report_missing_or_garbled(tmp_path):
    with pytest.raises(RunError, match="signoff run"):
        runs.read_report(tmp_path / "report.json", "framebias")
    (tmp_path / "report.json").write_text('{"name": "framebias", "verdict"')
    with pytest.raises(RunError, match="not JSON"):
        runs.read_report(tmp_path / "report.json", "framebias")
    (tmp_path / "report.json").write_text('{"name": "framebias"}')
    with pytest.raises(RunError, match="no verdict"):
        runs.read_report(tmp_path / "report.json", "framebias")


def fresh_tree(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    deck = tmp_path / "benches" / "wake.sp"
    deck.write_text("* wake\n")
    built = tmp_path / "build" / "fb_core.gds"
    built.write_bytes(b"gds")
    past = time.time() - 100
    for path in (deck, built):
        os.utime(path, (past, past))
    inputs = {"benches/../benches/wake.sp": hashlib.sha256(deck.read_bytes()).hexdigest(),
              "build/fb_core.gds": "digest of another build"}
    report_path = write_report(tmp_path / "report.json", inputs=inputs)
    return report_path, json.loads(report_path.read_text()), deck, built


def test_fresh_report_passes(tmp_path):
    report_path, report, _, _ = fresh_tree(tmp_path)
    assert runs.stale_inputs(report_path, report, tmp_path, ["benches/*.sp"]) == []
    runs.check_fresh(report_path, report, tmp_path, ["benches/*.sp"])


def test_changed_source_is_stale_whatever_its_date(tmp_path):
    report_path, report, deck, _ = fresh_tree(tmp_path)
    deck.write_text("* wake, longer run\n")
    past = time.time() - 100
    os.utime(deck, (past, past))
    assert runs.stale_inputs(report_path, report, tmp_path) == [("benches/wake.sp", "changed since the run")]
    with pytest.raises(RunError, match="benches/wake.sp"):
        runs.check_fresh(report_path, report, tmp_path)


def test_rebuilt_input_and_newer_source_are_stale(tmp_path):
    report_path, report, deck, built = fresh_tree(tmp_path)
    future = time.time() + 100
    os.utime(built, (future, future))
    (tmp_path / "layout.tcl").write_text("# layout\n")
    os.utime(tmp_path / "layout.tcl", (future, future))
    stale = runs.stale_inputs(report_path, report, tmp_path, ["layout.tcl"])
    assert stale == [("build/fb_core.gds", "built after the run"), ("layout.tcl", "newer than the run")]


def test_missing_input_or_source_is_stale(tmp_path):
    report_path, report, deck, _ = fresh_tree(tmp_path)
    deck.unlink()
    stale = runs.stale_inputs(report_path, report, tmp_path, ["xschem/*.sch"])
    assert stale == [("benches/wake.sp", "gone"), ("xschem/*.sch", "no such source")]


def test_row_status(tmp_path):
    assert runs.row_status(REPORT, "pm_high", False) == ("pass", "")
    assert runs.row_status(REPORT, "self_error_high", False) == ("fail", "2.31% at ss_cold")
    assert runs.row_status(REPORT, "noise_high", True) == ("measured", "")
    with pytest.raises(RunError):
        runs.row_status(REPORT, "wake_high", False)
    with pytest.raises(RunError):
        runs.row_status(REPORT, "wake_charge_high", True)


def test_netlist_words():
    schematic = runs.schematic_cells_of_report(REPORT)
    assert schematic == {"sg13g2_inv_1", "fb_bias", "fb_pd"}
    assert runs.netlist_words("schematic", schematic) == "extracted core"
    assert runs.netlist_words("schematic", schematic | {"fb_core"}) == "schematic"
    assert runs.netlist_words("schematic", {"sg13g2_inv_1"}) == "extracted blocks"
    assert runs.netlist_words("schematic", {"sg13g2_inv_1", "fb_pd"}) == "extracted core"
    assert runs.netlist_words("schematic", {"sg13g2_inv_1", "fb_core"}) == "schematic"
    assert runs.netlist_words("configured", schematic) == "kit device"
    with pytest.raises(RunError):
        runs.netlist_words("model", schematic)


def test_schematic_cells_of_sim():
    output = "wake tt: wake_high_us=0.828\nNot a sign-off. Schematic of sg13g2_inv_1, fb_bias, fb_pd; runs in build/x\n"
    assert runs.schematic_cells_of_sim(output) == {"sg13g2_inv_1", "fb_bias", "fb_pd"}
    with pytest.raises(RunError):
        runs.schematic_cells_of_sim("wake tt: wake_high_us=0.828\n")


def test_sim_with_every_cell_extracted():
    output = "model tt: q_high=0.5463\nNot a sign-off. Extracted netlists; runs in build/x\n"
    assert runs.schematic_cells_of_sim(output) == set()
    assert runs.sim_netlist_words(output) == "extracted layout"
    assert runs.sim_netlist_words(output.replace("Extracted", "Configured")) == "extracted layout"
    schematic = "wake tt: wake_high_us=0.828\nNot a sign-off. Schematic of sg13g2_inv_1; runs in build/x\n"
    assert runs.sim_netlist_words(schematic) == "extracted blocks"
    with pytest.raises(RunError):
        runs.sim_netlist_words("model tt: q_high=0.5463\nNot a sign-off.\n")


# configurations and layout rules

def test_read_config_follows_includes(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
        '[[spec]]\nname = "wake_high"\nfigure = "wake.wake_high_us"\nmax = 2\n')
    (tmp_path / "main.toml").write_text(
        'include = "limits.toml"\n\n[[bench]]\nname = "wake"\ndeck = "benches/wake.sp"\n\n'
        '[[spec]]\nname = "wake_charge_high"\nfigure = "wake.wake_charge_high_pc"\nstretch = true\n')
    corners, rows, benches = runs.read_config("main.toml", tmp_path)
    assert [corner["name"] for corner in corners] == ["tt"]
    assert set(rows) == {"wake_high", "wake_charge_high"}
    assert benches == {"wake": "benches/wake.sp"}
    assert runs.limit_side(rows["wake_high"]) == "max"
    assert runs.limit_side(rows["wake_charge_high"]) == "none"
    assert runs.limit_side({"min": 9.85, "max": 10.15}) == "both"
    assert runs.limit_side({"min": 60}) == "min"


def test_read_config_missing_include(tmp_path):
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(RunError):
        runs.read_config("main.toml", tmp_path)


def test_read_rules(tmp_path):
    path = tmp_path / "check_rules.txt"
    path.write_text("lu_b_um = 7.0\nwide_space_errors_Metal1 = 0\n")
    assert runs.read_rules(path) == {"lu_b_um": 7.0, "wide_space_errors_Metal1": 0.0}


@pytest.mark.parametrize("text", ["", "lu_b_um = inf\n", "lu_b_um = 7.0\nTraceback (most recent call last):\n"])
def test_read_rules_refuses_garbled(tmp_path, text):
    path = tmp_path / "check_rules.txt"
    path.write_text(text)
    with pytest.raises(RunError):
        runs.read_rules(path)


def test_read_rules_missing(tmp_path):
    with pytest.raises(RunError, match="make layout"):
        runs.read_rules(tmp_path / "check_rules.txt")

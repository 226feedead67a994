import importlib.util
import math
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "check_rules.py"
spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def layout_with(shapes):
    """A one-cell layout from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout


def tie(x):
    return [(rules.ACTIV, x, 0, x + 1, 1), (rules.PSD, x - 0.2, -0.2, x + 1.2, 1.2)]


def nplus(x):
    return [(rules.ACTIV, x, 0, x + 1, 1)]


def test_tie_distance_is_the_gap_to_the_far_side_of_an_area():
    # a 1 um area 10 um beyond a tie: its far side is 11 um away
    assert rules.tie_distance(layout_with(tie(0) + nplus(11))) == pytest.approx(11, abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_farthest_area(order):
    areas = [nplus(6), nplus(-26)][::order]
    distance = rules.tie_distance(layout_with(tie(0) + areas[0] + areas[1]))
    assert distance == pytest.approx(26, abs=0.5)
    assert distance > rules.LU_B_UM


def strip(x, length):
    return [(rules.ACTIV, x, 0, x + length, 1)]


@pytest.mark.parametrize("length, distance", [(20, 21), (40, 41)])
def test_tie_distance_reaches_the_far_end_of_a_strip(length, distance):
    # the strip's near end is 1 um from the tie; every part of it counts, not the nearest
    assert rules.tie_distance(layout_with(tie(0) + strip(2, length))) == pytest.approx(distance, abs=0.5)


def test_nplus_inside_nwell_needs_no_tie():
    layout = layout_with(nplus(40) + [(rules.NWELL, 39, -1, 42, 2)] + tie(0))
    assert rules.tie_distance(layout) == 0.0


def test_no_tie_is_infinitely_far():
    assert math.isinf(rules.tie_distance(layout_with(nplus(0))))


@pytest.mark.parametrize("space, errors", [(0.22, 1), (0.30, 0)])
def test_wide_line_spacing(space, errors):
    wide = (rules.METALS["Metal2"], 0, 0, 5, 1)
    narrow = (rules.METALS["Metal2"], 0, 1 + space, 5, 1.2 + space)
    assert rules.wide_space_errors(layout_with([wide, narrow]))["Metal2"] == errors


def test_narrow_lines_keep_the_plain_spacing():
    lines = [(rules.METALS["Metal3"], 0, 0, 5, 0.2), (rules.METALS["Metal3"], 0, 0.42, 5, 0.62)]
    assert rules.wide_space_errors(layout_with(lines))["Metal3"] == 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(Exception):
        rules.main(str(tmp_path / "none.gds"))


# whole script on the cases that tests/cases/rule_layouts.py writes

CASES_SCRIPT = Path(__file__).parent / "cases" / "rule_layouts.py"
case_spec = importlib.util.spec_from_file_location("rule_layouts", CASES_SCRIPT)
cases = importlib.util.module_from_spec(case_spec)
case_spec.loader.exec_module(cases)


@pytest.fixture(scope="module")
def case_folder(tmp_path_factory):
    return cases.write(tmp_path_factory.mktemp("rule_cases"))


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_rule_case(name, case_folder, capsys):
    _, rule, holds = cases.CASES[name]
    status = rules.main(str(case_folder / f"{name}.gds"))
    figures = printed(capsys)
    assert status == (0 if holds else 1)
    if rule == "lu_b":
        assert (figures["lu_b_margin_um"] >= 0) == holds
    else:
        assert (figures[f"wide_space_errors_{rule}"] == 0) == holds
        assert (figures[f"wide_space_margin_{rule}_um"] >= 0) == holds


def test_margin_is_the_spacing_less_the_rule(case_folder, capsys):
    rules.main(str(case_folder / "metal2_wide_holds.gds"))
    assert printed(capsys)["wide_space_margin_Metal2_um"] == pytest.approx(0.02, abs=0.006)
    rules.main(str(case_folder / "topmetal2_breaks.gds"))
    assert printed(capsys)["wide_space_margin_TopMetal2_um"] == pytest.approx(-1.0, abs=0.006)


def test_layer_without_wide_lines_has_no_margin(case_folder, capsys):
    rules.main(str(case_folder / "lu_b_holds.gds"))
    figures = printed(capsys)
    assert figures["wide_lines_Metal2"] == 0
    assert "wide_space_margin_Metal2_um" not in figures


# Antenna rules: the kit's deck on small layouts, and its report read back
ANTENNA = Path(__file__).parent.parent / "layout" / "antenna.py"
antenna_spec = importlib.util.spec_from_file_location("antenna", ANTENNA)
antenna = importlib.util.module_from_spec(antenna_spec)
antenna_spec.loader.exec_module(antenna)

GATPOLY = (5, 0)


def gate_with_poly_pad(pad_um):
    """An NMOS gate of 1 um by 0.13 um whose poly runs to a square pad of the given side."""
    return layout_with([(rules.ACTIV, 0, 0, 1, 1), (GATPOLY, 0.435, -0.5, 0.565, 1.5),
                        (GATPOLY, 0.5 - pad_um / 2, 1.5, 0.5 + pad_um / 2, 1.5 + pad_um)])


@pytest.mark.parametrize("pad_um, broken", [(1.0, False), (12.0, True)])
def test_antenna_deck_finds_a_large_poly_pad(tmp_path, pad_um, broken):
    gds = tmp_path / "gate.gds"
    gate_with_poly_pad(pad_um).write(str(gds))
    counts = antenna.run(gds, tmp_path / "run")
    assert bool(counts) == broken
    if broken:
        assert set(counts) == {"Ant.a"}


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>Ant.a</name></category><category><name>Ant.b_Metal1</name></category></categories>
 <items>{items}</items>
</report-database>
"""


def item(rule):
    return f"<item><category>'{rule}'</category><cell>top</cell><values/></item>"


def test_report_counts_each_rule(tmp_path):
    report = tmp_path / "top_top_antenna.lyrdb"
    report.write_text(REPORT.format(items=item("Ant.a") + item("Ant.b_Metal1") + item("Ant.a")))
    assert antenna.violations(report) == {"Ant.a": 2, "Ant.b_Metal1": 1}


def test_empty_report_has_no_violation(tmp_path):
    report = tmp_path / "top_top_antenna.lyrdb"
    report.write_text(REPORT.format(items=""))
    assert antenna.violations(report) == {}


@pytest.mark.parametrize("text", ["", "<report-database><categories/></report-database>",
                                  "<report-database><categories/><items><item/></items></report-database>",
                                  "not xml at all"])
def test_garbled_report_fails(tmp_path, text):
    report = tmp_path / "top_top_antenna.lyrdb"
    report.write_text(text)
    with pytest.raises((ValueError, ET.ParseError)):
        antenna.violations(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        antenna.violations(tmp_path / "none.lyrdb")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        antenna.run(tmp_path / "none.gds", tmp_path / "run")

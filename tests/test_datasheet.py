import numpy as np
import pytest

from framebias import datasheet
from framebias.datasheet import DatasheetError


# supply rejection

def test_supply_rejection_known_answer():
    gain, relative = datasheet.supply_rejection(np.array([-4e-9 - 3e-9j, 8e-6]), 5e-6)
    np.testing.assert_allclose(gain, [0.005, 8.0])
    np.testing.assert_allclose(relative, [0.1, 160.0])


def test_supply_rejection_is_a_magnitude_of_either_sign():
    rising, _ = datasheet.supply_rejection(np.array([2e-9]), 5e-7)
    falling, _ = datasheet.supply_rejection(np.array([-2e-9]), 5e-7)
    np.testing.assert_allclose(rising, falling)


@pytest.mark.parametrize("response, level", [
    (np.array([1e-9]), 0.0),
    (np.array([1e-9]), -5e-6),
    (np.array([np.nan]), 5e-6),
    (np.array([]), 5e-6),
])
def test_supply_rejection_refuses_bad_input(response, level):
    with pytest.raises(DatasheetError):
        datasheet.supply_rejection(response, level)


# spectra

def test_value_at_interpolates_log_log():
    frequency = np.array([10.0, 1e3, 1e5])
    density = 1e-9 / np.sqrt(frequency)
    assert datasheet.value_at(frequency, density, 100.0) == pytest.approx(1e-10)
    assert datasheet.value_at(frequency, density, 1e5) == pytest.approx(density[-1])


@pytest.mark.parametrize("frequency, values, at", [
    ([10.0, 1e3], [1.0, 2.0], 1e4),
    ([10.0, 1e3], [1.0, 2.0], 1.0),
    ([1e3, 10.0], [1.0, 2.0], 100.0),
    ([10.0, 1e3], [1.0, 0.0], 100.0),
    ([10.0], [1.0], 10.0),
])
def test_value_at_refuses(frequency, values, at):
    with pytest.raises(DatasheetError):
        datasheet.value_at(frequency, values, at)


# wake outputs

def test_output_spread_known_answer_in_either_order():
    first = np.concatenate((np.zeros(10), np.full(90, 5e-6)))
    other = first.copy()
    other[20] += 0.1e-6
    assert datasheet.output_spread([first, other, first]) == pytest.approx(2.0)
    assert datasheet.output_spread([first, first, other]) == pytest.approx(2.0)


def test_output_spread_needs_two_outputs_and_a_final_value():
    with pytest.raises(DatasheetError):
        datasheet.output_spread([np.ones(10)])
    with pytest.raises(DatasheetError):
        datasheet.output_spread([np.zeros(10), np.zeros(10)])


def test_final_value_is_the_tail_mean():
    values = np.concatenate((np.zeros(98), [4.0, 6.0]))
    assert datasheet.final_value(values) == pytest.approx(5.0)


# words

def test_limit_text():
    assert datasheet.limit_text({"max": 2}) == "at most 2"
    assert datasheet.limit_text({"min": 60}) == "at least 60"
    assert datasheet.limit_text({"min": 9.85, "max": 10.15}) == "9.85 to 10.15"
    assert datasheet.limit_text({"stretch": True}) == "none"


def test_numbers_and_frequencies():
    assert datasheet.number(9.99987) == "10"
    assert datasheet.number(9.99987, 5) == "9.9999"
    assert datasheet.number(-0.00001, 1) == "-1e-05"
    assert datasheet.frequency_words(1.254e6) == "1.254 MHz"
    assert datasheet.frequency_words(191.3e3) == "191.3 kHz"
    assert datasheet.frequency_words(10.0) == "10 Hz"
    assert datasheet.corner_list(["tt"]) == "tt"
    assert datasheet.corner_list(["tt", "ss_cold", "ff_hot"]) == "tt, ss_cold and ff_hot"


# missing runs

def test_load_without_a_whole_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="signoff run"):
        datasheet.load(tmp_path)


def test_main_fails_plainly_without_a_whole_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.main([]) == 1
    assert "no " in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_a_row_the_run_lacks_fails():
    sheet = datasheet.Sheet(report={}, values={}, corners=[], rows={}, benches={}, netlist="extracted blocks",
                            core_report={}, macro_report={}, duty_report={}, stale=[])
    with pytest.raises(DatasheetError, match="wake_high"):
        sheet.row("wake_high")


def test_a_datasheet_run_must_agree_with_the_whole_run():
    from framebias.runs import Value

    whole = {"wake_high": [Value("tt", 0.828036, "us", "schematic"), Value("ss_cold", 1.21807, "us", "schematic")]}
    sheet = datasheet.Sheet(report={}, values=whole, corners=[], rows={}, benches={}, netlist="extracted blocks",
                            core_report={}, macro_report={}, duty_report={}, stale=[])
    same = datasheet.Sim("wake", "tt", "extracted core", {}, {"wake_high": [Value("tt", 0.828036, "us", "schematic")]}, {})
    sheet.agree(same)
    moved = datasheet.Sim("wake", "tt", "extracted core", {}, {"wake_high": [Value("tt", 0.8312, "us", "schematic")]}, {})
    with pytest.raises(DatasheetError, match="build has changed"):
        sheet.agree(moved)


# wake supply for the average current

def wake_data(settle_at=2e-6, pd=20e-9, on=30e-6, extra=5e-6):
    t = np.linspace(0, 8e-6, 8001)
    start = datasheet.WAKE_START
    output = np.where(t < start, 0.0, 5e-6 * (1 - np.exp(-(t - start) / ((settle_at - start) / np.log(100)))))
    supply = np.where(t < start, pd, on + extra * (t < start + 0.5e-6))
    return {"wake_high.txt": (t, [output] * 4), "supply_high.txt": (t, [supply])}


def test_wake_supply_known_answer():
    found = datasheet.wake_supply(wake_data(), "high")
    settle = 2e-6 - datasheet.WAKE_START
    assert found["time"] == pytest.approx(settle, rel=2e-3)
    assert found["pd"] == pytest.approx(20e-9, rel=1e-9)
    assert found["on"] == pytest.approx(30e-6, rel=1e-9)
    assert found["charge"] == pytest.approx(30e-6 * settle + 5e-6 * 0.5e-6, rel=2e-3)


def test_wake_supply_charge_doubles_with_the_supply():
    single = datasheet.wake_supply(wake_data(), "high")["charge"]
    double = datasheet.wake_supply(wake_data(on=60e-6, extra=10e-6), "high")["charge"]
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_wake_supply_refuses_mismatched_files():
    data = wake_data()
    t, (supply,) = data["supply_high.txt"]
    data["supply_high.txt"] = (t[:-1], [supply[:-1]])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wake_supply(data, "high")

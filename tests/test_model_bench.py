import numpy as np
import pytest

from framebias.model import NoiseDensity
from framebias.model_bench import (echoed, gate_capacitance, input_noise, nulling_resistor, read_noise, read_printed,
                                   sense_switch, settled_gate, small_signal, start_fraction, trip_point)


# settled gp

def test_settled_gate_interpolates_the_tap_crossing_in_either_sweep_order():
    gate = np.linspace(1.2, 0.3, 10)
    tap = 0.1 + (1.2 - gate)              # tap 0.6 at gp 0.7
    assert settled_gate(gate, tap) == pytest.approx(0.7, abs=1e-12)
    assert settled_gate(gate[::-1], tap[::-1]) == pytest.approx(0.7, abs=1e-12)


def test_settled_gate_fails_without_a_crossing():
    gate = np.linspace(1.2, 0.3, 10)
    with pytest.raises(ValueError):
        settled_gate(gate, np.full(10, 0.2))


# comparator trip

def test_trip_point_rising_and_falling():
    v = np.linspace(0, 0.7, 351)
    rising = np.where(v < 0.48, 5e-6, 1.5e-6)
    assert trip_point(v, rising) == pytest.approx(0.48, abs=2e-3)
    falling_v = v[::-1]
    falling = np.where(falling_v > 0.25, 1.5e-6, 5e-6)
    assert trip_point(falling_v, falling) == pytest.approx(0.25, abs=2e-3)


def test_trip_point_fails_when_the_tail_never_changes():
    v = np.linspace(0, 0.7, 351)
    with pytest.raises(ValueError):
        trip_point(v, np.full(351, 5e-6))


# boost start

def test_start_fraction_ignores_the_edge_and_never_falls():
    t = np.arange(0, 2e-6, 1e-9)
    release = 0.5e-6
    sink = np.where(t > release + 0.1e-6, 10e-6 * (1 - np.exp(-(t - release - 0.1e-6) / 50e-9)), 0.0)
    sink[(t > release) & (t < release + 2e-9)] = 12e-6       # PD edge coupling
    sink[t > 1.5e-6] -= 0.2e-6 * np.sin(t[t > 1.5e-6] * 1e8) ** 2
    time, fraction = start_fraction(t, sink, release)
    assert time[0] == 0 and fraction[0] == 0
    assert np.all(np.diff(fraction) >= 0)
    assert np.interp(5e-9, time, fraction) == 0
    assert np.interp(0.15e-6, time, fraction) == pytest.approx(1 - np.exp(-1), abs=0.03)


def test_start_fraction_fails_for_a_tail_that_never_starts():
    t = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(ValueError):
        start_fraction(t, np.zeros_like(t), 0.5e-6)


# admittances

ELEMENTS = dict(C_1=2.4e-12, C_L=0.23e-12, C_C=1.75e-12, R_Z=30e3, g_o=3e-8, g_mo=54e-6, g_md=19e-6, g_d=8.3e-6)


def measured(f, elements, r_switch):
    """Two-port admittances at gp and the tap, with a switch in series with the tap."""
    s = 2j * np.pi * np.asarray(f)
    y_c = s * elements["C_C"] / (1 + s * elements["R_Z"] * elements["C_C"])
    rows = []
    for k in range(len(f)):
        inner = np.array([[elements["g_o"] + s[k] * elements["C_1"] + y_c[k], -y_c[k]],
                          [elements["g_mo"] - y_c[k], elements["g_d"] + s[k] * elements["C_L"] + y_c[k]]])
        impedance = np.linalg.inv(inner)
        impedance[1, 1] += r_switch
        rows.append(np.linalg.inv(impedance))
    rows = np.array(rows)
    return rows[:, 0, 0], rows[:, 1, 0], rows[:, 0, 1], rows[:, 1, 1], np.full(len(f), -elements["g_md"])


def test_small_signal_recovers_the_loop_elements_behind_the_sense_switch():
    f = np.array([1e3, 1e4, 1e5])
    y = measured(f, ELEMENTS, 12e3)
    found = small_signal(f, *y, 12e3, 1e3, 1e5)
    # C_C and C_1 read at 100 kHz, where the nulling resistor shifts them by (w R_Z C_C)^2
    assert found["C_C"] == pytest.approx(ELEMENTS["C_C"], rel=2e-3)
    assert found["C_1"] == pytest.approx(ELEMENTS["C_1"], rel=2e-3)
    assert found["C_L"] == pytest.approx(ELEMENTS["C_L"], rel=2e-2)
    assert found["g_mo"] == pytest.approx(ELEMENTS["g_mo"], rel=1e-4)
    assert found["g_md"] == pytest.approx(ELEMENTS["g_md"], rel=1e-9)
    assert found["g_o"] == pytest.approx(ELEMENTS["g_o"], rel=1e-2)


def test_small_signal_without_the_switch_taken_out_reads_c_c_low():
    f = np.array([1e3, 1e4, 1e5])
    y = measured(f, ELEMENTS, 40e3)
    found = small_signal(f, *y, 0.0, 1e3, 1e5)
    assert found["C_C"] < 0.85 * ELEMENTS["C_C"]


def test_small_signal_fails_without_its_frequencies():
    f = np.array([1e3, 1e4])
    y = measured(f, ELEMENTS, 12e3)
    with pytest.raises(ValueError):
        small_signal(f, *y, 12e3, 1e3, 1e5)


def through_switch(f, elements, r_switch, g_string):
    """Tap currents and the resistor's return current with gp driven, then with the tap driven."""
    s = 2j * np.pi * np.asarray(f)
    y_c = s * elements["C_C"] / (1 + s * elements["R_Z"] * elements["C_C"])
    y_dref_gp = elements["g_mo"] - y_c
    y_dref = elements["g_d"] + s * elements["C_L"] + y_c
    runs = []
    for v_gp, v_tap in ((1.0, 0.0), (0.0, 1.0)):
        v_dref = (v_tap / r_switch - y_dref_gp * v_gp) / (y_dref + 1 / r_switch)
        runs += [(v_tap - v_dref) / r_switch, g_string * v_dref]
    return runs


def test_sense_switch_and_resistor_from_the_return_current():
    f = np.array([1e3, 1e4, 1e5])

    # 20 nS of the conductance at dref is not the resistor's, so the resistor is read at ret alone
    for r_switch in (12e3, 40e3):
        runs = through_switch(f, ELEMENTS, r_switch, ELEMENTS["g_d"] - 20e-9)
        resistance, conductance = sense_switch(f, *runs, 1e3)
        assert resistance == pytest.approx(r_switch, rel=1e-6)
        assert conductance == pytest.approx(ELEMENTS["g_d"] - 20e-9, rel=1e-6)


def test_sense_switch_needs_its_frequency_and_a_plausible_result():
    f = np.array([1e3, 1e4, 1e5])
    runs = through_switch(f, ELEMENTS, 12e3, ELEMENTS["g_d"])
    with pytest.raises(ValueError):
        sense_switch(f, *runs, 2e3)
    i_tap_gp, i_ret_gp, i_tap_tap, i_ret_tap = runs
    with pytest.raises(ValueError):
        sense_switch(f, i_tap_gp, i_ret_gp, i_tap_tap, -i_ret_tap, 1e3)
    with pytest.raises(ValueError):
        sense_switch(f, i_tap_gp, -i_ret_gp, i_tap_tap, i_ret_tap, 1e3)
    with pytest.raises(ValueError):
        sense_switch(f, 0 * i_tap_gp, i_ret_gp, i_tap_tap, i_ret_tap, 1e3)


def test_gate_capacitance_is_the_common_mode_current():
    f = np.full(3, 1e5)
    c_1 = np.array([0.8e-12, 1.6e-12, 2.4e-12])
    y_c = 2j * np.pi * 1e5 * 1.75e-12
    found_gate, found = gate_capacitance(f, 2j * np.pi * 1e5 * c_1 + y_c, np.full(3, -y_c), np.array([1.2, 0.9, 0.7]))
    assert np.allclose(found, c_1, rtol=1e-12)
    assert np.allclose(found_gate, [1.2, 0.9, 0.7])
    with pytest.raises(ValueError):
        gate_capacitance(f, np.full(3, y_c) - 1e-14j, np.full(3, -y_c), np.array([1.2, 0.9, 0.7]))


# files

def test_nulling_resistor_from_an_extracted_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fb_core gp VSS\nX6 net_1 net_2 VSS rhigh l=81.07u w=1u\n"
                       "X4 gp xota_gpc VSS rhigh l=20.2u w=1u\n.ends\n")
    assert nulling_resistor(netlist) == pytest.approx((1e-6, 20.2e-6))


def test_nulling_resistor_missing_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fb_core gp VSS\nX6 net_1 net_2 VSS rhigh l=81.07u w=1u\n.ends\n")
    with pytest.raises(ValueError):
        nulling_resistor(netlist)


def test_read_printed(tmp_path):
    path = tmp_path / "settled.txt"
    path.write_text("v_dref = 6.08e-01\ni_set = 4.9998e-06\n")
    assert read_printed(path, ["v_dref", "i_set"]) == {"v_dref": 0.608, "i_set": 4.9998e-6}
    with pytest.raises(ValueError):
        read_printed(path, ["v_mirror"])


def test_echoed_reads_the_one_value():
    log = "i(vout1) = -4.99944e-06\nnoise_high_na = 2.13631\n"
    assert echoed(log, "noise_high_na") == pytest.approx(2.13631, rel=1e-12)


@pytest.mark.parametrize("log", ["i(vout1) = -4.99944e-06\n", "noise_high_na = \n", "noise_high_na = abc\n",
                                 "noise_high_na = nan\n", "noise_high_na = -2.1\n",
                                 "noise_high_na = 2.1\nnoise_high_na = 2.2\n"])
def test_echoed_refuses_a_missing_or_garbled_value(log):
    with pytest.raises(ValueError):
        echoed(log, "noise_high_na")


# noise sources

NOISE_F = np.array([10.0, 100.0, 1e3, 1e4, 1e5])
NOISE_PARTS = {"unit": (1.25e-24, 4.3e-20), "gate": (1.35e-24, 2.26e-20), "resistor": (1.4e-22, 5e-22)}


def write_noise(folder, parts=NOISE_PARTS, current=5e-6):
    (folder / "noise_op.txt").write_text(f"i_unit = {current:.6e}\ni_resistor = 4.99989e-06\n")
    for name, (white, flicker) in parts.items():
        density = np.sqrt(white + flicker / NOISE_F)
        (folder / f"noise_{name}.txt").write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(NOISE_F, density)))


def test_read_noise_fits_each_source(tmp_path):
    write_noise(tmp_path)
    sources = read_noise(tmp_path, 5e-6)
    for name, (white, flicker) in NOISE_PARTS.items():
        assert sources[name].white == pytest.approx(white, rel=1e-6)
        assert sources[name].flicker == pytest.approx(flicker, rel=1e-6)


def test_read_noise_refuses_a_unit_off_its_current(tmp_path):
    write_noise(tmp_path, current=2.5e-6)
    with pytest.raises(ValueError):
        read_noise(tmp_path, 5e-6)


def test_read_noise_refuses_missing_and_garbled_files(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise_gate.txt").write_text(" 1.0e+01  4.7e-11 \n 1.0e+02  abc \n")
    with pytest.raises(ValueError):
        read_noise(tmp_path, 5e-6)
    (tmp_path / "noise_gate.txt").unlink()
    with pytest.raises(OSError):
        read_noise(tmp_path, 5e-6)


def test_input_noise_refers_the_gate_current_and_adds_the_switch():
    gate = NoiseDensity(1.35e-24, 2.26e-20)
    ota = input_noise(gate, 18.9e-6, 12e3, 300.0)
    assert ota.flicker == pytest.approx(2.26e-20 / 18.9e-6 ** 2, rel=1e-12)
    assert ota.white == pytest.approx(1.35e-24 / 18.9e-6 ** 2 + 4 * 1.380649e-23 * 300.0 * 12e3, rel=1e-12)
    doubled = input_noise(NoiseDensity(1.35e-24, 4.52e-20), 18.9e-6, 12e3, 300.0)
    assert doubled.flicker == pytest.approx(2 * ota.flicker, rel=1e-12)

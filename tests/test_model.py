import numpy as np
import pytest

from framebias import measure
from framebias.model import (Loop, NoiseDensity, Wake, average_current, fit_density, output_error,
                             output_noise, step_settling_time)

# the 5 uA range at tt, as the model bench extracts it from the extracted core
HIGH = dict(g_md=18.9e-6, g_o=3.3e-8, g_mo=53.7e-6, g_d=8.22e-6, C_1=2.39e-12, C_L=0.234e-12,
            C_C=1.75e-12, R_Z=30e3, beta=0.987)


def loop(**changes):
    return Loop(**{**HIGH, **changes})


# second-order step

def test_critically_damped_step_settles_at_known_time():
    # (1 + x) exp(-x) = 0.01 at x = 6.6384
    assert step_settling_time(0.5, 1e6) == pytest.approx(6.6384 / (2 * np.pi * 1e6), rel=1e-3)


def test_butterworth_step_settles_at_known_time():
    # 1% band of Q = 0.707: last exit at w0 t = 6.59 (envelope exp(-t/sqrt2) sqrt2 below 1%)
    assert step_settling_time(1 / np.sqrt(2), 1e6) * 2 * np.pi * 1e6 == pytest.approx(6.59, abs=0.05)


def test_step_settling_scales_with_f0_and_q():
    assert step_settling_time(0.5, 2e6) == pytest.approx(step_settling_time(0.5, 1e6) / 2, rel=1e-3)
    assert step_settling_time(0.3, 1e6) > step_settling_time(0.5, 1e6)


@pytest.mark.parametrize("q, f0", [(-0.5, 1e6), (0.5, 0.0), (float("nan"), 1e6)])
def test_step_settling_refuses_bad_input(q, f0):
    with pytest.raises(ValueError):
        step_settling_time(q, f0)


# loop

def test_loop_without_nulling_resistor_has_the_specification_denominator():
    plain = loop(R_Z=0.0, g_o=0.0)
    a2 = HIGH["C_1"] * HIGH["C_L"] + HIGH["C_C"] * (HIGH["C_1"] + HIGH["C_L"])
    a1 = HIGH["C_C"] * (HIGH["g_mo"] - HIGH["beta"] * HIGH["g_md"]) + HIGH["g_d"] * (HIGH["C_1"] + HIGH["C_C"])
    a0 = HIGH["beta"] * HIGH["g_md"] * HIGH["g_mo"]
    q, f0 = plain.q_f0()
    assert f0 == pytest.approx(np.sqrt(a0 / a2) / (2 * np.pi), rel=1e-9)
    assert q == pytest.approx(np.sqrt(a0 * a2) / a1, rel=1e-9)


def test_loop_gain_at_dc_and_phase_margin():
    model = loop()
    assert model.dc_gain() == pytest.approx(HIGH["beta"] * HIGH["g_md"] * HIGH["g_mo"] / (HIGH["g_o"] * HIGH["g_d"]),
                                            rel=1e-6)
    pm, ugf = model.phase_margin()
    assert 70 < pm < 85
    assert 0.9e6 < ugf < 1.5e6


def test_smaller_miller_capacitor_lowers_phase_margin_and_raises_q():
    pm, _ = loop().phase_margin()
    pm_half, _ = loop(C_C=HIGH["C_C"] / 2).phase_margin()
    assert pm_half < pm - 5
    assert loop(C_C=HIGH["C_C"] / 2).q_f0()[0] > loop().q_f0()[0]


def test_cc_rule_gives_its_own_q():
    model = loop(R_Z=0.0, g_o=0.0)
    c_c = model.cc_rule(q=0.55)
    # the rule is the light-gp limit: with C_1 much smaller than C_L it meets its Q
    light = Loop(**{**HIGH, "R_Z": 0.0, "g_o": 0.0, "C_1": 1e-16, "C_C": c_c, "g_d": 1e-12})
    assert light.q_f0()[0] == pytest.approx(0.55, rel=0.02)


@pytest.mark.parametrize("name, value", [("g_md", -1e-6), ("C_C", 0.0), ("R_Z", -1.0), ("g_o", float("nan"))])
def test_loop_refuses_bad_elements(name, value):
    with pytest.raises(ValueError):
        loop(**{name: value})


def test_loop_refuses_missing_element():
    values = dict(HIGH)
    del values["C_L"]
    with pytest.raises(TypeError):
        Loop(**values)


# wake

def linear_wake(model, tail=400e-6, v_linear=400e-6 / 18.9e-6):
    """A wake whose every element is linear: the same loop, an ideal mirror, no boost."""
    gate = np.linspace(0.0, 1.2, 25)
    v_gp0, current0 = 0.7, 5e-6
    i_out = current0 + model.g_mo * (v_gp0 - gate)
    tail_current = np.full_like(gate, tail)
    return Wake(loop=model, vdd=1.2, vref=0.6, v_gp0=v_gp0, sense_ratio=model.beta,
                v_linear=v_linear, gate=gate, i_out=i_out, tail_normal=tail_current,
                tail_boost=tail_current, v_trip_up=0.5, v_trip_down=0.3,
                start_time=np.array([0.0, 1e-6]), start_fraction=np.array([1.0, 1.0]))


def exact_linear_response(model, wake, times):
    """Output current of the linear wake from its matrix exponential."""
    g_md = wake.tail_normal[0] / wake.v_linear
    # state (v_gp, q, v_dref), the same equations without the tanh
    c = np.diag([model.C_1, 1.0, model.C_L])
    a = np.array([
        [-1 / model.R_Z - model.g_o, 1 / (model.R_Z * model.C_C), 1 / model.R_Z + g_md * model.beta],
        [1 / model.R_Z, -1 / (model.R_Z * model.C_C), -1 / model.R_Z],
        [1 / model.R_Z - model.g_mo, -1 / (model.R_Z * model.C_C), -1 / model.R_Z - model.g_d],
    ])
    b = np.array([-g_md * wake.vref + model.g_o * wake.v_gp0,
                  0.0,
                  5e-6 + model.g_mo * wake.v_gp0])
    system = np.linalg.solve(c, a)
    forcing = np.linalg.solve(c, b)
    steady = np.linalg.solve(system, -forcing)
    values, vectors = np.linalg.eig(system)
    x0 = np.array([wake.vdd, model.C_C * wake.vdd, 0.0])
    weights = np.linalg.solve(vectors, x0 - steady)
    states = np.real(np.array([steady + vectors @ (weights * np.exp(values * t)) for t in times]))
    return wake.output(states[:, 0])


def test_linear_wake_follows_its_matrix_exponential():
    model = loop()
    wake = linear_wake(model)
    times, states = wake.simulate(3e-6, 0.5e-9)
    current = wake.output(states[:, 0])
    exact = exact_linear_response(model, wake, times)
    assert np.max(np.abs(current - exact)) < 0.01 * 5e-6 + 0.01 * np.max(np.abs(exact - 5e-6))


def test_wake_time_halves_with_every_capacitance_halved():
    slow = loop()
    fast = loop(C_1=HIGH["C_1"] / 2, C_L=HIGH["C_L"] / 2, C_C=HIGH["C_C"] / 2)
    t_slow = linear_wake(slow).wake_time(4e-6, 0.5e-9)[0]
    t_fast = linear_wake(fast).wake_time(4e-6, 0.5e-9)[0]
    assert t_fast == pytest.approx(t_slow / 2, rel=0.03)


def slow_wake(model, **changes):
    """The linear wake's tables with a tail of 1.3 uA that saturates, and a comparator at 0.48 V."""
    base = linear_wake(model)
    fields = dict(loop=model, vdd=1.2, vref=0.6, v_gp0=0.7, sense_ratio=model.beta, v_linear=0.068,
                  gate=base.gate, i_out=base.i_out, tail_normal=np.full_like(base.gate, 1.3e-6),
                  tail_boost=np.full_like(base.gate, 1.3e-6), v_trip_up=0.48, v_trip_down=0.25,
                  start_time=base.start_time, start_fraction=base.start_fraction)
    return Wake(**{**fields, **changes})


def test_boost_shortens_the_wake():
    model = loop()
    plain = slow_wake(model).wake_time(8e-6, 1e-9)[0]
    boosted = slow_wake(model, tail_boost=np.full(25, 5e-6)).wake_time(8e-6, 1e-9)[0]
    assert boosted < 0.7 * plain


def test_boost_that_ends_later_shortens_the_wake_further():
    model = loop()
    prompt = slow_wake(model, tail_boost=np.full(25, 5e-6)).wake_time(8e-6, 1e-9)[0]
    late = slow_wake(model, tail_boost=np.full(25, 5e-6), trip_delay=30e-9).wake_time(8e-6, 1e-9)[0]
    assert late < prompt


def test_mirror_that_starts_off_speeds_the_approach():
    model = loop()
    ideal = slow_wake(model).wake_time(8e-6, 1e-9)[0]
    lagging = slow_wake(model, c_mirror=80e-15, mirror_slope=0.035, v_sg0=0.4).wake_time(8e-6, 1e-9)[0]
    assert lagging < ideal


def test_dref_floor_holds_dref_near_it():
    model = loop()
    boosted = np.full(25, 5e-6)
    lowest = {}
    for name, changes in (("free", {}), ("held", {"dref_floor": 0.0}), ("stiff", {"dref_floor": 0.0, "g_floor": 1e-2})):
        states = slow_wake(model, tail_boost=boosted, **changes).simulate(3e-6, 1e-9)[1]
        lowest[name] = np.min(states[:, 2])
    assert lowest["free"] < -0.3
    assert -0.1 < lowest["held"] <= lowest["stiff"]
    assert lowest["stiff"] > -0.01


def test_wake_refuses_garbled_tables():
    model = loop()
    wake = linear_wake(model)
    fields = dict(loop=model, vdd=1.2, vref=0.6, v_gp0=0.7, sense_ratio=1.0, v_linear=0.07,
                  gate=wake.gate, i_out=wake.i_out, tail_normal=wake.tail_normal, tail_boost=wake.tail_boost,
                  v_trip_up=0.48, v_trip_down=0.25, start_time=wake.start_time, start_fraction=wake.start_fraction)
    broken = dict(fields, i_out=np.where(wake.gate > 0.5, np.nan, wake.i_out))
    with pytest.raises(ValueError):
        Wake(**broken)
    with pytest.raises(ValueError):
        Wake(**dict(fields, i_out=wake.i_out[:-1]))
    with pytest.raises(ValueError):
        Wake(**dict(fields, v_trip_down=0.5))
    with pytest.raises(ValueError):
        Wake(**dict(fields, gate_capacitance=(wake.gate, -np.ones_like(wake.gate))))


# output error

def test_output_error_adds_offset_and_mirror_in_quadrature():
    systematic, sigma = output_error(loop(), 0.6, 1.8e-3, 0.004)
    assert sigma == pytest.approx(np.hypot(0.003, 0.004), rel=1e-12)
    assert systematic == pytest.approx(-1 / (1 + loop().dc_gain()), rel=1e-9)
    assert systematic < 0
    with pytest.raises(ValueError):
        output_error(loop(), 0.6, -1e-3, 0.004)


# noise densities

def test_pure_flicker_integrates_to_its_logarithm():
    assert NoiseDensity(0.0, 4e-20).integral(1.0, 1e6) == pytest.approx(4e-20 * np.log(1e6), rel=1e-12)
    assert NoiseDensity(1e-24, 0.0).integral(10.0, 1e3) == pytest.approx(1e-24 * 990, rel=1e-12)
    assert NoiseDensity(1e-24, 4e-20).corner == pytest.approx(4e4, rel=1e-12)


@pytest.mark.parametrize("white, flicker", [(-1e-24, 4e-20), (1e-24, float("nan")), (float("inf"), 0.0)])
def test_noise_density_refuses_bad_parts(white, flicker):
    with pytest.raises(ValueError):
        NoiseDensity(white, flicker)


F_FIT = np.array([10.0, 100.0, 1e3, 1e4, 1e5])


def test_fit_density_recovers_white_and_flicker():
    fitted = fit_density(F_FIT, np.sqrt(1.25e-24 + 4.3e-20 / F_FIT))
    assert fitted.white == pytest.approx(1.25e-24, rel=1e-9)
    assert fitted.flicker == pytest.approx(4.3e-20, rel=1e-9)


def test_fit_density_follows_a_doubled_coefficient():
    single = fit_density(F_FIT, np.sqrt(1.25e-24 + 4.3e-20 / F_FIT))
    double = fit_density(F_FIT, np.sqrt(1.25e-24 + 8.6e-20 / F_FIT))
    assert double.flicker == pytest.approx(2 * single.flicker, rel=1e-9)
    assert double.white == pytest.approx(single.white, rel=1e-9)


def test_fit_density_takes_points_in_either_order():
    fitted = fit_density(F_FIT[::-1], np.sqrt(1.25e-24 + 4.3e-20 / F_FIT[::-1]))
    assert fitted.flicker == pytest.approx(4.3e-20, rel=1e-9)


@pytest.mark.parametrize("f, density", [
    (F_FIT, np.where(F_FIT == 1e3, np.nan, 1e-12)),
    (F_FIT, np.full(5, -1e-12)),
    (F_FIT[:1], np.full(1, 1e-12)),
    (F_FIT, np.full(4, 1e-12)),
    (np.array([0.0, 10.0, 100.0]), np.full(3, 1e-12)),
    (F_FIT, 1e-15 * np.sqrt(F_FIT)),                      # rising: needs a negative part
    (F_FIT, np.array([1e-12, 1e-11, 1e-12, 1e-11, 1e-12])),  # no white plus 1/f shape
])
def test_fit_density_refuses_garbled_densities(f, density):
    with pytest.raises(ValueError):
        fit_density(f, density)


# output noise

SILENT = NoiseDensity(0.0, 0.0)


def fast_loop():
    """The 5 uA loop with every capacitance 1000 times smaller and no output conductance:
    its transfers hold their DC values up to 1 MHz."""
    return loop(g_o=0.0, C_1=HIGH["C_1"] / 1e3, C_L=HIGH["C_L"] / 1e3, C_C=HIGH["C_C"] / 1e3)


def test_noise_transfer_at_dc_and_far_above_the_loop():
    model = loop(g_o=0.0)
    gate, drain = model.noise_transfer(np.array([1e-3, 1e9]))
    assert abs(drain[0]) == pytest.approx(1.0, rel=1e-6)
    assert abs(gate[0]) == pytest.approx(HIGH["g_d"] / (HIGH["beta"] * HIGH["g_md"]), rel=1e-6)
    assert abs(drain[1]) < 1e-2
    assert abs(gate[1]) < 1e-2 * abs(gate[0])


def test_output_unit_noise_reaches_the_output_unchanged():
    unit = NoiseDensity(1.25e-24, 4.3e-20)
    total, _, _, powers = output_noise(loop(), unit, SILENT, SILENT)
    expected = 1.25e-24 * (1e6 - 1) + 4.3e-20 * np.log(1e6)
    assert powers["output unit"] == pytest.approx(expected, rel=1e-4)
    doubled = output_noise(loop(), NoiseDensity(1.25e-24, 8.6e-20), SILENT, SILENT)[3]["output unit"]
    assert doubled == pytest.approx(expected + 4.3e-20 * np.log(1e6), rel=1e-4)
    assert total ** 2 == pytest.approx(sum(powers.values()), rel=1e-12)


def test_reference_unit_noise_reaches_the_output_below_the_loop_bandwidth():
    flicker = NoiseDensity(0.0, 4.3e-20)
    fast = output_noise(fast_loop(), flicker, SILENT, SILENT)[3]
    assert fast["reference unit"] == pytest.approx(4.3e-20 * np.log(1e6), rel=1e-4)

    # the real loop passes its flicker nearly in full, and little white noise far above its bandwidth
    slow = output_noise(loop(), flicker, SILENT, SILENT)[3]
    assert slow["reference unit"] == pytest.approx(4.3e-20 * np.log(1e6), rel=0.05)
    white = output_noise(loop(), NoiseDensity(1e-24, 0.0), SILENT, SILENT, f_low=1e8, f_high=1e9)[3]
    assert white["reference unit"] < 0.01 * white["output unit"]


def test_resistor_and_ota_noise_reach_the_output_as_current_over_r():
    resistance = HIGH["beta"] / HIGH["g_d"]
    resistor = NoiseDensity(1.4e-22, 5e-22)
    ota = NoiseDensity(1.6e-15, 2e-12)
    powers = output_noise(fast_loop(), SILENT, ota, resistor)[3]
    assert powers["set resistor"] == pytest.approx(resistor.integral(1.0, 1e6), rel=1e-4)
    assert powers["OTA input"] == pytest.approx(ota.integral(1.0, 1e6) / resistance ** 2, rel=1e-4)
    assert powers["output unit"] == 0 and powers["reference unit"] == 0


def test_output_noise_of_one_set_resistor_white_floor():
    # a silent OTA and silent units leave the resistor's 4kT/R below the loop bandwidth
    thermal = 4 * 1.380649e-23 * 300.0 * HIGH["g_d"] / HIGH["beta"]
    total, f, density, _ = output_noise(loop(), SILENT, SILENT, NoiseDensity(thermal, 0.0), f_high=1e3)
    assert density[0] == pytest.approx(np.sqrt(thermal), rel=1e-3)
    assert total == pytest.approx(np.sqrt(thermal * (1e3 - 1)), rel=1e-3)


@pytest.mark.parametrize("changes", [{"unit": None}, {"ota": 1e-15}, {"f_low": 0.0}, {"f_high": 0.5}])
def test_output_noise_refuses_bad_input(changes):
    arguments = dict(unit=SILENT, ota=SILENT, resistor=SILENT, f_low=1.0, f_high=1e6)
    with pytest.raises(ValueError):
        output_noise(loop(), **{**arguments, **changes})


# average current

def test_average_current_known_answer():
    # 1 kHz: 1 pC + 30 uA x 10 us each sample, 20 nA for the 989 us asleep
    mean = average_current(1e3, 1e-12, 1e-6, 30e-6, 10e-6, 20e-9)
    assert mean == pytest.approx(1e3 * (1e-12 + 30e-6 * 10e-6) + 20e-9 * (1 - 1e3 * 11e-6), rel=1e-12)


def test_average_current_doubles_its_awake_part_with_the_rate():
    low, high = average_current([500.0, 1000.0], 1e-12, 1e-6, 30e-6, 10e-6, 0.0)
    assert high == pytest.approx(2 * low, rel=1e-12)


@pytest.mark.parametrize("rate", [0.0, -1.0, 1e6, float("nan")])
def test_average_current_refuses_impossible_rates(rate):
    with pytest.raises(ValueError):
        average_current(rate, 1e-12, 1e-6, 30e-6, 10e-6, 20e-9)


def test_average_current_refuses_negative_charge():
    with pytest.raises(ValueError):
        average_current(1e3, -1e-12, 1e-6, 30e-6, 10e-6, 20e-9)


# set-resistor trim

from framebias.model import Trim, rhigh, trim_segments, trim_string


def test_rhigh_unit_is_120k():
    assert rhigh(81.07e-6, 1e-6) == pytest.approx(1360 * 81.07 / 0.92 + 160, rel=1e-12)
    assert rhigh(37e-6, 0.5e-6) == pytest.approx(1360 * 37 / 0.42 + 320, rel=1e-12)


def test_trim_code_zero_keeps_only_the_top_segment():
    trim = Trim(100.0, (1, 2, 4, 8, 16, 32))
    assert trim.resistance(0) == 132
    assert trim.resistance(-32) == 100
    assert trim.resistance(31) == 163
    assert trim.resistance(-1) == 131


def test_trim_switches_sit_in_the_path_of_shorted_segments():
    trim = Trim(100.0, (1, 2, 4, 8, 16, 32), switch=0.5, bypass=0.25)
    assert trim.resistance(-32) == pytest.approx(100 + 6 * 0.5 + 0.25)
    assert trim.resistance(31) == pytest.approx(163 + 0.25)


def test_trim_steps_and_nearest_code():
    trim = Trim(60.0, (1.25, 2.5, 5, 10, 20, 40))
    steps = trim.steps()
    assert steps[0] == pytest.approx((1 - 60 / 61.25) * 100)
    assert steps[-1] == pytest.approx((1 - (60 + 77.5) / (60 + 78.75)) * 100)
    assert trim.nearest(0.6 / 100) == 0
    assert trim.nearest(0.6 / 80) == -16
    assert trim.nearest(0.6 / 61.3) == -31


def test_trim_rejects_a_code_out_of_range_and_five_segments():
    trim = Trim(100.0, (1, 2, 4, 8, 16, 32))
    with pytest.raises(ValueError):
        trim.resistance(32)
    with pytest.raises(ValueError):
        Trim(100.0, (1, 2, 4, 8, 16))


NETLIST = """.subckt part a b
XR1 a n rhigh w=1e-6 l=49.22e-6 m=1 b=0
XRH0A h0 h1 VSS rhigh w=1e-6 l=3.91u m=1 b=0
XRH0B h1 h0 VSS rhigh w=1e-6 l=3.91u m=1 b=0
XRH1 h1 h2 VSS rhigh w=1e-6 l=7.82u m=1 b=0
XRH2 h2 h3 VSS rhigh w=1e-6 l=3.91u m=1 b=0
XRH3 h3 h4 VSS rhigh w=1e-6 l=7.93u m=1 b=0
XRH4A h4 x VSS rhigh w=1e-6 l=8u m=1 b=0
XRH4B x h5 VSS rhigh w=1e-6 l=8u m=1 b=0
XRH5 h5 h6 VSS rhigh w=1e-6 l=31.64u m=1 b=0
XMSH0 h1 s0 h0 VSS sg13_lv_nmos w=30u l=0.13u
.ends
"""


def test_trim_segments_joins_parallel_and_series_pieces():
    segments = trim_segments(NETLIST, "RH")
    piece = rhigh(3.91e-6, 1e-6)
    assert segments[0] == pytest.approx(piece / 2)
    assert segments[2] == pytest.approx(piece)
    assert segments[4] == pytest.approx(2 * rhigh(8e-6, 1e-6))
    assert trim_string(NETLIST, "R1") == [(49.22e-6, 1e-6)]


def test_trim_segments_fails_on_a_missing_bit():
    with pytest.raises(ValueError):
        trim_segments(NETLIST.replace("XRH3 ", "XQH3 "), "RH")
    with pytest.raises(ValueError):
        trim_string(NETLIST, "R1,R2")


def test_wake_time_refuses_a_window_too_short_to_settle():
    model = loop()
    with pytest.raises(ValueError):
        slow_wake(model).wake_time(0.3e-6, 1e-9)

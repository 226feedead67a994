import numpy as np
import pytest

from framebias import measure


# synthetic waveforms

def first_order_step(tau, initial=0.0, final=1.0, start=1e-6, stop=None, samples=20001):
    stop = start + 20 * tau if stop is None else stop
    t = np.linspace(0, stop, samples)
    y = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    return t, y


def second_order_step(zeta, natural_frequency, initial=0.0, final=1.0, start=1e-6, stop=None,
                      samples=40001):
    decay = zeta * natural_frequency
    t = np.linspace(0, start + 15 / decay if stop is None else stop, samples)
    elapsed = np.clip(t - start, 0, None)
    damped = natural_frequency * np.sqrt(1 - zeta**2)
    response = 1 - np.exp(-decay * elapsed) * (np.cos(damped * elapsed)
                                              + decay / damped * np.sin(damped * elapsed))
    return t, initial + (final - initial) * response


def second_order_overshoot_pct(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


def two_pole(f, dc_gain, pole1, pole2):
    s = 2j * np.pi * f
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(dc_gain, pole1, pole2):
    # |T|^2 = 1 is a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - dc_gain**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2)), unity


def pole_chain(f, dc_gain, pole1, pole2, count):
    """Loop gain with one pole at pole1 and count equal poles at pole2 (Hz)."""
    s = 2j * np.pi * f
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)) ** count)


def unity_crossing(loop_gain, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


# settling time

def test_settling_first_order_rising():
    tau = 100e-9
    t, y = first_order_step(tau)
    assert measure.settling_time(t, y, 1e-6) == pytest.approx(tau * np.log(100), rel=0.01)


def test_settling_band_is_relative_to_final_not_step():
    tau = 200e-9
    t, y = first_order_step(tau, initial=5.0, final=0.5)
    # error 4.5 exp(-t/tau) reaches 1% of 0.5
    assert measure.settling_time(t, y, 1e-6) == pytest.approx(tau * np.log(4.5 / 0.005), rel=0.01)


def test_settling_wider_band():
    tau = 100e-9
    t, y = first_order_step(tau)
    assert measure.settling_time(t, y, 1e-6, band=0.05) == pytest.approx(tau * np.log(20), rel=0.01)


def test_settling_counts_last_exit_and_interpolates():
    t = np.arange(8.0)
    y = np.array([0.0, 1.0, 1.0, 1.5, 1.0, 1.0, 1.0, 1.0])
    # back inside at 1.01 on the way from 1.5 down to 1.0
    assert measure.settling_time(t, y, 0.0, final=1.0) == pytest.approx(3.98, abs=1e-12)


def test_settling_falling_edge_interpolates_lower_band_edge():
    t = np.arange(6.0)
    y = np.array([2.0, 2.0, 1.5, 0.5, 1.0, 1.0])
    assert measure.settling_time(t, y, 1.0, final=1.0) == pytest.approx(2.98, abs=1e-12)


def test_settling_measured_from_start():
    tau = 100e-9
    t, y = first_order_step(tau, start=2e-6)
    assert measure.settling_time(t, y, 2e-6) == pytest.approx(tau * np.log(100), rel=0.01)


def test_settling_zero_when_inside_from_start():
    t, y = first_order_step(100e-9)
    assert measure.settling_time(t, y, 2.5e-6) == 0.0


def test_settling_start_between_samples_uses_interpolated_value():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 1.0, 1.0])
    # y(0.5) = 0.5 is outside, back inside at y = 0.99
    assert measure.settling_time(t, y, 0.5, final=1.0) == pytest.approx(0.49, abs=1e-12)


def test_settling_never_settling_raises():
    tau = 100e-9
    t, y = first_order_step(tau, stop=1e-6 + 2 * tau)
    with pytest.raises(ValueError, match="does not settle"):
        measure.settling_time(t, y, 1e-6, final=1.0)


def test_settling_sustained_ringing_raises():
    t = np.linspace(0, 10e-6, 10001)
    y = 1 + 0.1 * np.cos(2 * np.pi * 1e6 * t)
    with pytest.raises(ValueError, match="does not settle"):
        measure.settling_time(t, y, 1e-6, final=1.0)


def test_settling_zero_final_raises():
    t, y = first_order_step(100e-9, initial=1.0, final=0.0)
    with pytest.raises(ValueError, match="zero"):
        measure.settling_time(t, y, 1e-6, final=0.0)


@pytest.mark.parametrize("band", [0.0, -0.01, np.nan])
def test_settling_bad_band_raises(band):
    t, y = first_order_step(100e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t, y, 1e-6, band=band)


@pytest.mark.parametrize("start", [-1.0, 1.0, np.nan, None])
def test_settling_start_outside_raises(start):
    t, y = first_order_step(100e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t, y, start)


# worst settling

@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_settling_picks_slowest_in_either_order(order):
    t, fast = first_order_step(100e-9, stop=6e-6)
    _, slow = first_order_step(200e-9, stop=6e-6)
    waveforms = {"fast": fast, "slow": slow}
    worst, name = measure.worst_settling(t, {key: waveforms[key] for key in order}, 1e-6, 0.01)
    assert name == "slow"
    assert worst == pytest.approx(200e-9 * np.log(100), rel=0.01)


@pytest.mark.parametrize("taus", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_worst_settling_same_names_swapped_values(taus):
    t, first = first_order_step(taus[0], stop=6e-6)
    _, second = first_order_step(taus[1], stop=6e-6)
    worst, name = measure.worst_settling(t, {"iout1": first, "iout2": second}, 1e-6, 0.01)
    assert name == ("iout1" if taus[0] > taus[1] else "iout2")
    assert worst == pytest.approx(max(taus) * np.log(100), rel=0.01)


def test_worst_settling_fails_if_any_output_fails():
    t, settled = first_order_step(100e-9, stop=3e-6)
    runaway = 1 + np.exp((t - t[-1]) / 50e-9)
    with pytest.raises(ValueError, match="does not settle"):
        measure.worst_settling(t, {"iout1": settled, "iout2": runaway}, 1e-6, 0.01)


def test_worst_settling_without_outputs_raises():
    with pytest.raises(ValueError, match="no outputs"):
        measure.worst_settling(np.arange(3.0), {}, 0.0, 0.01)


# overshoot

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_rising_second_order(zeta):
    t, y = second_order_step(zeta, 2 * np.pi * 10e6)
    assert measure.overshoot_pct(t, y, 1e-6) == pytest.approx(second_order_overshoot_pct(zeta), rel=0.01)


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_overshoot_falling_second_order_goes_below_final(zeta):
    t, y = second_order_step(zeta, 2 * np.pi * 10e6, initial=5.0, final=0.5)
    assert measure.overshoot_pct(t, y, 1e-6) == pytest.approx(second_order_overshoot_pct(zeta), rel=0.01)


def test_overshoot_is_percent_of_step_not_of_final():
    t, y = second_order_step(0.5, 2 * np.pi * 10e6, initial=4.0, final=5.0)
    assert measure.overshoot_pct(t, y, 1e-6) == pytest.approx(second_order_overshoot_pct(0.5), rel=0.01)


@pytest.mark.parametrize("levels", [(0.5, 5.0), (5.0, 0.5)])
def test_overshoot_first_order_is_zero(levels):
    t, y = first_order_step(100e-9, *levels)
    assert measure.overshoot_pct(t, y, 1e-6) == pytest.approx(0.0, abs=1e-6)
    assert measure.overshoot_pct(t, y, 1e-6, final=levels[1]) == 0.0


def test_overshoot_initial_defaults_to_level_before_start():
    t, y = second_order_step(0.5, 2 * np.pi * 10e6, initial=0.5, final=5.0)
    assert measure.overshoot_pct(t, y, 1e-6) == measure.overshoot_pct(t, y, 1e-6, initial=0.5)
    assert measure.overshoot_pct(t, y, 1e-6) == pytest.approx(second_order_overshoot_pct(0.5), rel=0.01)


def test_overshoot_explicit_levels():
    t = np.arange(5.0)
    rising = np.array([0.0, 0.0, 1.2, 1.0, 1.0])
    falling = np.array([3.0, 3.0, 0.7, 1.0, 1.0])
    assert measure.overshoot_pct(t, rising, 1.0, initial=0.0, final=1.0) == pytest.approx(20.0)
    assert measure.overshoot_pct(t, falling, 1.0, initial=3.0, final=1.0) == pytest.approx(15.0)


@pytest.mark.parametrize("levels", [(1.0, 1.0), (0.0, 0.0), (1.0, 1.0 + 1e-9)])
def test_overshoot_without_step_raises(levels):
    t = np.linspace(0, 1, 101)
    y = np.full_like(t, levels[1])
    with pytest.raises(ValueError, match="too small"):
        measure.overshoot_pct(t, y, 0.5, initial=levels[0], final=levels[1])


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_overshoot_in_either_order(order):
    t, low = second_order_step(0.7, 2 * np.pi * 10e6, stop=2e-6)
    _, high = second_order_step(0.3, 2 * np.pi * 10e6, stop=2e-6)
    waveforms = {"low": low, "high": high}
    worst, name = measure.worst_overshoot(t, {key: waveforms[key] for key in order}, 1e-6)
    assert name == "high"
    assert worst == pytest.approx(second_order_overshoot_pct(0.3), rel=0.01)


# peak

def test_peak_ignores_samples_before_start():
    t = np.arange(6.0)
    y = np.array([9.0, 0.0, 1.0, 3.0, 2.0, 2.0])
    assert measure.peak_value(t, y, 1.0) == 3.0
    assert measure.peak_value(t, y, 0.0) == 9.0


def test_peak_of_second_order_step():
    t, y = second_order_step(0.3, 2 * np.pi * 10e6, final=5e-6)
    expected = 5e-6 * (1 + second_order_overshoot_pct(0.3) / 100)
    assert measure.peak_value(t, y, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_peak_ratio_of_second_order_step():
    t, y = second_order_step(0.3, 2 * np.pi * 10e6, final=5e-6)
    assert measure.peak_ratio(t, y, 1e-6) == pytest.approx(1 + second_order_overshoot_pct(0.3) / 100, rel=1e-3)


def test_peak_ratio_of_first_order_step_is_one():
    t, y = first_order_step(100e-9, initial=0.0, final=0.5e-6)
    assert measure.peak_ratio(t, y, 1e-6) == pytest.approx(1.0, rel=1e-4)


def test_peak_ratio_nonpositive_final_raises():
    t, y = first_order_step(100e-9, initial=1.0, final=-1.0)
    with pytest.raises(ValueError, match="not positive"):
        measure.peak_ratio(t, y, 1e-6)


# excess charge

def supply_pulse(amplitude, tau, settled=30e-6, start=1e-6, stop=20e-6, samples=40001):
    t = np.linspace(0, stop, samples)
    y = settled + np.where(t < start, 0.0, amplitude * np.exp(-(t - start) / tau))
    return t, y


@pytest.mark.parametrize("duration", [0.5e-6, 2e-6])
def test_excess_charge_of_exponential_pulse(duration):
    amplitude, tau = 100e-6, 0.4e-6
    t, y = supply_pulse(amplitude, tau)
    expected = amplitude * tau * (1 - np.exp(-duration / tau))
    assert measure.excess_charge(t, y, 1e-6, duration) == pytest.approx(expected, rel=1e-3)


def test_excess_charge_below_final_is_negative():
    t, y = supply_pulse(-10e-6, 0.4e-6)
    assert measure.excess_charge(t, y, 1e-6, 4e-6) == pytest.approx(-10e-6 * 0.4e-6, rel=1e-3)


def test_excess_charge_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    # y - 0 from 0.5 to 2.5: 0.75 + 2 + 0.75 = 3.5 by trapezoids on the interpolated ends
    assert measure.excess_charge(t, y, 0.5, 2.0, final=0.0) == pytest.approx(3.5, abs=1e-12)


def test_excess_charge_final_defaults_to_last_samples():
    t = np.linspace(0.0, 10.0, 1001)
    y = np.where(t <= 2.0, 5.0, 1.0)
    assert measure.excess_charge(t, y, 0.0, 2.0) == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("start, duration, message", [
    (1e-6, 30e-6, "past the end"),
    (1e-6, -1e-6, "negative"),
    (1e-6, float("nan"), "not finite"),
    (-1e-6, 1e-6, "outside"),
])
def test_excess_charge_bad_window_raises(start, duration, message):
    t, y = supply_pulse(100e-6, 0.4e-6)
    with pytest.raises(ValueError, match=message):
        measure.excess_charge(t, y, start, duration)


# input checks

@pytest.mark.parametrize("function", [
    lambda t, y: measure.settling_time(t, y, 0.0),
    lambda t, y: measure.overshoot_pct(t, y, 0.0, initial=0.0),
    lambda t, y: measure.peak_value(t, y, 0.0),
    lambda t, y: measure.peak_ratio(t, y, 0.0),
    lambda t, y: measure.excess_charge(t, y, 0.0, 0.5),
])
@pytest.mark.parametrize("t, y, message", [
    (None, [1.0, 1.0], "missing"),
    ([0.0, 1.0], None, "missing"),
    ([], [], "empty"),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], "NaN"),
    ([0.0, np.nan, 2.0], [1.0, 1.0, 1.0], "NaN"),
    ([0.0, 1.0, 2.0], [1.0, 1.0], "samples"),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], "increasing"),
    ([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], "increasing"),
    ([0.0], [1.0], "two samples"),
    (["a", "b"], [1.0, 1.0], "numeric"),
    ([[0.0, 1.0]], [[1.0, 1.0]], "one-dimensional"),
])
def test_bad_waveform_raises(function, t, y, message):
    with pytest.raises(ValueError, match=message):
        function(t, y)


# loop gain

def tian_runs(f, orientation, dc_gain=1000.0, amplifier_pole=1e3, r_out=10e3, c_out=20e-12,
              r_in=10e3, c_in=10e-12):
    """Tian quantities (v1, i1, v2, i2) of an inverting amplifier loop, by nodal analysis.

    The amplifier senses node p and drives node q through r_out; q is loaded
    by c_out, p by r_in and c_in. The + node b of the probe is p for
    orientation "input" and q for "output".
    """
    s = 2j * np.pi * f
    gain = -dc_gain / (1 + s / (2 * np.pi * amplifier_pole))
    zero = np.zeros_like(s)

    # currents from nodes q, p into the circuit
    admittance = np.array([[1 / r_out + s * c_out, -gain / r_out],
                           [zero, 1 / r_in + s * c_in]])
    b, a = (1, 0) if orientation == "input" else (0, 1)

    # unknowns v(a), v(b), i(Vi) with i(Vi) flowing from b through Vi into a
    matrix = np.zeros((f.size, 3, 3), complex)
    matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 0, 2] = admittance[a, a], admittance[a, b], -1
    matrix[:, 1, 0], matrix[:, 1, 1], matrix[:, 1, 2] = admittance[b, a], admittance[b, b], 1
    matrix[:, 2, 0], matrix[:, 2, 1] = -1, 1

    quantities = []
    for injected_current, injected_voltage in ((0.0, 1.0), (1.0, 0.0)):
        right = np.broadcast_to(np.array([0.0, injected_current, injected_voltage], complex), (f.size, 3))
        solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        quantities += [solution[:, 1], solution[:, 2]]
    return tuple(quantities)


def tian_model_loop_gain(f, dc_gain=1000.0, amplifier_pole=1e3, r_out=10e3, c_out=20e-12,
                         r_in=10e3, c_in=10e-12):
    parallel = r_out * r_in / (r_out + r_in)
    return two_pole(f, dc_gain * r_in / (r_out + r_in), amplifier_pole,
                    1 / (2 * np.pi * parallel * (c_out + c_in)))


@pytest.mark.parametrize("orientation", ["input", "output"])
def test_tian_recovers_model_loop_gain(orientation):
    f = np.logspace(0, 9, 91)
    loop_gain = measure.tian_loop_gain(*tian_runs(f, orientation))
    np.testing.assert_allclose(loop_gain, tian_model_loop_gain(f), rtol=1e-9)


def test_tian_differs_from_voltage_injection_alone():
    f = np.logspace(0, 9, 91)
    v1, i1, v2, i2 = tian_runs(f, "input")
    # Middlebrook's voltage ratio -v(a)/v(b) with v(a) = v(b) - 1
    voltage_ratio = -(v1 - 1) / v1
    assert np.max(np.abs(voltage_ratio / tian_model_loop_gain(f) - 1)) > 0.5
    np.testing.assert_allclose(measure.tian_loop_gain(v1, i1, v2, i2), tian_model_loop_gain(f), rtol=1e-9)


def test_tian_then_phase_margin_matches_model():
    f = np.logspace(0, 9, 451)
    margin, unity = measure.phase_margin(f, measure.tian_loop_gain(*tian_runs(f, "input")))
    pole2 = 1 / (2 * np.pi * 5e3 * 30e-12)
    expected_margin, expected_unity = two_pole_margin(500.0, 1e3, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


@pytest.mark.parametrize("bad", [
    ([1.0, 1.0], [1.0], [1.0, 1.0], [1.0, 1.0]),
    ([1.0, np.nan], [1.0, 1.0], [1.0, 1.0], [1.0, 1.0]),
    ([], [], [], []),
    (None, [1.0], [1.0], [1.0]),
])
def test_tian_bad_input_raises(bad):
    with pytest.raises(ValueError):
        measure.tian_loop_gain(*bad)


def test_tian_infinite_loop_gain_raises():
    # D = 2 (i1 v2 - v1 i2) + v1 + i2 = 1
    with pytest.raises(ValueError, match="infinite"):
        measure.tian_loop_gain([1.0], [0.0], [0.0], [0.0])


# phase margin

@pytest.mark.parametrize("dc_gain, pole1, pole2", [
    (1000.0, 1e3, 1e6),
    (100.0, 10e3, 100e6),
    (10.0, 1e6, 2e6),
])
def test_phase_margin_two_pole(dc_gain, pole1, pole2):
    f = np.logspace(0, 10, 501)
    margin, unity = measure.phase_margin(f, two_pole(f, dc_gain, pole1, pole2))
    expected_margin, expected_unity = two_pole_margin(dc_gain, pole1, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


def test_phase_margin_coarse_sweep_interpolates():
    f = np.logspace(0, 10, 41)
    margin, unity = measure.phase_margin(f, two_pole(f, 1000.0, 1e3, 1e6))
    expected_margin, expected_unity = two_pole_margin(1000.0, 1e3, 1e6)
    assert margin == pytest.approx(expected_margin, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=0.02)


# unstable with three poles, and with the phase beyond a full turn
@pytest.mark.parametrize("pole2,count,stop,below", [(100e3, 2, 1e9, -30), (20e3, 5, 1e8, -180)])
def test_phase_margin_negative(pole2, count, stop, below):
    def loop_gain(f):
        return pole_chain(f, 1000.0, 1e3, pole2, count)

    f = np.logspace(0, np.log10(stop), 451)
    unity = unity_crossing(loop_gain, 1e3, stop)
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + count * np.arctan(unity / pole2))
    assert expected < below
    margin, measured_unity = measure.phase_margin(f, loop_gain(f))
    assert margin == pytest.approx(expected, abs=0.2)
    assert measured_unity == pytest.approx(unity, rel=1e-3)


def test_phase_margin_takes_highest_frequency_crossing():
    notch_frequency = 1e4

    def loop_gain(f):
        s = 2j * np.pi * f
        w = 2 * np.pi * notch_frequency
        notch = (s**2 + s * w / 50 + w**2) / (s**2 + s * w / 0.5 + w**2)
        return 10 * notch / (1 + s / (2 * np.pi * 1e5))

    f = np.logspace(1, 9, 801)
    magnitude = np.abs(loop_gain(f))
    assert np.count_nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) == 2
    unity = unity_crossing(loop_gain, 1e5, 1e9)
    expected = 180 + np.degrees(np.angle(loop_gain(unity)))
    margin, measured_unity = measure.phase_margin(f, loop_gain(f))
    assert measured_unity == pytest.approx(unity, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_never_crossing_raises():
    f = np.logspace(0, 9, 91)
    with pytest.raises(ValueError, match="never crosses"):
        measure.phase_margin(f, two_pole(f, 0.5, 1e3, 1e6))


def test_phase_margin_still_above_unity_raises():
    f = np.logspace(0, 4, 41)
    with pytest.raises(ValueError, match="highest frequency"):
        measure.phase_margin(f, two_pole(f, 1000.0, 1e3, 1e6))


@pytest.mark.parametrize("f, loop_gain, message", [
    ([1.0, 10.0, 100.0], [10, np.nan, 0.1], "NaN"),
    ([1.0, np.nan, 100.0], [10, 1, 0.1], "NaN"),
    ([1.0, 100.0, 10.0], [10, 1, 0.1], "increasing"),
    ([1.0, 10.0, 10.0], [10, 1, 0.1], "increasing"),
    ([0.0, 10.0, 100.0], [10, 1, 0.1], "positive"),
    ([1.0], [0.1], "two frequencies"),
    ([1.0, 10.0], [10, 1, 0.1], "points"),
    ([], [], "empty"),
    (None, [1.0], "missing"),
    ([1.0, 10.0, 100.0], [10, 0, 0.1], "zero"),
])
def test_phase_margin_bad_input_raises(f, loop_gain, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_margin(f, np.asarray(loop_gain, complex) if loop_gain is not None else None)

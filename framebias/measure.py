"""Settling, overshoot, peak, loop-gain and device-voltage figures from simulated data."""

import numpy as np

TAIL_FRACTION = 0.02
MINIMUM_STEP = 1e-6


# input checks

def _vector(values, name, kind=float):
    if values is None:
        raise ValueError(f"{name} is missing")
    if kind is float and np.iscomplexobj(values):
        raise ValueError(f"{name} is complex where real values are needed")
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional array")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _scalar(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _waveform(t, y):
    t = _vector(t, "time")
    y = _vector(y, "waveform")
    if t.size != y.size:
        raise ValueError(f"time has {t.size} samples but the waveform has {y.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, y


def _start(t, start):
    start = _scalar(start, "start")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:g} is outside the waveform ({t[0]:g} to {t[-1]:g})")
    return start


def _final_value(y):
    count = max(1, int(np.ceil(TAIL_FRACTION * y.size)))
    return float(np.mean(y[-count:]))


def largest(figures):
    """Largest value of a dict name -> value, as (value, name)."""
    if not figures:
        raise ValueError("no outputs given")
    name = max(figures, key=figures.get)
    return figures[name], name


# transient figures

def settling_time(t, y, start, band=0.01, final=None):
    """Time from start until y stays within band * |final| of final.

    The last exit from the band is interpolated linearly; final defaults to
    the mean of the last 2% of samples.
    """
    t, y = _waveform(t, y)
    start = _start(t, start)
    band = _scalar(band, "band")
    if band <= 0:
        raise ValueError("band must be positive")
    final = _final_value(y) if final is None else _scalar(final, "final")
    tolerance = band * abs(final)
    if tolerance == 0:
        raise ValueError("final value is zero, so a band relative to it is empty")

    # window from start
    after = t > start
    times = np.concatenate(([start], t[after]))
    values = np.concatenate(([np.interp(start, t, y)], y[after]))
    outside = np.abs(values - final) > tolerance

    if outside[-1]:
        raise ValueError("waveform is outside the band at its last sample and does not settle")
    if not outside.any():
        return 0.0

    # last exit from the band
    k = np.flatnonzero(outside)[-1]
    edge = final + np.sign(values[k] - final) * tolerance
    fraction = (edge - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - start)


def worst_settling(t, outputs, start, band=0.01):
    """Longest settling time over outputs (name -> waveform), as (time, name)."""
    if not outputs:
        raise ValueError("no outputs given")
    return largest({name: settling_time(t, y, start, band) for name, y in outputs.items()})


def overshoot_pct(t, y, start, initial=None, final=None):
    """Overshoot beyond final after start, in percent of |final - initial|.

    A falling step overshoots below final. initial defaults to the last sample
    at or before start, final to the mean of the last 2% of samples. A step
    below 1e-6 of the larger level is refused as unmeasurable.
    """
    t, y = _waveform(t, y)
    start = _start(t, start)
    initial = y[t <= start][-1] if initial is None else _scalar(initial, "initial")
    final = _final_value(y) if final is None else _scalar(final, "final")
    step = final - initial
    if abs(step) <= MINIMUM_STEP * max(abs(initial), abs(final)):
        raise ValueError(f"step from {initial:g} to {final:g} is too small to measure overshoot")

    beyond = np.sign(step) * (y[t >= start] - final)
    return float(max(0.0, beyond.max()) / abs(step) * 100)


def worst_overshoot(t, outputs, start):
    """Largest overshoot over outputs (name -> waveform), as (percent, name)."""
    if not outputs:
        raise ValueError("no outputs given")
    return largest({name: overshoot_pct(t, y, start) for name, y in outputs.items()})


def peak_value(t, y, start):
    """Largest sample at or after start."""
    t, y = _waveform(t, y)
    start = _start(t, start)
    return float(y[t >= start].max())


def peak_ratio(t, y, start):
    """Largest sample at or after start over the final value (mean of the last 2%)."""
    t, y = _waveform(t, y)
    final = _final_value(y)
    if final <= 0:
        raise ValueError(f"final value {final:g} is not positive, so a peak ratio means nothing")
    return peak_value(t, y, start) / final


def excess_charge(t, y, start, duration, final=None):
    """Integral of y - final from start over duration (trapezoids, ends interpolated).

    For a supply current y this is the charge drawn above the settled current;
    final defaults to the mean of the last 2% of samples.
    """
    t, y = _waveform(t, y)
    start = _start(t, start)
    duration = _scalar(duration, "duration")
    if duration < 0:
        raise ValueError("duration is negative")
    stop = start + duration
    if stop > t[-1]:
        raise ValueError(f"start plus duration {stop:g} is past the end of the waveform ({t[-1]:g})")
    final = _final_value(y) if final is None else _scalar(final, "final")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y) - final
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


# loop gain

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from Tian's two ac runs at one break point (Tian et al., 2001).

    The bench breaks the loop between nodes a and b with

        Vi b a dc 0 ac 1
        Ii 0 b dc 0 ac 0

    and runs ac twice: run 1 as written (voltage injection), run 2 after
    "alter vi acmag=0" and "alter ii acmag=1" (current injection into b).
    Each run saves v(b), the + node of Vi, and i(Vi), the ngspice branch
    current of Vi (into its + node): v1, i1 from run 1, v2, i2 from run 2.
    Which side of the break is a does not matter.

    Returns the complex loop gain T whose -1 point is instability (closed
    loop T / (1 + T)).
    """
    v1 = _vector(v1, "v1", complex)
    i1 = _vector(i1, "i1", complex)
    v2 = _vector(v2, "v2", complex)
    i2 = _vector(i2, "i2", complex)
    if not v1.size == i1.size == v2.size == i2.size:
        raise ValueError("Tian quantities differ in length")

    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = d / (1 - d)
    if not np.all(np.isfinite(loop_gain)):
        raise ValueError("Tian quantities give an infinite loop gain")
    return loop_gain


def phase_margin(f, T):
    """Phase margin in degrees and unity-gain frequency in Hz, as (pm, ugf).

    T is the loop gain whose -1 point is instability, so pm = 180 + phase of T
    where |T| falls through 1. |T| is interpolated log-log between the two
    samples around the crossing, the phase linearly in log f. The phase is
    unwrapped from the lowest frequency, where it lies within +-180, and the
    margin is not wrapped: past -180 at unity gain it is negative. If |T|
    falls through 1 more than once, the highest-frequency crossing counts.
    """
    f = _vector(f, "frequency")
    T = _vector(T, "loop gain", complex)
    if f.size != T.size:
        raise ValueError(f"frequency has {f.size} points but the loop gain has {T.size}")
    if f.size < 2:
        raise ValueError("phase margin needs at least two frequencies")
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency is not strictly increasing")
    if np.any(T == 0):
        raise ValueError("loop gain is zero at some frequency")

    gain = np.log10(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))

    # last fall through unity gain
    if gain[-1] >= 0:
        raise ValueError("|T| is still at or above 1 at the highest frequency")
    falls = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if falls.size == 0:
        raise ValueError("|T| never crosses 1")
    k = falls[-1]
    fraction = gain[k] / (gain[k] - gain[k + 1])

    log_f = np.log10(f[k]) + fraction * (np.log10(f[k + 1]) - np.log10(f[k]))
    phase_at_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180 + phase_at_unity), float(10 ** log_f)


# device voltages

MOS_PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))


def largest_terminal_voltage(devices, voltage):
    """Largest voltage between two terminals of any device over a run, as (volts, device, pair).

    devices maps a device name to its four nodes (drain, gate, source, bulk); voltage(node) gives
    that node's samples over the run. Each of the six terminal pairs counts in both directions,
    since the kit's limits hold for either sign.
    """
    if not devices:
        raise ValueError("no devices given")
    worst = None
    for name, nodes in devices.items():
        if len(nodes) != 4:
            raise ValueError(f"{name}: {len(nodes)} nodes, expected drain, gate, source and bulk")
        terminals = dict(zip("dgsb", nodes))
        for a, b in MOS_PAIRS:
            difference = _vector(voltage(terminals[a]), f"{name} {a}") - _vector(voltage(terminals[b]), f"{name} {b}")
            value = float(np.max(np.abs(difference)))
            if worst is None or value > worst[0]:
                worst = (value, name, a + b)
    return worst

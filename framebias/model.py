"""Behavioural model of framebias: loop, wake-up, output error, noise and average supply current."""

from dataclasses import dataclass, field

import numpy as np

from framebias import measure

BOLTZMANN = 1.380649e-23


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value}")
    return value


def _table(name, x, y):
    """Two equal-length finite vectors, sorted on x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError(f"{name} needs two vectors of equal length, at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name} holds NaN or infinite values")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} repeats a point on its x axis")
    return x, y


# small-signal loop

@dataclass
class Loop:
    """Two-stage Miller loop of one range at its operating point.

    g_md is the OTA transconductance and g_o its output conductance at gp, g_mo
    the reference unit's transconductance, g_d the conductance at dref (set
    resistor), C_1 the capacitance on gp, C_L on dref and C_C between them in
    series with the nulling resistor R_Z. The feedback factor beta scales the
    resistor voltage seen at vsense.
    """

    g_md: float
    g_o: float
    g_mo: float
    g_d: float
    C_1: float
    C_L: float
    C_C: float
    R_Z: float
    beta: float = 1.0

    def __post_init__(self):
        for name in ("g_md", "g_mo", "g_d", "C_1", "C_L", "C_C", "beta"):
            setattr(self, name, _positive(name, getattr(self, name)))
        for name in ("g_o", "R_Z"):
            value = float(getattr(self, name))
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, not {value}")
            setattr(self, name, value)

    def _miller(self, s):
        """Admittance of C_C in series with R_Z."""
        return s * self.C_C / (1 + s * self.R_Z * self.C_C)

    def loop_gain(self, f):
        """Loop gain T(j 2 pi f), broken at the OTA input; positive at DC."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y_c = self._miller(s)
        y_gp = s * self.C_1 + self.g_o + y_c
        y_dref = s * self.C_L + self.g_d + y_c

        # nodal equations, unit OTA input:
        #   y_gp v_gp - y_c v_dref = g_md
        #   (g_mo - y_c) v_gp + y_dref v_dref = 0
        determinant = y_gp * y_dref + y_c * (self.g_mo - y_c)
        v_dref = -(self.g_mo - y_c) * self.g_md / determinant
        return -self.beta * v_dref

    def noise_transfer(self, f):
        """Output current per current injected into gp and per current injected into dref, loop closed.

        The OTA input is u = v_in + beta v_dref, so the closed-loop nodal equations are
          y_gp v_gp - (y_c + beta g_md) v_dref = i_gp
          (g_mo - y_c) v_gp + y_dref v_dref = i_dref
        and an output unit carries -g_mo v_gp, as the reference unit does. Their determinant
        is the characteristic polynomial of closed_loop_poles over (1 + s R_Z C_C). At DC
        and g_o = 0 the transfers are -g_d / (beta g_md) and -1.
        """
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y_c = self._miller(s)
        y_gp = s * self.C_1 + self.g_o + y_c
        y_dref = s * self.C_L + self.g_d + y_c
        feedback = -(y_c + self.beta * self.g_md)
        determinant = y_gp * y_dref - feedback * (self.g_mo - y_c)
        return -self.g_mo * y_dref / determinant, self.g_mo * feedback / determinant

    def dc_gain(self):
        """Loop gain at DC; infinite when g_o is zero."""
        if self.g_o == 0:
            return float("inf")
        return float(np.real(self.loop_gain(0.0)))

    def closed_loop_poles(self):
        """Roots of the closed-loop characteristic polynomial.

        With y_c = s C_C / (1 + s tau), tau = R_Z C_C, the determinant of
        the loop's nodal matrix times (1 + s tau) is a cubic in s:
          (s C_1 + g_o)(s C_L + g_d)(1 + s tau)
          + s C_C (s C_1 + g_o + s C_L + g_d + g_mo - beta g_md)
          + beta g_md g_mo (1 + s tau)
        which for R_Z = 0 falls to the specification's second-order denominator.
        """
        tau = self.R_Z * self.C_C
        one_tau = np.poly1d([tau, 1.0])
        gate = np.poly1d([self.C_1, self.g_o])
        drain = np.poly1d([self.C_L, self.g_d])
        miller = np.poly1d([self.C_C, 0.0])
        forward = self.beta * self.g_md
        characteristic = (gate * drain * one_tau + miller * (gate + drain + self.g_mo - forward)
                          + forward * self.g_mo * one_tau)
        return np.roots(characteristic.coeffs)

    def q_f0(self):
        """Q and natural frequency (Hz) of the slowest pole pair.

        A loop whose two slowest poles are real reports the Q of the pair
        that they make, below 0.5.
        """
        poles = sorted(self.closed_loop_poles(), key=abs)
        p1, p2 = poles[0], poles[1]
        if np.any(np.real([p1, p2]) >= 0):
            raise ValueError("closed loop is unstable")
        omega = np.sqrt(abs(p1 * p2))
        q = omega / abs(np.real(p1 + p2))
        return float(q), float(omega / (2 * np.pi))

    def phase_margin(self):
        """Phase margin (deg) and unity-gain frequency (Hz) of loop_gain."""
        f = np.logspace(0, 10, 2001)
        return measure.phase_margin(f, self.loop_gain(f))

    def cc_rule(self, q=0.55):
        """C_C from the specification's rule for a pole Q, C_L taken as given."""
        excess = self.g_mo - self.beta * self.g_md
        if excess <= 0:
            raise ValueError("g_mo must exceed beta g_md for the rule to hold")
        return self.C_L * self.beta * self.g_mo * self.g_md / (q ** 2 * excess ** 2)


# large-signal wake-up

@dataclass
class Wake:
    """Large-signal wake of one range after PD is released at t = 0.

    gp is the array gate, with C_1 to ground, R_Z and C_C to dref, and C_L
    and the set resistor (g_d) on dref. The reference unit feeds dref with
    i_out(v_gp). The OTA's pair splits i_tail as i_tail (1 +- tanh((VREF - v_sense)
    / v_linear)) / 2, and gp loses the gp-side share less what the PMOS mirror
    returns, plus g_o (v_gp - v_gp0). The mirror diode (C_mirror, slope
    n U_T = mirror_slope) starts from its park at VDD, so the mirror returns
    i_mirror exp((v_sg - v_sg0) / n U_T) and lags the pair while it charges.
    The tail is the normal copy of the
    gp tap, and while the comparator holds the boost on (vsense below v_trip_up
    since PD or since it fell below v_trip_down) the boosted value, reached
    along the start fraction after release. The gate capacitance C_1 follows
    its table over v_gp (the array's gates hold little charge while they are off).
    With dref_floor set, the dref clamp feeds about g_floor per volt that dref falls below it.
    """

    loop: Loop
    vdd: float
    vref: float
    v_gp0: float
    sense_ratio: float
    v_linear: float
    gate: np.ndarray
    i_out: np.ndarray
    tail_normal: np.ndarray
    tail_boost: np.ndarray
    v_trip_up: float
    v_trip_down: float
    start_time: np.ndarray
    start_fraction: np.ndarray
    gate_capacitance: tuple = None
    trip_delay: float = 0.0
    c_mirror: float = None
    mirror_slope: float = None
    v_sg0: float = None
    dref_floor: float = None
    g_floor: float = 1e-3

    def __post_init__(self):
        for name in ("vdd", "vref", "v_gp0", "sense_ratio", "v_linear", "v_trip_up", "v_trip_down"):
            setattr(self, name, _positive(name, getattr(self, name)))
        if self.v_trip_down >= self.v_trip_up:
            raise ValueError("v_trip_down must lie below v_trip_up")
        gate, self.i_out = _table("i_out", self.gate, self.i_out)
        _, self.tail_normal = _table("tail_normal", self.gate, self.tail_normal)
        self.gate, self.tail_boost = _table("tail_boost", self.gate, self.tail_boost)
        self.start_time, self.start_fraction = _table("start", self.start_time, self.start_fraction)
        self.start_fraction = np.clip(self.start_fraction, 0.0, 1.0)
        if self.gate_capacitance is None:
            self.gate_capacitance = ([self.v_gp0 - 1, self.v_gp0 + 1], [self.loop.C_1, self.loop.C_1])
        self.capacitance_gate, self.capacitance = _table("gate_capacitance", *self.gate_capacitance)
        if np.any(self.capacitance <= 0):
            raise ValueError("gate_capacitance must be positive")

        if self.c_mirror is not None:
            for name in ("c_mirror", "mirror_slope", "v_sg0"):
                setattr(self, name, _positive(name, getattr(self, name)))
        self.trip_delay = float(self.trip_delay)
        if not np.isfinite(self.trip_delay) or self.trip_delay < 0:
            raise ValueError("trip_delay must be zero or positive")

    def c_1(self, v_gp):
        return np.interp(v_gp, self.capacitance_gate, self.capacitance)

    def output(self, v_gp):
        return np.interp(v_gp, self.gate, self.i_out)

    def _tail(self, v_gp, t, boost):
        normal = np.interp(v_gp, self.gate, self.tail_normal)
        if not boost:
            return normal
        boosted = np.interp(v_gp, self.gate, self.tail_boost)
        return normal + np.interp(t, self.start_time, self.start_fraction) * max(boosted - normal, 0.0)

    def _mirror(self, v_sg):
        """Current of the OTA's mirror diode at source-gate voltage v_sg."""
        exponent = np.clip((v_sg - self.v_sg0) / self.mirror_slope, -60.0, 20.0)
        return 0.5 * self.tail0 * np.exp(exponent)

    @property
    def tail0(self):
        return float(np.interp(self.v_gp0, self.gate, self.tail_normal))

    def _currents(self, x, t, boost):
        """Currents into gp, the Miller charge, dref and the mirror diode for x = (v_gp, q_c, v_dref, v_sg)."""
        v_gp, q_c, v_dref, v_sg = x
        loop = self.loop
        v_sense = self.sense_ratio * v_dref
        tail = self._tail(v_gp, t, boost)
        balance = np.tanh((self.vref - v_sense) / self.v_linear)
        pair_gp, pair_mirror = 0.5 * tail * (1 + balance), 0.5 * tail * (1 - balance)
        if self.c_mirror is None:
            returned, charge = pair_mirror, 0.0
        else:
            returned = self._mirror(v_sg)
            charge = pair_mirror - returned
        sink = pair_gp - returned + loop.g_o * (v_gp - self.v_gp0)
        i_miller = (v_gp - v_dref - q_c / loop.C_C) / loop.R_Z
        reference = self.output(v_gp)
        clamp = 0.0
        if self.dref_floor is not None:
            # softplus over 10 mV, so that the Jacobian sees the clamp from the first step at 0 V
            clamp = self.g_floor * 0.01 * np.logaddexp(0.0, (self.dref_floor - v_dref) / 0.01)
        return np.array([-sink - i_miller, i_miller, reference + i_miller + clamp - loop.g_d * v_dref, charge])

    def simulate(self, t_end, dt):
        """Linearly implicit Euler from the park state (gp at VDD, dref at 0 V, mirror off)."""
        loop = self.loop
        if loop.R_Z <= 0:
            raise ValueError("the wake model needs the nulling resistor R_Z > 0")
        steps = int(round(_positive("t_end", t_end) / _positive("dt", dt)))
        x = np.array([self.vdd, loop.C_C * self.vdd, 0.0, 0.0])
        scales = np.array([1.0, loop.C_C, 1.0, 1.0])
        c_mirror = 1.0 if self.c_mirror is None else self.c_mirror
        boost = True
        trip_time = None
        times = np.arange(steps + 1) * dt
        states = np.empty((steps + 1, 4))
        states[0] = x
        for k in range(steps):
            t = times[k]
            f = self._currents(x, t, boost)
            jacobian = np.empty((4, 4))
            for j in range(4):
                step = 1e-6 * scales[j]
                shifted = x.copy()
                shifted[j] += step
                jacobian[:, j] = (self._currents(shifted, t, boost) - f) / step
            mass = np.diag([self.c_1(x[0]), 1.0, loop.C_L, c_mirror])
            x = x + np.linalg.solve(mass / dt - jacobian, f)
            states[k + 1] = x

            # comparator with hysteresis; the boost ends trip_delay after vsense crosses up
            v_sense = self.sense_ratio * x[2]
            if boost and trip_time is None and v_sense > self.v_trip_up:
                trip_time = times[k + 1]
            if boost and trip_time is not None and times[k + 1] >= trip_time + self.trip_delay:
                boost, trip_time = False, None
            elif not boost and v_sense < self.v_trip_down:
                boost = True
        return times, states

    def wake_time(self, t_end, dt, band=0.01):
        """Time from PD release until the output stays within band of its final value."""
        times, states = self.simulate(t_end, dt)
        current = self.output(states[:, 0])

        # The final value is the model's own: its small-signal g_d can set dref's balance a little
        # off the gp where the block bench's tap crosses VREF. The last fifth must be flat.
        last = current[int(0.8 * len(current)):]
        final = float(last[-1])
        if np.ptp(last) > 0.1 * band * abs(final):
            raise ValueError("the model's wake has not settled by the end of its window")
        return measure.settling_time(times, current, 0.0, band=band, final=final), times, current


# closed-loop step of a pole pair

def step_settling_time(q, f0, band=0.01):
    """Time for the unit step of w0^2 / (s^2 + s w0 / Q + w0^2) to stay within band of 1."""
    q, f0, band = _positive("q", q), _positive("f0", f0), _positive("band", band)
    omega = 2 * np.pi * f0
    zeta = 1 / (2 * q)

    # the step on a grid fine enough for the last exit, in units of 1 / w0
    span = 40 / min(zeta, 1.0) + 40 * zeta
    x = np.linspace(0, span, 400001)
    if zeta < 1:
        damped = np.sqrt(1 - zeta ** 2)
        y = 1 - np.exp(-zeta * x) * (np.cos(damped * x) + zeta / damped * np.sin(damped * x))
    elif zeta == 1:
        y = 1 - (1 + x) * np.exp(-x)
    else:
        root = np.sqrt(zeta ** 2 - 1)
        p1, p2 = -zeta + root, -zeta - root
        y = 1 + (p2 * np.exp(p1 * x) - p1 * np.exp(p2 * x)) / (p1 - p2)
    return measure.settling_time(x / omega, y, 0.0, band=band, final=1.0)


# output error

def output_error(loop, vref, offset_sigma, mirror_sigma):
    """Systematic error from the finite loop gain and the random error's sigma, both as fractions.

    The OTA offset appears across the set resistor, so it is offset_sigma / vref of the current;
    the output unit's mismatch to the reference unit adds mirror_sigma.
    """
    _positive("vref", vref)
    for name, value in (("offset_sigma", offset_sigma), ("mirror_sigma", mirror_sigma)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be zero or positive, not {value}")
    gain = loop.dc_gain()
    systematic = -1 / (1 + gain) if np.isfinite(gain) else 0.0
    return systematic, float(np.hypot(offset_sigma / vref, mirror_sigma))


# output noise

@dataclass
class NoiseDensity:
    """Power density white + flicker / f of one noise source, in A^2/Hz or V^2/Hz."""

    white: float
    flicker: float

    def __post_init__(self):
        for name in ("white", "flicker"):
            value = float(getattr(self, name))
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"noise {name} must be zero or positive, not {value}")
            setattr(self, name, value)

    def __call__(self, f):
        return self.white + self.flicker / np.asarray(f, dtype=float)

    def integral(self, f_low, f_high):
        """Power from f_low to f_high."""
        f_low, f_high = _positive("f_low", f_low), _positive("f_high", f_high)
        return self.white * (f_high - f_low) + self.flicker * np.log(f_high / f_low)

    @property
    def corner(self):
        """Frequency (Hz) where the flicker part equals the white floor."""
        return self.flicker / self.white if self.white > 0 else float("inf")


def fit_density(f, density, misfit=0.3):
    """White floor and 1/f coefficient of a measured noise density (per rtHz).

    The power densities are fitted by least squares on their relative error, so every
    decade weighs the same. A fit that misses a point by more than misfit, or needs a
    negative part, is refused.
    """
    f, density = _table("noise density", f, density)
    if np.any(f <= 0) or np.any(density <= 0):
        raise ValueError("noise density needs positive frequencies and densities")
    power = density ** 2
    design = np.column_stack([1 / power, 1 / (f * power)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if white < 0 or flicker < 0:
        raise ValueError(f"noise density fits a negative part (white {white:.3g}, flicker {flicker:.3g})")
    fitted = NoiseDensity(white, flicker)
    worst = float(np.max(np.abs(fitted(f) / power - 1)))
    if worst > misfit:
        raise ValueError(f"white plus 1/f misses the noise density by {100 * worst:.0f}% at one point")
    return fitted


def output_noise(loop, unit, ota, resistor, f_low=1.0, f_high=1e6, points=2001):
    """Output noise current (A rms) from f_low to f_high, its density (A/rtHz) over f and the power of each term.

    unit is the drain-current noise of one array unit (A^2/Hz), ota the noise at the OTA input
    (V^2/Hz) and resistor the current noise of the set resistor (A^2/Hz). The output unit is
    outside the loop, so its own noise reaches the output unchanged. The reference unit's noise
    and the resistor's enter at dref, and below the loop bandwidth the loop moves gp to cancel them
    in the reference branch, which puts them on the output unit in full. The OTA input noise reaches
    the output as g_md times a current into gp, about 1/R at low frequency. The nulling resistor's
    thermal noise is left out, because it is 0.15% of the power in the noise bench at tt.
    """
    for name, source in (("unit", unit), ("ota", ota), ("resistor", resistor)):
        if not isinstance(source, NoiseDensity):
            raise ValueError(f"{name} noise must be a NoiseDensity")
    f_low, f_high = _positive("f_low", f_low), _positive("f_high", f_high)
    if f_high <= f_low:
        raise ValueError("f_high must lie above f_low")
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    gate, drain = loop.noise_transfer(f)
    gate, drain = np.abs(gate) ** 2, np.abs(drain) ** 2

    # power densities at the output
    terms = {
        "output unit": unit(f),
        "reference unit": drain * unit(f),
        "set resistor": drain * resistor(f),
        "OTA input": gate * loop.g_md ** 2 * ota(f),
    }
    density = np.sqrt(sum(terms.values()))
    powers = {name: float(np.trapezoid(value, f)) for name, value in terms.items()}
    return float(np.sqrt(sum(powers.values()))), f, density, powers


# average supply current of a duty-cycled front end

def average_current(sample_rate, wake_charge, wake_time, on_current, on_time, pd_current):
    """Mean supply current when framebias is woken once per sample.

    Each sample costs the wake charge (supply charge from PD falling until the outputs settle),
    then on_current for the front end's on_time, and power-down current for the rest of the period.
    """
    rate = np.asarray(sample_rate, dtype=float)
    for name, value in (("wake_charge", wake_charge), ("wake_time", wake_time), ("on_current", on_current),
                        ("on_time", on_time), ("pd_current", pd_current)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be zero or positive, not {value}")
    if np.any(~np.isfinite(rate)) or np.any(rate <= 0):
        raise ValueError("sample rates must be positive")
    awake = wake_time + on_time
    if np.any(rate * awake > 1):
        raise ValueError(f"a sample rate above {1 / awake:.4g} Hz leaves no time asleep")
    return rate * (wake_charge + on_current * on_time) + pd_current * (1 - rate * awake)


# set-resistor trim

RHIGH_SHEET = 1360.0          # ohm per square, typical
RHIGH_NARROWING = 0.08e-6     # drawn width less the effective width (m)
RHIGH_END = 80e-6             # each end of a piece adds RHIGH_END/w (ohm)


def rhigh(length, width, sheet=RHIGH_SHEET):
    """Resistance of one rhigh piece: body plus its two ends."""
    length = _positive("length", length)
    width = _positive("width", width)
    if width <= RHIGH_NARROWING:
        raise ValueError(f"width {width} is below the narrowing of {RHIGH_NARROWING}")
    return sheet * length / (width - RHIGH_NARROWING) + 2 * RHIGH_END / width


@dataclass
class Trim:
    """Set resistance of one range against its six-bit two's-complement code.

    The offset code u = code + 32 is the code with its sign bit inverted. Segment k (LSB first)
    is in the current's path when bit k of u is set and shorted by its switch otherwise, so

        R(code) = R_fixed + sum_k (u_k R_k + (1 - u_k) R_switch) + R_bypass

    where R_bypass is the other range's bypass switch. The outputs follow VREF/R.
    """

    fixed: float
    segments: tuple
    switch: float = 0.0
    bypass: float = 0.0

    def __post_init__(self):
        self.fixed = _positive("fixed", self.fixed)
        self.segments = tuple(_positive("segment", value) for value in self.segments)
        if len(self.segments) != 6:
            raise ValueError(f"a trim has six segments, not {len(self.segments)}")
        for name in ("switch", "bypass"):
            value = float(getattr(self, name))
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, not {value}")
            setattr(self, name, value)

    @staticmethod
    def offset(code):
        code = int(code)
        if not -32 <= code <= 31:
            raise ValueError(f"a trim code is -32 to 31, not {code}")
        return code + 32

    def resistance(self, code):
        u = self.offset(code)
        total = self.fixed + self.bypass
        for bit, segment in enumerate(self.segments):
            total += segment if (u >> bit) & 1 else self.switch
        return total

    def currents(self, vref=0.6):
        """Current at every code from -32 to 31."""
        return np.array([vref / self.resistance(code) for code in range(-32, 32)])

    def steps(self, vref=0.6):
        """Percent current change from each code to the next, 1 - I(c + 1)/I(c)."""
        current = self.currents(vref)
        return (1 - current[1:] / current[:-1]) * 100

    def nearest(self, target, vref=0.6):
        """The code whose current is nearest to target."""
        return int(np.argmin(abs(self.currents(vref) - target))) - 32


def trim_segments(netlist, prefix):
    """Six segment resistances from the pieces named prefix0.. in a netlist.

    Pieces of one bit that join the same two nodes are in parallel, otherwise in series.
    """
    pieces = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 5 or not words[0].upper().startswith("X" + prefix.upper()) or "rhigh" not in words:
            continue
        bit = words[0][len(prefix) + 1:]
        if not bit[:1].isdigit():
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            piece = rhigh(_spice_number(values["l"]), _spice_number(values["w"]))
        except KeyError as missing:
            raise ValueError(f"{words[0]} has no {missing.args[0]}") from None
        pieces.setdefault(int(bit[0]), []).append((frozenset(words[1:3]), piece))
    if sorted(pieces) != list(range(6)):
        raise ValueError(f"pieces of {prefix} found for bits {sorted(pieces)}, expected 0 to 5")
    segments = []
    for bit in range(6):
        nodes = {pair for pair, _ in pieces[bit]}
        values = [value for _, value in pieces[bit]]
        segments.append(1 / sum(1 / value for value in values) if len(nodes) == 1 else sum(values))
    return tuple(segments)


def trim_string(netlist, names):
    """Length and width of each named rhigh unit, names comma-separated without the X."""
    wanted = {name.strip().upper() for name in names.split(",") if name.strip()}
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].upper()[1:] in wanted and "rhigh" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0].upper()[1:]] = (_spice_number(values["l"]), _spice_number(values["w"]))
    missing = wanted - set(found)
    if missing:
        raise ValueError(f"no rhigh units {sorted(missing)} in the netlist")
    return [found[name] for name in sorted(found)]


def _spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale[suffix]
    return float(text)

"""Model bench: block benches at the corner, the model, and the transistor wake and noise beside it.

Run by signoff as a command bench: python3 -m framebias.model_bench
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from framebias import measure
from framebias.model import (BOLTZMANN, Loop, NoiseDensity, Wake, fit_density, output_error, output_noise,
                             step_settling_time)
from framebias.post import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL_BENCHES = ROOT / "benches" / "model"
VREF = 0.6
RANGES = {"high": 1, "low": 0}

# the wake bench's release edge and run lengths
RELEASE = 0.5005e-6
WAKE_LENGTH = {"high": 8.0e-6, "low": 25.0e-6}
MODEL_STEP = {"high": 1e-9, "low": 4e-9}

# The clamp MDCL in fb_ota holds dref within about 45 mV of 0 V while gp falls at release.
DREF_FLOOR = 0.0

# output noise band, 5 uA range
NOISE_BAND = (1.0, 1e6)

# The PD edge couples about 1 ns of displacement current into the gp source, so
# the first 10 ns after release count as no tail current.
EDGE_WINDOW = 10e-9


# simulation

def run_ngspice(deck, folder):
    """Run one deck in folder; a non-zero exit or an error line fails the bench."""
    log = folder / (deck.stem + ".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit {status}"
        raise RuntimeError(f"{deck.name} failed: {detail} (see {log})")
    return text


def compose(folder, name, body, environment, parameters=None, extra=()):
    """Write a deck: title, the corner's header and netlist, fixtures, parameters, body."""
    lines = [f"* framebias model bench: {name}",
             f".include {environment['header']}",
             f".include {environment['netlist']}"]
    lines += [f".include {path}" for path in extra]
    lines.append(f".param trim_code={environment.get('trim_code', 0)}")
    lines += [f".include {ROOT / 'benches' / 'fixture.spice'}",
              f".include {environment['stdcells']}",
              f".include {MODEL_BENCHES / 'blocks.spice'}"]
    if parameters:
        lines.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()))
    lines.append(body.read_text())
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_printed(path, names):
    """Values of 'name = number' lines that ngspice's print wrote."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def echoed(text, name):
    """The one positive value that a log prints as 'name = number'."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"the log prints {name} {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{name} = {values[0]} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value}")
    return value


def nulling_resistor(netlist):
    """Width and length of the rhigh device between gp and the Miller node gpc."""
    def metres(match):
        return float(match.group(1)) * (1e-6 if match.group(2) == "u" else 1.0)

    for line in Path(netlist).read_text().splitlines():
        fields = line.lower().split()
        if len(fields) < 5 or not fields[0].startswith("x") or "rhigh" not in fields:
            continue
        nodes = fields[1:3]
        if "gp" in nodes and any(node.endswith("gpc") for node in nodes):
            width = re.search(r"\bw=([0-9.e+-]+)(u?)", line.lower())
            length = re.search(r"\bl=([0-9.e+-]+)(u?)", line.lower())
            if width and length:
                return metres(width), metres(length)
    raise ValueError(f"{netlist}: no rhigh between gp and gpc, so the nulling resistor is unknown")


# parameters from the block benches

def settled_gate(gate, tap, vref=VREF):
    """gp at which the set-resistor tap reaches vref (tap rises as gp falls)."""
    gate, tap = np.asarray(gate, float), np.asarray(tap, float)
    order = np.argsort(gate)[::-1]
    gate, tap = gate[order], tap[order]
    above = np.flatnonzero(tap >= vref)
    if len(above) == 0 or above[0] == 0:
        raise ValueError("the tap does not cross VREF inside the gp sweep")
    k = above[0]
    return float(np.interp(vref, [tap[k - 1], tap[k]], [gate[k - 1], gate[k]]))


def trip_point(v, sink):
    """Input at which the tail first crosses halfway between its levels at the two ends of the sweep."""
    v, sink = np.asarray(v, float), np.asarray(sink, float)
    if len(v) < 3:
        raise ValueError("trip sweep too short")
    first, last = sink[0], sink[-1]
    if abs(first - last) < 0.05 * max(abs(first), abs(last)):
        raise ValueError("the tail does not change across the trip sweep, so the comparator never trips")
    middle = 0.5 * (first + last)
    side = np.sign(sink - middle)
    k = np.flatnonzero(side != side[0])
    if len(k) == 0:
        raise ValueError("no crossing in the trip sweep")
    k = k[0]
    return float(np.interp(middle, sorted([sink[k - 1], sink[k]]),
                           [v[k - 1], v[k]] if sink[k - 1] < sink[k] else [v[k], v[k - 1]]))


def start_fraction(t, sink, release=RELEASE, window=EDGE_WINDOW):
    """Tail current after release over its final value, never falling, zero inside the edge window."""
    t, sink = np.asarray(t, float), np.asarray(sink, float)
    final = np.mean(sink[-max(2, len(sink) // 50):])
    if final <= 0:
        raise ValueError("the boosted tail does not start")
    after = t >= release
    time = t[after] - release
    fraction = np.where(time < window, 0.0, np.clip(sink[after] / final, 0.0, 1.0))
    return np.concatenate(([0.0], time[1:])), np.maximum.accumulate(np.concatenate(([0.0], fraction[1:])))


def sense_switch(f, i_tap_gp, i_ret_gp, i_tap_tap, i_ret_tap, conductance_f):
    """Kelvin sense switch resistance and the set resistor's conductance, from the current at its return.

    i_tap_* is the current from the tap source into the switch and i_ret_* the set resistor's
    current into ret, with gp driven (tap held) and with the tap driven by 1 V (gp held). The
    resistor sees v = v_tap - r i_tap, so i_ret_gp = -g r i_tap_gp and i_ret_tap = g (1 - r i_tap_tap).
    We avoid the DC current at ret because the gates of the trim switches held on leak into it.
    """
    f = np.asarray(f, float)
    k = int(np.argmin(abs(f - conductance_f)))
    if abs(f[k] - conductance_f) > 1e-6 * conductance_f:
        raise ValueError(f"no ac point at {conductance_f} Hz")
    i_tap_gp, i_ret_gp, i_tap_tap, i_ret_tap = (complex(np.asarray(value)[k])
                                                for value in (i_tap_gp, i_ret_gp, i_tap_tap, i_ret_tap))
    if i_tap_gp == 0:
        raise ValueError("no current through the sense switch with gp driven")
    product = -i_ret_gp / i_tap_gp
    conductance = i_ret_tap + product * i_tap_tap
    if not np.real(conductance) > 0:
        raise ValueError(f"the set resistor comes out at {np.real(conductance):.4g} S, which is not a resistor")
    resistance = float(np.real(product / conductance))
    conductance = float(np.real(conductance))
    if not 0 <= resistance < 1 / conductance:
        raise ValueError(f"the sense switch comes out at {resistance:.4g} ohm, which is not a switch")
    return resistance, conductance


def small_signal(f, y_gp_gp, y_tap_gp, y_gp_tap, y_tap_tap, y_gp_fb, r_switch, conductance_f, capacitance_f):
    """Loop elements from admittances with gp and the tap on sources.

    y_a_b is the current into node a from its source over the voltage of source b.
    The switch r_switch in series with the tap is taken out first (in impedance form).
    The Miller branch (C_C in series with R_Z) is then the only path from the resistor
    node to gp, so y_c = -y_gp_tap, and the rest follows:
      y_gp_gp = g_o + s C_1 + y_c,  y_tap_tap = g_d + s C_L + y_c,
      y_tap_gp = g_mo - y_c,        y_gp_fb = -g_md.
    """
    f = np.asarray(f, float)

    def at(frequency):
        k = int(np.argmin(abs(f - frequency)))
        if abs(f[k] - frequency) > 1e-6 * frequency:
            raise ValueError(f"no ac point at {frequency} Hz")
        measured = np.array([[y_gp_gp[k], y_gp_tap[k]], [y_tap_gp[k], y_tap_tap[k]]], dtype=complex)
        impedance = np.linalg.inv(measured)
        impedance[1, 1] -= r_switch
        return np.linalg.inv(impedance), y_gp_fb[k]

    (low, fb_low), (high, _) = at(conductance_f), at(capacitance_f)
    omega = 2 * np.pi * capacitance_f
    y_c_low, y_c = -low[0, 1], -high[0, 1]
    return {
        "C_C": float(np.imag(y_c)) / omega,
        "C_1": float(np.imag(high[0, 0] - y_c)) / omega,
        "C_L": float(np.imag(high[1, 1] - y_c)) / omega,
        "g_o": float(np.real(low[0, 0] - y_c_low)),
        "g_mo": float(np.real(low[1, 0] + y_c_low)),
        "g_md": float(-np.real(fb_low)),
    }


def gate_capacitance(frequency, y_gp_gp, y_gp_tap, gate):
    """C_1 over gp: what gp draws when it and the tap move together, so the Miller branch carries nothing."""
    omega = 2 * np.pi * np.real(np.asarray(frequency))
    values = np.imag(np.asarray(y_gp_gp) + np.asarray(y_gp_tap)) / omega
    if np.any(values <= 0):
        raise ValueError("gate capacitance is not positive at every gp")
    return np.real(np.asarray(gate)), values


# per range

def simulate_range(folder, environment, name):
    """Run the gp sweeps, then the small-signal and trip deck at the settled gp."""
    high_range = RANGES[name]
    vdd = environment["vdd"]
    width, length = environment["rz_size"]
    dc_folder = folder / f"dc_{name}"
    dc_folder.mkdir(exist_ok=True)
    deck = compose(dc_folder, f"dc_{name}", MODEL_BENCHES / "dc.sp", environment,
                   {"vdd": vdd, "high_range": high_range, "rz_w": width, "rz_l": length})
    run_ngspice(deck, dc_folder)
    v_gp0 = read_sweeps(dc_folder)["v_gp0"]

    ac_folder = folder / f"ac_{name}"
    ac_folder.mkdir(exist_ok=True)
    deck = compose(ac_folder, f"ac_{name}", MODEL_BENCHES / "ac.sp", environment,
                   {"vdd": vdd, "high_range": high_range, "gp_bias": v_gp0})
    run_ngspice(deck, ac_folder)


def read_sweeps(dc_folder):
    gate, (i_gp_off, i_out_off, _, tap_off) = read_wrdata(dc_folder / "sweep_off.txt")
    gate_on, (i_gp_on, _, _, _) = read_wrdata(dc_folder / "sweep_on.txt")
    if not np.allclose(gate, gate_on):
        raise ValueError("the two gp sweeps differ in their points")

    # ngspice's source current flows from the + node through the source, so what gp sinks is -i(vgp)
    return {"gate": gate, "i_out": i_out_off, "tail_normal": -i_gp_off, "tail_boost": -i_gp_on,
            "v_gp0": settled_gate(gate, tap_off),
            "R_Z": read_printed(dc_folder / "resistor.txt", ["rz_ohm"])["rz_ohm"]}


def read_range(folder, name, vdd):
    """Model parameters of one range from its block benches' files."""
    parts = read_sweeps(folder / f"dc_{name}")
    ac_folder = folder / f"ac_{name}"
    settled = read_printed(ac_folder / "settled.txt", ["v_dref", "i_set", "v_mirror"])
    f, (i_gp_a, i_tap_a, i_ret_a) = read_wrdata(ac_folder / "ac_gp.txt", complex_values=True)
    _, (i_gp_b, i_tap_b, i_ret_b) = read_wrdata(ac_folder / "ac_tap.txt", complex_values=True)
    _, (i_gp_c, _) = read_wrdata(ac_folder / "ac_fb.txt", complex_values=True)

    # the current into the circuit from a source is -i; vret carries the resistor's current out
    f = np.real(f)
    r_switch, g_string = sense_switch(f, -i_tap_a, i_ret_a, -i_tap_b, i_ret_b, 1e3)
    parts["r_switch"], parts["g_string"] = r_switch, g_string
    elements = small_signal(f, -i_gp_a, -i_tap_a, -i_gp_b, -i_tap_b, -i_gp_c, r_switch, 1e3, 1e5)
    f_gate, (i_gp_a, i_tap_a, v_gate) = read_wrdata(ac_folder / "ac_gate_gp.txt", complex_values=True)
    f_tap, (i_gp_b, i_tap_b) = read_wrdata(ac_folder / "ac_gate_tap.txt", complex_values=True)
    if len(f_tap) != len(f_gate):
        raise ValueError("the gate capacitance runs differ in their points")
    parts["gate_capacitance"] = gate_capacitance(f_gate, -i_gp_a, -i_gp_b, v_gate)
    vcmp_up, (i_up,) = read_wrdata(ac_folder / "trip_up.txt")
    vcmp_down, (i_down,) = read_wrdata(ac_folder / "trip_down.txt")
    parts["v_trip_up"] = trip_point(vcmp_up, -i_up)
    parts["v_trip_down"] = trip_point(vcmp_down, -i_down)

    v_dref0, i_set0 = settled["v_dref"], settled["i_set"]
    if not (0.3 < v_dref0 < 1.0 and i_set0 > 0):
        raise ValueError(f"{name} range: settled state out of regulation (dref {v_dref0} V, {i_set0} A)")
    gate = parts["gate"]
    parts["tail0"] = float(np.interp(parts["v_gp0"], gate[::-1], parts["tail_normal"][::-1]))

    # The tail copies a tap on gp, so the conductance seen at gp can come out slightly
    # negative at 1 kHz; it only sets the loop gain below 1 kHz, and the model takes it as zero.
    # The resistor's conductance is referred to dref through the 5 uA bypass, as beta is.
    parts["loop"] = Loop(g_md=elements["g_md"], g_o=max(elements["g_o"], 0.0), g_mo=elements["g_mo"],
                         g_d=g_string * VREF / v_dref0, C_1=elements["C_1"], C_L=elements["C_L"],
                         C_C=elements["C_C"], R_Z=parts["R_Z"], beta=VREF / v_dref0)
    parts["v_dref0"] = v_dref0

    # mirror diode: conductance at 1 kHz, capacitance at 100 kHz, slope from the balanced pair's half tail
    f_mirror, (v_nd,) = read_wrdata(ac_folder / "ac_mirror.txt", complex_values=True)
    y_nd = 1 / np.asarray(v_nd)
    f_mirror = np.real(f_mirror)
    k_low, k_high = int(np.argmin(abs(f_mirror - 1e3))), int(np.argmin(abs(f_mirror - 1e5)))
    parts["g_mirror"] = float(np.real(y_nd[k_low]))
    parts["c_mirror"] = float(np.imag(y_nd[k_high])) / (2 * np.pi * f_mirror[k_high])
    parts["v_sg0"] = vdd - settled["v_mirror"]
    return parts


def read_start(folder, name):
    t, (current,) = read_wrdata(folder / f"start_{name}.txt")
    return start_fraction(t, -current)


def build_wake(parts, start, vdd):
    loop = parts["loop"]
    return Wake(loop=loop, vdd=vdd, vref=VREF, v_gp0=parts["v_gp0"], sense_ratio=loop.beta,
                v_linear=parts["tail0"] / loop.g_md, gate=parts["gate"], i_out=parts["i_out"],
                tail_normal=parts["tail_normal"], tail_boost=parts["tail_boost"],
                v_trip_up=parts["v_trip_up"], v_trip_down=parts["v_trip_down"],
                start_time=start[0], start_fraction=start[1],
                gate_capacitance=parts["gate_capacitance"], c_mirror=parts["c_mirror"],
                mirror_slope=0.5 * parts["tail0"] / parts["g_mirror"], v_sg0=parts["v_sg0"],
                dref_floor=DREF_FLOOR)


def transistor_bench(folder, environment, bench):
    """benches/BENCH.sp at this corner, its own includes replaced by the corner's netlist; returns its log."""
    body = [line for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
            if not line.lower().startswith(".include")]
    bench_body = folder / f"{bench}_body.sp"
    bench_body.write_text("\n".join(body) + "\n")
    deck = compose(folder, bench, bench_body, environment, extra=[ROOT / "spice" / "framebias.spice"])
    return run_ngspice(deck, folder)


def transistor_wake(folder, environment):
    transistor_bench(folder, environment, "wake")
    times = {}
    for name in RANGES:
        t, outputs = read_wrdata(folder / f"wake_{name}.txt")
        waveforms = {f"iout{k + 1}": np.abs(y) for k, y in enumerate(outputs)}
        times[name] = measure.worst_settling(t, waveforms, RELEASE)[0]
    return times


def transistor_noise(folder, environment):
    """IOUT1 noise current (A rms) of the noise bench, 1 Hz to 1 MHz, 5 uA range."""
    return echoed(transistor_bench(folder, environment, "noise"), "noise_high_na") * 1e-9


# noise sources from the block noise bench

def simulate_noise(folder, environment, v_gp0):
    noise_folder = folder / "noise_high"
    noise_folder.mkdir(exist_ok=True)
    deck = compose(noise_folder, "noise_high", MODEL_BENCHES / "noise.sp", environment,
                   {"vdd": environment["vdd"], "gp_bias": v_gp0})
    run_ngspice(deck, noise_folder)
    return noise_folder


def read_noise(noise_folder, current):
    """White plus 1/f fits of the array unit, the OTA's current into gp and the resistor unit.

    With gp held at its settled value, both the unit and the resistor unit must carry
    the settled output current.
    """
    bias = read_printed(noise_folder / "noise_op.txt", ["i_unit", "i_resistor"])
    for name in ("i_unit", "i_resistor"):
        if not abs(bias[name] / current - 1) < 0.1:
            raise ValueError(f"noise bench: {name} is {bias[name]:.4g} A against {current:.4g} A settled")
    sources = {}
    for name in ("unit", "gate", "resistor"):
        f, (density,) = read_wrdata(noise_folder / f"noise_{name}.txt")
        sources[name] = fit_density(f, density)
    return sources


def input_noise(gate, g_md, r_switch, temperature):
    """OTA input noise: its current into gp over g_md, and the sense switch's 4kT R in series."""
    white = gate.white / g_md ** 2 + 4 * BOLTZMANN * temperature * r_switch
    return NoiseDensity(white, gate.flicker / g_md ** 2)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    environment = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]) + 273.15,
        "stdcells": Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "trim_code": int(float(os.environ.get("SIGNOFF_TRIM_CODE", "0"))),
    }
    environment["rz_size"] = nulling_resistor(environment["netlist"])

    # block benches
    for name in RANGES:
        simulate_range(folder, environment, name)
    parts = {name: read_range(folder, name, environment["vdd"]) for name in RANGES}

    # at a trim code other than 0 only the loop is asked for: the noise and wake comparisons hold the design code
    if environment["trim_code"]:
        for name in RANGES:
            loop = parts[name]["loop"]
            q, f0 = loop.q_f0()
            pm, ugf = loop.phase_margin()
            print(f"q_{name} = {q:.4g}")
            print(f"f0_{name}_mhz = {f0 / 1e6:.4g}")
            print(f"pm_{name}_deg = {pm:.4g}")
            print(f"ugf_{name}_mhz = {ugf / 1e6:.4g}")
        return

    deck = compose(folder, "start", MODEL_BENCHES / "start.sp", environment, {"vdd": environment["vdd"]})
    run_ngspice(deck, folder)
    starts = {name: read_start(folder, name) for name in RANGES}
    noise_folder = simulate_noise(folder, environment, parts["high"]["v_gp0"])

    # transistors
    transistor = transistor_wake(folder, environment)
    noise_transistor = transistor_noise(folder, environment)

    # model against transistors
    record = {}
    for name in RANGES:
        wake = build_wake(parts[name], starts[name], environment["vdd"])
        model_time, _, _ = wake.wake_time(WAKE_LENGTH[name] - RELEASE, MODEL_STEP[name])
        loop = parts[name]["loop"]
        q, f0 = loop.q_f0()
        pm, ugf = loop.phase_margin()
        error = 100 * abs(model_time / transistor[name] - 1)
        print(f"wake_error_{name}_pct = {error:.4g}")
        print(f"wake_model_{name}_us = {model_time * 1e6:.4g}")
        print(f"wake_transistor_{name}_us = {transistor[name] * 1e6:.4g}")
        print(f"q_{name} = {q:.4g}")
        print(f"f0_{name}_mhz = {f0 / 1e6:.4g}")
        print(f"pm_{name}_deg = {pm:.4g}")
        print(f"ugf_{name}_mhz = {ugf / 1e6:.4g}")
        print(f"settle_small_{name}_us = {step_settling_time(q, f0) * 1e6:.4g}")
        if np.isfinite(loop.dc_gain()):
            print(f"loop_gain_{name}_db = {20 * np.log10(loop.dc_gain()):.4g}")
            print(f"gain_error_{name}_pct = {100 * output_error(loop, VREF, 0.0, 0.0)[0]:.4g}")
        current = float(np.interp(parts[name]["v_gp0"], parts[name]["gate"][::-1], parts[name]["i_out"][::-1]))
        record[name] = {key: getattr(loop, key) for key in ("g_md", "g_o", "g_mo", "g_d", "C_1", "C_L", "C_C", "R_Z", "beta")}
        if name == "high":
            sources = read_noise(noise_folder, current)
            ota = input_noise(sources["gate"], loop.g_md, parts[name]["r_switch"], environment["temperature"])
            noise, _, _, powers = output_noise(loop, sources["unit"], ota, sources["resistor"], *NOISE_BAND)
            print(f"noise_model_high_na = {noise * 1e9:.4g}")
            print(f"noise_transistor_high_na = {noise_transistor * 1e9:.4g}")
            print(f"noise_ratio_high = {noise / noise_transistor:.4g}")
            record[name]["noise"] = {
                "model_a": noise, "transistor_a": noise_transistor, "r_switch": parts[name]["r_switch"],
                "terms_a": {term: float(np.sqrt(power)) for term, power in powers.items()},
                "sources": {key: {"white": value.white, "flicker": value.flicker, "corner_hz": value.corner}
                            for key, value in {**sources, "ota": ota}.items()}}
        record[name].update({"v_gp0": parts[name]["v_gp0"], "tail0": parts[name]["tail0"],
                             "v_trip_up": parts[name]["v_trip_up"], "v_trip_down": parts[name]["v_trip_down"],
                             "wake_model_s": model_time, "wake_transistor_s": transistor[name],
                             "q": q, "f0_hz": f0, "pm_deg": pm, "ugf_hz": ugf})
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

"""Bench figures from ngspice wrdata files: python3 -m framebias.post."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from framebias import measure, model


# files

def find_file(name):
    """Path of name, looked up here and then, if relative, under SIGNOFF_DIR."""
    path = Path(name)
    if path.is_file():
        return path
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not path.is_absolute():
        candidate = Path(run_folder) / path
        if candidate.is_file():
            return candidate
        raise ValueError(f"no file {name} here or in SIGNOFF_DIR ({run_folder})")
    raise ValueError(f"no file {name}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, complex_values=False):
    """Scale and list of vectors from an ngspice wrdata file.

    Real data have the columns scale v1 scale v2 ..., complex data
    scale re1 im1 scale re2 im2 .... A first line of vector names, as written
    with wr_vecnames set, is skipped.
    """
    width = 3 if complex_values else 2
    try:
        with open(path) as file:
            rows = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    if rows and not any(_is_number(field) for field in rows[0][1]):
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: no data")

    # numbers
    columns = len(rows[0][1])
    table = []
    for number, fields in rows:
        if len(fields) != columns:
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, the first data line {columns}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")

    # layout
    kind = "complex" if complex_values else "real"
    if columns % width:
        raise ValueError(f"{path}: {columns} columns do not make {kind} wrdata vectors of {width} columns")
    scale = data[:, 0]
    for column in range(width, columns, width):
        if not np.array_equal(data[:, column], scale):
            raise ValueError(f"{path}: column {column + 1} does not repeat the scale, "
                             f"so this is not {kind} wrdata output")
    if complex_values:
        return scale, [data[:, k + 1] + 1j * data[:, k + 2] for k in range(0, columns, 3)]
    return scale, [data[:, k + 1] for k in range(0, columns, 2)]


def read_raw(path):
    """Vector names and a (points, vectors) array of an ngspice binary raw file of real data.

    The header is text up to the line 'Binary:', then the points follow as float64 values.
    Only the first plot is read.
    """
    with open(path, "rb") as file:
        head = file.read(1 << 20)
        end = head.find(b"Binary:\n")
        if end < 0:
            raise ValueError(f"{path}: no 'Binary:' line, so not a binary ngspice raw file")
        header = head[:end].decode("ascii", errors="replace")
    fields = {}
    lines = header.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[number + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no 'Variables:' list")
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data, expected a real (transient) plot")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no readable 'No. Variables' and 'No. Points' lines") from None
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, the header says {count}")
    start = end + len("Binary:\n")
    if Path(path).stat().st_size < start + 8 * count * points:
        raise ValueError(f"{path}: shorter than {points} points of {count} variables")
    data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, count))
    return names, data


def read_mos_listing(path, prefix):
    """MOS devices under an instance prefix, as name -> (drain, gate, source, bulk), from the
    expanded netlist that ngspice's 'listing e' writes. A device line there reads
    'NUMBER : NAME D G S B INSTANCE:MODEL ...', with a kit MOS model sg13g2_*_[np]mos_*.
    """
    devices = {}
    with open(path) as file:
        for line in file:
            fields = line.split()
            if len(fields) < 8 or fields[1] != ":" or not fields[2].startswith("n." + prefix):
                continue
            model = fields[7].rpartition(":")[2]
            if re.fullmatch(r"sg13g2_\w+_[np]mos_\w+", model):
                devices[fields[2]] = tuple(fields[3:7])
    if not devices:
        raise ValueError(f"{path}: no kit MOS device under {prefix}")
    return devices


# figures

def _labels(text, count):
    if text is None:
        return [f"out{k}" for k in range(1, count + 1)]
    labels = [label.strip() for label in text.split(",")]
    if len(labels) != count:
        raise ValueError(f"{len(labels)} labels given for {count} vectors")
    if not all(labels) or len(set(labels)) != count:
        raise ValueError(f"labels must be distinct and not empty: {text}")
    return labels


def _each(labels, vectors, figure):
    values = {}
    for label, vector in zip(labels, vectors):
        try:
            values[label] = figure(vector)
        except ValueError as error:
            raise ValueError(f"{label}: {error}") from None
    return values


def _worst_and_each(name, values, scale=1.0):
    worst, _ = measure.largest(values)
    return [(name, worst * scale)] + [(f"{name}_{label}", value * scale) for label, value in values.items()]


def settle(arguments):
    time, vectors = read_wrdata(find_file(arguments.file))
    labels = _labels(arguments.labels, len(vectors))
    times = _each(labels, vectors,
                  lambda y: measure.settling_time(time, y, arguments.start, arguments.band))
    figures = _worst_and_each(arguments.name, times, arguments.scale)

    if arguments.peak_name:
        peaks = _each(labels, vectors, lambda y: measure.peak_value(time, y, arguments.start))
        figures += _worst_and_each(arguments.peak_name, peaks, arguments.peak_scale)
    if arguments.ratio_name:
        ratios = _each(labels, vectors, lambda y: measure.peak_ratio(time, y, arguments.start))
        figures += _worst_and_each(arguments.ratio_name, ratios)
    return figures


def charge(arguments):
    time, vectors = read_wrdata(find_file(arguments.outputs))
    labels = _labels(arguments.labels, len(vectors))
    times = _each(labels, vectors,
                  lambda y: measure.settling_time(time, y, arguments.start, arguments.band))
    settled, _ = measure.largest(times)

    supply_path = find_file(arguments.supply)
    supply_time, supply = read_wrdata(supply_path)
    if len(supply) != 1:
        raise ValueError(f"{supply_path}: {len(supply)} vectors, expected the supply current alone")
    excess = measure.excess_charge(supply_time, supply[0], arguments.start, settled)
    return [(arguments.name, excess * arguments.scale)]


def overshoot(arguments):
    time, vectors = read_wrdata(find_file(arguments.file))
    labels = _labels(arguments.labels, len(vectors))
    overshoots = _each(labels, vectors,
                       lambda y: measure.overshoot_pct(time, y, arguments.start, arguments.initial))
    return _worst_and_each(arguments.name, overshoots)


def _tian_run(name):
    path = find_file(name)
    frequency, vectors = read_wrdata(path, complex_values=True)
    if len(vectors) != 2:
        raise ValueError(f"{path}: {len(vectors)} vectors, expected v(b) and i(Vi)")
    return frequency, vectors


def pm(arguments):
    frequency, (v1, i1) = _tian_run(arguments.voltage_run)
    frequency_current_run, (v2, i2) = _tian_run(arguments.current_run)
    if not np.array_equal(frequency, frequency_current_run):
        raise ValueError("the voltage and current injection runs have different frequencies")

    loop_gain = measure.tian_loop_gain(v1, i1, v2, i2)
    margin, unity_gain_frequency = measure.phase_margin(frequency, loop_gain)
    figures = [(arguments.name, margin),
               (arguments.ugf_name or f"{arguments.name}_ugf_hz", unity_gain_frequency)]
    if arguments.gain_name:
        figures.append((arguments.gain_name, 20 * np.log10(abs(loop_gain[0]))))
    return figures


def trim_model(arguments):
    """Largest misfit of the model's current against code, both normalised to code 0, in percent."""
    code, (current,) = read_wrdata(find_file(arguments.file))
    if len(code) != 64 or not np.allclose(code, np.arange(-32, 32)):
        raise ValueError(f"{arguments.file}: expected the 64 codes from -32 to 31")
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise ValueError(f"{arguments.file}: currents must be positive")
    netlist = Path(arguments.netlist).read_text()
    fixed = sum(model.rhigh(length, width) for length, width in model.trim_string(netlist, arguments.fixed))
    trim = model.Trim(fixed, model.trim_segments(netlist, arguments.segments))
    predicted = trim.currents()
    misfit = (current / current[32]) / (predicted / predicted[32]) - 1
    return [(arguments.name, float(np.max(abs(misfit))) * 100)]


def device_voltage(arguments):
    """Largest voltage between two terminals of any MOS device under the prefix over a run."""
    names, data = read_raw(find_file(arguments.raw))
    devices = read_mos_listing(find_file(arguments.listing), arguments.prefix)
    column = {name.lower(): k for k, name in enumerate(names)}

    def voltage(node):
        if node == "0":
            return np.zeros(data.shape[0])
        key = f"v({node})".lower()
        if key not in column:
            key = node.lower()
        if key not in column:
            raise ValueError(f"{arguments.raw}: no voltage of node {node}")
        return np.asarray(data[:, column[key]])

    value, device, pair = measure.largest_terminal_voltage(devices, voltage)
    print(f"{arguments.name}: {device} {pair}", file=sys.stderr)
    return [(arguments.name, value)]


# command line

def _settling_options(command, printed):
    command.add_argument("--start", type=float, required=True, help="time of the step (s)")
    command.add_argument("--band", type=float, default=0.01, help="settling band relative to the final value")
    command.add_argument("--name", required=True, help="figure name")
    command.add_argument("--labels", help="comma-separated output labels (default out1, out2, ...)")
    command.add_argument("--scale", type=float, default=1.0, help=f"factor on the printed {printed}")


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m framebias.post",
                                     description="Print bench figures as 'name = value'.")
    commands = parser.add_subparsers(dest="command", required=True)

    settle_command = commands.add_parser("settle", help="worst settling time over the vectors of a tran file")
    settle_command.add_argument("file", help="wrdata file: t v1 t v2 ...")
    _settling_options(settle_command, "times")
    settle_command.add_argument("--peak-name", help="also print the peak value after start under this name")
    settle_command.add_argument("--peak-scale", type=float, default=1.0, help="factor on the printed peaks")
    settle_command.add_argument("--ratio-name", help="also print the peak after start over the final value")
    settle_command.set_defaults(measure=settle)

    charge_command = commands.add_parser(
        "charge", help="supply charge above its settled current, from start until the outputs settle")
    charge_command.add_argument("outputs", help="wrdata file of the outputs: t v1 t v2 ...")
    charge_command.add_argument("supply", help="wrdata file of the supply current: t i")
    _settling_options(charge_command, "charge")
    charge_command.set_defaults(measure=charge)

    overshoot_command = commands.add_parser("overshoot", help="worst overshoot in percent over the vectors of a tran file")
    overshoot_command.add_argument("file", help="wrdata file: t v1 t v2 ...")
    overshoot_command.add_argument("--start", type=float, required=True, help="time of the step (s)")
    overshoot_command.add_argument("--name", required=True, help="figure name")
    overshoot_command.add_argument("--labels", help="comma-separated vector labels (default out1, out2, ...)")
    overshoot_command.add_argument("--initial", type=float,
                                   help="level before the step (default the last sample at or before start)")
    overshoot_command.set_defaults(measure=overshoot)

    pm_command = commands.add_parser("pm", help="phase margin from Tian's two ac runs")
    pm_command.add_argument("voltage_run", help="wrdata file of the voltage injection run: v(b) i(Vi)")
    pm_command.add_argument("current_run", help="wrdata file of the current injection run: v(b) i(Vi)")
    pm_command.add_argument("--name", required=True, help="figure name of the phase margin (degrees)")
    pm_command.add_argument("--ugf-name", help="figure name of the unity-gain frequency (default <name>_ugf_hz)")
    pm_command.add_argument("--gain-name", help="also print the loop gain at the lowest frequency (dB) under this name")
    pm_command.set_defaults(measure=pm)

    trim_command = commands.add_parser("trim", help="model of the current against trim code against a transistor sweep")
    trim_command.add_argument("file", help="wrdata file of the mean output against code: code i")
    trim_command.add_argument("--netlist", required=True, help="fb_rset netlist with the string and the trim pieces")
    trim_command.add_argument("--fixed", required=True, help="comma-separated names of the string's units in the path")
    trim_command.add_argument("--segments", required=True, help="name prefix of the trim pieces, RH or RL")
    trim_command.add_argument("--name", required=True, help="figure name (percent)")
    trim_command.set_defaults(measure=trim_model)

    device_command = commands.add_parser(
        "devices", help="largest voltage between two terminals of any MOS device over a transient")
    device_command.add_argument("raw", help="ngspice binary raw file of the run with every node voltage")
    device_command.add_argument("listing", help="ngspice's expanded netlist of the run ('listing e')")
    device_command.add_argument("--prefix", required=True, help="instance prefix of the devices judged, as xdut.")
    device_command.add_argument("--name", required=True, help="figure name (volts)")
    device_command.set_defaults(measure=device_voltage)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        figures = arguments.measure(arguments)
    except (ValueError, OSError) as error:
        print(f"framebias.post {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

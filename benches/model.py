"""Varline model bench"""

import argparse
import cmath
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "varline_cell.osdi"

FREQUENCY = 10e9
OMEGA = 2 * math.pi * FREQUENCY
NODE_Z0 = 25.0
PORT_Z0 = 50.0
FEED_HENRY = 100e-9
POSITIONS = (1, 2, 3, 4)
MODEL_BLOCKS = ("lines", "line_ends")
LINE_ENDS = ("rf1", "rf2", "pa", "pb", "ta", "tb")
SATURATION_POSITION = 2
DIRECTIONS = {"fwd": 0, "rev": 1}

# The cell transient reads its small-signal reference in the last half of a 2 ns step,
# then holds a drive near 1 dB compression for 8 ns. The bias under the cell shifts with
# the drive and takes about 6 ns to settle, so the last 2 ns are read and checked against
# the 2 ns before them. Its deck stops at 10 ns.
CELL_REFERENCE = (0.02, 2e-9, (1e-9, 2e-9))
CELL_DRIVE = (0.16, 8e-9, (8e-9, 10e-9))
CELL_SETTLED = (6e-9, 8e-9)
CELL_SETTLED_DB = 0.1
CELL_COMPRESSION_DB = (0.3, 4.0)

# The model transient steps the available input power every 2 ns to 24 ns.
MODEL_STEPS_DBM = (-30, -20, -16, -14, -12, -10, -8, -6, -4, -2, 0, 2)
MODEL_STEP_S = 2e-9
MODEL_WINDOW_S = 1e-9
COMPRESSION_DB = 1.0


class BenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# decks and runs

def included_files(netlist):
    """The files of the coils and the line ends, which the decks use beside the macro, unless
    the cell netlist defines them."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    return [SPICE / f"{block}.spice" for block in MODEL_BLOCKS if block not in defined]


def top_level():
    """Return spice/varline.spice without its includes."""
    lines = (SPICE / "varline.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def write_deck(folder, template, setup):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text(setup)
    deck = folder / template
    shutil.copyfile(DECKS / template, deck)
    return deck


def simulate(deck):
    """Run ngspice in batch mode beside the deck and fail on any sign of a failed run."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}")
    for line in output.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{deck}: {line.strip()}")
        if "simulation interrupted" in lowered or "no simulations run" in lowered:
            raise BenchError(f"{deck}: {line.strip()}")
    return output


def printed(output, names):
    """Read 'name = value' or 'name = re,im' lines that ngspice printed, each exactly once."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+?)(?:,(\S+))?\s*$", line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in values:
                raise BenchError(f"{name} printed twice")
            real = float(match.group(2))
            values[name] = complex(real, float(match.group(3))) if match.group(3) else real
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return values


def read_table(path, columns):
    """Read a wrdata file with its vector names, and check the names."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    if names != [name.lower() for name in columns]:
        raise BenchError(f"{path}: columns {names}, expected {columns}")
    try:
        rows = np.array([[float(token) for token in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(columns):
        raise BenchError(f"{path}: rows of the wrong length")
    return rows


# shared setup

def bench_setup(header, netlist, direction, extra=""):
    includes = [header, netlist, *included_files(netlist), ROOT / "benches" / "iref_source.spice"]
    lines = [f".include {path}" for path in includes]
    lines.append(f".param dirlevel={DIRECTIONS[direction]}")
    return "\n".join(lines) + "\n" + top_level() + extra


def bias_params(bias):
    return "\n".join(f".param v{node}={value:.6f}" for node, value in bias.items()) + "\n"


def envelope(steps, step_times):
    """Return a PWL envelope that holds each amplitude for its step time, with 10 ps edges."""
    points, start = [], 0.0
    for k, (amplitude, step_time) in enumerate(zip(steps, step_times)):
        points.append(f"{start + (10e-12 if k else 0):.6g} {amplitude:.6g}")
        start += step_time
        points.append(f"{start:.6g} {amplitude:.6g}")
    return "venvelope envelope 0 pwl(" + " ".join(points) + ")\n"


def fundamental(time, values, window, frequency=FREQUENCY):
    """Return the complex amplitude at one frequency over a window of whole periods."""
    start, stop = window
    if time[0] > start or time[-1] < stop - 1e-15:
        raise BenchError(f"the run from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    if np.count_nonzero((time >= start) & (time <= stop)) < 200:
        raise BenchError(f"fewer than 200 time points between {start:g} and {stop:g} s")

    # resample at 0.25 ps, well inside the run's own 1 ps step
    t = np.linspace(start, stop, int(round((stop - start) / 0.25e-12)) + 1)
    phasor = np.interp(t, time, values) * np.exp(-2j * math.pi * frequency * t)
    return 2 * np.trapezoid(phasor, t) / (stop - start)


def available_emf(dbm):
    """Peak EMF of a PORT_Z0 source that offers this power."""
    return math.sqrt(8 * PORT_Z0 * 1e-3 * 10 ** (dbm / 10))


def power_dbm(amplitude):
    """Power of a peak voltage across PORT_Z0."""
    return 10 * math.log10(amplitude**2 / (2 * PORT_Z0) / 1e-3)


def output_compression_point(table):
    """Output power where the gain has fallen COMPRESSION_DB below the first row's, or None.

    Rows are (input dBm, output dBm, gain dB), in rising input power.
    """
    drop = [table[0][2] - gain for _, _, gain in table]
    for k in range(1, len(drop)):
        if drop[k - 1] < COMPRESSION_DB <= drop[k]:
            share = (COMPRESSION_DB - drop[k - 1]) / (drop[k] - drop[k - 1])
            return table[k - 1][1] + share * (table[k][1] - table[k - 1][1])
    return None


def windows(count, step_time, window):
    return [((k + 1) * step_time - window, (k + 1) * step_time) for k in range(count)]


# transistor amplifier

def transistor_amplifier(folder, header, netlist, direction):
    deck = write_deck(folder / f"amplifier_{direction}", "amplifier.sp", bench_setup(header, netlist, direction))
    nodes = [f"{line}{k}" for line in "ab" for k in POSITIONS]
    values = printed(simulate(deck), [f"v(xdut.{node})" for node in nodes] + ["s_2_1", "s_1_2"])
    bias = {node: values[f"v(xdut.{node})"] for node in nodes}
    gain = values["s_2_1"] if direction == "fwd" else values["s_1_2"]
    return gain, bias, nodesets(deck.parent / "amplifier_op.txt")


def nodesets(path):
    """Turn the amplifier's operating point into nodesets for the macro's inner nodes.

    The cell benches' own operating point does not always converge from scratch: the
    self-biased mode bias has more than one solution on the way.
    """
    lines = path.read_text().splitlines() if path.is_file() else []
    if len(lines) != 2:
        raise BenchError(f"{path}: expected one row of operating point values")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values):
        raise BenchError(f"{path}: {len(names)} names against {len(values)} values")
    settings = []
    for name, value in zip(names, values):
        if "#" in name or not name.startswith("xdut."):
            continue
        node = name.removeprefix("xdut.")
        if node.startswith("xmacro."):
            settings.append(f".nodeset v({node})={float(value):.6g}")
    if len(settings) < 50:
        raise BenchError(f"{path}: only {len(settings)} inner nodes of the macro")
    return "\n".join(settings) + "\n"


# cell admittance in place

def two_port_admittance(s11, s21, s12, s22):
    s = np.array([[s11, s12], [s21, s22]])
    identity = np.eye(2)
    y = (identity - s) @ np.linalg.inv(identity + s) / NODE_Z0

    # take out the 100 nH line node feeds
    return y - identity / (1j * OMEGA * FEED_HENRY)


def cell_admittance(folder, header, netlist, direction, bias, guess):
    extra = bias_params(bias) + f".param lfeed={FEED_HENRY:g}\n" + guess
    deck = write_deck(folder / f"cell_ac_{direction}", "cell_ac.sp", bench_setup(header, netlist, direction, extra))
    simulate(deck)
    columns = ["frequency"]
    for k in POSITIONS:
        a, b = k, k + 4
        for i, j in ((a, a), (b, a), (a, b), (b, b)):
            columns += [f"s_{i}_{j}", f"s_{i}_{j}"]
    rows = read_table(deck.parent / "cell_ac.txt", columns)
    if rows.shape[0] != 1 or abs(rows[0, 0] - FREQUENCY) > 1:
        raise BenchError("cell_ac.txt holds no single 10 GHz point")
    values = rows[0, 1:].reshape(-1, 2)
    cells = {}
    for index, k in enumerate(POSITIONS):
        saa, sba, sab, sbb = (complex(*values[4 * index + n]) for n in range(4))
        y = two_port_admittance(saa, sba, sab, sbb)

        # the reverse cell takes line B as its input
        if direction == "rev":
            y = y[::-1, ::-1]
        cells[k] = cell_parameters(y, f"{direction} cell {k}")
    return cells


def cell_parameters(y, label):
    """Turn the in-place two-port admittance at 10 GHz into the model's parameters."""
    # current into the collector side rises with the base side voltage, so y21 is +gm
    transfer = y[1, 0]
    lag = -cmath.phase(transfer)
    parameters = {
        "gm": abs(transfer) / math.cos(lag) if abs(lag) < math.pi / 2 else float("nan"),
        "tau": math.tan(lag) / OMEGA,
        "gin": y[0, 0].real,
        "cin": y[0, 0].imag / OMEGA,
        "gout": y[1, 1].real,
        "cout": y[1, 1].imag / OMEGA,
        "y21_ms": abs(transfer) * 1e3,
        "y21_deg": math.degrees(cmath.phase(transfer)),
        "y12_ms": abs(y[0, 1]) * 1e3,
    }
    physical = {
        "gm": parameters["gm"] > 0,
        "tau": parameters["tau"] >= 0,
        "cin": parameters["cin"] > 0,
        "cout": parameters["cout"] > 0,
        "gin": parameters["gin"] >= 0,
    }
    for name, good in physical.items():
        if not good or math.isnan(parameters[name]):
            raise BenchError(f"{label}: {name} = {parameters[name]:.4g} is not physical")
    return parameters


# cell saturation in place

def tanh_ratio(x):
    """Fundamental of tanh(x sin t) over x: the gain left at drive x."""
    theta = np.linspace(0, math.pi, 2001)
    return (2 / math.pi) * np.trapezoid(np.tanh(x * np.sin(theta)) * np.sin(theta), theta) / x


def tanh_compression_point(ratio):
    low, high = 1e-3, 20.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if tanh_ratio(middle) > ratio else (low, middle)
    return 0.5 * (low + high)


def cell_saturation(folder, header, netlist, direction, bias, guess, cell):
    k = SATURATION_POSITION
    source, load = (f"a{k}", f"b{k}") if direction == "fwd" else (f"b{k}", f"a{k}")
    weights = "".join(f".param w{node}={1 if node == source else 0}\n" for node in bias)
    steps = [CELL_REFERENCE[0], CELL_DRIVE[0]]
    extra = bias_params(bias) + weights + envelope(steps, [CELL_REFERENCE[1], CELL_DRIVE[1]]) + guess
    deck = write_deck(folder / f"cell_tran_{direction}", "cell_tran.sp", bench_setup(header, netlist, direction, extra))
    simulate(deck)
    columns = ["time", "v(a2)", "v(b2)", "v(ta2)", "v(tb2)", "v(sa2)", "v(sb2)"]
    rows = read_table(deck.parent / "cell_tran.txt", columns)
    data = {name: rows[:, n] for n, name in enumerate(columns)}
    time = data["time"]
    current = (data[f"v(s{load})"] - data[f"v(t{load})"]) / NODE_Z0

    # transfer from the input node to the load at each window
    def transfer(window):
        return fundamental(time, current, window) / fundamental(time, data[f"v({source})"], window)

    drive = abs(fundamental(time, data[f"v({source})"], CELL_DRIVE[2]))
    compression = 20 * math.log10(abs(transfer(CELL_REFERENCE[2])) / abs(transfer(CELL_DRIVE[2])))
    drift = abs(20 * math.log10(abs(transfer(CELL_SETTLED)) / abs(transfer(CELL_DRIVE[2]))))
    progress(f"{direction} cell {k}: {compression:.3f} dB compression at {drive * 1e3:.1f} mV, {drift:.3f} dB from the 2 ns before")
    if drift > CELL_SETTLED_DB:
        raise BenchError(f"{direction} cell {k} has not settled: {drift:.3f} dB in its last 4 ns")
    low, high = CELL_COMPRESSION_DB
    if not low <= compression <= high:
        raise BenchError(f"{direction} cell {k}: {compression:.3f} dB compression lies outside {low} to {high} dB")

    # the tanh drive that loses as much gain
    ratio = 10 ** (-compression / 20)
    return cell["y21_ms"] * 1e-3 * drive / tanh_compression_point(ratio)


# model amplifier

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", text)
    if not match:
        raise BenchError(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def line_end_loads(netlist):
    """The extracted wiring capacitance on the macro's line-end nets, as the subcircuit
    line_end_loads. The model amplifier takes its line ends from the schematic, so these carry
    what the layout adds to them: a capacitor between two line-end nets stays between them, and
    one to any other net goes to ground, since those nets are supplies or quiet at 10 GHz."""
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "varline_macro"]), None)
    if start is None:
        raise BenchError(f"{netlist} holds no varline_macro")
    loads = []
    for line in lines[start + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if len(words) >= 4 and words[0][0] in "cC":
            first, second = (node if node in LINE_ENDS else "0" for node in words[1:3])
            if first != second:
                loads.append(f"c{len(loads) + 1} {first} {second} {spice_number(words[3]):.6g}")
    if not loads:
        raise BenchError(f"{netlist}: no wiring capacitance on the line ends")
    return "\n".join([f".subckt line_end_loads {' '.join(LINE_ENDS)}", *loads, ".ends line_end_loads"]) + "\n"


def model_setup(header, netlist, direction, cells, isat, extra=""):
    # the netlist brings the coil, so the lines are the transistor amplifier's own; the line ends
    # are their schematic with the extracted wiring loads of the macro's own
    lines = [f".include {path}" for path in (header, netlist, SPICE / "lines.spice", SPICE / "line_ends.spice")]
    lines.append(line_end_loads(netlist))
    for k, cell in cells.items():
        values = " ".join(f"{name}={cell[name]:.6g}" for name in ("gm", "tau", "gin", "cin", "gout", "cout"))
        lines.append(f".model cell{k} varline_cell {values} isat={isat:.6g}")
        nodes = f"a{k} b{k}" if direction == "fwd" else f"b{k} a{k}"
        lines.append(f"n{k} {nodes} 0 cell{k}")
    return "\n".join(lines) + "\n" + extra


def model_folder(folder, name):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(OSDI, run / OSDI.name)
    return run


def model_gain(folder, header, netlist, direction, cells, isat):
    run = model_folder(folder, f"model_sp_{direction}")
    deck = write_deck(run, "model_sp.sp", model_setup(header, netlist, direction, cells, isat))
    values = printed(simulate(deck), ["s_2_1", "s_1_2"])
    return values["s_2_1"] if direction == "fwd" else values["s_1_2"]


def model_compression(folder, header, netlist, direction, cells, isat, frequency=FREQUENCY):
    """Return the output 1 dB compression point and the gain against input power behind it."""
    run = model_folder(folder, f"model_tran_{direction}")
    emf = [available_emf(p) for p in MODEL_STEPS_DBM]
    driven, output = (1, 2) if direction == "fwd" else (2, 1)
    extra = f".param ftest={frequency:g} w{driven}=1 w{output}=0\n" + envelope(emf, [MODEL_STEP_S] * len(emf))
    deck = write_deck(run, "model_tran.sp", model_setup(header, netlist, direction, cells, isat, extra))
    simulate(deck)
    columns = ["time", "v(rf1)", "v(rf2)", "v(s1)", "v(s2)"]
    rows = read_table(run / "model_tran.txt", columns)
    time, voltage = rows[:, 0], rows[:, columns.index(f"v(rf{output})")]

    table = []
    for pin, window in zip(MODEL_STEPS_DBM, windows(len(MODEL_STEPS_DBM), MODEL_STEP_S, MODEL_WINDOW_S)):
        pout = power_dbm(abs(fundamental(time, voltage, window, frequency)))
        table.append((pin, pout, pout - pin))
    listing = ", ".join(f"{pin:+d} dBm {gain:.2f} dB" for pin, _, gain in table)
    progress(f"{direction} model gain at {frequency / 1e9:g} GHz against input power: {listing}")

    point = output_compression_point(table)
    if point is not None:
        return point, table
    raise BenchError(f"{direction} model never reaches {COMPRESSION_DB} dB compression at {frequency / 1e9:g} GHz")


# bench

def decibels(value):
    return 20 * math.log10(abs(value))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing; build it with make model")

        results = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "directions": {}}
        errors, points = [], []
        for direction in DIRECTIONS:
            progress(f"{direction}: transistor amplifier")
            gain, bias, guess = transistor_amplifier(folder, header, netlist, direction)
            progress(f"{direction}: cell admittance in place")
            cells = cell_admittance(folder, header, netlist, direction, bias, guess)
            for k, cell in cells.items():
                progress(
                    f"{direction} cell {k}: |y21| {cell['y21_ms']:.2f} mS at {cell['y21_deg']:.1f} deg, "
                    f"tau {cell['tau'] * 1e12:.2f} ps, cin {cell['cin'] * 1e15:.1f} fF, gin {cell['gin'] * 1e3:.3f} mS, "
                    f"cout {cell['cout'] * 1e15:.1f} fF, gout {cell['gout'] * 1e3:.3f} mS, |y12| {cell['y12_ms']:.3f} mS"
                )
            progress(f"{direction}: cell saturation in place")
            isat = cell_saturation(folder, header, netlist, direction, bias, guess, cells[SATURATION_POSITION])
            progress(f"{direction}: isat {isat * 1e3:.3f} mA")
            progress(f"{direction}: model amplifier")
            model = model_gain(folder, header, netlist, direction, cells, isat)
            point_dbm, _ = model_compression(folder, header, netlist, direction, cells, isat)
            errors.append(abs(decibels(model) - decibels(gain)))
            points.append(point_dbm)
            progress(
                f"{direction}: S21 transistors {decibels(gain):.3f} dB, model {decibels(model):.3f} dB, "
                f"output 1 dB compression {point_dbm:.2f} dBm"
            )
            results["directions"][direction] = {
                "s21_transistor_db": decibels(gain),
                "s21_model_db": decibels(model),
                "op1db_dbm": point_dbm,
                "isat": isat,
                "bias": bias,
                "cells": {str(k): cell for k, cell in cells.items()},
            }
        (folder / "model.json").write_text(json.dumps(results, indent=1) + "\n")
    except BenchError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"s21_err_db = {max(errors):.6f}")
    print(f"op1db_dbm = {min(points):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

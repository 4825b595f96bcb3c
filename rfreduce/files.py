"""ngspice output readers"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from rfreduce import ReduceError

SPARAMETER_NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
NOISE_PREFIXES = ("frequency", "inoise_", "onoise_")
MEASURE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
TEMPERATURE_LINE = re.compile(r"^\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUPPLY_LINE = re.compile(r"^\.param\s.*?\bvdd\s*=\s*([^\s{}]+)", re.IGNORECASE | re.MULTILINE)
CORE = "varline_macro"


@dataclass
class Table:
    path: Path
    names: list
    values: np.ndarray

    @property
    def frequency(self):
        return self.values[:, 0]

    def positions(self, name):
        return [index for index, header in enumerate(self.names) if header.lower() == name.lower()]


@dataclass
class NoiseResult:
    path: Path
    frequency: np.ndarray
    inoise: np.ndarray
    onoise: np.ndarray
    devices: dict


@dataclass
class Measure:
    name: str
    value: float
    where: str


def read_text(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise ReduceError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReduceError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise ReduceError(f"{path}: file is empty")
    return text


def parse_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise ReduceError(f"{where}: cannot parse '{token}' as a number") from None
    if not math.isfinite(value):
        raise ReduceError(f"{where}: value '{token}' is not finite")
    return value


def split_header(line, prefixes):
    tokens = line.split()
    if prefixes is None:
        return tokens

    # Join a token that starts no known vector name onto the name before it, because
    # OSDI devices write noise names with spaces (such as "nr1_body 1/f noise").
    names = []
    for token in tokens:
        if token.lower().startswith(prefixes):
            names.append(token)
        elif names:
            names[-1] += " " + token
        else:
            raise ReduceError(f"header starts with unknown name '{token}'")
    return names


def read_table(path, prefixes=None):
    path = Path(path)
    text = read_text(path)

    # check for a cut file
    if not text.endswith("\n"):
        raise ReduceError(f"{path}: last line has no line end, the file is truncated")

    lines = text.split("\n")[:-1]
    try:
        names = split_header(lines[0], prefixes)
    except ReduceError as error:
        raise ReduceError(f"{path} line 1: {error}") from None
    if not names or names[0].lower() != "frequency":
        raise ReduceError(
            f"{path} line 1: header does not start with 'frequency' "
            "(write it with wr_singlescale and wr_vecnames set)"
        )

    # parse data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        tokens = line.split()
        if not tokens:
            raise ReduceError(f"{where}: empty line inside the table")
        if len(tokens) != len(names):
            raise ReduceError(f"{where}: {len(tokens)} values, but the header names {len(names)} columns")
        rows.append([parse_number(token, where) for token in tokens])
    if not rows:
        raise ReduceError(f"{path}: no data rows")

    values = np.array(rows)
    frequency = values[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ReduceError(f"{path}: frequencies are not positive and strictly increasing")
    return Table(path, names, values)


def complex_column(table, name):
    positions = table.positions(name)
    if not positions:
        raise ReduceError(f"{table.path}: no column {name}")
    if len(positions) != 2 or positions[1] != positions[0] + 1:
        raise ReduceError(f"{table.path}: {name} is not one real and imaginary column pair")
    return table.values[:, positions[0]] + 1j * table.values[:, positions[1]]


def real_column(table, name):
    positions = table.positions(name)
    if not positions:
        raise ReduceError(f"{table.path}: no column {name}")
    if len(positions) != 1:
        raise ReduceError(f"{table.path}: column {name} appears {len(positions)} times")
    return table.values[:, positions[0]]


def read_sparameters(path):
    table = read_table(path)
    s = np.empty((len(table.frequency), 2, 2), dtype=complex)
    for name in SPARAMETER_NAMES:
        row, column = int(name[2]) - 1, int(name[4]) - 1
        s[:, row, column] = complex_column(table, name)
    frequency = skrf.Frequency.from_f(table.frequency, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=50, name=str(path))


def device_columns(names):
    contributions = [
        (index, name[len("onoise_"):])
        for index, name in enumerate(names)
        if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"
    ]
    devices = [device for _, device in contributions]

    # keep device totals only
    # ngspice writes a total per device followed by its parts (device_thermal, device_1overf,
    # device_ic and so on). A name is a total when other names extend it with "_".
    # A part whose total is missing is kept, so that the parts of such a device add up.
    totals = {device for device in devices if any(other.startswith(device + "_") for other in devices)}
    kept = []
    for index, device in contributions:
        is_part = device not in totals and any(
            device.startswith(total + "_") and "." not in device[len(total) + 1:] for total in totals
        )
        if not is_part:
            kept.append((index, device))
    return kept


def read_noise(path, split_devices=True):
    table = read_table(path, NOISE_PREFIXES)

    # Skip the device columns when only the spectra are wanted, because sorting out
    # thousands of device names takes most of the reading time.
    columns = device_columns(table.names) if split_devices else []
    devices = {}
    for index, device in columns:
        if device in devices:
            raise ReduceError(f"{table.path}: device column onoise_{device} appears twice")
        devices[device] = table.values[:, index]
    return NoiseResult(
        path=table.path,
        frequency=table.frequency,
        inoise=real_column(table, "inoise_spectrum"),
        onoise=real_column(table, "onoise_spectrum"),
        devices=devices,
    )


def read_measures(path):
    path = Path(path)
    text = read_text(path)
    if not text.endswith("\n"):
        raise ReduceError(f"{path}: last line has no line end, the file is truncated")

    measures = []
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        where = f"{path} line {number}"
        if not line.strip():
            continue
        match = MEASURE_LINE.match(line)
        if not match:
            raise ReduceError(f"{where}: expected 'name = value', found '{line.strip()}'")
        measures.append(Measure(match[1], parse_number(match[2], where), where))
    return measures


def read_conditions(folder):
    # Take the last .temp and vdd, because signoff sets its own after the deck's.
    path = Path(folder) / "run.sp"
    text = read_text(path)
    temperatures = TEMPERATURE_LINE.findall(text)
    supplies = SUPPLY_LINE.findall(text)
    if not temperatures:
        raise ReduceError(f"{path}: no .temp line")
    if not supplies:
        raise ReduceError(f"{path}: no .param vdd line")
    return parse_number(supplies[-1], path), parse_number(temperatures[-1], path)


def core_source(run):
    # signoff heads an extracted netlist with "extracted by Magic"
    path = Path(run) / "netlists" / f"{CORE}.spice"
    first = read_text(path).split("\n", 1)[0]
    return "extracted layout" if "extracted" in first.lower() else "schematic"


def run_command(run):
    # A signoff sim folder holds the command that make wrote next to it, a whole run holds report.json.
    run = Path(run)
    recorded = run / "command.txt"
    if recorded.is_file():
        return read_text(recorded).strip()
    if (run / "report.json").is_file():
        return f"signoff run signoff/{run.name}.toml"
    raise ReduceError(f"{run}: neither command.txt nor report.json tells which command made this run")


def write_touchstone(path, network, comments):
    lines = [f"! {comment}" for comment in comments]
    lines.append(f"# GHz S RI R {network.z0[0, 0].real:g}")
    for frequency, s in zip(network.f, network.s):
        # Touchstone v1 lists a two-port as S11 S21 S12 S22
        pairs = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f"{frequency / 1e9:.10g} " + " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in pairs))
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


def read_flat_cell(path, cell):
    """The nets of each instance in one subcircuit of a SPICE netlist, by lower-case instance name."""
    path = Path(path)
    text = read_text(path)
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    nets, inside = {}, False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif keyword == ".ends":
            if inside:
                break
        elif inside:
            nodes = [word for word in words[1:] if "=" not in word]
            if keyword[0] == "x":
                nodes = nodes[:-1]
            elif keyword[0] in "rcl":
                nodes = nodes[:2]
            else:
                raise ReduceError(f"{path} line {number}: no net list for a {keyword[0]} device in {cell}")
            if not nodes:
                raise ReduceError(f"{path} line {number}: {words[0]} has no nets")
            nets[keyword] = [node.lower() for node in nodes]
    else:
        raise ReduceError(f"{path}: no subcircuit {cell}")
    if not nets:
        raise ReduceError(f"{path}: subcircuit {cell} is empty")
    return nets

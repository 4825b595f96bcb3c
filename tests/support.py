"""Helpers shared by the rfreduce tests"""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
Z0 = 50.0


def db(magnitude):
    return 20 * math.log10(magnitude)


def series(resistance):
    return np.array([[1, resistance], [0, 1]], dtype=float)


def shunt(resistance):
    return np.array([[1, 0], [1 / resistance, 1]], dtype=float)


def sparameters(abcd):
    (a, b), (c, d) = abcd
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s21 = 2 / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return s11, s12, s21, s22


def run_rfreduce(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "rfreduce", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(*arguments):
    result = run_rfreduce(*arguments)
    assert result.returncode == 0, f"rfreduce {' '.join(map(str, arguments))} failed:\n{result.stderr}"
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"unexpected output line '{line}'"
        values[name] = float(value)
    return values


def failure(*arguments):
    result = run_rfreduce(*arguments)
    assert result.returncode == 2, f"expected exit 2, got {result.returncode}:\n{result.stdout}{result.stderr}"
    assert result.stdout == "", f"a failed run printed figures:\n{result.stdout}"
    messages = [line for line in result.stderr.splitlines() if line.startswith("rfreduce: error: ")]
    assert messages, f"no 'rfreduce: error:' line on stderr:\n{result.stderr}"
    return messages[-1]


def simulate(deck, folder, output, target):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # run one ngspice at a time in its own folder
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        [ngspice, "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=300
    )
    assert result.returncode == 0, f"ngspice {deck} exited {result.returncode}:\n{result.stdout}{result.stderr}"
    produced = folder / output
    assert produced.is_file(), f"ngspice {deck} wrote no {output}:\n{result.stdout}{result.stderr}"
    target.parent.mkdir(parents=True, exist_ok=True)
    produced.replace(target)
    return target


def mirror_ports(source, target):
    # rename the columns to exchange port 1 and port 2
    swap = {"S_1_1": "S_2_2", "S_2_2": "S_1_1", "S_2_1": "S_1_2", "S_1_2": "S_2_1"}
    header, rest = source.read_text().split("\n", 1)
    names = [swap.get(name, name) for name in header.split()]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(" " + "".join(f"{name:<16}" for name in names) + "\n" + rest)


def load_sparameters(path):
    # read by position, independently of rfreduce, for files of the column order S11 S21 S12 S22
    table = np.loadtxt(path, skiprows=1)
    pairs = table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0], pairs[:, 0], pairs[:, 1], pairs[:, 2], pairs[:, 3]


def brute_force_mu(s11, s12, s21, s22, points=200000):
    # mu is the distance from the centre of the load Smith chart to the nearest load that makes
    # |input reflection| = 1. Walk that input reflection around the unit circle and map it back
    # to the load, gamma_load = (gamma_in - S11) / (S22 gamma_in - delta).
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    gamma_in = np.exp(1j * theta)
    delta = s11 * s22 - s12 * s21
    return float(np.min(np.abs(gamma_in - s11) / np.abs(s22 * gamma_in - delta)))


def load_bench(name):
    """Import a command bench of benches/ by its file name."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

"""Tests of the model bench's reductions and of the Verilog-A cell"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from support import CASES, ROOT, load_bench

KNOWN = {"gm": 50e-3, "tau": 2.2e-12, "gin": 0.36e-3, "cin": 104e-15, "gout": 0.27e-3, "cout": 90e-15}


bench = load_bench("model")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    folder = tmp_path_factory.mktemp("osdi")
    result = subprocess.run(
        [openvaf, str(ROOT / "model" / "varline_cell.va"), "-o", str(folder / "varline_cell.osdi")],
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 0, f"openvaf failed:\n{result.stdout}{result.stderr}"
    return folder / "varline_cell.osdi"


def test_tanh_gain_at_small_drive(progress):
    progress("tanh fundamental against its series, 1 - x^2/4")
    for x in (0.02, 0.05, 0.1):
        assert bench.tanh_ratio(x) == pytest.approx(1 - x**2 / 4, abs=2 * x**4)


def test_tanh_compression_point_inverts_the_ratio(progress):
    progress("tanh drive for 0.5, 1 and 3 dB of compression")
    for loss_db in (0.5, 1.0, 3.0):
        ratio = 10 ** (-loss_db / 20)
        assert bench.tanh_ratio(bench.tanh_compression_point(ratio)) == pytest.approx(ratio, abs=1e-6)


def test_fundamental_of_a_known_wave(progress):
    progress("fundamental of a 10 GHz wave with DC and a harmonic, on uneven time points")
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 2e-9], rng.uniform(0, 2e-9, 6000)]))
    omega = 2 * math.pi * 10e9
    wave = 0.3 + 0.2 * np.cos(omega * time) - 0.1 * np.sin(omega * time) + 0.05 * np.cos(2 * omega * time)
    amplitude = bench.fundamental(time, wave, (1e-9, 2e-9))
    assert amplitude == pytest.approx(complex(0.2, 0.1), abs=2e-4)


def test_fundamental_refuses_a_short_run():
    time = np.linspace(0, 1e-9, 2000)
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.fundamental(time, np.sin(time), (1e-9, 2e-9))


def test_cell_parameters_round_trip(compiled, tmp_path, progress):
    progress("Verilog-A cell with known parameters, measured as the bench measures a cell")
    shutil.copyfile(compiled, tmp_path / "varline_cell.osdi")
    shutil.copyfile(CASES / "model_cell_sp.cir", tmp_path / "model_cell_sp.cir")
    result = subprocess.run(
        ["ngspice", "-b", "model_cell_sp.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    columns = ["frequency"] + [name for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2") for _ in (0, 1)]
    row = bench.read_table(tmp_path / "cell_sp.txt", columns)[0]
    s11, s21, s12, s22 = (complex(row[k], row[k + 1]) for k in (1, 3, 5, 7))
    parameters = bench.cell_parameters(bench.two_port_admittance(s11, s21, s12, s22), "test cell")
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-3), name


def test_negative_capacitance_is_refused():
    omega = 2 * math.pi * 10e9
    y = np.array([[1e-3 - 1j * omega * 10e-15, 0], [50e-3, 1e-3 + 1j * omega * 90e-15]])
    with pytest.raises(bench.BenchError, match="cin"):
        bench.cell_parameters(y, "test cell")


def test_leading_transconductance_is_refused():
    omega = 2 * math.pi * 10e9
    y = np.array([[1e-3 + 1j * omega * 100e-15, 0], [50e-3 * np.exp(0.2j), 1e-3 + 1j * omega * 90e-15]])
    with pytest.raises(bench.BenchError, match="tau"):
        bench.cell_parameters(y, "test cell")

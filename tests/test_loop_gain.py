"""Loop gain from a voltage and a current injection"""

import cmath
import math

import pytest

from support import CASES, load_bench

LOOP = {"name": "loop", "probe": "vprobe", "inject": "iprobe", "x": "x", "y": "y"}


bench = load_bench("loop_gain")


def run_case(case, folder):
    # add the bench's own control section to the circuit, so the test runs the same injections
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop.sp"
    deck.write_text((CASES / case).read_text() + "\n" + bench.control(bench.ac_commands([LOOP]) + bench.dc_commands([LOOP])))
    bench.simulate(deck)
    return bench.loop_gain(folder, "loop"), bench.dc_loop_gain(folder, "loop")


def two_pole(frequency):
    s = 2j * math.pi * frequency
    parallel = 1 / (1 / 20e3 + 1 / 20e3)
    return 1e-3 * 100e3 / (1 + s * 100e3 * 159.155e-12) * 1e-3 * parallel / (1 + s * parallel * 1e-12)


def five_pole(frequency):
    return -0.5 / (1 + 2j * math.pi * frequency * 1e3 * 159.155e-12) ** 5


def unity_crossing(gain, low, high):
    # bisect |T| = 1 on a log scale
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low


def test_two_pole_phase_margin(tmp_path, progress):
    progress("run both injections on the two-pole loop with a loaded break")
    points, dc = run_case("loop_two_pole.cir", tmp_path)

    # compare the measured T with the loop's own gain at every frequency
    for frequency, gain in points:
        assert abs(gain / two_pole(frequency) - 1) < 1e-3, f"T at {frequency:g} Hz"
    assert dc == pytest.approx(1000, rel=1e-4)

    # check that a voltage injection alone misreads the loaded break
    _, voltage = bench.read_table(tmp_path / "loop_voltage.txt", "frequency")
    naive = -voltage[0][1] / voltage[0][3]
    assert naive == pytest.approx(2001, rel=1e-3)

    crossover = unity_crossing(two_pole, 1e3, 1e9)
    expected = 180 + math.degrees(cmath.phase(two_pole(crossover)))
    margin, frequency = bench.phase_margin(points)
    progress(f"phase margin {margin:.2f} deg at {frequency / 1e6:.3f} MHz, expected {expected:.2f} deg at {crossover / 1e6:.3f} MHz")
    assert margin == pytest.approx(expected, abs=0.5)
    assert frequency == pytest.approx(crossover, rel=0.01)


def test_five_pole_gain_at_180(tmp_path, progress):
    progress("run both injections on the five-pole positive loop")
    points, dc = run_case("loop_five_pole.cir", tmp_path)
    for frequency, gain in points:
        if abs(five_pole(frequency)) > 1e-4:
            assert abs(gain / five_pole(frequency) - 1) < 1e-3, f"T at {frequency:g} Hz"
    assert dc == pytest.approx(-0.5, rel=1e-4)

    # expect the negative real axis at DC and where each of the five poles lags 72 deg
    crossings = bench.crossings_180(points)
    progress("crossings " + ", ".join(f"{gain:.2f} dB at {frequency:.4g} Hz" for frequency, gain in crossings))
    assert len(crossings) == 2
    (low_frequency, low_gain), (frequency, gain) = crossings
    assert low_frequency == points[0][0]
    assert low_gain == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert frequency == pytest.approx(1e6 * math.tan(math.radians(72)), rel=0.01)
    assert gain == pytest.approx(20 * math.log10(0.5 * math.cos(math.radians(72)) ** 5), abs=0.1)


def test_positive_loop_has_no_phase_margin(tmp_path, progress):
    progress("check that the phase margin search refuses a loop that is positive at DC")
    points, _ = run_case("loop_five_pole.cir", tmp_path)
    with pytest.raises(bench.BenchError, match="positive"):
        bench.phase_margin(points)


def test_loop_without_unity_crossing_fails(progress):
    progress("check that a loop that never reaches 0 dB fails rather than passing")
    points = [(10.0 ** (k / 20), 0.5 / (1 + 1j * 10.0 ** (k / 20) / 1e3)) for k in range(200)]
    with pytest.raises(bench.BenchError, match="never crosses 0 dB"):
        bench.phase_margin(points)
    assert bench.crossings_180(points) == []

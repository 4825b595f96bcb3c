"""Worst-case pick from measure files"""

import pytest

from support import failure, run_rfreduce, simulate

PICKS = ("--min", "gain_min=gain_*", "--max", "gain_max=gain_*", "--max", "nf_max=nf_*", "--min", "nf_min=NF_*")
EXPECTED = {"gain_min": 11.2, "gain_max": 13.1, "nf_max": 5.3, "nf_min": 4.1}
SOURCES = {"gain_min": "gain_ss_m40", "gain_max": "gain_ff_105", "nf_max": "nf_ff_105", "nf_min": "nf_ss_m40"}


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_worst_in_both_orders(tmp_path, progress, order):
    progress(f"print the measures {order} with ngspice and pick the worst")
    path = simulate("measures.cir", tmp_path / "sim", f"{order}.txt", tmp_path / f"{order}.txt")
    result = run_rfreduce("worst", path, *PICKS)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(EXPECTED)
    for line in lines:
        name, value = line.split(" = ")
        assert float(value) == pytest.approx(EXPECTED[name], abs=1e-9), name
        assert f"{name} is the " in result.stderr and f"from {SOURCES[name]} " in result.stderr, name
    progress(", ".join(lines))


def test_padded_entries_across_files(tmp_path, progress):
    progress("read padded entries split over two files")
    first = tmp_path / "first.txt"
    second = tmp_path / "second.txt"
    first.write_text("gain_tt_27          =  1.250000e+01\n\ngain_ss_m40 = 1.120000e+01\n")
    second.write_text("  gain_ff_105\t=\t1.310000e+01  \n")
    result = run_rfreduce("worst", first, second, "--max", "top=gain_*", "--min", "bottom=gain_*")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "top = 13.100000\nbottom = 11.200000\n"


def test_no_matching_entry_fails(tmp_path, progress):
    progress("pick from a pattern that matches nothing")
    path = tmp_path / "measures.txt"
    path.write_text("gain_tt_27 = 1.250000e+01\n")
    message = failure("worst", path, "--max", "gain_max=gain_ss_*")
    assert "no measure matches 'gain_ss_*'" in message
    progress(message)


def test_repeated_name_fails(tmp_path, progress):
    progress("ask for one figure name twice")
    path = tmp_path / "measures.txt"
    path.write_text("gain_tt_27 = 1.250000e+01\n")
    message = failure("worst", path, "--max", "gain=gain_*", "--min", "gain=gain_*")
    assert "figure gain is asked for twice" in message

"""Figures of a non-reciprocal amplifier in both directions"""

import shutil

import numpy as np
import pytest

from support import CASES, brute_force_mu, db, figures, load_sparameters, mirror_ports

AMPLIFIER = CASES / "amplifier"

# hand values of the two files (dir0 has 12 dB from port 1, dir1 has 11 dB from port 2)
EXPECTED = {
    "s21_fwd_db": 12.0,
    "s21_rev_db": 11.0,
    "s21_min_db": 11.0,
    "flat_fwd_db": 2.0,
    "flat_rev_db": 0.8,
    "s11_fwd_db": db(0.1),
    "s22_fwd_db": db(0.2),
    "s11_rev_db": db(0.25),
    "s22_rev_db": db(0.15),
    "rev_iso_fwd_db": -30.0,
    "rev_iso_rev_db": -40.0,
}


def lowest_mu(path):
    frequency, s11, s21, s12, s22 = load_sparameters(path)
    mu = [brute_force_mu(*point) for point in zip(s11, s12, s21, s22)]
    return min(mu), frequency[int(np.argmin(mu))] / 1e9


def test_amplifier_figures(progress):
    progress("reduce the hand-written amplifier files")
    values = figures("sp", AMPLIFIER)

    # The 0.1 GHz and 40 GHz rows lie outside the band and would move flatness and match if counted.
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, abs=1e-5), name

    # compare mu with the brute-force search
    for direction, stem in (("fwd", "sp_dir0.txt"), ("rev", "sp_dir1.txt")):
        mu, frequency = lowest_mu(AMPLIFIER / stem)
        assert values[f"mu_{direction}"] == pytest.approx(mu, rel=1e-6)
        assert values[f"mu_{direction}_ghz"] == pytest.approx(frequency)
    progress(f"mu {values['mu_fwd']:.4f} at {values['mu_fwd_ghz']:g} GHz, {values['mu_rev']:.4f} at {values['mu_rev_ghz']:g} GHz")


def test_worst_gain_in_both_orders(tmp_path, progress):
    progress("mirror the ports so that dir0 has 11 dB and dir1 has 12 dB")
    mirror_ports(AMPLIFIER / "sp_dir1.txt", tmp_path / "sp_dir0.txt")
    mirror_ports(AMPLIFIER / "sp_dir0.txt", tmp_path / "sp_dir1.txt")
    values = figures("sp", tmp_path)
    assert values["s21_fwd_db"] == pytest.approx(11.0, abs=1e-5)
    assert values["s21_rev_db"] == pytest.approx(12.0, abs=1e-5)
    assert values["s21_min_db"] == pytest.approx(11.0, abs=1e-5)

    progress("check that every forward figure is the reverse one of the original")
    flips = {
        "s21_fwd_db": "s21_rev_db",
        "flat_fwd_db": "flat_rev_db",
        "s11_fwd_db": "s22_rev_db",
        "s22_fwd_db": "s11_rev_db",
        "rev_iso_fwd_db": "rev_iso_rev_db",
    }
    for forward, reverse in flips.items():
        assert values[forward] == pytest.approx(EXPECTED[reverse], abs=1e-5), forward
        assert values[reverse] == pytest.approx(EXPECTED[forward], abs=1e-5), reverse


def test_centre_between_grid_points(tmp_path, progress):
    progress("drop the 10 GHz row and check the interpolated gain")
    lines = (AMPLIFIER / "sp_dir0.txt").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(" 1.00000000e+10")]
    assert len(kept) == len(lines) - 1
    (tmp_path / "sp_dir0.txt").write_text("".join(kept))
    shutil.copy(AMPLIFIER / "sp_dir1.txt", tmp_path / "sp_dir1.txt")

    # |S21| is 12.5 dB at 5 GHz and 10 dB at 20 GHz, interpolated linearly in magnitude
    low, high = 10 ** (12.5 / 20), 10 ** (10 / 20)
    centre = db(low + (high - low) * (10 - 5) / (20 - 5))
    values = figures("sp", tmp_path)
    assert values["s21_fwd_db"] == pytest.approx(centre, abs=1e-5)
    assert values["flat_fwd_db"] == pytest.approx(max(13 - centre, centre - 10), abs=1e-5)
    assert values["s21_min_db"] == pytest.approx(min(centre, 11.0), abs=1e-5)
    progress(f"s21 at 10 GHz {values['s21_fwd_db']:.4f} dB")


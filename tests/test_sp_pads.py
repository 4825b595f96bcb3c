"""S-parameter figures of simulated resistive pads"""

import shutil

import pytest

from support import brute_force_mu, db, figures, series, shunt, simulate, sparameters


def test_matched_attenuator(tmp_path, progress):
    progress("simulate the 6 dB pi attenuator")
    run = tmp_path / "run"
    simulate("attenuator_sp.cir", tmp_path / "sim", "sp.txt", run / "sp_dir0.txt")
    shutil.copy(run / "sp_dir0.txt", run / "sp_dir1.txt")

    # hand values from the cascade of shunt, series and shunt resistors
    s11, s12, s21, s22 = sparameters(shunt(150.48) @ series(37.35) @ shunt(150.48))
    assert abs(s21 - 0.5012) < 1e-4
    gain = db(abs(s21))
    mu = 1 / abs(s21) ** 2

    progress("reduce and compare with the hand values")
    values = figures("sp", run)
    for name in ("s21_fwd_db", "s21_rev_db", "s21_min_db", "rev_iso_fwd_db", "rev_iso_rev_db"):
        assert values[name] == pytest.approx(gain, abs=1e-3), name
        assert values[name] == pytest.approx(-6.00, abs=0.01), name
    for name in ("s11_fwd_db", "s22_fwd_db", "s11_rev_db", "s22_rev_db"):
        assert values[name] < -60, name
        assert values[name] == pytest.approx(db(abs(s11)), abs=0.1), name
    assert values["flat_fwd_db"] < 1e-6
    assert values["flat_rev_db"] < 1e-6

    # A matched pad has S11 = S22 = 0, so mu = 1 / |S21|^2, its power loss.
    # The rounded resistor values leave S11 at 3e-6, which moves mu by about 1e-5.
    assert mu == pytest.approx(brute_force_mu(s11, s12, s21, s22), rel=1e-4)
    assert values["mu_fwd"] == pytest.approx(mu, rel=1e-4)
    assert values["mu_rev"] == pytest.approx(mu, rel=1e-4)
    progress(f"s21 {values['s21_fwd_db']:.4f} dB, mu {values['mu_fwd']:.4f}, both as computed")


def test_unmatched_pad_and_swapped_ports(tmp_path, progress):
    progress("simulate the L-pad with each port on the series resistor")
    cases = tmp_path / "cases"
    simulate("lpad_sp.cir", tmp_path / "sim", "sp.txt", cases / "lpad.txt")
    simulate("lpad_swapped_sp.cir", tmp_path / "sim", "sp.txt", cases / "swapped.txt")

    # hand values: S11 = 5/11, S22 = 1/11, S21 = S12 = 4/11
    s11, s12, s21, s22 = sparameters(series(100) @ shunt(100))
    assert (s11, s21, s22) == pytest.approx((5 / 11, 4 / 11, 1 / 11))

    # Port order matters for mu: (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|) is 3 one way, 5/3 the other.
    mu_series_first = brute_force_mu(s11, s12, s21, s22)
    mu_shunt_first = brute_force_mu(s22, s21, s12, s11)
    assert mu_series_first == pytest.approx(3, rel=1e-6)
    assert mu_shunt_first == pytest.approx(5 / 3, rel=1e-6)

    progress("reduce with the series port as port 1 in dir0")
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(cases / "lpad.txt", run / "sp_dir0.txt")
    shutil.copy(cases / "swapped.txt", run / "sp_dir1.txt")
    values = figures("sp", run)
    assert values["s21_fwd_db"] == pytest.approx(db(4 / 11), abs=1e-4)
    assert values["s21_rev_db"] == pytest.approx(db(4 / 11), abs=1e-4)
    assert values["s11_fwd_db"] == pytest.approx(db(5 / 11), abs=1e-4)
    assert values["s22_fwd_db"] == pytest.approx(db(1 / 11), abs=1e-4)
    assert values["s11_rev_db"] == pytest.approx(db(1 / 11), abs=1e-4)
    assert values["s22_rev_db"] == pytest.approx(db(5 / 11), abs=1e-4)
    assert values["mu_fwd"] == pytest.approx(3, rel=1e-5)
    assert values["mu_rev"] == pytest.approx(5 / 3, rel=1e-5)

    progress("swap the files and check that forward and reverse flip")
    shutil.copy(cases / "swapped.txt", run / "sp_dir0.txt")
    shutil.copy(cases / "lpad.txt", run / "sp_dir1.txt")
    swapped = figures("sp", run)
    assert swapped["s11_fwd_db"] == pytest.approx(values["s11_rev_db"], abs=1e-6)
    assert swapped["s22_fwd_db"] == pytest.approx(values["s22_rev_db"], abs=1e-6)
    assert swapped["s11_rev_db"] == pytest.approx(values["s11_fwd_db"], abs=1e-6)
    assert swapped["s22_rev_db"] == pytest.approx(values["s22_fwd_db"], abs=1e-6)
    assert swapped["mu_fwd"] == pytest.approx(values["mu_rev"], rel=1e-6)
    assert swapped["mu_rev"] == pytest.approx(values["mu_fwd"], rel=1e-6)
    progress(f"mu {values['mu_fwd']:.4f} / {values['mu_rev']:.4f} flipped to {swapped['mu_fwd']:.4f} / {swapped['mu_rev']:.4f}")

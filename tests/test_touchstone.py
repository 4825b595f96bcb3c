"""Touchstone files of a signoff run"""

import shutil

import pytest
import skrf

from support import CASES, failure, figures, load_sparameters

AMPLIFIER = CASES / "amplifier"
COMMAND = "signoff sim signoff/varline.toml sp_full sp_low --corner tt,slow_hot --samples 0 --out build/touchstone/run"
CONDITIONS = {"tt": (2.5, 27), "slow_hot": (2.3, 105)}


def make_run(run, core_header="* varline_macro, extracted by Magic"):
    # lay out the folders as signoff sim leaves them, with the lines of run.sp that rfreduce reads
    for bench in ("sp_full", "sp_low"):
        for corner, (supply, temperature) in CONDITIONS.items():
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(AMPLIFIER / "sp_dir0.txt", folder)
            shutil.copy(AMPLIFIER / "sp_dir1.txt", folder)
            (folder / "run.sp").write_text(f"* run at {corner}\n.temp {temperature}\n.param vdd=2.5\n.param vdd={supply}\n.end\n")
    (run / "netlists").mkdir()
    (run / "netlists" / "varline_macro.spice").write_text(f"{core_header}\n.subckt varline_macro a1 b1\n.ends\n")
    (run / "command.txt").write_text(COMMAND + "\n")


def test_round_trip(tmp_path, progress):
    progress("write the Touchstone files of a two-corner run")
    run, out = tmp_path / "run", tmp_path / "out"
    make_run(run)
    figures("touchstone", run, out)
    written = sorted(path.name for path in out.iterdir())
    expected = sorted(
        f"varline_{corner}_{mode}_{direction}.s2p"
        for corner in CONDITIONS
        for mode in ("full", "low")
        for direction in ("fwd", "rev")
    )
    assert written == expected

    progress("read every file back with scikit-rf")
    for corner, (supply, temperature) in CONDITIONS.items():
        for direction, stem in (("fwd", "sp_dir0.txt"), ("rev", "sp_dir1.txt")):
            path = out / f"varline_{corner}_full_{direction}.s2p"
            network = skrf.Network(str(path))
            frequency, s11, s21, s12, s22 = load_sparameters(AMPLIFIER / stem)
            assert network.f == pytest.approx(frequency, rel=1e-12)
            assert network.z0 == pytest.approx(50)
            assert network.s[:, 0, 0] == pytest.approx(s11, rel=1e-8, abs=1e-12)
            assert network.s[:, 1, 0] == pytest.approx(s21, rel=1e-8, abs=1e-12)
            assert network.s[:, 0, 1] == pytest.approx(s12, rel=1e-8, abs=1e-12)
            assert network.s[:, 1, 1] == pytest.approx(s22, rel=1e-8, abs=1e-12)

            # check that the comments say what the file holds
            comments = network.comments
            assert f"corner {corner}, {supply:g} V, {temperature:g} C" in comments
            assert "full mode, mode pin low" in comments
            assert ("dir pin low" if direction == "fwd" else "dir pin high") in comments
            assert "varline_macro from its extracted layout" in comments
            assert f"run: {COMMAND}" in comments
    progress(f"{len(written)} files read back as written")


def test_schematic_core_is_named(tmp_path, progress):
    progress("label a run whose core came from its schematic")
    run, out = tmp_path / "run", tmp_path / "out"
    make_run(run, core_header="* varline_macro schematic")
    figures("touchstone", run, out)
    text = (out / "varline_tt_low_rev.s2p").read_text()
    assert "! varline_macro from its schematic" in text
    assert "extracted" not in text


def test_missing_file_writes_nothing(tmp_path, progress):
    progress("remove one sp_dir1.txt and check that no file is written")
    run, out = tmp_path / "run", tmp_path / "out"
    make_run(run)
    (run / "spec" / "sp_low" / "slow_hot" / "sp_dir1.txt").unlink()
    message = failure("touchstone", run, out)
    assert "slow_hot/sp_dir1.txt: file not found" in message
    assert not out.exists()
    progress(message)


def test_unrecorded_command_fails(tmp_path, progress):
    progress("remove command.txt from the run")
    run = tmp_path / "run"
    make_run(run)
    (run / "command.txt").unlink()
    message = failure("touchstone", run, tmp_path / "out")
    assert "tells which command made this run" in message
    progress(message)


def test_missing_bench_fails(tmp_path, progress):
    progress("remove the sp_low folders")
    run = tmp_path / "run"
    make_run(run)
    shutil.rmtree(run / "spec" / "sp_low")
    message = failure("touchstone", run, tmp_path / "out")
    assert "no corner folders, so the run holds no sp_low results" in message
    progress(message)

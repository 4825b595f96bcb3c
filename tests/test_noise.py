"""Noise figure and noise shares"""

import math
import shutil

import numpy as np
import pytest

from rfreduce.figures import noise_factor
from rfreduce.files import read_noise
from support import CASES, failure, figures, series, shunt, simulate, sparameters

HBT_TOTAL = "onoise_q.xdut.xq1.qnpn13g2"
BRANCH_RESISTANCE = 50.0
BRANCH_CAPACITANCE = 0.3183e-12
GROUPS_OSDI = ("--group", "hbt=q.*", "--group", "rppd=XR1", "--group", "mos=nsg13_hv", "--group", "source=rs")


def test_attenuator_noise_figure(tmp_path, progress):
    progress("simulate the 6 dB pad with a 290 K source at 27 C and 105 C")
    run = tmp_path / "run"
    simulate("attenuator_noise_27.cir", tmp_path / "sim", "noise.txt", run / "noise_dir0.txt")
    simulate("attenuator_noise_105.cir", tmp_path / "sim", "noise.txt", run / "noise_dir1.txt")

    # A pad of loss L at temperature T has F = 1 + (L - 1) T / 290 K, and the source makes 1/F of the output noise.
    _, _, s21, _ = sparameters(shunt(150.48) @ series(37.35) @ shunt(150.48))
    loss = 1 / abs(s21) ** 2
    factor = {direction: 1 + (loss - 1) * (celsius + 273.15) / 290 for direction, celsius in (("fwd", 27), ("rev", 105))}

    progress("reduce and compare with the pad formula")
    values = figures("noise", run, "--group", "source=rs", "--group", "pad=xpad")
    assert values["nf_fwd_db"] == pytest.approx(6.112, abs=0.01)
    assert values["nf_rev_db"] == pytest.approx(6.890, abs=0.01)
    for direction, expected in factor.items():
        assert values[f"nf_{direction}_db"] == pytest.approx(10 * math.log10(expected), abs=2e-3)
        assert values[f"share_source_{direction}"] == pytest.approx(1 / expected, abs=1e-4)
        assert values[f"share_pad_{direction}"] == pytest.approx(1 - 1 / expected, abs=1e-4)
    progress(f"NF {values['nf_fwd_db']:.3f} dB at 27 C and {values['nf_rev_db']:.3f} dB at 105 C")


def branch_noise_factor(frequency):
    # rc_noise_sweep.cir: the branch resistor is at 27 C, the source at 290 K
    omega = 2 * math.pi * np.asarray(frequency)
    admittance = (omega * BRANCH_CAPACITANCE) ** 2 / (1 + (omega * BRANCH_RESISTANCE * BRANCH_CAPACITANCE) ** 2)
    return 1 + (27 + 273.15) / 290 * BRANCH_RESISTANCE * 50 * admittance


def test_swept_noise_figure(tmp_path, progress):
    progress("simulate the shunt RC branch from 2 to 20 GHz")
    run = tmp_path / "run"
    simulate("rc_noise_sweep.cir", tmp_path / "sim", "noise.txt", run / "noise_dir0.txt")
    shutil.copy(run / "noise_dir0.txt", run / "noise_dir1.txt")

    # check the whole curve against the formula
    result = read_noise(run / "noise_dir0.txt")
    assert result.frequency == pytest.approx(np.arange(2, 21) * 1e9)
    assert noise_factor(result) == pytest.approx(branch_noise_factor(result.frequency), rel=1e-5)
    assert branch_noise_factor(10e9) == pytest.approx(1.5175, abs=1e-4)

    progress("pick 10 GHz and 4 GHz from the sweep")
    values = figures("noise", run, "--group", "branch=rp")
    expected = branch_noise_factor(10e9)
    assert values["nf_fwd_db"] == pytest.approx(10 * math.log10(expected), abs=1e-5)
    assert values["share_branch_fwd"] == pytest.approx(1 - 1 / expected, abs=1e-5)
    low = figures("noise", run, "--at", "4e9")
    assert low["nf_rev_db"] == pytest.approx(10 * math.log10(branch_noise_factor(4e9)), abs=1e-5)

    # between grid points the noise factor is interpolated linearly
    progress("read 10.5 GHz between the 10 and 11 GHz rows")
    between = figures("noise", run, "--at", "10.5e9")
    middle = (branch_noise_factor(10e9) + branch_noise_factor(11e9)) / 2
    assert between["nf_fwd_db"] == pytest.approx(10 * math.log10(middle), abs=1e-5)
    progress(f"NF {low['nf_rev_db']:.3f} dB at 4 GHz, {values['nf_fwd_db']:.3f} dB at 10 GHz")


def copy_both(source, run):
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, run / "noise_dir0.txt")
    shutil.copy(source, run / "noise_dir1.txt")


def test_osdi_names_and_parts(tmp_path, progress):
    progress("reduce a noise file with spaced OSDI names and repeated part names")
    copy_both(CASES / "noise_osdi.txt", tmp_path)
    values = figures("noise", tmp_path, *GROUPS_OSDI)

    # device powers in units of 1e-20 V^2/Hz: MOS 25, rppd 16, HBT 144, source 9, total 194
    expected = {"hbt": 144 / 194, "rppd": 16 / 194, "mos": 25 / 194, "source": 9 / 194}
    for direction in ("fwd", "rev"):
        assert values[f"nf_{direction}_db"] == pytest.approx(5.0, abs=1e-4)
        for name, share in expected.items():
            assert values[f"share_{name}_{direction}"] == pytest.approx(share, abs=1e-6), name
    progress(f"HBT share {values['share_hbt_fwd']:.4f}, source share {values['share_source_fwd']:.4f}")


def test_parts_without_total(tmp_path, progress):
    progress("drop the HBT total and check that its parts are summed instead")
    lines = (CASES / "noise_osdi.txt").read_text().split("\n")
    tokens = lines[0].split()
    position = tokens.index(HBT_TOTAL)

    # count columns, not tokens, because the rppd part names contain spaces
    column = sum(token.startswith(("frequency", "inoise_", "onoise_")) for token in tokens[:position])
    values = lines[1].split()
    del tokens[position], values[column]
    source = tmp_path / "noise.txt"
    source.write_text(" " + " ".join(tokens) + "\n " + "  ".join(values) + " \n")
    copy_both(source, tmp_path / "run")
    result = figures("noise", tmp_path / "run", *GROUPS_OSDI)
    assert result["share_hbt_fwd"] == pytest.approx(144 / 194, abs=1e-6)


def test_unbalanced_contributions_fail(tmp_path, progress):
    progress("double onoise_spectrum so that the devices no longer add up")
    lines = (CASES / "noise_osdi.txt").read_text().split("\n")
    values = lines[1].split()
    values[-1] = f"{2 * float(values[-1]):.8e}"
    source = tmp_path / "noise.txt"
    source.write_text(lines[0] + "\n " + "  ".join(values) + " \n")
    copy_both(source, tmp_path / "run")
    message = failure("noise", tmp_path / "run", *GROUPS_OSDI)
    assert "add up to 0.25" in message
    progress(message)


def test_group_without_device_fails(tmp_path, progress):
    progress("ask for a group that matches no device")
    copy_both(CASES / "noise_osdi.txt", tmp_path)
    message = failure("noise", tmp_path, "--group", "switch=nokit_switch")
    assert "group switch (nokit_switch) matches no device" in message
    progress(message)


FLAT_CELL = CASES / "flat_noise" / "flat_cell.spice"
FLAT_GROUPS = ("--netlist", FLAT_CELL, "--flat", "xmacro=flatcell",
               "--group", "cells_f=xcore_xf", "--group", "cells_r=xcore_xr", "--group", "source=rs")


def test_flat_cell_groups(tmp_path, progress):
    progress("simulate a flat cell whose devices carry numbers, not schematic names")
    run = tmp_path / "run"
    simulate("flat_noise/flat_noise.cir", tmp_path / "sim", "noise.txt", run / "noise_dir0.txt")
    shutil.copy(run / "noise_dir0.txt", run / "noise_dir1.txt")
    values = figures("noise", run, *FLAT_GROUPS)

    # Each chain from the input to ground makes the noise current of its total resistance, the
    # source at 290 K and the cell at 300.15 K. x3 belongs to the forward chain only through net_3_1.
    weights = {"cells_f": 300.15 / 3e3, "cells_r": 300.15 / 2e3, "other": 300.15 / 1e3, "source": 290 / 50}
    total = sum(weights.values())
    for name in ("cells_f", "cells_r", "source"):
        assert values[f"share_{name}_fwd"] == pytest.approx(weights[name] / total, rel=1e-3), name
    progress(f"forward chain share {values['share_cells_f_fwd']:.5f}, reverse {values['share_cells_r_fwd']:.5f}")

    # by name alone no device of the flat cell is in a cell group
    message = failure("noise", run, "--group", "cells_f=xcore_xf")
    assert "group cells_f (xcore_xf) matches no device" in message


def test_flat_cell_without_its_devices_fails(tmp_path, progress):
    progress("reduce against a netlist that lacks one of the noisy devices")
    run = tmp_path / "run"
    simulate("flat_noise/flat_noise.cir", tmp_path / "sim", "noise.txt", run / "noise_dir0.txt")
    shutil.copy(run / "noise_dir0.txt", run / "noise_dir1.txt")
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in FLAT_CELL.read_text().splitlines() if not line.startswith("X5")) + "\n")
    message = failure("noise", run, "--netlist", short, "--flat", "xmacro=flatcell", "--group", "cells_f=xcore_xf")
    assert "x5" in message and "not in the flat cell's netlist" in message
    progress(message)
    message = failure("noise", run, "--netlist", FLAT_CELL, "--flat", "xmacro=nokit_cell", "--group", "cells_f=xcore_xf")
    assert "no subcircuit nokit_cell" in message
    message = failure("noise", run, "--flat", "xmacro=flatcell", "--group", "cells_f=xcore_xf")
    assert "--flat needs --netlist" in message

"""Datasheet curves"""

import argparse
import io
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from rfreduce import ReduceError  # noqa: E402
from rfreduce.figures import check_covered, db, noise_factor  # noqa: E402
from rfreduce.files import core_source, read_conditions, read_noise, read_sparameters, run_command  # noqa: E402
from results import TYPICAL, ResultsError, read_config  # noqa: E402

CONFIG = ROOT / "signoff" / "varline.toml"
DOC = ROOT / "doc"
SP_SPAN = (0.1e9, 40e9)
BAND = (2e9, 20e9)
CENTRE = 10e9
FREQUENCY_TOLERANCE = 1e-9
SIZE = (9, 6)
DPI = 100
# Draw fwd wide and pale under a thin dashed rev, because the two directions mirror each
# other and would hide one another.
DIRECTIONS = (("fwd", "dir0", {"linestyle": "-", "linewidth": 2.4, "alpha": 0.45}), ("rev", "dir1", {"linestyle": "--", "linewidth": 1.0}))
PALETTE = 64
MODES = (("sp_full", "full mode"), ("sp_low", "low-power mode"))

# gain, input match and output match of each direction as (row, column) of S
TERMS = {"fwd": ((1, 0), (0, 0), (1, 1)), "rev": ((0, 1), (1, 1), (0, 0))}
TERM_TITLES = ("S21, gain (dB)", "S11, input match (dB)", "S22, output match (dB)")


def report(message):
    print(f"curves: {message}", flush=True)


def source(run):
    if core_source(run) == "extracted layout":
        return "extracted varline_macro"
    return "varline_macro schematic"


def caption(figure, runs):
    lines = []
    for what, run in runs:
        lines += textwrap.wrap(f"{what}: {source(run)}, other cells from schematics, run by {run_command(run)}", 140)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, va="bottom", family="monospace")


def span_mask(frequency, span, path):
    check_covered(frequency, *span, "plotted span", path)
    low, high = span
    mask = (frequency >= low * (1 - FREQUENCY_TOLERANCE)) & (frequency <= high * (1 + FREQUENCY_TOLERANCE))
    if np.count_nonzero(mask) < 2:
        raise ReduceError(f"{path}: fewer than two points from {low / 1e9:g} to {high / 1e9:g} GHz, nothing to draw")
    return mask


def centre_row(frequency, path):
    rows = np.flatnonzero(np.isclose(frequency, CENTRE, rtol=FREQUENCY_TOLERANCE, atol=0))
    if not rows.size:
        raise ReduceError(f"{path}: no row at {CENTRE / 1e9:g} GHz")
    return rows[0]


def corner_folders(run, bench, corners):
    folders = []
    for name in corners:
        folder = run / "spec" / bench / name
        if not folder.is_dir():
            raise ReduceError(f"{folder}: no such run folder")
        supply, temperature = read_conditions(folder)
        folders.append((f"{name} ({supply:g} V, {temperature:g} C)", folder))
    return folders


def colour(index):
    return f"C{index}"


def direction_label(direction):
    return f"{direction} (dir {'low' if direction == 'fwd' else 'high'})"


def legend(figure, labels):
    handles = [Line2D([], [], color=colour(index), label=label) for index, label in enumerate(labels)]
    handles += [Line2D([], [], color="black", label=direction_label(direction), **style) for direction, _, style in DIRECTIONS]
    figure.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.955), ncol=3, fontsize=8, frameon=False)


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # cut the palette to keep the file small
    return Image.open(buffer).convert("RGB").quantize(PALETTE, dither=Image.Dither.NONE)


def plot_sparameters(run, corners):
    figure, axes = plt.subplots(2, 3, figsize=SIZE, sharex=True)
    worst, labels = {}, []
    for row, (bench, mode) in enumerate(MODES):
        folders = corner_folders(run, bench, corners)
        labels = labels or [label for label, _ in folders]
        for index, (_, folder) in enumerate(folders):
            for direction, stem, style in DIRECTIONS:
                network = read_sparameters(folder / f"sp_{stem}.txt")
                shown = span_mask(network.f, SP_SPAN, network.name)
                band = span_mask(network.f, BAND, network.name)
                for column, (i, j) in enumerate(TERMS[direction]):
                    values = db(network.s_mag[:, i, j])
                    axes[row, column].plot(network.f[shown] / 1e9, values[shown], color=colour(index), **style)

                    # keep the lowest in-band gain and the highest in-band reflection for the log
                    value = float(np.min(values[band]) if column == 0 else np.max(values[band]))
                    key = (mode, column)
                    if key not in worst or (value < worst[key][0] if column == 0 else value > worst[key][0]):
                        worst[key] = (value, f"{folder.name} {direction}")

    # label the panels
    for row, (_, mode) in enumerate(MODES):
        for column, title in enumerate(TERM_TITLES):
            axis = axes[row, column]
            if row == 0:
                axis.set_title(title, fontsize=9)
            if column == 0:
                axis.set_ylabel(mode, fontsize=9)
            axis.grid(True, linewidth=0.4)
            axis.tick_params(labelsize=8)
            axis.set_xlim(SP_SPAN[0] / 1e9, SP_SPAN[1] / 1e9)
            if row == 1:
                axis.set_xlabel("frequency (GHz)", fontsize=8)
            value, where = worst[(mode, column)]
            kind = "lowest" if column == 0 else "highest"
            report(f"{title.split(',')[0]} {mode}, {kind} from 2 to 20 GHz: {value:.2f} dB ({where})")
    legend(figure, labels)
    figure.suptitle(f"Varline S-parameters, {source(run)}. The rev curves show S12, S22 and S11, with rf2 as input.", fontsize=10)
    caption(figure, [("sp_full and sp_low", run)])
    figure.subplots_adjust(left=0.08, right=0.98, top=0.82, bottom=0.15, hspace=0.15, wspace=0.22)
    return "sparameters.png", render(figure)


def plot_noise_figure(run, corners):
    figure, axis = plt.subplots(figsize=SIZE)
    folders = corner_folders(run, "noise", corners)
    worst = None
    for index, (_, folder) in enumerate(folders):
        for direction, stem, style in DIRECTIONS:
            result = read_noise(folder / f"noise_{stem}.txt", split_devices=False)
            shown = span_mask(result.frequency, BAND, result.path)
            noise_db = 10 * np.log10(noise_factor(result)[shown])
            axis.plot(result.frequency[shown] / 1e9, noise_db, color=colour(index), marker=".", **style)
            highest = int(np.argmax(noise_db))
            if worst is None or noise_db[highest] > worst[0]:
                worst = (noise_db[highest], f"{folder.name} {direction} at {result.frequency[shown][highest] / 1e9:g} GHz")
    report(f"noise figure, highest from 2 to 20 GHz: {worst[0]:.2f} dB ({worst[1]})")

    axis.set_xlabel("frequency (GHz)", fontsize=9)
    axis.set_ylabel("noise figure (dB)", fontsize=9)
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axis.grid(True, linewidth=0.4)
    axis.tick_params(labelsize=8)
    legend(figure, [label for label, _ in folders])
    figure.suptitle(f"Varline noise figure, full mode, source at 290 K, {source(run)}", fontsize=10)
    caption(figure, [("noise", run)])
    figure.subplots_adjust(left=0.08, right=0.98, top=0.84, bottom=0.12)
    return "noise_figure.png", render(figure)


def sweep_points(run, setting):
    bench_folder = run / "spec" / "sp_full"
    folders = sorted(bench_folder.glob(f"{TYPICAL}_{setting}_*"))
    if len(folders) < 2:
        raise ReduceError(f"{bench_folder}: {len(folders)} folders {TYPICAL}_{setting}_*, a sweep needs two or more")

    # read S21 at 10 GHz in both directions at each point
    points = []
    for folder in folders:
        supply, temperature = read_conditions(folder)
        gains = {}
        for direction, stem, _ in DIRECTIONS:
            network = read_sparameters(folder / f"sp_{stem}.txt")
            i, j = TERMS[direction][0]
            gains[direction] = float(db(network.s_mag[centre_row(network.f, network.name), i, j]))
        points.append((supply, temperature, gains))

    # check that the other setting stays put across the sweep
    swept, held = (0, 1) if setting == "vdd" else (1, 0)
    if len({point[held] for point in points}) != 1:
        raise ReduceError(f"{bench_folder}: the {setting} sweep does not hold {'temperature' if setting == 'vdd' else 'supply'} constant")
    points.sort(key=lambda point: point[swept])
    return [point[swept] for point in points], points[0][held], {direction: [point[2][direction] for point in points] for direction, _, _ in DIRECTIONS}


def plot_gain_supply_temperature(supply_run, temperature_run):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    supplies, temperature, supply_gains = sweep_points(supply_run, "vdd")
    temperatures, supply, temperature_gains = sweep_points(temperature_run, "temp")
    panels = (
        (axes[0], supplies, supply_gains, "supply (V)", f"against supply at {temperature:g} C"),
        (axes[1], temperatures, temperature_gains, "temperature (C)", f"against temperature at {supply:g} V"),
    )
    for axis, settings, gains, label, title in panels:
        for direction, _, style in DIRECTIONS:
            axis.plot(settings, gains[direction], color=colour(0), marker="o", label=direction_label(direction), **style)
            report(f"S21 {direction} {title}: {min(gains[direction]):.2f} to {max(gains[direction]):.2f} dB")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel(label, fontsize=9)
        axis.grid(True, linewidth=0.4)
        axis.tick_params(labelsize=8)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("S21 at 10 GHz (dB)", fontsize=9)
    figure.suptitle(f"Varline gain at 10 GHz, full mode, typical process, {source(supply_run)}", fontsize=10)
    caption(figure, [("supply", supply_run), ("temperature", temperature_run)])
    figure.subplots_adjust(left=0.08, right=0.98, top=0.88, bottom=0.17, wspace=0.08)
    return "gain_supply_temperature.png", render(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves into doc/ from signoff run folders.")
    parser.add_argument("--corners", type=Path, default=ROOT / "build" / "signoff" / "varline", help="run with sp_full, sp_low and noise at every corner (default: the whole sign-off run)")
    parser.add_argument("--supply", type=Path, default=ROOT / "build" / "curves" / "supply", help="run of sp_full at tt with --at vdd=...")
    parser.add_argument("--temperature", type=Path, default=ROOT / "build" / "curves" / "temperature", help="run of sp_full at tt with --at temp=...")
    arguments = parser.parse_args(argv)

    try:
        _, _, _, corners = read_config(CONFIG)
        names = list(corners)
        report(f"corners {', '.join(names)} from {arguments.corners}")
        images = [plot_sparameters(arguments.corners, names), plot_noise_figure(arguments.corners, names)]
        report(f"sweeps from {arguments.supply} and {arguments.temperature}")
        images.append(plot_gain_supply_temperature(arguments.supply, arguments.temperature))
    except (ReduceError, ResultsError) as error:
        report(f"error: {error}, no plot written")
        return 2

    # write the plots only once all of them are drawn
    for name, image in images:
        target = DOC / name
        image.save(target, optimize=True)
        report(f"wrote {target.relative_to(ROOT)}, {target.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Varline model compression and two-tone sweeps"""

import argparse
import csv
import importlib.util
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
DIRECTIONS = ("fwd", "rev")
FREQUENCIES_GHZ = (2, 4, 6, 8, 10, 12, 14, 16, 18, 20)
CURVE_GHZ = 10

# Two tones 200 MHz apart put every product on a 100 MHz grid, so a 10 ns window holds
# whole periods of all of them. Each level settles for 2 ns first.
TONE_OFFSET = 100e6
TONE_DBM = (-20, -15, -10)
TONE_STEP_S = 12e-9
TONE_WINDOW_S = 10e-9
IM3_SLOPE = (2.5, 3.5)

# The transistor amplifier is checked at 10 GHz at tt alone, because a step takes 8 ns to
# settle on transistors. Its deck stops at 51 ns.
CHECK_CORNER = "tt"
CHECK_DBM = (-30, -15, -10, -6, -3, 0, 3)
CHECK_STEPS_S = (3e-9,) + (8e-9,) * 6
CHECK_WINDOW_S = 2e-9

COMPRESSION_TABLE = DOC / "compression.csv"
CHECK_TABLE = DOC / "compression_transistors.csv"
COMPRESSION_POINTS = DOC / "compression_points.csv"
TWO_TONE_TABLE = DOC / "two_tone.csv"
SUMMARY = DOC / "linearity.md"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


class SweepError(Exception):
    pass


def progress(message):
    print(f"linearity: {message}", file=sys.stderr, flush=True)


# cell parameters of each corner

def read_corners(run):
    """Read the model bench's parameters and the folder of each corner in a signoff sim run."""
    # ngspice loads the kit's compiled models from the run's own start-up file
    init = run / "spice" / ".spiceinit"
    if not init.is_file():
        raise SweepError(f"{init}: no such file")
    os.environ["SPICE_USERINIT_DIR"] = str(init.parent)
    os.environ["PDK"] = "ihp-sg13g2"
    corners = {}
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        path = folder / "model.json"
        if not path.is_file():
            raise SweepError(f"{path}: no such file; the model bench did not finish at {corner}")
        for name in ("header.spice", "cells.spice"):
            if not (folder / name).is_file():
                raise SweepError(f"{folder / name}: no such file")
        corners[corner] = (folder, json.loads(path.read_text()))
    return corners


def cells_of(result, direction):
    entry = result["directions"][direction]
    return {int(k): cell for k, cell in entry["cells"].items()}, entry["isat"]


# compression

def compression_job(job):
    corner, folder, result, direction, frequency_ghz, work = job
    cells, isat = cells_of(result, direction)
    run = work / f"compression_{corner}_{direction}_{frequency_ghz:g}"
    try:
        point, table = bench.model_compression(
            run, folder / "header.spice", folder / "cells.spice", direction, cells, isat, frequency_ghz * 1e9
        )
        status = "ok"
    except bench.BenchError as error:
        point, table, status = float("nan"), [], str(error)
    return corner, direction, frequency_ghz, point, table, status


def cell_probe(kind, k, node):
    """A node of cell k of a set inside the extracted macro, as the transistor deck saves it."""
    return f"v(xdut.xmacro.xcore_x{kind}{k}_{node})"


def probe_columns():
    lines = [f"v(xdut.{line}{k})" for line in "ab" for k in (1, 2, 3, 4)]
    cells = [cell_probe(kind, k, node) for node in ("mid", "e1a") for kind in "fr" for k in (1, 2, 3, 4)]
    return ["time", "v(rf1)", "v(rf2)", *lines, *cells]


def peak_vce(data, start, stop):
    """Largest collector-emitter voltage of the 16 cell HBTs over a window."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    peak = 0.0
    for kind, collector in (("f", "b"), ("r", "a")):
        for k in (1, 2, 3, 4):
            middle = data[cell_probe(kind, k, "mid")][inside]
            emitter = data[cell_probe(kind, k, "e1a")][inside]
            line = data[f"v(xdut.{collector}{k})"][inside]
            peak = max(peak, float(np.max(line - middle)), float(np.max(middle - emitter)))
    return peak


def transistor_job(job):
    """Gain against input power of the transistor amplifier, macro extracted, with the peak VCE."""
    corner, folder, direction, work = job
    header, netlist = folder / "header.spice", folder / "cells.spice"
    driven, output = (1, 2) if direction == "fwd" else (2, 1)
    emf = [bench.available_emf(p) for p in CHECK_DBM]
    extra = f".param w{driven}=1 w{output}=0\n" + bench.envelope(emf, CHECK_STEPS_S)
    deck = bench.write_deck(work / f"transistors_{corner}_{direction}", "amplifier_tran.sp",
                            bench.bench_setup(header, netlist, direction, extra))
    rows = []
    try:
        bench.simulate(deck)
        columns = probe_columns()
        table = bench.read_table(deck.parent / "amplifier_tran.txt", columns)
        data = {name: table[:, n] for n, name in enumerate(columns)}
        for pin, end in zip(CHECK_DBM, np.cumsum(CHECK_STEPS_S)):
            window = (end - CHECK_WINDOW_S, end)
            pout = bench.power_dbm(abs(bench.fundamental(data["time"], data[f"v(rf{output})"], window)))
            rows.append((pin, pout, pout - pin, peak_vce(data, *window)))
        status = "ok"
    except bench.BenchError as error:
        status = str(error)
    return corner, direction, rows, status


def two_tone_job(job):
    corner, folder, result, direction, frequency_ghz, work = job
    cells, isat = cells_of(result, direction)
    run = bench.model_folder(work, f"two_tone_{corner}_{direction}_{frequency_ghz:g}")
    frequency = frequency_ghz * 1e9
    low, high = frequency - TONE_OFFSET, frequency + TONE_OFFSET
    driven, output = (1, 2) if direction == "fwd" else (2, 1)
    emf = [bench.available_emf(p) for p in TONE_DBM]
    extra = f".param flow={low:g} fhigh={high:g} w{driven}=1 w{output}=0\n"
    extra += bench.envelope(emf, [TONE_STEP_S] * len(emf))
    setup = bench.model_setup(folder / "header.spice", folder / "cells.spice", direction, cells, isat, extra)
    rows = []
    try:
        deck = bench.write_deck(run, "model_two_tone.sp", setup)
        bench.simulate(deck)
        table = bench.read_table(run / "model_two_tone.txt", ["time", "v(rf1)", "v(rf2)"])
        time, voltage = table[:, 0], table[:, output]
        for k, pin in enumerate(TONE_DBM):
            window = ((k + 1) * TONE_STEP_S - TONE_WINDOW_S, (k + 1) * TONE_STEP_S)

            def power(f):
                return bench.power_dbm(max(abs(bench.fundamental(time, voltage, window, f)), 1e-30))

            fundamental = min(power(low), power(high))
            im3 = max(power(2 * low - high), power(2 * high - low))
            rows.append([pin, fundamental, im3, fundamental + (fundamental - im3) / 2])
        slope = (rows[1][2] - rows[0][2]) / (TONE_DBM[1] - TONE_DBM[0])
        status = "ok" if IM3_SLOPE[0] <= slope <= IM3_SLOPE[1] else f"third-order slope {slope:.2f} dB/dB"
    except bench.BenchError as error:
        status = str(error)
    return corner, direction, frequency_ghz, rows, status


def run_jobs(function, jobs, cores):
    with ProcessPoolExecutor(max_workers=cores) as pool:
        for result in pool.map(function, jobs):
            yield result


def jobs_for(corners, work):
    return [
        (corner, folder, result, direction, frequency, work)
        for corner, (folder, result) in corners.items()
        for direction in DIRECTIONS
        for frequency in FREQUENCIES_GHZ
    ]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)
    progress(f"wrote {path.relative_to(ROOT)}")


def read_csv(path):
    if not path.is_file():
        raise SweepError(f"{path}: no such file; run make compression first")
    with open(path, newline="") as file:
        return list(csv.DictReader(file))


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    import io

    from PIL import Image

    # cut the palette to keep the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    Image.open(buffer).convert("RGB").quantize(64, dither=Image.Dither.NONE).save(path, optimize=True)
    progress(f"wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB")


def plot_compression(rows, check, command):
    plt = pyplot()
    figure, (power_axis, gain_axis) = plt.subplots(1, 2, figsize=(9, 4.5))
    measured = [r for r in check if r["status"] == "ok"]
    if measured:
        pin = [float(r["pin_dbm"]) for r in measured]
        for axis, name in ((power_axis, "pout_dbm"), (gain_axis, "gain_db")):
            axis.plot(pin, [float(r[name]) for r in measured], color="black", linestyle=":", marker="x",
                      label=f"{measured[0]['corner']}, transistors")
    for corner in CORNERS:
        points = [r for r in rows if r["corner"] == corner and r["direction"] == "fwd" and float(r["freq_ghz"]) == CURVE_GHZ]
        if not points:
            raise SweepError(f"no {CURVE_GHZ} GHz compression points at {corner}")
        pin = [float(r["pin_dbm"]) for r in points]
        power_axis.plot(pin, [float(r["pout_dbm"]) for r in points], marker=".", label=corner)
        gain_axis.plot(pin, [float(r["gain_db"]) for r in points], marker=".", label=corner)
    power_axis.set(xlabel="available input power (dBm)", ylabel="output power (dBm)")
    gain_axis.set(xlabel="available input power (dBm)", ylabel="gain (dB)")
    for axis in (power_axis, gain_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Output power and gain at {CURVE_GHZ} GHz, forward, full mode (model; x: extracted layout)", fontsize=10)
    figure.text(0.01, 0.01, f"run: {command}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    save(figure, DOC / "compression.png")


def plot_band(points, tones, command):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(9, 4.5))
    for corner in CORNERS:
        compression = [r for r in points if r["corner"] == corner and r["direction"] == "fwd" and r["status"] == "ok"]
        intercept = [r for r in tones if r["corner"] == corner and r["direction"] == "fwd" and r["status"] == "ok"
                     and float(r["pin_dbm_per_tone"]) == TONE_DBM[0]]
        line, = axis.plot([float(r["freq_ghz"]) for r in compression], [float(r["op1db_dbm"]) for r in compression],
                          marker="o", label=f"OP1dB {corner}")
        axis.plot([float(r["freq_ghz"]) for r in intercept], [float(r["oip3_dbm"]) for r in intercept],
                  marker="s", linestyle="--", color=line.get_color(), label=f"OIP3 {corner}")
    axis.set(xlabel="frequency (GHz)", ylabel="output power (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Output 1 dB compression and third-order intercept, forward, full mode (model)", fontsize=10)
    figure.text(0.01, 0.01, f"run: {command}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, DOC / "linearity_band.png")


# summary

def compression_point(rows):
    """Output power where the gain has fallen 1 dB below that of the first row, or None."""
    return bench.output_compression_point([(float(r["pin_dbm"]), float(r["pout_dbm"]), float(r["gain_db"])) for r in rows])


def crossing_power(rows, key, limit):
    """Output power where a column first reaches a limit, or None."""
    for k in range(1, len(rows)):
        low, high = float(rows[k - 1][key]), float(rows[k][key])
        if low < limit <= high:
            share = (limit - low) / (high - low)
            return float(rows[k - 1]["pout_dbm"]) + share * (float(rows[k]["pout_dbm"]) - float(rows[k - 1]["pout_dbm"]))
    return None


def text(value, unit):
    return "not reached" if value is None else f"{value:.2f} {unit}"


def summary(corners, points, tones, check, commands):
    lines = [
        "# Varline model linearity",
        "",
        "Generated by model/linearity.py. The sweeps come from the Verilog-A model, with cell",
        "parameters taken by the model bench at each corner from varline_macro, the whole drawn",
        "macro, extracted. The transistor check simulates the whole amplifier with varline_macro",
        "extracted and the coils from their schematic.",
        "",
    ]
    for name, command in commands.items():
        lines.append(f"- {name}: `{command}`")

    # cell parameters
    lines += ["", "## Cell parameters", "",
              "Cell 2 of the direction in use, as the model bench measured it in place at 10 GHz.", "",
              "| corner | direction | gm (mS) | tau (ps) | gin (mS) | cin (fF) | gout (mS) | cout (fF) | isat (mA) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, (_, result) in corners.items():
        for direction in DIRECTIONS:
            cells, isat = cells_of(result, direction)
            cell = cells[bench.SATURATION_POSITION]
            lines.append(f"| {corner} | {direction} | {cell['gm'] * 1e3:.2f} | {cell['tau'] * 1e12:.2f} | "
                         f"{cell['gin'] * 1e3:.3f} | {cell['cin'] * 1e15:.1f} | {cell['gout'] * 1e3:.3f} | "
                         f"{cell['cout'] * 1e15:.1f} | {isat * 1e3:.2f} |")

    # transistor check
    measured = [r for r in check if r["status"] == "ok"]
    lines += ["", "## Transistor check", ""]
    if measured:
        first = measured[0]
        model_rows = [r for r in points if r["corner"] == first["corner"] and r["direction"] == first["direction"]
                      and float(r["freq_ghz"]) == float(first["freq_ghz"])]
        model_point = float(model_rows[0]["op1db_dbm"]) if model_rows and model_rows[0]["status"] == "ok" else None
        lines += [
            f"At {first['corner']}, {first['direction']}, {first['freq_ghz']} GHz, on transistors: output 1 dB compression "
            f"{text(compression_point(measured), 'dBm')} (model {text(model_point, 'dBm')}), and the peak collector-emitter "
            f"voltage of the cell HBTs reaches 1.5 V at an output power of {text(crossing_power(measured, 'vce_peak_v', 1.5), 'dBm')}.",
            "",
            "| input (dBm) | output (dBm) | gain (dB) | peak VCE (V) |",
            "|---|---|---|---|",
        ]
        lines += [f"| {r['pin_dbm']} | {float(r['pout_dbm']):.2f} | {float(r['gain_db']):.2f} | {float(r['vce_peak_v']):.3f} |"
                  for r in measured]
    else:
        lines.append(f"The transistor check failed: {check[0]['status']}.")

    # band
    lines += ["", "## Across the band", "",
              "| corner | direction | frequency (GHz) | gain (dB) | OP1dB (dBm) | OIP3 (dBm) | status |",
              "|---|---|---|---|---|---|---|"]
    intercepts = {(r["corner"], r["direction"], r["freq_ghz"]): r for r in tones if float(r["pin_dbm_per_tone"]) == TONE_DBM[0]}
    for row in points:
        key = (row["corner"], row["direction"], row["freq_ghz"])
        tone = intercepts.get(key)
        oip3 = f"{float(tone['oip3_dbm']):.2f}" if tone and tone["status"] == "ok" else "not measured"
        status = "; ".join(sorted({row["status"], tone["status"] if tone else "no two-tone run"}))
        gain = f"{float(row['gain_db']):.2f}" if row["gain_db"] else ""
        op1db = f"{float(row['op1db_dbm']):.2f}" if row["status"] == "ok" else "not reached"
        lines.append(f"| {row['corner']} | {row['direction']} | {row['freq_ghz']} | {gain} | {op1db} | {oip3} | {status} |")
    SUMMARY.write_text("\n".join(lines) + "\n")
    progress(f"wrote {SUMMARY.relative_to(ROOT)}")


# commands

def compression(arguments, command):
    corners = read_corners(arguments.run)
    work = arguments.work
    rows, points, failed = [], [], 0

    # the transistor check runs beside the model sweep
    check = ProcessPoolExecutor(max_workers=1)
    check_future = check.submit(transistor_job, (CHECK_CORNER, corners[CHECK_CORNER][0], "fwd", work))

    for corner, direction, frequency, point, table, status in run_jobs(compression_job, jobs_for(corners, work), arguments.cores):
        progress(f"{corner} {direction} {frequency} GHz: OP1dB {point:.2f} dBm ({status})")
        failed += status != "ok"
        for pin, pout, gain in table:
            rows.append([corner, direction, frequency, pin, f"{pout:.3f}", f"{gain:.3f}"])
        small = f"{table[0][2]:.3f}" if table else ""
        points.append([corner, direction, frequency, small, f"{point:.3f}", status, command])
    write_csv(COMPRESSION_TABLE, ["corner", "direction", "freq_ghz", "pin_dbm", "pout_dbm", "gain_db"], rows)

    corner, direction, levels, status = check_future.result()
    check.shutdown()
    listing = ", ".join(f"{pin:+d} dBm {gain:.2f} dB {vce:.2f} V" for pin, _, gain, vce in levels)
    progress(f"transistors at {corner}, {direction}, {CURVE_GHZ} GHz, gain and peak VCE: {listing} ({status})")
    failed += status != "ok"
    header = ["corner", "direction", "freq_ghz", "pin_dbm", "pout_dbm", "gain_db", "vce_peak_v", "status", "command"]
    check_rows = [[corner, direction, CURVE_GHZ, pin, f"{pout:.3f}", f"{gain:.3f}", f"{vce:.3f}", status, command]
                  for pin, pout, gain, vce in levels]
    write_csv(CHECK_TABLE, header, check_rows or [[corner, direction, CURVE_GHZ, "", "", "", "", status, command]])
    write_csv(COMPRESSION_POINTS, ["corner", "direction", "freq_ghz", "gain_db", "op1db_dbm", "status", "command"], points)
    plot_compression(read_csv(COMPRESSION_TABLE), read_csv(CHECK_TABLE), command)
    return failed


def two_tone(arguments, command):
    corners = read_corners(arguments.run)
    points = read_csv(COMPRESSION_POINTS)
    rows, failed = [], 0
    for corner, direction, frequency, levels, status in run_jobs(two_tone_job, jobs_for(corners, arguments.work), arguments.cores):
        oip3 = f"{levels[0][3]:.2f}" if levels else "none"
        progress(f"{corner} {direction} {frequency} GHz: OIP3 {oip3} dBm ({status})")
        failed += status != "ok"
        for pin, fundamental, im3, intercept in levels or [[TONE_DBM[0], math.nan, math.nan, math.nan]]:
            rows.append([corner, direction, frequency, pin, f"{fundamental:.3f}", f"{im3:.3f}", f"{intercept:.3f}", status, command])
    write_csv(TWO_TONE_TABLE, ["corner", "direction", "freq_ghz", "pin_dbm_per_tone", "pout_dbm_per_tone", "im3_dbm", "oip3_dbm", "status", "command"], rows)
    tones = read_csv(TWO_TONE_TABLE)
    plot_band(points, tones, command)
    commands = {"compression": points[0]["command"], "two-tone": command}
    summary(corners, points, tones, read_csv(CHECK_TABLE), commands)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["compression", "two-tone"])
    parser.add_argument("--run", type=Path, required=True, help="signoff sim folder of the model bench at the four corners")
    parser.add_argument("--work", type=Path, required=True, help="folder for the sweep's own decks")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--command", required=True, help="the make command, quoted in the tables")
    arguments = parser.parse_args(argv)
    arguments.run = arguments.run.resolve()
    arguments.work = arguments.work.resolve()
    try:
        failed = (compression if arguments.sweep == "compression" else two_tone)(arguments, arguments.command)
    except (SweepError, bench.BenchError) as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"linearity: {failed} sweep points failed; they are recorded in the tables", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

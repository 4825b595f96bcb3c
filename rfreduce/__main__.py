"""rfreduce command line"""

import argparse
import math
import re
import sys
from pathlib import Path

from rfreduce import ReduceError
from rfreduce.figures import check_entries, expand_braces, noise_figures, pick_measure, sparameter_figures
from rfreduce.files import (core_source, read_conditions, read_flat_cell, read_measures, read_noise, read_sparameters,
                            run_command, write_touchstone)

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DIRECTIONS = (("fwd", "dir0"), ("rev", "dir1"))
MODES = (("sp_full", "full", "full mode, mode pin low"), ("sp_low", "low", "low-power mode, mode pin high"))
DIR_STATES = {"fwd": "dir pin low, gain from rf1 to rf2 (S21)", "rev": "dir pin high, gain from rf2 to rf1 (S12)"}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ReduceError(message)


def report(message):
    print(f"rfreduce: {message}", file=sys.stderr)


def emit(lines):
    names = [name for name, _ in lines]
    for name in names:
        if names.count(name) > 1:
            raise ReduceError(f"figure {name} is asked for twice")
    for name, value in lines:
        if math.isnan(value):
            raise ReduceError(f"figure {name} is NaN")
    for name, value in lines:
        print(f"{name} = {value:.6f}")


def named_pattern(text):
    name, separator, pattern = text.partition("=")
    if not separator or not NAME.match(name) or not pattern:
        raise ReduceError(f"expected NAME=PATTERN, found '{text}'")
    return name, pattern


def expected_names(patterns):
    names = set()
    for pattern in patterns:
        try:
            expanded = expand_braces(pattern)
        except ValueError as error:
            raise ReduceError(f"--expect '{pattern}': {error}") from None
        for name in expanded:
            if not NAME.match(name):
                raise ReduceError(f"--expect '{pattern}' gives '{name}', which is no entry name")
            if name.lower() in names:
                raise ReduceError(f"--expect '{pattern}' names {name} a second time")
            names.add(name.lower())
    return names


def run_sp(arguments):
    networks = {}
    for direction, stem in DIRECTIONS:
        path = arguments.dir / f"sp_{stem}.txt"
        networks[direction] = read_sparameters(path)
        frequency = networks[direction].f
        report(f"read {path}, {len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    figures = sparameter_figures(networks["fwd"], networks["rev"], arguments.at, arguments.band, arguments.mu_band)
    return list(figures.items())


def run_noise(arguments):
    groups = [named_pattern(text) for text in arguments.group]
    flat = None
    if arguments.flat:
        if not arguments.netlist:
            raise ReduceError("--flat needs --netlist")
        instance, cell = named_pattern(arguments.flat)
        flat = (instance.lower(), read_flat_cell(arguments.netlist, cell))
        report(f"read {arguments.netlist}, {len(flat[1])} instances in {cell}")
    lines = []
    for direction, stem in DIRECTIONS:
        path = arguments.dir / f"noise_{stem}.txt"
        result = read_noise(path)
        report(f"read {path}, {len(result.frequency)} rows, {len(result.devices)} device totals")
        for name, value in noise_figures(result, arguments.at, groups, flat).items():
            if name == "nf_db":
                lines.append((f"nf_{direction}_db", value))
            else:
                lines.append((f"{name}_{direction}", value))

    # list noise figures ahead of shares
    lines.sort(key=lambda line: not line[0].startswith("nf_"))
    return lines


def run_worst(arguments):
    if not arguments.expect:
        raise ReduceError("worst needs --expect with every entry that the files must hold")
    if not arguments.picks:
        raise ReduceError("worst needs at least one --max or --min")
    expected = expected_names(arguments.expect)
    measures = []
    for path in arguments.files:
        entries = read_measures(path)
        report(f"read {path}, {len(entries)} entries")
        measures.extend(entries)
    check_entries(measures, expected)
    report(f"found each of the {len(expected)} expected entries once")

    lines = []
    for kind, text in arguments.picks:
        name, pattern = named_pattern(text)
        measure = pick_measure(measures, pattern, kind == "max")
        report(f"{name} is the {kind} of '{pattern}', from {measure.name} ({measure.where})")
        lines.append((name, measure.value))
    return lines


def run_touchstone(arguments):
    run = arguments.run_folder
    command = run_command(run)
    core = core_source(run)
    writer = " ".join(["python3 -m rfreduce", *arguments.argv])

    # read every corner folder of both benches before writing anything
    files = []
    for bench, mode, description in MODES:
        bench_folder = run / "spec" / bench
        corners = sorted(folder for folder in bench_folder.glob("*") if folder.is_dir())
        if not corners:
            raise ReduceError(f"{bench_folder}: no corner folders, so the run holds no {bench} results")
        for folder in corners:
            supply, temperature = read_conditions(folder)
            for direction, stem in DIRECTIONS:
                path = folder / f"sp_{stem}.txt"
                network = read_sparameters(path)
                comments = [
                    f"Varline S-parameters, corner {folder.name}, {supply:g} V, {temperature:g} C",
                    f"{description}, {DIR_STATES[direction]}",
                    "port 1 = rf1, port 2 = rf2, 50 ohm",
                    f"varline_macro from its {core}, the coils from their schematic",
                    f"run: {command}",
                    f"bench output: {path}",
                    f"written by: {writer}",
                ]
                files.append((arguments.out / f"varline_{folder.name}_{mode}_{direction}.s2p", network, comments))
        report(f"read {len(corners)} corner folders of {bench_folder}")

    # write one file for each corner, mode and direction
    arguments.out.mkdir(parents=True, exist_ok=True)
    for target, network, comments in files:
        write_touchstone(target, network, comments)
    report(f"wrote {len(files)} Touchstone files into {arguments.out}")
    return []


def build_parser():
    parser = Parser(prog="rfreduce", description="Reduce ngspice output files to RF figures.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    sp = commands.add_parser("sp", help="gain, flatness, match, isolation and mu from sp_dir0.txt and sp_dir1.txt")
    sp.add_argument("dir", type=Path)
    sp.add_argument("--band", type=float, nargs=2, default=(2e9, 20e9), metavar=("LOW", "HIGH"))
    sp.add_argument("--at", type=float, default=10e9)
    sp.add_argument("--mu-band", type=float, nargs=2, default=(0.1e9, 40e9), metavar=("LOW", "HIGH"))
    sp.set_defaults(run=run_sp)

    noise = commands.add_parser("noise", help="noise figure and group shares from noise_dir0.txt and noise_dir1.txt")
    noise.add_argument("dir", type=Path)
    noise.add_argument("--at", type=float, default=10e9)
    noise.add_argument("--group", action="append", default=[], metavar="NAME=PATTERN")
    noise.add_argument("--netlist", type=Path, help="the netlist that holds the flat cell")
    noise.add_argument("--flat", metavar="INSTANCE=CELL", help="the deck's instance of a flat extracted cell, whose devices join groups by their nets")
    noise.set_defaults(run=run_noise)

    worst = commands.add_parser("worst", help="largest or smallest measure among names matching a glob, from files that hold exactly the --expect names")
    worst.add_argument("files", type=Path, nargs="+", metavar="FILE")
    worst.add_argument("--max", dest="picks", action="append", type=lambda text: ("max", text), metavar="NAME=GLOB")
    worst.add_argument("--min", dest="picks", action="append", type=lambda text: ("min", text), metavar="NAME=GLOB")
    worst.add_argument("--expect", action="append", default=[], metavar="PATTERN", help="entry names, with {a,b} and {1..4}")
    worst.set_defaults(run=run_worst, picks=[])

    touchstone = commands.add_parser("touchstone", help="write an .s2p file for each corner, mode and direction of a signoff run into OUT")
    touchstone.add_argument("run_folder", type=Path, metavar="RUN", help="signoff output folder, holding spec/sp_full and spec/sp_low")
    touchstone.add_argument("out", type=Path)
    touchstone.set_defaults(run=run_touchstone)
    return parser


def check_bands(arguments):
    for option in ("band", "mu_band"):
        low, high = getattr(arguments, option, (1, 2))
        if not 0 < low < high:
            raise ReduceError(f"--{option.replace('_', '-')} needs 0 < LOW < HIGH")
    if getattr(arguments, "at", 1) <= 0:
        raise ReduceError("--at must be positive")


def main(argv=None):
    try:
        argv = sys.argv[1:] if argv is None else list(argv)
        arguments = build_parser().parse_args(argv)
        arguments.argv = argv
        check_bands(arguments)
        emit(arguments.run(arguments))
    except ReduceError as error:
        report(f"error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""README results tables"""

import argparse
import csv
import fnmatch
import math
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
RUN_LABEL = "`signoff run`"
SCHEMATIC_LABEL = "`signoff sim --schematic`"


class ResultsError(Exception):
    pass


def report(message):
    print(f"results: {message}", file=sys.stderr)


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise ResultsError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def read_config(path):
    config = read_toml(path)
    rows = [dict(row, own=True) for row in config.get("spec", [])]
    corners = list(config.get("corner", []))

    # add the rows and corners of the included limits
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        limits = read_toml(ROOT / include)
        rows += [dict(row, own=False) for row in limits.get("spec", [])]
        corners += limits.get("corner", [])

    name = config.get("name", path.stem)
    if "$" in name:
        name = path.stem
    return name, config, {row["name"]: row for row in rows}, {corner["name"]: corner for corner in corners}


def read_pending(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ResultsError(f"{path}: file not found") from None
    pending = {}
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def read_values(path, rows, corners):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResultsError(f"{path}: file not found") from None
    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != HEADER:
        raise ResultsError(f"{path}: the first line is not {','.join(HEADER)}")

    values = {}
    for number, record in enumerate(records[1:], start=2):
        where = f"{path} line {number}"
        if len(record) != len(HEADER):
            raise ResultsError(f"{where}: {len(record)} fields, expected {len(HEADER)}")
        name, place, text, unit, _ = record
        if name not in rows:
            raise ResultsError(f"{where}: no row {name} in the configuration")
        if not place or place.split()[0] not in corners:
            raise ResultsError(f"{where}: '{place}' names no corner of the configuration")
        if unit != rows[name].get("unit", ""):
            raise ResultsError(f"{where}: unit '{unit}', but row {name} is in '{rows[name].get('unit', '')}'")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{where}: cannot parse '{text}' as a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{where}: value '{text}' is not finite")
        if place in values.setdefault(name, {}):
            raise ResultsError(f"{where}: row {name} at {place} is given twice")
        values[name][place] = value
    return values


def merge(sets, paths):
    merged = {}
    for values, path in zip(sets, paths):
        for name, places in values.items():
            for place, value in places.items():
                if place in merged.setdefault(name, {}):
                    raise ResultsError(f"{path}: row {name} at {place} is also in another file")
                merged[name][place] = value
    return merged


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def same(text, setting):
    try:
        return float(text) == float(setting)
    except (TypeError, ValueError):
        return text == str(setting)


def at_own_conditions(place, corner):
    settings = [token.split("=", 1) for token in place.split()[1:] if "=" in token]
    return all(key in corner and same(text, corner[key]) for key, text in settings)


def typical_place(name, places, corner):
    nominal = [place for place in places if place.split()[0] == TYPICAL and "sample" not in place.split()]
    if len(nominal) <= 1:
        return nominal[0] if nominal else None

    # take the corner's own supply and temperature among several
    own = [place for place in nominal if at_own_conditions(place, corner)]
    if len(own) != 1:
        raise ResultsError(f"row {name} has {len(nominal)} values at {TYPICAL} and none at its own supply and temperature")
    return own[0]


def number(value, unit):
    return f"{value:.4g} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {number(row['max'], unit)}"
    if "min" in row:
        return f">= {number(row['min'], unit)}"
    return f"<= {number(row['max'], unit)}"


def cells(row, places, config_name, pending, corner, partial=False):
    name = row["name"]
    unit = row.get("unit", "")
    listed = any(fnmatch.fnmatchcase(f"{config_name}:spec:{name}", key) for key in pending)
    if not places:
        if listed:
            return ["", "", "open, in signoff/pending"]

        # a schematic run is a comparison, so a row that it could not measure is shown as such
        if partial:
            return ["", "", "not measured"]

        # keep an unmeasured stretch row, because signoff gates nothing on it and refuses a pending row that never fails
        if row.get("stretch"):
            return ["", "", "stretch not measured"]
        raise ResultsError(f"row {name} has no value and is not in signoff/pending")

    # give the value at tt, with its conditions where they differ from the corner's
    place = typical_place(name, places, corner)
    if place is None:
        if not row.get("samples"):
            raise ResultsError(f"row {name} has no value at {TYPICAL}")
        typical = ""
    else:
        typical = number(places[place], unit)
        if not at_own_conditions(place, corner):
            typical += f" ({place.split(None, 1)[1]})"

    # pick the worst by its margin to the limit, the first of equals
    worst = min(places, key=lambda place: margin(row, places[place]))
    missed = margin(row, places[worst]) < 0
    status = "met" if not missed else "stretch missed" if row.get("stretch") else "missed"
    if missed and listed:
        status += ", in signoff/pending"
    return [typical, f"{number(places[worst], unit)} ({worst})", status]


def table(rows, sources, config_name, pending, corner):
    header = ["row", "limit"]
    for label, _, _ in sources:
        header += [f"value at tt, {label}", f"worst (where), {label}", f"status, {label}"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        line = [row["name"], limit_text(row)]
        for label, values, files in sources:
            try:
                line += cells(row, values.get(row["name"], {}), config_name, pending, corner,
                              partial=label == SCHEMATIC_LABEL)
            except ResultsError as error:
                raise ResultsError(f"{files}: {error}") from None
        lines.append("| " + " | ".join(line) + " |")
    return "\n".join(lines)


def drawn_cells(config):
    library = config.get("library", {})
    drawn = list(library.get("cells", [])) if library.get("layout") else []
    drawn += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return drawn


def spoken_list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def runs_drawn(bench, drawn):
    """Whether a bench simulates a drawn cell: a deck bench simulates every cell, a command
    bench only the cells that it lists."""
    listed = bench.get("cell")
    listed = [listed] if isinstance(listed, str) else listed
    return listed is None or any(cell in listed for cell in drawn)


def simulated(config, config_path, run_benches=None):
    """What a run of the configuration simulates, after the words 'the run simulates', naming
    among the benches that keep to schematics only those in run_benches where it is given."""
    drawn = drawn_cells(config)
    if not drawn:
        return f"schematics only, because no cell in {config_path} has a layout yet"
    library = config.get("library", {}).get("cells", [])
    others = [cell for cell in dict.fromkeys(library + [cell["name"] for cell in config.get("cell", [])]) if cell not in drawn]
    own = [
        bench["name"] for bench in config.get("bench", [])
        if not runs_drawn(bench, drawn) and (run_benches is None or bench["name"] in run_benches)
    ]
    text = f"the whole of {spoken_list(drawn)}, every block drawn in it, from its extracted layout"
    if others:
        text += f", and the cells outside it ({spoken_list(others)}) from their schematics"
    if own:
        words = ("bench lists", "simulates its") if len(own) == 1 else ("benches list", "simulate their")
        text += f". The {spoken_list(own)} {words[0]} no drawn cell and {words[1]} own schematic copies of the blocks"
    return text


def generate(arguments):
    config_name, config, rows, corners = read_config(arguments.config)
    if TYPICAL not in corners:
        raise ResultsError(f"{arguments.config}: no corner {TYPICAL}")
    pending = read_pending(arguments.pending)

    # read each command's values
    drawn = drawn_cells(config)
    run_label = f"{RUN_LABEL} (extracted {', '.join(drawn)})" if drawn else RUN_LABEL
    sources, origins = [], []
    if arguments.run:
        sources.append((run_label, read_values(arguments.run, rows, corners), arguments.run))
        origins.append(f"`signoff run {arguments.config}` ({arguments.run})")
        report(f"read {arguments.run}, {sum(map(len, sources[-1][1].values()))} values")
    if arguments.schematic:
        sets = [read_values(path, rows, corners) for path in arguments.schematic]
        files = ", ".join(str(path) for path in arguments.schematic)
        sources.append((SCHEMATIC_LABEL, merge(sets, arguments.schematic), files))
        origins.append(f"`signoff sim {arguments.config} BENCH --schematic` ({files})")
        report(f"read {len(sets)} schematic files, {sum(map(len, sources[-1][1].values()))} values")
    if not sources:
        raise ResultsError("give --run, --schematic or both")

    # write the text between the markers
    netlists = f"`signoff run` simulates {simulated(config, arguments.config)}."
    corner = corners[TYPICAL]
    intro = (
        f"The tables below were generated by `make results` from {' and from '.join(origins)}. {netlists} "
        "The worst value is taken over every corner, supply, temperature and sample that the row ran, "
        "and a value at tt is given at its own supply and temperature unless the row names other ones."
    )
    if arguments.schematic:
        intro += " A row that the schematic runs gave no value is marked not measured in their columns."

    text = [
        textwrap.fill(intro, width=92, break_long_words=False, break_on_hyphens=False),
        "",
        table([row for row in rows.values() if not row["own"]], sources, config_name, pending, corner),
    ]
    own = [row for row in rows.values() if row["own"]]
    if own:
        text += ["", "The project's own rows, from the same results:", "", table(own, sources, config_name, pending, corner)]
    return "\n".join(text)


def splice(content, text, begin, end, path):
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise ResultsError(f"{path}: expected one '{begin}' followed by one '{end}'")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{text}\n{end}{tail}"


def replace_region(readme, text):
    try:
        content = readme.read_text()
    except FileNotFoundError:
        raise ResultsError(f"{readme}: file not found") from None
    readme.write_text(splice(content, text, BEGIN, END, readme))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the README results tables from signoff values.csv files.")
    parser.add_argument("--config", type=Path, default=Path("signoff/varline.toml"))
    parser.add_argument("--run", type=Path, metavar="VALUES", help="values.csv of a whole signoff run")
    parser.add_argument("--schematic", type=Path, nargs="+", metavar="VALUES", help="values.csv of signoff sim --schematic")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    arguments = parser.parse_args(argv)
    try:
        text = generate(arguments)
        replace_region(arguments.readme, text)
    except ResultsError as error:
        report(f"error: {error}")
        return 2
    report(f"wrote the results tables into {arguments.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

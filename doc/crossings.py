"""Crossings table"""

import argparse
import csv
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import ResultsError, limit_text, margin, read_config, simulated  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = [
    ("signoff/crossings/varline.toml", "signoff/varline.toml",
     ["sp_full", "sp_low", "noise", "supply", "vce", "startup", "ground"]),
    ("signoff/crossings/varline_core.toml", "signoff/varline_core.toml", ["core"]),
    ("signoff/crossings/varline_macro.toml", "signoff/varline_macro.toml", ["macro"]),
]
TABLE = ROOT / "doc" / "crossings.rst"
UNMEASURED = re.compile(r"^row (?P<row>\S+), not measured: (?P<reason>.*)$")


def report(message):
    print(f"crossings: {message}", flush=True)


def crossing_corners(path):
    with open(ROOT / path, "rb") as file:
        return [(corner["name"], corner) for corner in tomllib.load(file)["corner"]]


def describe(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        parts.append(f"hbt {corner['hbt']}, res and cap {corner['res']}")
    return ", ".join(parts)


def command_for(crossing, benches, corner, out):
    return ["signoff", "sim", crossing, *benches, "--corner", corner, "--samples", "0", "--out", str(out.relative_to(ROOT))]


def simulate(command, cores, out, run):
    """Run one crossing corner on its own, so that a run that fails leaves the other corners'
    values standing. A run that exits non-zero but writes its values (a missed row, or a row
    that a failed ngspice run left unmeasured) is kept; one that writes none is an error.
    Returns the reasons that the run's log gives for the rows that it left unmeasured."""
    log = out.with_suffix(".log")
    if run:
        report(" ".join(command))
        out.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as file:
            result = subprocess.run([*command[:-2], "-j", str(cores), *command[-2:]], cwd=ROOT, stdout=file, stderr=subprocess.STDOUT)
        if result.returncode != 0 and not (out / "spec" / "values.csv").exists():
            raise ResultsError(f"{' '.join(command)} exited {result.returncode} with no values, see {log}")
    return unmeasured(log)


def unmeasured(log):
    """The reason that the run's log gives for each row that it left unmeasured."""
    try:
        lines = log.read_text().splitlines()
    except FileNotFoundError:
        raise ResultsError(f"{log}: file not found") from None
    reasons = {}
    for line in lines:
        match = UNMEASURED.match(line)
        if match:
            reasons.setdefault(match["row"], match["reason"].split(";")[0].strip())
    return reasons


def read_worst(path, rows):
    # worst value of each row at each corner, over its supply and temperature points
    try:
        records = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise ResultsError(f"{path}: file not found") from None
    worst = {}
    for record in records[1:]:
        name, place, text, _, _ = record
        corner = place.split()[0]
        value = float(text)
        key = (name, corner)
        if key not in worst or margin(rows[name], value) < margin(rows[name], worst[key]):
            worst[key] = value
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the crossings and write doc/crossings.rst.")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--no-run", action="store_true", help="rebuild the table from the last runs in build/crossings")
    arguments = parser.parse_args(argv)

    try:
        commands, tables, netlists, reasons = [], [], [], {}
        for crossing, config, benches in RUNS:
            corners = crossing_corners(crossing)
            _, settings, rows, _ = read_config(ROOT / config)
            netlists.append(f"On {config}, the run simulated {simulated(settings, config, benches)}.")
            worst, folder = {}, ROOT / "build" / "crossings" / Path(crossing).stem
            for name, _ in corners:
                command = command_for(crossing, benches, name, folder / name)
                missing = simulate(command, arguments.cores, folder / name, not arguments.no_run)
                worst.update(read_worst(folder / name / "spec" / "values.csv", rows))
                reasons.update({(row, name): reason for row, reason in missing.items()})
            template = command_for(crossing, benches, "CORNER", folder / "CORNER")
            commands.append((" ".join(template), [name for name, _ in corners]))
            run_rows = {name: row for name, row in rows.items() if row["figure"].split(".")[0] in benches}
            tables.append((run_rows, corners, worst))
    except ResultsError as error:
        report(f"error: {error}")
        return 2

    # one table a corner, a line a row
    lines = [
        "Crossings",
        "=========",
        "",
        "Generated by ``make crossings`` (doc/crossings.py), which ran each corner on its own:",
        "",
    ]
    lines += [f"- ``{command}`` for each CORNER of {', '.join(names)}" for command, names in commands]
    lines += ["", textwrap.fill(" ".join(netlists), width=92, break_long_words=False, break_on_hyphens=False)]
    lines += [
        "",
        "Each value is the worst over the row's supply and temperature points at that corner.",
        "Rows that the specification holds at typical process only (gain_typ, power) are shown",
        "for information. The drift bench, the mismatch rows and the stretch rows are left out.",
        "",
    ]
    missing, missed = 0, 0
    corner_list = tables[0][1]
    for name, corner in corner_list:
        notes = []
        title = f"{name} ({describe(corner)})"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Value", "     - Status"]
        for rows, _, worst in tables:
            for row_name, row in rows.items():
                if row.get("samples") or row.get("stretch"):
                    continue
                if (row_name, name) not in worst:
                    status, text = "not measured", ""
                    missing += 1
                    notes.append(f"{row_name}: {reasons.get((row_name, name), 'the run gave no value and its log no reason')}")
                else:
                    value = worst[(row_name, name)]
                    text = f"{value:.4g} {row.get('unit', '')}".strip()
                    status = "met" if margin(row, value) >= 0 else "missed"
                    missed += status == "missed"
                lines += [f"   * - {row_name}", f"     - {limit_text(row)}", f"     - {text}", f"     - {status}"]
        lines.append("")
        if notes:
            lines += ["Not measured at this corner:", ""] + [f"- {note}" for note in notes] + [""]
    TABLE.write_text("\n".join(lines))
    report(f"wrote {TABLE.relative_to(ROOT)}: {missed} missed, {missing} not measured")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

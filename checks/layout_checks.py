# Antenna, density and wide-line spacing checks

import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from collections import Counter, namedtuple
from pathlib import Path

KIT = "ihp-sg13g2"
FRAME_CELL = "varline_frame"
FRAME_MARGIN = 800.0        # um of empty chip on every side of the macro, one density window
SEAL_WIDTH = 2.0            # um of EdgeSeal ring, which only tells the filler where the chip is
EDGE_SEAL = (39, 0)
CHIP_BOUNDARY = (189, 0)    # prBoundary, the chip area that the density deck divides by
FILL = {"Activ": (1, 22), "GatPoly": (5, 22), "Metal1": (8, 22), "Metal2": (10, 22), "Metal3": (30, 22),
        "Metal4": (50, 22), "Metal5": (67, 22), "TopMetal1": (126, 22), "TopMetal2": (134, 22)}

# rules of a minimum space beside a wide line over a long run, from the kit's rule values by their
# key: (rule, layer, datatype, key); the kit's TM2.bR leaves inductors (IND) out of the wide lines
WIDE_LINE_RULES = [("M1.e", 8, 0, "M1_e"), ("M1.f", 8, 0, "M1_f")] + [
    (f"M{n}.{kind}", layer, 0, f"Mn_{kind}") for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67)) for kind in "ef"
] + [("TM2.bR", 134, 0, "TM2_bR")]
INDUCTOR = (27, 0)

# cumulative ratio that each Ant.b, Ant.d, Ant.e and Ant.f rule compares, by the layer in its name
ANTENNA_RATIOS = {
    "Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
    "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2",
    "Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
    "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2",
}

# report database syntax
GEOMETRY = {"polygon", "box", "edge", "edge-pair", "path", "label"}
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")
VALUE = re.compile(r"(?:\[#?([^\]]*)\]\s*)?([\w-]+):\s*(.*)", re.DOTALL)
TRANSFORMATION = re.compile(rf"([rm])({NUMBER}) \*({NUMBER}) ({NUMBER}),({NUMBER})")
NAME = r"'(?:[^'\\]|\\.)*'|[^.']+"
IDENTITY = (1.0, 0.0, 0.0, 1.0, 0.0, 0.0)

Report = namedtuple("Report", "top rules violations")
Violation = namedtuple("Violation", "rule cell places values notes")


class CheckError(Exception):
    """Something that keeps a check from deciding."""


def unquote(text):
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return re.sub(r"\\(.)", r"\1", text[1:-1])
    return text


# report reading

def category_name(text):
    if not re.fullmatch(rf"(?:{NAME})(?:\.(?:{NAME}))*", text):
        raise CheckError(f"cannot read the category {text!r}")
    return ".".join(unquote(name) for name in re.findall(NAME, text))


def declared_categories(parent, prefix=""):
    names = []
    for category in parent.findall("category"):
        name = prefix + (category.findtext("name") or "").strip()
        names.append(name)
        children = category.find("categories")
        if children is not None:
            names += declared_categories(children, name + ".")
    return names


def parse_transformation(text):
    # KLayout writes rA for a rotation by A degrees and mA for a mirror at the axis of angle A
    match = TRANSFORMATION.fullmatch((text or "").strip())
    if not match:
        raise CheckError(f"cannot read the cell placement {text!r}")
    kind, angle, magnification, x, y = match.groups()
    angle, magnification = math.radians(float(angle)), float(magnification)
    if kind == "r":
        cos, sin = math.cos(angle), math.sin(angle)
        return (magnification * cos, -magnification * sin, magnification * sin, magnification * cos,
                float(x), float(y))
    cos, sin = math.cos(2 * angle), math.sin(2 * angle)
    return (magnification * cos, magnification * sin, magnification * sin, -magnification * cos, float(x), float(y))


def compose(outer, inner):
    a, b, c, d, x, y = outer
    e, f, g, h, u, v = inner
    return (a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h, a * u + b * v + x, c * u + d * v + y)


def read_cells(root):
    cells = {}
    for cell in root.iterfind("cells/cell"):
        name = (cell.findtext("name") or "").strip()
        variant = (cell.findtext("variant") or "").strip()
        if not name:
            raise CheckError("a cell has no name")
        references = [((reference.findtext("parent") or "").strip(), parse_transformation(reference.findtext("trans")))
                      for reference in cell.iterfind("references/ref")]
        cells[f"{name}:{variant}" if variant else name] = references
    return cells


def placements(cells, cell, depth=0):
    # a cell without references is the top; a cell placed twice gives each of its markers two places
    if cell not in cells:
        raise CheckError(f"the report names the cell {cell!r} but does not list it")
    if depth > len(cells):
        raise CheckError(f"the placements of cell {cell!r} form a loop")
    if not cells[cell]:
        return [IDENTITY]
    return [compose(upper, transformation)
            for parent, transformation in cells[cell]
            for upper in placements(cells, parent, depth + 1)]


def extent(kind, text):
    if kind == "label":
        text = text.rsplit("',", 1)[-1]
    points = [(float(x), float(y)) for x, y in POINT.findall(text)]
    if not points:
        raise CheckError(f"cannot read the {kind} {text!r}")
    xs, ys = zip(*points)
    return min(xs), min(ys), max(xs), max(ys)


def place(box, transformation):
    a, b, c, d, x, y = transformation
    corners = [(a * px + b * py + x, c * px + d * py + y) for px in (box[0], box[2]) for py in (box[1], box[3])]
    xs, ys = zip(*corners)
    return min(xs), min(ys), max(xs), max(ys)


def read_report(path):
    """Read a KLayout report database into its top cell, its rules and its violations."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"cannot parse the report {path}: {error}") from None
    parts = {child.tag: child for child in root}
    if root.tag != "report-database" or not {"top-cell", "categories", "cells", "items"} <= parts.keys():
        raise CheckError(f"{path} is not a KLayout report database")

    # rules and cells
    rules = declared_categories(parts["categories"])
    cells = read_cells(root)

    # violations
    violations = []
    for number, item in enumerate(parts["items"].findall("item"), 1):
        rule = category_name((item.findtext("category") or "").strip())
        if rule not in rules:
            raise CheckError(f"item {number} is of the undeclared rule {rule!r}")
        cell = (item.findtext("cell") or "").strip()
        transformations = placements(cells, cell)
        places, values, notes = [], {}, []
        for value in item.iterfind("values/value"):
            match = VALUE.fullmatch((value.text or "").strip())
            if not match:
                raise CheckError(f"item {number}: cannot read the value {value.text!r}")
            tag, kind, text = match.groups()
            if kind in GEOMETRY:
                box = extent(kind, text)
                places += [place(box, transformation) for transformation in transformations]
            elif kind == "float" and tag:
                try:
                    values[tag] = float(text)
                except ValueError:
                    raise CheckError(f"item {number}: cannot read the number {text!r} of {tag}") from None
            elif kind == "text":
                notes.append(unquote(text.strip()))
        violations.append(Violation(rule, cell, places, values, notes))
    return Report((parts["top-cell"].text or "").strip(), rules, violations)


# printing

def coordinate(value):
    return f"{round(value, 3):.10g}"


def describe(violation):
    places = ", ".join(f"({coordinate(x1)}, {coordinate(y1)})-({coordinate(x2)}, {coordinate(y2)})"
                       for x1, y1, x2, y2 in violation.places) or "no place given"
    text = f"  {violation.rule} in {violation.cell} at {places}"
    if "space" in violation.values:
        text += f", space {violation.values['space']:.3f} um"

    # the ratio the rule compares
    ratio = ANTENNA_RATIOS.get(violation.rule.partition("_")[2])
    if ratio in violation.values:
        text += f", ratio {violation.values[ratio]:.1f}"
    details = {key.strip(): value.strip() for key, _, value in (note.partition(":") for note in violation.notes)}
    if "ratio_percent" in details:
        limit, _, side = details.get("limit_percent", "?").partition(" ")
        text += f", density {details['ratio_percent']} %, {side.strip('()') or 'limit'} {limit} %"
    return text


def summarize(report):
    counts = Counter(violation.rule for violation in report.violations)
    print(f"top cell {report.top}, {len(report.rules)} rules in the report")
    width = max(map(len, report.rules), default=0)
    for rule in report.rules:
        print(f"  {rule:<{width}}  {counts[rule]}")
    if report.violations:
        print("violations, in the top cell's coordinates (um):")
        for violation in report.violations:
            print(describe(violation))


# running the kit

def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root, KIT, "libs.tech", "klayout", *parts)
    if not path.exists():
        raise CheckError(f"the kit has no {path}")
    return path


def klayout_program():
    program = shutil.which("klayout")
    if not program:
        raise CheckError("klayout is not on PATH")
    return program


def run_klayout(arguments, console, environment=None):
    print("$ " + shlex.join(map(str, arguments)), flush=True)
    with open(console, "w") as output:
        result = subprocess.run(list(map(str, arguments)), stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = "".join(Path(console).read_text(errors="replace").splitlines(keepends=True)[-12:])
        raise CheckError(f"klayout exited {result.returncode}; the end of {console}:\n{tail}")


def run_deck(name, gds, work, top=None):
    """Run a rule deck of the kit on one thread and read its report."""
    deck = kit_path("tech", "drc", "rule_decks", f"{name}.drc")
    report, log, console = (work / f"{name}{suffix}" for suffix in (".lyrdb", ".log", ".out"))
    for stale in (report, log, console):
        stale.unlink(missing_ok=True)

    # run the deck under klayout itself, because the kit's run_drc.py exits 1 both on violations and on a crash
    variables = {"input": gds.resolve(), "report": report.resolve(), "log": log.resolve(),
                 "threads": 1, "run_mode": "deep"}
    if top:
        variables["topcell"] = top
    arguments = [klayout_program(), "-b", "-r", deck]
    for key, value in variables.items():
        arguments += ["-rd", f"{key}={value}"]
    print(f"running {deck.name} on {gds}")
    run_klayout(arguments, console)
    return read_report(report), log


def load_klayout():
    try:
        import klayout.db as db
    except ImportError:
        raise CheckError(f"{sys.executable} has no klayout module; run this with $PYTHON_EXE") from None
    return db


def draw_frame(gds, frame):
    """Place the macro, unchanged, in the middle of an empty frame that the filler can fill."""
    db = load_klayout()
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds} has {len(tops)} top cells, not one")
    macro = tops[0]
    outline = macro.dbbox().enlarged(FRAME_MARGIN, FRAME_MARGIN)

    # chip boundary and seal ring
    cell = layout.create_cell(FRAME_CELL)
    cell.insert(db.DCellInstArray(macro.cell_index(), db.DTrans()))
    cell.shapes(layout.layer(*CHIP_BOUNDARY)).insert(outline)
    ring = db.DPolygon(outline)
    ring.insert_hole(outline.enlarged(-SEAL_WIDTH, -SEAL_WIDTH))
    cell.shapes(layout.layer(*EDGE_SEAL)).insert(ring)
    layout.write(str(frame))
    print(f"framed {macro.name} ({macro.dbbox().width():.1f} x {macro.dbbox().height():.1f} um) "
          f"in {FRAME_CELL} ({outline.width():.1f} x {outline.height():.1f} um)")


def count_fill(filled):
    db = load_klayout()
    layout = db.Layout()
    layout.read(str(filled))
    cell = layout.cell(FRAME_CELL)
    if cell is None:
        raise CheckError(f"{filled} has no cell {FRAME_CELL}")
    for name, (layer, datatype) in FILL.items():
        index = layout.find_layer(layer, datatype)
        count = 0 if index is None else sum(1 for _ in cell.begin_shapes_rec(index).each())
        if count == 0:
            raise CheckError(f"the kit's filler placed no {name} fill in {filled}")
        print(f"  {name:<10} {count} fill shapes")


def fill_frame(frame, filled, work):
    # find the filler script and its macros
    script = kit_path("tech", "scripts", "filler.py")
    for area in ("ActGatP", "Metal", "TopMetal"):
        kit_path("tech", "macros", f"sg13g2_filler_{area}.lym")

    # The script finds its macros through PDK, which this project's shell may set to another kit.
    environment = dict(os.environ, PDK=KIT, KLAYOUT_PATH=str(kit_path()))
    filled.unlink(missing_ok=True)
    print(f"filling {frame} with the kit's filler (PDK={KIT})")
    run_klayout([klayout_program(), "-n", "sg13g2", "-zz", "-r", script, "-rd", f"output_file={filled.resolve()}",
                 frame.resolve()], work / "filler.out", environment)
    if not filled.is_file():
        raise CheckError(f"the filler wrote no {filled}")
    count_fill(filled)


def print_densities(log):
    # the deck logs each layer's global density with its limits
    if not log.is_file():
        return
    for line in log.read_text(errors="replace").splitlines():
        match = re.search(r"(\w+)\s+Density % =\s*([\d.]+)%\s*(.*)", line)
        if match:
            layer, density, limits = match.groups()
            print(f"  {layer:<10} {float(density):6.2f} %  {limits}")


# checks

def require_gds(gds):
    if not gds.is_file():
        raise CheckError(f"no layout {gds}")


def antenna(arguments):
    require_gds(arguments.gds)
    arguments.work.mkdir(parents=True, exist_ok=True)
    report, _ = run_deck("antenna", arguments.gds, arguments.work)
    return report


def density(arguments):
    require_gds(arguments.gds)
    work = arguments.work
    work.mkdir(parents=True, exist_ok=True)
    frame, filled = work / "frame.gds", work / "filled.gds"
    frame.unlink(missing_ok=True)

    draw_frame(arguments.gds, frame)
    fill_frame(frame, filled, work)
    report, log = run_deck("density", filled, work, FRAME_CELL)
    print("global densities of the filled frame:")
    print_densities(log)
    return report


def read_rule_values():
    """The kit's rule values by their key, as its decks read them."""
    path = kit_path("tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise CheckError(f"cannot read the rule values in {path}: {error}") from None
    return values


def rule_value(values, key):
    if key not in values:
        raise CheckError(f"the kit's rule values have no {key}")
    try:
        return float(values[key])
    except (TypeError, ValueError):
        raise CheckError(f"the kit's rule value {key} is not a number: {values[key]!r}") from None


def wide_line_violations(layout, cell, rule, layer, datatype, key, values):
    """Pairs of facing edges of one metal closer than the space over a run longer than the limit,
    across a gap or a notch, where at least one edge bounds a part of a line wider than the width.
    Unlike the kit's deck, which checks the metal against its wide part, this also sees two wide
    lines side by side."""
    db = load_klayout()
    space, width, run = (rule_value(values, key + suffix) for suffix in ("", "_w", "_cr"))
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(index)).merged()
    candidates = metal
    if rule == "TM2.bR" and (inductor := layout.find_layer(*INDUCTOR)) is not None:
        candidates = metal - db.Region(cell.begin_shapes_rec(inductor))
    half = round(width / 2 / dbu)
    wide_edges = (candidates.sized(-half).sized(half) & metal).edges()

    # the kit's run limit is 'more than', as its deck's projection limit of the run plus 1 nm
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None)
    violations = []
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            box = pair.bbox().to_dtype(dbu)
            violations.append(Violation(rule, cell.name, [(box.left, box.bottom, box.right, box.top)],
                                        {"space": pair.distance() * dbu}, []))
    return violations


def spacing(arguments):
    require_gds(arguments.gds)
    db = load_klayout()
    values = read_rule_values()
    layout = db.Layout()
    layout.read(str(arguments.gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{arguments.gds} has {len(tops)} top cells, not one")
    print(f"checking the space beside wide lines in {tops[0].name} of {arguments.gds}")
    violations = []
    for rule, layer, datatype, key in WIDE_LINE_RULES:
        violations += wide_line_violations(layout, tops[0], rule, layer, datatype, key, values)
    return Report(tops[0].name, [rule for rule, *_ in WIDE_LINE_RULES], violations)


def reread(arguments):
    print(f"reading {arguments.report}")
    return read_report(arguments.report)


def main():
    parser = argparse.ArgumentParser(description="Run the kit's antenna or density deck on a drawn macro, or "
                                                 "check the space beside its wide lines.")
    commands = parser.add_subparsers(dest="check", required=True)
    for name, text in (("antenna", "run the antenna deck on the macro"),
                       ("density", "fill a frame around the macro and run the density deck on it")):
        command = commands.add_parser(name, help=text)
        command.add_argument("gds", type=Path)
        command.add_argument("--work", type=Path, required=True, help="folder for the runs and their reports")
    command = commands.add_parser("spacing", help="check the space beside wide lines on the kit's rule values")
    command.add_argument("gds", type=Path)
    command = commands.add_parser("report", help="count the violations in a report that a deck wrote")
    command.add_argument("report", type=Path)
    arguments = parser.parse_args()

    try:
        result = {"antenna": antenna, "density": density, "spacing": spacing,
                  "report": reread}[arguments.check](arguments)
    except CheckError as error:
        print(f"{arguments.check}: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # Python's own exit status on an uncaught error is 1, which would read as a violation.
        traceback.print_exc()
        print(f"{arguments.check}: error: the check stopped on the error above", file=sys.stderr)
        return 2

    summarize(result)
    print(f"{arguments.check}: {len(result.violations)} violations")
    return 1 if result.violations else 0


if __name__ == "__main__":
    sys.exit(main())

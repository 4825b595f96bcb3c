# Line ends layout

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import TAP_HEIGHT, Resistor, draw_ptap  # noqa: E402
from kit import METAL_SPACE, Canvas, load_kit, pcell, shapes_of, snap, um, write_block  # noqa: E402

# device sizes from spice/line_ends.spice, as PCell parameters
COUPLING_CAP = {"w": "57.7u", "l": "57.7u"}       # xcp1a, xcp1b, xcp2a, xcp2b: two in parallel, 8 ohm at 2 GHz
TERMINATION_CAP = {"w": "42.4u", "l": "42.4u"}    # xcta, xctb: 2.7 pF
TERMINATION_RESISTOR = {"w": "10u", "l": "1.7u"}  # xrta, xrtb: rppd, RT

# cells of line_ends from the left, with their terminals renamed to the subcircuit's ports
LINE_ENDS = [
    ("port_coupling", {"rf": "rf1", "p": "pa"}),
    ("port_coupling", {"rf": "rf2", "p": "pb"}),
    ("termination", {"t": "ta", "gnd": "gnd"}),
    ("termination", {"t": "tb", "gnd": "gnd"}),
]

# placement and wiring (um)
PIN_WIDTH = 10.0        # TopMetal2 terminals, along the cell edge and into the cell
GROUND_STACK = 10.0     # Metal1 to TopMetal2 under the gnd terminal, up to the resistor's lower head
RT_STACK = 6.0          # Metal1 to Metal5 over the resistor's upper head
TAP_CLEARANCE = 1.0     # resistor head to the substrate tap under it
BLOCK_GAP = 5.0         # between the cells of line_ends

# kit rules (um)
RESISTOR_MARGIN = 0.2   # EXTBlock past the sides of an rppd body, as the PCell draws it
HEAD_DROP = 0.13        # rppd body end to the inner edge of its head


# capacitors

def place_capacitor(canvas, params, x, y, top_net, bottom_net):
    """A cmim with its Metal5 plate's lower-left corner at (x, y), kept free of fill.
    Returns its Metal5 plate and its TopMetal1 plate."""
    cell = pcell(canvas.layout, "cmim", params)
    plate = shapes_of(cell, "Metal5")[0]
    shift = db.DVector(snap(x - plate.left), snap(y - plate.bottom))
    canvas.place(cell, shift.x, shift.y)
    plate = plate.moved(shift)
    top_plate = shapes_of(cell, "TopMetal1")[0].moved(shift)
    canvas.claim("Metal5", plate, bottom_net)
    canvas.claim("TopMetal1", top_plate, top_net)
    canvas.nofill_mim(plate)
    return plate, top_plate


def terminal(x, middle):
    """A terminal's square from x to the right, centred on height middle."""
    half = PIN_WIDTH / 2
    return db.DBox(snap(x), snap(middle - half), snap(x + PIN_WIDTH), snap(middle + half))


# cells

def draw_port_coupling(layout):
    """One port's two coupling caps side by side, top plates to rf on the left edge and bottom
    plates to p on the right edge. Returns the cell and its TopMetal2 terminals by name."""
    load_kit()
    canvas = Canvas(layout, layout.create_cell("port_coupling"))

    # place the caps with their bottom plates abutting
    caps, x = [], 0
    for _ in range(2):
        caps.append(place_capacitor(canvas, COUPLING_CAP, x, 0, "rf", "p"))
        x = caps[-1][0].right

    # join the top plates across the gap
    left, right = caps[0][1], caps[1][1]
    canvas.box("TopMetal1", left.left, left.bottom, right.right, right.top, "rf")

    # take rf down to the left top plate
    middle = left.center().y
    rf = canvas.rect("TopMetal2", terminal(0, middle), "rf")
    canvas.fill_vias("TopMetal1", rf & left)

    # land p just past the right top plate, on a stack as small as the terminal
    plate = caps[1][0]
    pad_left = snap(right.right + METAL_SPACE["TopMetal1"])
    pad = terminal(pad_left, middle)
    canvas.box("Metal5", plate.right, pad.bottom, pad.left, pad.top, "p")
    canvas.stack("Metal5", "TopMetal2", pad, "p")

    if shorts := canvas.shorts():
        raise RuntimeError(f"port_coupling: nets closer than their spacing: {shorts}")
    return canvas.cell, {"rf": [("TopMetal2", rf)], "p": [("TopMetal2", pad)]}


def draw_termination(layout):
    """One termination: the cap with t on the left edge, its rppd right of it over the gnd stack,
    and gnd on the right edge. Returns the cell and its TopMetal2 terminals by name."""
    load_kit()
    canvas = Canvas(layout, layout.create_cell("termination"))
    plate, top_plate = place_capacitor(canvas, TERMINATION_CAP, 0, 0, "t", "rt")

    # take t down to the top plate
    t = canvas.rect("TopMetal2", terminal(0, top_plate.center().y), "t")
    canvas.fill_vias("TopMetal1", t & top_plate)

    # stand the resistor right of the cap, clear of both its plates
    left = snap(max(plate.right + METAL_SPACE["Metal5"], top_plate.right + METAL_SPACE["TopMetal1"]))
    width = um(TERMINATION_RESISTOR["w"])
    resistor = Resistor(canvas, TERMINATION_RESISTOR, left + RESISTOR_MARGIN, GROUND_STACK + HEAD_DROP, ("gnd", "rt"))
    right = left + width + 2 * RESISTOR_MARGIN

    # stack gnd from the lower head down to the corner, over a substrate tap
    ground = db.DBox(left, 0, right, resistor.bottom.top)
    tap_top = resistor.bottom.bottom - TAP_CLEARANCE
    draw_ptap(canvas, left + RESISTOR_MARGIN, tap_top - TAP_HEIGHT, width, TAP_HEIGHT)
    canvas.stack("Metal1", "TopMetal2", ground, "gnd")

    # stack rt up from the upper head and join it to the bottom plate on Metal5
    upper = db.DBox(left, resistor.top.bottom, right, resistor.top.bottom + RT_STACK)
    canvas.stack("Metal1", "Metal5", upper, "rt")
    canvas.box("Metal5", plate.right, upper.bottom, upper.left, upper.top, "rt")

    if shorts := canvas.shorts():
        raise RuntimeError(f"termination: nets closer than their spacing: {shorts}")
    return canvas.cell, {"t": [("TopMetal2", t)], "gnd": [("TopMetal2", ground)]}


def draw_line_ends(layout):
    """Both port couplings and both terminations side by side as the cell line_ends, for checking
    the subcircuit alone. Returns the cell and its terminals by port."""
    canvas = Canvas(layout, layout.create_cell("line_ends"))
    drawn = {"port_coupling": draw_port_coupling(layout), "termination": draw_termination(layout)}
    pins, x = defaultdict(list), 0
    for name, ports in LINE_ENDS:
        cell, terminals = drawn[name]
        canvas.place(cell, x, 0)
        for port, shapes in terminals.items():
            pins[ports[port]] += [(layer, box.moved(db.DVector(x, 0))) for layer, box in shapes]
        x = snap(x + cell.dbbox().width() + BLOCK_GAP)
    return canvas.cell, dict(pins)


if __name__ == "__main__":
    write_block(draw_line_ends, sys.argv)

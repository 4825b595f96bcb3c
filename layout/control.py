# Control block layout

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (CAP_MARGIN, LANDING, LINE_WIDTH, PLATE_SPACE, RISER_PITCH, TOP_VIA, TOP_VIA_ENCLOSURE,  # noqa: E402
                     Resistor, draw_capacitor, draw_mos_row, draw_risers, draw_tracks, track_heights)
from kit import VIA_PAD, Canvas, load_kit, pcell, shapes_of, snap, write_block  # noqa: E402

# device sizes from spice/control.spice, as PCell parameters
UNIT_NMOS = {"w": "1u", "l": "0.45u"}      # xmn1..6, xmn11, xmn12, xmn19..21: buffer stages and parallel legs
UNIT_PMOS = {"w": "2u", "l": "0.4u"}       # xmp1..6, xmp14..17, xmp21: twice the nMOS width for hole mobility
DRIVE_NMOS = {"w": "2u", "l": "0.45u"}     # xmn7..10, xmn13..18, xmn22: core lines and series stacks
DRIVE_PMOS = {"w": "4u", "l": "0.4u"}      # xmp7..13, xmp18..20, xmp22: twice DRIVE_NMOS, and the NOR stacks
FIRST_DELAY = {"w": "0.5u", "l": "38u"}    # xrd1: 20 kohm into 1 pF, about 20 ns
SECOND_DELAY = {"w": "0.5u", "l": "15u"}   # xrd2: about 7 ns more
DELAY_CAP = {"w": "25.8u", "l": "25.8u"}   # xcd1, xcd2: 1 pF each
ANTENNA_DIODE = {"w": "0.78u", "l": "0.78u"}  # xdadir, xdamode, xdad1, xdad2: dpantenna at the PCell default, 0.61 um2 over Ant.g's 0.16

# arrangement: a MOS is (size, strips left to right, gate), series pairs side by side on their middle net.
# Buffers and gates take a row pair each, which keeps every pMOS within 20 um of its n-tap (LU.a).
BUFFER_NMOS = [
    (UNIT_NMOS, ["dirb", "gnd"], "dir"),           # xmn1
    (UNIT_NMOS, ["gnd", "dirx"], "dirb"),          # xmn2
    (UNIT_NMOS, ["d1b", "gnd"], "d1"),             # xmn3
    (UNIT_NMOS, ["gnd", "d1x"], "d1b"),            # xmn4
    (UNIT_NMOS, ["d2b", "gnd"], "d2"),             # xmn5
    (UNIT_NMOS, ["gnd", "d2x"], "d2b"),            # xmn6
    (UNIT_NMOS, ["modeb", "gnd"], "mode"),         # xmn21
    (DRIVE_NMOS, ["gnd", "modex"], "modeb"),       # xmn22
]
BUFFER_PMOS = [
    (UNIT_PMOS, ["dirb", "vcc"], "dir"),           # xmp1
    (UNIT_PMOS, ["vcc", "dirx"], "dirb"),          # xmp2
    (UNIT_PMOS, ["d1b", "vcc"], "d1"),             # xmp3
    (UNIT_PMOS, ["vcc", "d1x"], "d1b"),            # xmp4
    (UNIT_PMOS, ["d2b", "vcc"], "d2"),             # xmp5
    (UNIT_PMOS, ["vcc", "d2x"], "d2b"),            # xmp6
    (UNIT_PMOS, ["modeb", "vcc"], "mode"),         # xmp21
    (DRIVE_PMOS, ["vcc", "modex"], "modeb"),       # xmp22
]
GATE_NMOS = [
    (DRIVE_NMOS, ["enf", "gnd"], "d1x"),           # xmn7
    (DRIVE_NMOS, ["gnd", "enr"], "enf"),           # xmn8
    (DRIVE_NMOS, ["enfb", "gnd"], "enf"),          # xmn9
    (DRIVE_NMOS, ["gnd", "enrb"], "enr"),          # xmn10
    (UNIT_NMOS, ["clfb", "gnd"], "dirx"),          # xmn11
    (UNIT_NMOS, ["gnd", "clfb"], "d2x"),           # xmn12
    (DRIVE_NMOS, ["clf", "gnd"], "clfb"),          # xmn13
    (DRIVE_NMOS, ["clr", "n14"], "dirx"),          # xmn14
    (DRIVE_NMOS, ["n14", "gnd"], "d2x"),           # xmn15
    (DRIVE_NMOS, ["cdfb", "n16"], "dirx"),         # xmn16
    (DRIVE_NMOS, ["n16", "gnd"], "d1x"),           # xmn17
    (DRIVE_NMOS, ["gnd", "cdf"], "cdfb"),          # xmn18
    (UNIT_NMOS, ["cdr", "gnd"], "dirx"),           # xmn19
    (UNIT_NMOS, ["gnd", "cdr"], "d1x"),            # xmn20
]
GATE_PMOS = [
    (DRIVE_PMOS, ["enf", "vcc"], "d1x"),           # xmp7
    (DRIVE_PMOS, ["vcc", "enr"], "enf"),           # xmp8
    (DRIVE_PMOS, ["enfb", "vcc"], "enf"),          # xmp9
    (DRIVE_PMOS, ["vcc", "enrb"], "enr"),          # xmp10
    (DRIVE_PMOS, ["vcc", "n11"], "dirx"),          # xmp11
    (DRIVE_PMOS, ["n11", "clfb"], "d2x"),          # xmp12
    (DRIVE_PMOS, ["clf", "vcc"], "clfb"),          # xmp13
    (UNIT_PMOS, ["clr", "vcc"], "dirx"),           # xmp14
    (UNIT_PMOS, ["vcc", "clr"], "d2x"),            # xmp15
    (UNIT_PMOS, ["cdfb", "vcc"], "dirx"),          # xmp16
    (UNIT_PMOS, ["vcc", "cdfb"], "d1x"),           # xmp17
    (DRIVE_PMOS, ["cdf", "vcc"], "cdfb"),          # xmp18
    (DRIVE_PMOS, ["vcc", "n19"], "dirx"),          # xmp19
    (DRIVE_PMOS, ["n19", "cdr"], "d1x"),           # xmp20
]
DELAYS = [(FIRST_DELAY, "dirx", "d1"), (SECOND_DELAY, "d1x", "d2")]   # xrd1, xrd2: (size, lower head, upper head)
CAPACITORS = [(DELAY_CAP, "d1", "gnd"), (DELAY_CAP, "d2", "gnd")]       # xcd1, xcd2: (size, top plate, bottom plate)
TRACK_ORDER = ["dir", "mode", "dirb", "dirx", "d1b", "d1x", "d2b", "d2x", "enf", "enfb", "enr", "enrb",
               "clfb", "clf", "clr", "cdfb", "cdf", "cdr", "modeb", "modex", "d1", "d2", "vcc", "gnd"]
ANTENNA_NETS = ["dir", "mode", "d1", "d2"]   # gates alone on long Metal4 tracks or a cap's top plate
SIGNAL_PORTS = ["dir", "mode", "enf", "enfb", "enr", "enrb", "clf", "clr", "modex", "modeb", "cdf", "cdr"]
POWER_PORTS = ["vcc", "gnd"]

# placement and wiring (um)
BLOCK_GAP = 3.0
DELAY_PITCH = 3.0       # between the resistor bodies, room for two risers each
DELAY_LIFT = 0.6        # lower body end over the block's bottom, clear of the lower head's via pad
CHANNEL_GAP = 1.5       # top of the blocks to the first track
TRACK = 0.5             # Metal4 signal track
POWER_TRACK = 2.0       # vcc and gnd tracks, under one row of TopVia2 in the pin stacks
CAP_GAP = 4.0           # Metal5 to Metal5, room for a top plate's landing between two caps
PIN_WIDTH = 1.0
PIN_LENGTH = 1.0
PIN_SPACE = 3.0         # signal pin centre to centre
PIN_ZONE = 3.0          # last track to the top edge
POWER_PIN_WIDTH = 10.0
POWER_PIN_SPACE = 4.0
POWER_MARGIN = 4.0      # caps' last landing to the first power pin, and the last one to the right edge
MAX_HEIGHT = 170.0

# kit rules (um)
DIODE_METAL_MARGIN = 0.05  # Metal1 past a dpantenna's own, which meets its contacts edge to edge (M1.c1)


# blocks

def draw_buffer_nmos(canvas):
    """The nMOS halves of the dir, delay and mode buffers over their substrate tap."""
    return draw_mos_row(canvas, "nmos", BUFFER_NMOS)


def draw_antenna_diodes(canvas):
    """A dpantenna under the gate drop of each antenna net in the buffer pMOS row, where the drop meets
    its Metal2 line, so the drop's own via takes the anode up; the row's well is the cathode, on vcc.

    The kit's dantenna would serve as well, but its model stalls ngspice's transient at every edge
    of its net (a 0.7 us transit time), so the p+ diode in the well stands in."""
    dbu = canvas.layout.dbu
    for net in ANTENNA_NETS:
        if sum(gate == net for _, _, gate in BUFFER_PMOS) != 1:
            raise RuntimeError(f"control: {net} has no single gate in the buffer pMOS row")
        x = canvas.nets["Metal1"][net].bbox().to_dtype(dbu).center().x
        y = canvas.nets["Metal2"][net].bbox().to_dtype(dbu).center().y
        cell = pcell(canvas.layout, "dpantenna", ANTENNA_DIODE)
        metal = shapes_of(cell, "Metal1")[0]
        shift = db.DVector(snap(x - metal.center().x), snap(y - metal.center().y))
        canvas.place(cell, shift.x, shift.y)
        canvas.rect("Metal1", metal.moved(shift).enlarged(DIODE_METAL_MARGIN), net)


def draw_buffer_pmos(canvas):
    """The pMOS halves of the dir, delay and mode buffers in one well over its n-tap, with the antenna diodes."""
    points = draw_mos_row(canvas, "pmos", BUFFER_PMOS)
    draw_antenna_diodes(canvas)
    return points


def draw_gate_nmos(canvas):
    """The nMOS halves of the enables, clamps and cascode-down gates over their substrate tap."""
    return draw_mos_row(canvas, "nmos", GATE_NMOS)


def draw_gate_pmos(canvas):
    """The pMOS halves of the enables, clamps and cascode-down gates in one well over its n-tap."""
    return draw_mos_row(canvas, "pmos", GATE_PMOS)


def draw_delays(canvas):
    """xrd1 and xrd2 upright side by side, the upper heads rising in place and the lower ones one pitch right."""
    points = defaultdict(list)
    for index, (params, lower_net, upper_net) in enumerate(DELAYS):
        resistor = Resistor(canvas, params, index * DELAY_PITCH, DELAY_LIFT, (lower_net, upper_net))
        points[upper_net].append((resistor.x, resistor.top.center().y, "Metal1"))

        # jog the lower head right on Metal2
        y = resistor.bottom.center().y
        canvas.via(resistor.x, y, "Metal1", "Metal2", lower_net)
        canvas.wire("Metal2", (resistor.x, y), (resistor.x + RISER_PITCH, y), LINE_WIDTH, lower_net)
        points[lower_net].append((resistor.x + RISER_PITCH, y, "Metal2"))
    return points


BLOCKS = [("buffer_nmos", draw_buffer_nmos), ("buffer_pmos", draw_buffer_pmos), ("delays", draw_delays),
          ("gate_nmos", draw_gate_nmos), ("gate_pmos", draw_gate_pmos)]


def draw_blocks(canvas):
    """The blocks side by side from the left; returns the riser points by net, their top and right end."""
    points = defaultdict(list)
    x, top = 0, 0
    for name, draw in BLOCKS:
        block = canvas.block("control_" + name)
        found = draw(block)
        shift = canvas.adopt(block, x, 0)
        for net, places in found.items():
            points[net] += [(px + shift.x, py + shift.y, layer) for px, py, layer in places]
        box = block.cell.dbbox().moved(shift)
        top = max(top, box.top)
        x = box.right + BLOCK_GAP
    return points, top, x - BLOCK_GAP


# channel

def track_width(net):
    return POWER_TRACK if net in POWER_PORTS else TRACK


def widen(reach, net, *xs):
    low, high = reach.get(net, (min(xs), max(xs)))
    reach[net] = (min(low, *xs), max(high, *xs))


# capacitors

def draw_capacitors(canvas, tracks, height, reach):
    """xcd1 and xcd2 from the left over the channel; returns the right end of the last landing's TopMetal1."""
    x = CAP_MARGIN
    for params, top_net, bottom_net in CAPACITORS:
        landing, plate = draw_capacitor(canvas, params, x, top_net, bottom_net, tracks, height)
        widen(reach, bottom_net, plate.left + VIA_PAD, plate.right - VIA_PAD)
        widen(reach, top_net, landing)
        x = landing - LANDING / 2 - PLATE_SPACE + CAP_GAP
    return landing + TOP_VIA * 1.5 + TOP_VIA_ENCLOSURE


# pins

def draw_signal_pins(canvas, risers, tracks, height, width, reach):
    """A Metal3 pin for every signal port on the top edge, in a free place near its net's risers."""
    pins = {}
    every_riser = [x for xs in risers.values() for x in xs]
    places = [snap(PIN_SPACE / 2 + index * PIN_SPACE) for index in range(int(width / PIN_SPACE))]
    for port in SIGNAL_PORTS:
        free = [x for x in places if all(abs(x - riser) > RISER_PITCH for riser in every_riser)]
        middle = sorted(risers[port])[len(risers[port]) // 2]
        x = min(free, key=lambda place: abs(place - middle))
        places.remove(x)
        widen(reach, port, x)
        canvas.via(x, tracks[port], "Metal3", "Metal4", port)
        canvas.wire("Metal3", (x, tracks[port]), (x, height - PIN_LENGTH), VIA_PAD, port)
        box = canvas.box("Metal3", x - PIN_WIDTH / 2, height - PIN_LENGTH, x + PIN_WIDTH / 2, height, port)
        pins[port] = [("Metal3", box)]
    return pins


def draw_power_pins(canvas, tracks, height, left, reach):
    """A TopMetal2 pin for vcc and gnd on the top edge, stacked down onto its track."""
    pins = {}
    for index, port in enumerate(POWER_PORTS):
        x = left + index * (POWER_PIN_WIDTH + POWER_PIN_SPACE)
        y = tracks[port]
        stack = db.DBox(x, y - POWER_TRACK / 2, x + POWER_PIN_WIDTH, y + POWER_TRACK / 2)
        canvas.stack("Metal4", "TopMetal2", stack, port)
        box = canvas.box("TopMetal2", stack.left, stack.bottom, stack.right, height, port)
        widen(reach, port, stack.left + POWER_TRACK / 2, stack.right - POWER_TRACK / 2)
        pins[port] = [("TopMetal2", box)]
    return pins, left + len(POWER_PORTS) * (POWER_PIN_WIDTH + POWER_PIN_SPACE) - POWER_PIN_SPACE


# whole cell

def draw_control(layout):
    """The control block as the cell control, lower-left corner at the origin; returns the cell and
    its pins on the top edge by port."""
    load_kit()
    if not layout.technology_name:
        layout.technology_name = "sg13g2"
    canvas = Canvas(layout, layout.create_cell("control"))
    points, blocks_top, blocks_right = draw_blocks(canvas)

    # keep nets met at one point in their row
    points = {net: places for net, places in points.items()
              if len(places) > 1 or net in SIGNAL_PORTS + POWER_PORTS}
    if missing := set(points) - set(TRACK_ORDER):
        raise RuntimeError(f"control: no track for {sorted(missing)}")

    # run the risers into the channel
    tracks, channel_top = track_heights(TRACK_ORDER, track_width, blocks_top + CHANNEL_GAP)
    height = snap(channel_top + PIN_ZONE)
    if height > MAX_HEIGHT:
        raise RuntimeError(f"control: {height:.2f} um high, over {MAX_HEIGHT} um")
    risers = draw_risers(canvas, points, tracks)
    reach = {net: (min(xs), max(xs)) for net, xs in risers.items()}

    # place the caps, then the pins
    caps_right = draw_capacitors(canvas, tracks, height, reach)
    pins, power_right = draw_power_pins(canvas, tracks, height, snap(caps_right + POWER_MARGIN), reach)
    width = snap(max(blocks_right, power_right + POWER_MARGIN))
    pins.update(draw_signal_pins(canvas, risers, tracks, height, width, reach))
    draw_tracks(canvas, tracks, reach, track_width)

    # check the wiring against the nets it was drawn for
    if shorts := canvas.shorts():
        raise RuntimeError(f"control: nets closer than their spacing: {shorts}")
    return canvas.cell, pins


if __name__ == "__main__":
    write_block(draw_control, sys.argv)

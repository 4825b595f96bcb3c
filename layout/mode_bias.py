# Mode bias layout

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (ARRAY_GAP, CAP_MARGIN, EXIT, GATE_BAR, GATE_MARGIN, GATE_OVERHANG, LANDING,  # noqa: E402
                     LINE_MARGIN, LINE_PITCH, LINE_WIDTH, NPN_CELLS, PLATE_SPACE, PTAP_HEIGHT, RISER_PITCH, STRIP_PAD,
                     TAP_HEIGHT, TAP_MARGIN, TAP_WELL_MARGIN, WELL_MARGIN, Mos, Npn, Resistor, draw_capacitor,
                     draw_mos_row, draw_npn_rows, draw_ntap, draw_ptap, draw_risers, draw_tracks, track_heights)
from kit import CONTACT, METAL_SPACE, VIA_PAD, VIA_PITCH, Canvas, load_kit, new_layout, snap, um  # noqa: E402

# device sizes from spice/mode_bias.spice, as PCell parameters
INPUT_RESISTOR = {"w": "1u", "l": "9.5u"}             # xred1, xred2, xrem: 2.5 kohm under each input npn
PTAT_RESISTOR = {"w": "1u", "l": "8.6u"}              # xrpe: VT ln(8) over 2.28 kohm
PTAT_MIRROR = {"w": "10u", "l": "2u", "ng": "1"}      # xmpa, xmpb: matched at 0.3 V of overdrive
START_PULLUP = {"w": "0.5u", "l": "20u", "ng": "1"}   # xmsu: about 2 uA
START_COPY = {"w": "2u", "l": "2u", "ng": "1"}        # xmsc: 5 uA copy of the core current
START_DIODE = {"w": "1u", "l": "2u", "ng": "1"}       # xmsd
START_SINK = {"w": "4u", "l": "2u", "ng": "1"}        # xmsk: mirrors 1:4 onto su
START_SWITCH = {"w": "2u", "l": "1u", "ng": "1"}      # xmss: pulls pb down while su is high
MIRROR_UNIT = {"w": "30u", "l": "1u", "ng": "1"}      # xmp1..3, xmf1..5, xms1..6 and the two dummies
GATE_PASS = {"w": "4u", "l": "0.4u", "ng": "1"}       # xmgp
GATE_PULLUP = {"w": "2u", "l": "0.4u", "ng": "1"}     # xmgu
BALLAST = {"w": "5u", "l": "0.5u"}                    # xrre: 40 ohm, as under one cell emitter
BASE_RESISTOR = {"w": "0.5u", "l": "7u"}              # xrb1..8: one cell base resistor each
BLEED = {"w": "0.5u", "l": "28u"}                     # xrbl: 14.4 kohm, 60 uA
HELPER_LOAD = {"w": "0.5u", "l": "3.8u"}              # xrhc: 2 kohm, holds xqh under 2.2 V
RAIL_SWITCH = {"w": "32u", "l": "0.45u", "ng": "4"}   # xmfn, xmrn: feed the on rail, their drop copied by xmsr
RAIL_REPLICA = {"w": "1u", "l": "0.45u", "ng": "1"}   # xmsr: 1/32 of a rail switch
RAIL_GROUND = {"w": "4u", "l": "0.45u", "ng": "1"}    # xmfg, xmrg
HELPER_CAP = {"w": "100u", "l": "100u"}               # xccr: 15 pF
HELPER_CAP_UNITS = 2                                  # xccr drawn as equal units in parallel, split along l
RAIL_CAP = {"w": "45u", "l": "45u"}                   # xcvbf, xcvbr: 3 pF
CORE_CAP = {"w": "12u", "l": "12u"}                   # xcpb: 220 fF

# arrangement: an npn is (collector, base, emitter), a MOS (size, strips left to right, gate)
REFERENCE_INPUT = [("iref", "iref", "ed1"), ("iref", "iref", "ed2"), ("p", "iref", "em")]  # xqd1, xqd2, xqm
PTAT_CORE = [  # rows from the bottom, each npn with the side of its emitter line
    [("pb", "pa", "pe", "left"), ("pb", "pa", "pe", "left"), ("pb", "pa", "pe", "right")],    # xqb1, xqb2, xqb3
    [("pb", "pa", "pe", "left"), ("pa", "pa", "gnd", "right"), ("pb", "pa", "pe", "right")],  # xqb4, xqa, xqb5
    [("pb", "pa", "pe", "left"), ("pb", "pa", "pe", "left"), ("pb", "pa", "pe", "right")],    # xqb6, xqb7, xqb8
]
PTAT_OUTPUT = [("p", "pa", "gnd")] * 4                                   # xqo1..4
MIRROR_ORDER = "D S F A S F S A F S F S A F S D".split()                 # centroids of A, F and S within 0.2 units
MIRROR_GATES = {"A": "p", "F": "p", "S": "g", "D": "vcc"}               # A xmp, F xmf, S xms, D dummy
MIRROR_DRAINS = {"A": "p", "F": "r", "S": "r", "D": "vcc"}
PMOS_ROW = [
    (PTAT_MIRROR, ["pa", "vcc"], "pb"),                                  # xmpa
    (PTAT_MIRROR, ["vcc", "pb"], "pb"),                                  # xmpb
    (START_COPY, ["vcc", "sn"], "pb"),                                   # xmsc
    (START_PULLUP, ["vcc", "su"], "gnd"),                                # xmsu
    (GATE_PASS, ["p", "g"], "mode"),                                     # xmgp
    (GATE_PULLUP, ["g", "vcc"], "modeb"),                                # xmgu
]
NMOS_ROW = [
    (START_DIODE, ["sn", "gnd"], "sn"),                                  # xmsd
    (START_SINK, ["gnd", "su"], "sn"),                                   # xmsk
    (START_SWITCH, ["pb", "gnd"], "su"),                                 # xmss
    (RAIL_GROUND, ["vbf", "gnd"], "enfb"),                               # xmfg
    (RAIL_SWITCH, ["vbf", "vb", "vbf", "vb", "vbf"], "enf"),             # xmfn
    (RAIL_REPLICA, ["vb", "sense"], "vcc"),                              # xmsr, between the switches it copies
    (RAIL_SWITCH, ["vbr", "vb", "vbr", "vb", "vbr"], "enr"),             # xmrn
    (RAIL_GROUND, ["vbr", "gnd"], "enrb"),                               # xmrg
]
REFERENCE = [("r", "r", "rc"), ("rc", "rbase", "re")]                    # xqc, xqr
BASE_CHAIN = ["rbase", "rb7", "rb6", "rb5", "rb4", "rb3", "rb2", "rb1", "sense"]  # xrb8 beside xqr, out to xrb1
HELPER = [("hc", "r", "vb")]                                             # xqh
FLOORPLAN = [  # columns from the left, each with its blocks from the bottom up
    ["ptat_core"], ["reference_input"], ["reference", "ptat_output"], ["mirror"], ["pmos_row"], ["nmos_row"],
    ["helper"],
]
TRACK_ORDER = ["gnd", "iref", "p", "pa", "sn", "su", "g", "mode", "modeb", "r", "sense", "vb",
               "enf", "enfb", "enr", "enrb", "vbf", "vbr", "pb", "vcc"]  # pb next to vcc, both under xcpb
PORTS = ["iref", "mode", "modeb", "enf", "enfb", "enr", "enrb", "vbf", "vbr", "vcc", "gnd"]

# placement and wiring (um)
BLOCK_GAP = 3.0
SHIFT_STEP = 0.5        # a block over another moves right by this until its Metal3 clears the risers from below
SHIFT_STEPS = 40
RESISTOR_SPACE = 3.4    # between npn cells, room for a 1 um rppd
RESISTOR_GAP = 2.0      # an rppd beside an npn array
RESISTOR_CLEARANCE = 1.5  # between the bodies of the base resistors
BALLAST_DROP = 5.0      # npn13G2 centre over the ballast body's lower end, as in a gain cell's Q1
BASE_BAR = 1.39         # Metal1 down from the npn13G2 base strip's top, as a gain cell's base bus
MIRROR_PITCH = 2.4      # neighbouring strips' via pads 0.7 um apart
MIRROR_BUSES = {"p": 1 / 3, "r": 2 / 3}  # drain buses across the mirror, as fractions of the unit's width
TAP_GAP = 1.0           # mirror active to the n-tap over it
PTAP_GAP = 0.6
CHANNEL_GAP = 1.5       # top of the blocks to the first track
TRACK = 0.5             # Metal4 signal track
POWER_TRACK = 1.2       # vcc and gnd tracks, for two rows of Via4 from a plate
CAP_GAP = 4.0           # Metal5 to Metal5, room for a top plate's landing between two caps
PIN_WIDTH = 2.0
PIN_SPACE = 4.0         # pin centre to pin centre, room for the via stacks that land on them
PIN_ZONE = 3.0          # last track to the top edge

# kit rules (um)
RESISTOR_HEAD = 0.28    # rppd body end to the centre of its contact head




# blocks

def draw_reference_input(canvas):
    """xqd1, xqd2 and xqm, each with its emitter resistor hanging from the emitter in the gap to its right."""
    spec = NPN_CELLS["npn13G2V"]["emitter"]
    width = um(INPUT_RESISTOR["w"])
    lower_head = PTAP_HEIGHT + PTAP_GAP + RESISTOR_HEAD
    row_y = lower_head + um(INPUT_RESISTOR["l"]) + 2 * RESISTOR_HEAD - (spec[1] + spec[3]) / 2
    gaps = [ARRAY_GAP] + [RESISTOR_SPACE] * len(REFERENCE_INPUT)
    cells, points, _, right, centres = draw_npn_rows(canvas, "npn13G2V", row_y - LINE_MARGIN, [REFERENCE_INPUT], gaps)

    # hang each resistor from its emitter down to the tap
    for npn, centre in zip(cells[0], centres[1:]):
        nets = ("gnd", npn.nets["emitter"])
        resistor = Resistor(canvas, INPUT_RESISTOR, centre - width / 2, lower_head + RESISTOR_HEAD, nets)
        npn.emitter_to(resistor.x, "Metal1")
        canvas.wire("Metal1", (resistor.x, lower_head), (resistor.x, PTAP_HEIGHT / 2), VIA_PAD, "gnd")
    right += RISER_PITCH
    tap_y = draw_ptap(canvas, 0, 0, right)
    points["gnd"].append((right - RISER_PITCH / 2, tap_y, "Metal1"))
    return points


def draw_ptat_core(canvas):
    """The 1:8 pair in a common-centroid 3 x 3 array with xqa at the centre, and its emitter resistor."""
    joiner = PTAP_HEIGHT + PTAP_GAP + LINE_MARGIN
    rows = [[nets[:3] for nets in row] for row in PTAT_CORE]
    cells, points, _, right, centres = draw_npn_rows(canvas, "npn13G2V", joiner + LINE_MARGIN, rows)

    # run the emitter lines in the column gaps, the pe lines down to a joiner under the array
    emitters = defaultdict(list)
    for row, placed in zip(PTAT_CORE, cells):
        for column, (nets, npn) in enumerate(zip(row, placed)):
            x = centres[column + (nets[3] == "right")]
            emitters[(x, npn.nets["emitter"])].append(npn.emitter_to(x, "Metal3"))
    pe_lines = []
    for (x, net), heights in emitters.items():
        if net == "pe":
            canvas.wire("Metal3", (x, joiner), (x, max(heights)), VIA_PAD, net)
            canvas.via(x, joiner, "Metal2", "Metal3", net)
            pe_lines.append(x)
        else:
            canvas.wire("Metal3", (x, min(heights)), (x, max(heights)), VIA_PAD, net)
            points[net].append((x, max(heights), "Metal3"))

    # stand the emitter resistor left of the array, on the joiner
    resistor_x = -RESISTOR_GAP - um(PTAT_RESISTOR["w"])
    resistor = Resistor(canvas, PTAT_RESISTOR, resistor_x, joiner + RESISTOR_HEAD, ("pe", "gnd"))
    canvas.wire("Metal2", (resistor.x, joiner), (max(pe_lines), joiner), EXIT, "pe")
    canvas.via(resistor.x, joiner, "Metal1", "Metal2", "pe")
    points["gnd"].append((resistor.x, resistor.top.center().y, "Metal1"))

    left = resistor_x - 2 * RISER_PITCH
    tap_y = draw_ptap(canvas, left, 0, right - left)
    points["gnd"].append((left + RISER_PITCH / 2, tap_y, "Metal1"))
    return points


def draw_ptat_output(canvas):
    """The four unit copies of xqa in a row, emitters in pairs to a ground line between them."""
    cells, points, _, right, centres = draw_npn_rows(canvas, "npn13G2V", PTAP_HEIGHT + LINE_MARGIN, [PTAT_OUTPUT])

    # pair the emitters on ground lines in every other gap
    for index, npn in enumerate(cells[0]):
        x = centres[2 * (index // 2) + 1]
        y = npn.emitter_to(x, "Metal3")
        if index % 2:
            points["gnd"].append((x, y, "Metal3"))
    right += RISER_PITCH
    tap_y = draw_ptap(canvas, 0, 0, right)
    points["gnd"].append((right - RISER_PITCH / 2, tap_y, "Metal1"))
    return points


def draw_pmos_row(canvas):
    """The PTAT mirror, the start-up copy and pull-up, and the switched-gate devices."""
    return draw_mos_row(canvas, "pmos", PMOS_ROW)


def draw_nmos_row(canvas):
    """The start-up sense and switch, and the rail switches with their replica."""
    return draw_mos_row(canvas, "nmos", NMOS_ROW)


def draw_mirror(canvas):
    """The reference, fixed and switched units interdigitated in one row between dummies."""
    devices = []
    for index, kind in enumerate(MIRROR_ORDER):
        mos = Mos(canvas, "pmosHV", MIRROR_UNIT, index * MIRROR_PITCH, 0, ["vcc", MIRROR_DRAINS[kind]])
        devices.append((kind, mos))
    left, right = devices[0][1].active.left, devices[-1][1].active.right
    top = devices[0][1].active.top
    points = defaultdict(list)

    # run the drain buses across the row
    drain_buses = {net: snap(top * share) for net, share in MIRROR_BUSES.items()}
    for step, (net, y) in enumerate(drain_buses.items()):
        canvas.wire("Metal2", (left, y), (right, y), LINE_WIDTH, net)
        points[net].append((left + step * RISER_PITCH, y, "Metal2"))

    # run the gate lines under the row
    first_line = -GATE_OVERHANG - GATE_BAR - GATE_MARGIN
    gate_lines = {"p": first_line, "g": first_line - LINE_PITCH}
    for step, (net, y) in enumerate(gate_lines.items()):
        canvas.wire("Metal2", (left, y), (right, y), LINE_WIDTH, net)
        points[net].append((right - step * RISER_PITCH, y, "Metal2"))

    # tap the well over and under the row
    upper_tap = top + TAP_GAP
    lower_tap = min(gate_lines.values()) - LINE_WIDTH / 2 - TAP_MARGIN - TAP_HEIGHT
    for step, y in enumerate((upper_tap, lower_tap)):
        points["vcc"].append((left + (2 + step) * RISER_PITCH, draw_ntap(canvas, left, y, right - left), "Metal1"))

    # join the sources and the dummies' drains to the upper tap, the drains to their buses
    tap_centre = upper_tap + TAP_HEIGHT / 2
    for kind, mos in devices:
        for index, net in enumerate(mos.nets):
            strip = mos.strips[index]
            if net == "vcc":
                canvas.box("Metal1", strip.left, strip.top - CONTACT, strip.right, tap_centre, net)
            else:
                mos.strip_via(index, drain_buses[net])

    # take each gate to its line, a dummy's to its source
    for kind, mos in devices:
        net = MIRROR_GATES[kind]
        bar = mos.gate(net)
        x = bar.center().x
        if net in gate_lines:
            canvas.wire("Metal1", (x, bar.center().y), (x, gate_lines[net]), STRIP_PAD, net)
            canvas.via(x, gate_lines[net], "Metal1", "Metal2", net)
        else:
            source = mos.strips[0]
            canvas.box("Metal1", source.left, bar.bottom, bar.right, source.bottom + CONTACT, net)

    # cover the row with one well and one thick-oxide area
    canvas.box("NWell", left - WELL_MARGIN, lower_tap - TAP_WELL_MARGIN,
               right + WELL_MARGIN, upper_tap + TAP_HEIGHT + TAP_WELL_MARGIN)
    canvas.box("ThickGateOx", left - WELL_MARGIN, -WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
    return points


def draw_reference(canvas):
    """xqc, the eight base resistors in a row, and xqr over its ballast as a gain cell's emitter is drawn."""
    spec = NPN_CELLS["npn13G2"]
    width, centre = spec["size"][0], spec["origin"]
    ballast_y = PTAP_HEIGHT + PTAP_GAP + 2 * RESISTOR_HEAD
    cell_y = ballast_y + BALLAST_DROP - centre[1]
    pitch = um(BASE_RESISTOR["w"]) + RESISTOR_CLEARANCE
    diode_x = 3 * RISER_PITCH + LINE_MARGIN
    chain_x = diode_x + width + ARRAY_GAP + RESISTOR_GAP
    reference_x = chain_x + (len(BASE_CHAIN) - 2) * pitch + um(BASE_RESISTOR["w"]) + RESISTOR_GAP
    diode = Npn(canvas, "npn13G2", diode_x, cell_y, REFERENCE[0])
    reference = Npn(canvas, "npn13G2", reference_x, cell_y, REFERENCE[1])
    points = defaultdict(list)

    # hang the ballast under the reference and strap the emitter down to it on Metal2
    ballast_width = um(BALLAST["w"])
    ballast = Resistor(canvas, BALLAST, reference.x - ballast_width / 2, ballast_y, ("gnd", "re"))
    head = ballast.top
    columns = int((head.width() - VIA_PAD) / VIA_PITCH) + 1
    canvas.via(reference.x, head.center().y, "Metal1", "Metal2", "re", columns=columns)
    emitter = reference.emitter
    canvas.box("Metal2", emitter.left, head.bottom, emitter.right, emitter.top, "re")
    canvas.wire("Metal1", (ballast.x, ballast.bottom.center().y), (ballast.x, PTAP_HEIGHT / 2), VIA_PAD, "gnd")

    # chain the base resistors from xrb8 beside the reference out to xrb1, top to top and bottom to bottom
    bar_bottom, bar_top = reference.base.top - BASE_BAR, reference.base.top
    resistors = []
    for index in range(len(BASE_CHAIN) - 1):
        ends = BASE_CHAIN[index:index + 2]
        nets = ends if index % 2 == 0 else ends[::-1]
        x = chain_x + (len(BASE_CHAIN) - 2 - index) * pitch
        resistors.append(Resistor(canvas, BASE_RESISTOR, x, (bar_bottom + bar_top) / 2 + RESISTOR_HEAD, nets))
    for index, (one, other) in enumerate(zip(resistors, resistors[1:])):
        heads = (one.top, other.top) if index % 2 == 0 else (one.bottom, other.bottom)
        link = (one.x, heads[0].center().y), (other.x, heads[1].center().y)
        canvas.wire("Metal1", *link, heads[0].height(), BASE_CHAIN[index + 1])
    points["sense"].append((resistors[-1].x, resistors[-1].bottom.center().y, "Metal1"))

    # feed the reference base from xrb8 along a Metal1 bar, as a gain cell's base bus
    canvas.box("Metal1", resistors[0].bottom.left, bar_bottom, reference.base.right, bar_top, "rbase")

    # take the diode to its lines and its emitter up to the reference collector
    r_lines = [diode.box.bottom - LINE_MARGIN, diode.box.top + LINE_MARGIN]
    rc_line = diode.box.top + LINE_MARGIN + LINE_PITCH
    diode.base_to(r_lines[0])
    diode.collector_to(r_lines[1])
    reference.collector_to(rc_line)
    gap = diode.box.right + ARRAY_GAP / 2
    y = diode.emitter_to(gap, "Metal3")
    canvas.wire("Metal3", (gap, y), (gap, rc_line), VIA_PAD, "rc")
    canvas.via(gap, rc_line, "Metal2", "Metal3", "rc")
    canvas.wire("Metal2", (gap, rc_line), (reference.x, rc_line), LINE_WIDTH, "rc")

    # run the r lines and the tap to risers left of the diode
    for slot, y in enumerate(r_lines):
        riser = (slot + 0.5) * RISER_PITCH
        canvas.wire("Metal2", (riser, y), (diode.x, y), LINE_WIDTH, "r")
        points["r"].append((riser, y, "Metal2"))
    # leave the tap without a riser: the core takes the reference's ground from under the ballast
    tap_y = draw_ptap(canvas, 0, 0, reference.box.right + LINE_MARGIN)
    points["gnd_reference"].append((ballast.x, tap_y, "Metal1"))
    return points


def draw_helper(canvas):
    """xqh with its bleed resistor hanging from the emitter and its collector load beside it."""
    spec = NPN_CELLS["npn13G2V"]["emitter"]
    lower_head = PTAP_HEIGHT + PTAP_GAP + RESISTOR_HEAD
    row_y = lower_head + um(BLEED["l"]) + 2 * RESISTOR_HEAD - (spec[1] + spec[3]) / 2
    gaps = [ARRAY_GAP, RESISTOR_SPACE]
    cells, points, _, right, centres = draw_npn_rows(canvas, "npn13G2V", row_y - LINE_MARGIN, [HELPER], gaps)

    # hang the bleed resistor from the emitter down to the tap
    resistor = Resistor(canvas, BLEED, centres[1] - um(BLEED["w"]) / 2, lower_head + RESISTOR_HEAD, ("gnd", "vb"))
    y = cells[0][0].emitter_to(resistor.x, "Metal1")
    points["vb"].append((resistor.x, y, "Metal2"))
    canvas.wire("Metal1", (resistor.x, lower_head), (resistor.x, PTAP_HEIGHT / 2), VIA_PAD, "gnd")

    # stand the collector load beyond the collector line's end, its lower head rising to vcc
    (end, line_y, _), = points.pop("hc")
    load_x = end + RESISTOR_GAP
    load = Resistor(canvas, HELPER_LOAD, load_x, line_y - um(HELPER_LOAD["l"]) - RESISTOR_HEAD, ("vcc", "hc"))
    canvas.wire("Metal2", (end, line_y), (load.x, line_y), LINE_WIDTH, "hc")
    canvas.via(load.x, line_y, "Metal1", "Metal2", "hc")
    points["vcc"].append((load.x, load.bottom.center().y, "Metal1"))
    right = max(right, load_x + um(HELPER_LOAD["w"])) + RISER_PITCH
    tap_y = draw_ptap(canvas, 0, 0, right)
    points["gnd"].append((right - RISER_PITCH / 2, tap_y, "Metal1"))
    return points


BLOCKS = {
    "reference_input": draw_reference_input, "reference": draw_reference, "ptat_output": draw_ptat_output,
    "ptat_core": draw_ptat_core, "pmos_row": draw_pmos_row, "mirror": draw_mirror, "nmos_row": draw_nmos_row,
    "helper": draw_helper,
}


# channel

def track_width(net):
    return POWER_TRACK if net in ("vcc", "gnd") else TRACK


# capacitors

def capacitors():
    """(size, top plate, bottom plate) of every cmim, from the left."""
    unit = dict(HELPER_CAP, l=f"{um(HELPER_CAP['l']) / HELPER_CAP_UNITS:g}u")
    rails = [(RAIL_CAP, "vbf", "gnd"), (RAIL_CAP, "vbr", "gnd"), (CORE_CAP, "pb", "vcc")]
    return [(unit, "r", "gnd")] * HELPER_CAP_UNITS + rails


# whole cell

def clear_shift(block, found, below):
    """How far right a block must move from its column's left edge so that its Metal3 misses every
    riser coming up from the blocks under it."""
    left = block.cell.dbbox().left
    spans = [(box.left, box.right) for region in block.nets["Metal3"].values()
             for box in (polygon.bbox().to_dtype(block.layout.dbu) for polygon in region.each())]
    spans += [(x - VIA_PAD / 2, x + VIA_PAD / 2) for places in found.values() for x, _, _ in places]
    clearance = VIA_PAD / 2 + METAL_SPACE["Metal3"]
    for step in range(SHIFT_STEPS):
        shift = step * SHIFT_STEP - left
        if all(x <= low + shift - clearance or x >= high + shift + clearance for x in below for low, high in spans):
            return step * SHIFT_STEP
    raise RuntimeError(f"mode_bias: no place for {block.cell.name} over the blocks under it")


def draw_blocks(canvas):
    """Every block in its place; returns the riser points by net, the top of the blocks and their right end."""
    points = defaultdict(list)
    x, top = 0, 0
    for column in FLOORPLAN:
        y, right, below = 0, x, []
        for name in column:
            block = canvas.block("mode_bias_" + name)
            found = BLOCKS[name](block)
            shift = canvas.adopt(block, x + clear_shift(block, found, [rx - x for rx in below]), y)
            box = block.cell.dbbox().moved(shift)
            for net, places in found.items():
                points[net] += [(px + shift.x, py + shift.y, layer) for px, py, layer in places]
                below += [px + shift.x for px, _, _ in places]
            y, right = box.top + BLOCK_GAP, max(right, box.right)
        top = max(top, y - BLOCK_GAP)
        x = right + BLOCK_GAP
    return points, top, x - BLOCK_GAP


def draw_capacitors(canvas, tracks, height, reach):
    """The cmim units from the left over the blocks and the channel; returns the right end."""
    x = CAP_MARGIN
    for params, top_net, bottom_net in capacitors():
        landing, _ = draw_capacitor(canvas, params, x, top_net, bottom_net, tracks, height)
        reach[top_net] = [min(reach[top_net][0], landing), max(reach[top_net][1], landing)]
        x = landing - LANDING / 2 - PLATE_SPACE + CAP_GAP
    return x - CAP_GAP


def draw_pins(canvas, risers, tracks, height, width, reach):
    """A Metal2 pin for every port on the top edge, in a free place near its net's risers."""
    pins = {}
    every_riser = [x for xs in risers.values() for x in xs]
    places = [snap(PIN_SPACE / 2 + index * PIN_SPACE) for index in range(int(width / PIN_SPACE))]
    for port in PORTS:
        free = [x for x in places if all(abs(x - riser) > RISER_PITCH for riser in every_riser)]
        middle = sorted(risers[port])[len(risers[port]) // 2]
        x = min(free, key=lambda place: abs(place - middle))
        places.remove(x)
        reach[port] = [min(reach[port][0], x), max(reach[port][1], x)]
        canvas.via(x, tracks[port], "Metal3", "Metal4", port)
        canvas.wire("Metal3", (x, tracks[port]), (x, height - PIN_WIDTH / 2), VIA_PAD, port)
        canvas.via(x, height - PIN_WIDTH / 2, "Metal2", "Metal3", port)
        pins[port] = canvas.box("Metal2", x - PIN_WIDTH / 2, height - PIN_WIDTH, x + PIN_WIDTH / 2, height, port)
    return pins


def draw_mode_bias(layout):
    """The mode bias as the cell mode_bias, lower-left corner at the origin; returns the cell, its
    Metal2 pins on the top edge by port, and as gnd_reference the point on the reference's tap
    under its ballast, where the reference's ground must be taken."""
    load_kit()
    if not layout.technology_name:
        layout.technology_name = "sg13g2"
    canvas = Canvas(layout, layout.create_cell("mode_bias"))

    points, blocks_top, blocks_right = draw_blocks(canvas)
    (reference_x, reference_y, _), = points.pop("gnd_reference")
    tracks, channel_top = track_heights(TRACK_ORDER, track_width, blocks_top + CHANNEL_GAP)
    height = snap(channel_top + PIN_ZONE)
    risers = draw_risers(canvas, points, tracks)
    reach = {net: [min(xs), max(xs)] for net, xs in risers.items()}
    width = snap(max(blocks_right, draw_capacitors(canvas, tracks, height, reach)))
    for net in ("vcc", "gnd"):
        reach[net] = [POWER_TRACK / 2, width - POWER_TRACK / 2]
    pins = draw_pins(canvas, risers, tracks, height, width, reach)
    pins["gnd_reference"] = db.DBox(reference_x, reference_y, reference_x, reference_y)
    draw_tracks(canvas, tracks, reach, track_width)

    # check the wiring against the nets it was drawn for
    if shorts := canvas.shorts():
        raise RuntimeError(f"mode_bias: nets closer than their spacing: {shorts}")
    return canvas.cell, pins


def main(path):
    layout = new_layout()
    print("drawing mode_bias")
    cell, pins = draw_mode_bias(layout)
    canvas = Canvas(layout, cell)
    pins.pop("gnd_reference")
    for port, pin in pins.items():
        canvas.pin("Metal2", port, pin)
    print(f"labelled {len(pins)} ports on Metal2")
    layout.write(path)
    box = cell.dbbox()
    print(f"wrote {path}: mode_bias {box.width():.2f} x {box.height():.2f} um, "
          f"lower-left corner at ({box.left:g}, {box.bottom:g})")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mode_bias.py OUT.gds")
    main(sys.argv[1])

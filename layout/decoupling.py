# Supply decoupling layout

import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import GATE_OVERHANG, PTAP_HEIGHT, TAP_HEIGHT, Mos, draw_ptap  # noqa: E402
from kit import (CONTACT, METAL_SPACE, SHEET_OHMS, VIA_OHMS, VIAS, WIDE_LINE_SPACE, Canvas,  # noqa: E402
                 Network, load_kit, pcell, shapes_of, snap, um, write_block)
from line_ends import place_capacitor  # noqa: E402

# device sizes from spice/decoupling.spice, as PCell parameters
DIRECT_CAP = {"w": "57.7u", "l": "57.7u"}           # xcd1, xcd2: 6.6 pF from vcc to gnd
BANK_MOS = {"w": "40u", "l": "10u", "ng": "4"}      # xcdd: gate on vcc, drain and source on dd
BANK_SIZE = 56                                      # xcdd m=56, drawn one by one for LVS to merge
DAMPING_RESISTOR = {"w": "10u", "l": "4u"}          # xrd: rsil, 3 ohm from dd to gnd

# arrangement: the bank's rows in pairs around a substrate tap, each pair sharing its gate bars
# with the pairs over and under it; right of the bank the two MIMs under the vcc riser, and xrd
# over them beside the gnd column
BANK_COLUMNS = 4        # 14 rows of four stay under the height limit

# placement and wiring (um)
HEIGHT = 170.0          # the block's height limit
DEVICE_GAP = 0.6        # active to active within a row
GATE_GAP = 1.04         # active to active across a gate bar: the finger ends and 0.68 um of poly between
SHEET_INSET = 0.35      # Metal2 sheet inside the active edge, room for three rows of Via2 on a vcc line
STRAP_WIDTH = 3.0       # Metal3 and Metal4 straps up the bank, dd and vcc in turn
STRAP_SPACE = 0.6
TOP_STRIP = 1.9         # TopMetal1 on a strap, TopVia2 with its enclosure, 1.64 um clear of the next strap's
DD_BAND = 29.0          # Metal5 and TopMetal1 dd across the upper rows, under the 30 um slit limit
VCC_STRIPE = 29.0       # TopMetal2 vcc stripes across the bank, under the slit limit
STRIPE_SPACE = WIDE_LINE_SPACE["TopMetal2"]   # TM2.bR for stripes over 5 um wide side by side for over 50 um
EDGE_MARGIN = 0.5       # inner metals to the top edge
SPINE_GAP = 3.0         # bank to the MIM plates, room for the Metal1 spine that joins the taps
SPINE_WIDTH = 1.0
SPINE_HEIGHT = 27.0     # where the spine is stacked up to the lower MIM plate
SPINE_STACK = 3.0
PLATE_GAP = 0.6         # between the two MIM plates
VCC_WIDTH = 25.0        # vcc riser over the MIMs, and its port
GROUND_WIDTH = 25.0     # gnd column and port
TAP_WIDTH = 23.0        # substrate tap in the gnd column
TAP_CLEARANCE = 1.0     # xrd's right head to that tap
PIN_DEPTH = 10.0        # port shapes down from the top edge
LINK_GAP = 1.0          # the link's vias to the gnd column's, TV2.b
DAMPING_WIRING = 0.3    # a tenth of xrd

# kit rules (um)
OXIDE_MARGIN = 0.52     # ThickGateOx past the active, as the PCell draws it
OXIDE_SPACE = 0.27      # TGO.b, ThickGateOx to a tap's active
STRIP_WIDTH = 0.29      # Metal1 over a source or drain strip, 0.05 um past each side of Via1
BAR_METAL = 0.29        # Metal1 over the gate contacts, the same for Via1
CONTACT_SPACE = 0.18
POLY_ENCLOSURE = 0.07   # Cnt.d
WIDE_SPACE = 0.6        # Mn.f, next to Metal5 wider than 10 um
POLY_OHMS = 7.0         # GatPoly, from the kit's sg13g2_typ.itf
CONTACT_OHMS = 15.0     # Cont on GatPoly, from the same file


# bank

class Bank:
    """The drawn bank: its rows of devices, each row's dd sheet and each gate bar's vcc line."""

    def __init__(self):
        self.rows, self.sheets, self.lines = [], [], []
        self.right = 0.0
        self.spine = db.DBox()
        self.strip_vias = self.finger_contacts = self.finger_vias = 0


def device_boxes(layout):
    """The active and the thick-oxide box of one bank device, from its PCell."""
    cell = pcell(layout, "nmosHV", BANK_MOS)
    return shapes_of(cell, "Activ")[0], shapes_of(cell, "ThickGateOx")[0]


def line_half():
    """Half the height of a vcc line on Metal2, Mn.e's spacing from the dd sheets on each side,
    which are wider than 0.39 um."""
    return GATE_GAP / 2 + SHEET_INSET - WIDE_LINE_SPACE["Metal2"]


def row_heights(active_height):
    """The bottom of each device row, the centre of each gate bar and the bottom of each tap, from the
    bottom up. Gate bar j serves row 2j - 1 under it and row 2j over it."""
    tap_gap = 2 * (OXIDE_MARGIN + OXIDE_SPACE) + PTAP_HEIGHT
    bars = [max(GATE_GAP / 2 - GATE_OVERHANG, line_half())]
    bottoms, taps = [], []
    y = bars[0] + GATE_GAP / 2
    for _ in range(BANK_SIZE // BANK_COLUMNS // 2):
        bottoms.append(y)
        taps.append(y + active_height + OXIDE_MARGIN + OXIDE_SPACE)
        y += active_height + tap_gap
        bottoms.append(y)
        bars.append(y + active_height + GATE_GAP / 2)
        y += active_height + GATE_GAP
    return bottoms, bars, taps


def draw_rows(canvas, bank, bottoms, height, left, pitch):
    """The devices row by row, each source and drain strip widened for a column of Via1 under the
    row's Metal2 sheet."""
    for bottom in bottoms:
        sheet = canvas.box("Metal2", 0, bottom + SHEET_INSET, bank.right, bottom + height - SHEET_INSET, "dd")
        row = [Mos(canvas, "nmosHV", BANK_MOS, left + column * pitch, bottom, ["dd"] * (int(BANK_MOS["ng"]) + 1))
               for column in range(BANK_COLUMNS)]
        for mos in row:
            for strip in mos.strips:
                x = strip.center().x
                metal = canvas.box("Metal1", x - STRIP_WIDTH / 2, mos.active.bottom, x + STRIP_WIDTH / 2,
                                   mos.active.top, "dd")
                bank.strip_vias = canvas.fill_vias("Metal1", metal & sheet)
        bank.sheets.append(sheet)
        bank.rows.append(row)


def draw_gate_bar(canvas, bank, fingers, y):
    """Join the facing finger ends of the devices over and under y with a poly bar per device, contact
    it along its length and take it up to a vcc line on Metal2."""
    half = GATE_GAP / 2 - GATE_OVERHANG
    for gates in fingers:
        bar = canvas.box("GatPoly", gates[0].left, y - half, gates[-1].right, y + half)
        length = bar.width() - 2 * POLY_ENCLOSURE
        count = int((length + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
        x0 = bar.center().x - (count * CONTACT + (count - 1) * CONTACT_SPACE) / 2
        for index in range(count):
            x = x0 + index * (CONTACT + CONTACT_SPACE)
            canvas.box("Cont", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
        bank.finger_contacts = count // len(gates)

    # run Metal1 along the bar, with Via1 up to the vcc line
    left, right = fingers[0][0].left, fingers[-1][-1].right
    metal = canvas.box("Metal1", left, y - BAR_METAL / 2, right, y + BAR_METAL / 2, "vcc")
    bank.finger_vias = canvas.fill_vias("Metal1", metal) // sum(len(gates) for gates in fingers)
    bank.lines.append(canvas.box("Metal2", 0, y - line_half(), bank.right, y + line_half(), "vcc"))


def draw_bank(canvas):
    """The 56 gate capacitors in rows with their gate bars, taps and thick oxide, the lower-left
    corner at the origin. Returns the bank."""
    active, oxide = device_boxes(canvas.layout)
    bank = Bank()
    left = -oxide.left
    pitch = active.width() + DEVICE_GAP
    bank.right = snap(2 * left + BANK_COLUMNS * active.width() + (BANK_COLUMNS - 1) * DEVICE_GAP)
    bottoms, bars, taps = row_heights(active.height())
    print(f"placing {BANK_SIZE} nmosHV {BANK_MOS} in {len(bottoms)} rows of {BANK_COLUMNS}")
    draw_rows(canvas, bank, bottoms, active.height(), left, pitch)

    # join the gates at every bar, each finger with the one facing it
    for index, y in enumerate(bars):
        served = [bank.rows[row] for row in (2 * index - 1, 2 * index) if 0 <= row < len(bank.rows)]
        draw_gate_bar(canvas, bank, [mos.gates for mos in served[0]], y)

    # tap the substrate between the rows of each pair, out to the spine
    spine = bank.right + SPINE_GAP / 2 - SPINE_WIDTH / 2
    for bottom in taps:
        draw_ptap(canvas, left, bottom, spine + SPINE_WIDTH - left, PTAP_HEIGHT)
    bank.spine = canvas.box("Metal1", spine, taps[0], spine + SPINE_WIDTH, taps[-1] + PTAP_HEIGHT, "gnd")

    # cover each pair with thick oxide, out over the outer gate bars
    half = GATE_GAP / 2 - GATE_OVERHANG
    pairs = len(bottoms) // 2
    for pair in range(pairs):
        lower, upper = bank.rows[2 * pair][0].active, bank.rows[2 * pair + 1][0].active
        bottom = bars[0] - half if pair == 0 else lower.bottom - OXIDE_MARGIN
        top = bars[-1] + half if pair == pairs - 1 else upper.top + OXIDE_MARGIN
        canvas.box("ThickGateOx", 0, bottom, bank.right, top)
    return bank


def draw_straps(canvas, bank, dd_top, vcc_top):
    """Metal3 and Metal4 straps up the bank, dd and vcc in turn from the left, each joined by Via2
    to its net's sheets or lines where it crosses them and stitched by Via3 over every row.
    Returns (net, strap, [(sheet or line, height, Via2 count)]) for each strap."""
    count = int((bank.right + STRAP_SPACE) // (STRAP_WIDTH + STRAP_SPACE))
    width = (bank.right - (count - 1) * STRAP_SPACE) / count
    straps = []
    for index in range(count):
        net = ("dd", "vcc")[index % 2]
        left = snap(index * (width + STRAP_SPACE))
        strap = db.DBox(left, 0, snap(left + width), dd_top if net == "dd" else vcc_top)
        for layer in ("Metal3", "Metal4"):
            canvas.rect(layer, strap, net)
        crossings = []
        for target, box in enumerate(bank.sheets if net == "dd" else bank.lines):
            joint = strap & box
            if not joint.empty():
                crossings.append((target, joint.center().y, canvas.fill_vias("Metal2", joint)))
        for sheet in bank.sheets:
            joint = strap & sheet
            if not joint.empty():
                canvas.fill_vias("Metal3", joint)
        straps.append((net, strap, crossings))
    print(f"strapped the bank with {count} straps of {width:.2f} um on Metal3 and Metal4")
    return straps


def top_strip(strap, bottom, top):
    """TopMetal1 down the middle of a strap."""
    middle = strap.center().x
    return db.DBox(snap(middle - TOP_STRIP / 2), bottom, snap(middle + TOP_STRIP / 2), top)


# dd band and strips

def draw_dd_band(canvas, bank, straps, right, bottom, top):
    """Metal5 and TopMetal1 dd across the upper rows out to xrd's stack, with Via4 down to the dd
    straps, and under it Metal5 and TopMetal1 down every dd strap, stitched to it over every row.
    Returns the band and the Via4 count of each dd strap in the band."""
    band = db.DBox(0, bottom, right, top)
    canvas.rect("Metal5", band, "dd")
    canvas.rect("TopMetal1", band, "dd")
    canvas.fill_vias("Metal5", band)
    counts = []
    for net, strap, _ in straps:
        if net != "dd":
            counts.append(0)
            continue
        counts.append(canvas.fill_vias("Metal4", strap & band))

        # hang Metal5 and TopMetal1 from the band down the strap
        lower = db.DBox(strap.left, 0, strap.right, bottom)
        canvas.rect("Metal5", lower, "dd")
        strip = canvas.rect("TopMetal1", top_strip(strap, 0, bottom), "dd")
        for sheet in bank.sheets:
            joint = lower & sheet
            if not joint.empty():
                canvas.fill_vias("Metal4", joint)
                canvas.fill_vias("Metal5", strip & sheet)
    return band, counts


# vcc stripes

def stripe_spans(bottom):
    """TopMetal2 vcc stripes from the top edge down, each as (bottom, top)."""
    spans, top = [], HEIGHT
    while top - VCC_STRIPE >= bottom:
        spans.append((top - VCC_STRIPE, top))
        top -= VCC_STRIPE + STRIPE_SPACE
    return spans


def draw_vcc_stripes(canvas, straps, right, dd_band):
    """TopMetal2 vcc stripes across the bank from the riser, the top one with TopMetal1 under it,
    and a stack down to each vcc strap under every stripe clear of the dd band.
    Returns the stripes, the top TopMetal1 band and the via counts of every stack by strap."""
    space = METAL_SPACE["TopMetal1"]
    sheet = canvas.box("TopMetal1", 0, dd_band.top + space, right, HEIGHT - EDGE_MARGIN, "vcc")
    canvas.fill_vias("TopMetal1", sheet)
    stripes = [canvas.box("TopMetal2", 0, bottom, right, top, "vcc") for bottom, top in stripe_spans(0)]
    stacks = defaultdict(list)
    for index, (net, strap, _) in enumerate(straps):
        if net != "vcc":
            continue

        # pad the strap under the top band
        pad = canvas.box("Metal5", strap.left, sheet.bottom, strap.right, sheet.top, "vcc")
        stacks[index].append((0, pad.center().y, {"TopVia1": canvas.fill_vias("Metal5", pad),
                                                  "Via4": canvas.fill_vias("Metal4", pad)}))

        # stack the strap up to each lower stripe, clear of the dd band
        for number, stripe in enumerate(stripes[1:], 1):
            top = min(stripe.top, dd_band.bottom - space)
            if top - stripe.bottom < TOP_STRIP:
                continue
            island = canvas.box("Metal5", strap.left, stripe.bottom, strap.right, top, "vcc")
            landing = canvas.rect("TopMetal1", top_strip(strap, stripe.bottom, top), "vcc")
            counts = {"TopVia2": canvas.fill_vias("TopMetal1", landing), "TopVia1": canvas.fill_vias("Metal5", landing),
                      "Via4": canvas.fill_vias("Metal4", island)}
            stacks[index].append((number, island.center().y, counts))
    return stripes, sheet, stacks


# capacitors and damping resistor

def draw_capacitors(canvas, x):
    """The two MIMs stacked from the bottom with their plates joined. Returns their Metal5 and
    TopMetal1 plates."""
    plates = []
    for _ in range(2):
        y = plates[-1][0].top + PLATE_GAP if plates else 0
        plates.append(place_capacitor(canvas, DIRECT_CAP, x, y, "vcc", "gnd"))
    (lower, lower_top), (upper, upper_top) = plates
    canvas.box("Metal5", lower.left, lower.top, lower.right, upper.bottom, "gnd")
    canvas.box("TopMetal1", lower_top.left, lower_top.top, lower_top.right, upper_top.bottom, "vcc")
    return plates


def place_rsil(canvas, params, x, y, nets):
    """An rsil PCell turned to run along x, its right head's left edge at x and its body from y up.
    Returns its left and right Metal1 heads."""
    cell = pcell(canvas.layout, "rsil", params)
    turn = db.DTrans(db.DTrans.R90, db.DVector())
    heads = sorted((box.transformed(turn) for box in shapes_of(cell, "Metal1")), key=lambda box: box.left)
    shift = db.DVector(snap(x - heads[1].left), snap(y))
    canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, shift)))
    heads = [head.moved(shift) for head in heads]
    for head, net in zip(heads, nets):
        canvas.claim("Metal1", head, net)
    return heads


def draw_damping(canvas, left, span, plate, top_plate):
    """xrd across the dd band's span, its left head stacked into the band and its right head into a
    gnd column up to the top edge, the column linked down to the upper MIM's bottom plate.
    Returns the dd stack, the gnd column and the heads with the stacks' via counts."""
    width = um(DAMPING_RESISTOR["w"])
    dd_head, ground_head = place_rsil(canvas, DAMPING_RESISTOR, left, span.center().y - width / 2, ("dd", "gnd"))
    right = left + GROUND_WIDTH

    # stack dd from the left head into the band
    dd_stack = db.DBox(span.left, span.bottom, dd_head.right, span.top)
    dd_vias = canvas.stack("Metal1", "Metal5", dd_stack, "dd")

    # stack gnd from the right head to the top edge, over a substrate tap
    column = db.DBox(left, ground_head.bottom, right, HEIGHT)
    draw_ptap(canvas, column.center().x - TAP_WIDTH / 2, ground_head.top + TAP_CLEARANCE, TAP_WIDTH, TAP_HEIGHT)
    ground_vias = canvas.stack("Metal1", "TopMetal2", column, "gnd")

    # link the column down to the upper plate on the top three metals
    canvas.box("Metal5", left, plate.top, right, column.bottom, "gnd")
    canvas.box("TopMetal2", left, plate.top, right, column.bottom, "gnd")
    landing = canvas.box("TopMetal1", left, top_plate.top + METAL_SPACE["TopMetal1"], right, column.bottom, "gnd")
    vias = db.DBox(left, landing.bottom, right, landing.top - LINK_GAP)
    canvas.fill_vias("Metal5", vias)
    canvas.fill_vias("TopMetal1", vias)
    return dd_stack, dd_vias, column, ground_vias, dd_head, ground_head


# resistance estimate

def head_ohms(width):
    """Metal1 from a resistor head into the Via1 array on one side of it, sqrt(sheet * via area resistance)
    per head width, as for a line contact."""
    _, size, space, _, _ = VIAS["Metal1"]
    return math.sqrt(SHEET_OHMS["Metal1"] * VIA_OHMS["Via1"] * (size + space) ** 2) / width


def array_ohms(counts, layers):
    return sum(VIA_OHMS[layer] / counts[layer] for layer in layers)


def column_ohms(column, head):
    """Metal5 to TopMetal2 of the gnd column from the head's middle up to the port's."""
    sheet = 1 / sum(1 / SHEET_OHMS[layer] for layer in ("Metal5", "TopMetal1", "TopMetal2"))
    return sheet * (HEIGHT - PIN_DEPTH / 2 - head.center().y) / column.width()


def shares(network, parts, currents, feed):
    """Each part's resistors' power with 1 A fed in at the devices, in ohms."""
    voltages = network.solve(currents, {feed})
    found = defaultdict(float)
    for (first, second, ohms), part in zip(network.resistors, parts):
        found[part] += (voltages[first] - voltages[second]) ** 2 / ohms
    return found


def tag(network, parts, part):
    parts += [part] * (len(network.resistors) - len(parts))


def dd_network(bank, straps, band, band_vias, feed):
    """The dd wiring from xrd's stack into every strip of the bank, by part. Metal5 and TopMetal1 down
    a strap take the band's potential at its lower edge."""
    network, parts, currents = Network(), [], defaultdict(float)
    ng = int(BANK_MOS["ng"])
    weights = [1] + [2] * (ng - 1) + [1]
    taps = [(feed, "band feed")]
    for index, (net, strap, _) in enumerate(straps):
        if net == "dd":
            taps.append((strap.center().x, f"band {index}"))
    network.bar(["Metal5", "TopMetal1"], band, taps)
    tag(network, parts, "dd Metal5 and TopMetal1 band")

    # add the straps and their vias
    rows = defaultdict(list)
    for index, (net, strap, crossings) in enumerate(straps):
        if net != "dd":
            continue
        network.vias(f"band {index}", f"strap {index} top", {"Via4": band_vias[index]})
        tag(network, parts, "dd Via4 in the band")
        nodes = [(y, f"strap {index} row {row}") for row, y, _ in crossings]
        network.bar(["Metal3", "Metal4"], strap, [(band.center().y, f"strap {index} top")] + nodes)
        lower = [(y, node) for y, node in nodes if y < band.bottom] + [(band.bottom, f"band {index}")]
        network.bar(["Metal5"], db.DBox(strap.left, 0, strap.right, band.bottom), lower)
        network.bar(["TopMetal1"], top_strip(strap, 0, band.bottom), lower)
        tag(network, parts, "dd straps, Metal3 to TopMetal1")
        for row, _, count in crossings:
            x = strap.center().x
            network.vias(f"strap {index} row {row}", f"row {row} at {x:.3f}", {"Via2": count})
            rows[row].append(x)
        tag(network, parts, "dd Via2 to the sheets")

    # feed the sheets at every strip
    for row, (sheet, devices) in enumerate(zip(bank.sheets, bank.rows)):
        points = list(rows[row])
        for mos in devices:
            for strip, weight in zip(mos.strips, weights):
                x = strip.center().x
                points.append(x)
                currents[f"row {row} at {x:.3f}"] += weight / sum(weights) / BANK_SIZE
        network.bar(["Metal2"], sheet, [(x, f"row {row} at {x:.3f}") for x in points])
    tag(network, parts, "dd Metal2 sheets")
    return shares(network, parts, currents, "band feed")


def vcc_network(bank, straps, riser, stripes, sheet, stacks):
    """The vcc wiring from the port into every gate finger of the bank, by part."""
    network, parts, currents = Network(), [], defaultdict(float)
    middle = riser.center().x
    network.bar(["TopMetal2"], riser, [(HEIGHT - PIN_DEPTH / 2, "port")] +
                [(stripe.center().y, f"stripe {number}") for number, stripe in enumerate(stripes)])
    stacked = defaultdict(list)
    for index, places in stacks.items():
        for number, _, _ in places:
            stacked[number].append(index)
    for number, stripe in enumerate(stripes):
        taps = [(middle, f"stripe {number}")]
        taps += [(straps[index][1].center().x, f"stripe {number} at {index}") for index in stacked[number]]
        network.bar(["TopMetal2"], stripe, taps)
        if number == 0:
            network.bar(["TopMetal1"], sheet, taps)
    tag(network, parts, "vcc TopMetal2 riser and stripes")

    # add the straps and their stacks
    lines = defaultdict(list)
    for index, places in stacks.items():
        strap, crossings = straps[index][1], straps[index][2]
        for number, _, counts in places:
            network.vias(f"stripe {number} at {index}", f"strap {index} stack {number}", counts)
        tag(network, parts, "vcc stacks to the straps")
        network.bar(["Metal3", "Metal4"], strap, [(y, f"strap {index} stack {number}") for number, y, _ in places] +
                    [(y, f"strap {index} line {line}") for line, y, _ in crossings])
        tag(network, parts, "vcc Metal3 and Metal4 straps")
        for line, _, count in crossings:
            x = strap.center().x
            network.vias(f"strap {index} line {line}", f"line {line} at {x:.3f}", {"Via2": count})
            lines[line].append(x)
        tag(network, parts, "vcc Via2 to the lines")

    # feed the lines at every finger of the rows over and under them
    ng = int(BANK_MOS["ng"])
    for line, box in enumerate(bank.lines):
        points = list(lines[line])
        for row in (2 * line - 1, 2 * line):
            if 0 <= row < len(bank.rows):
                for mos in bank.rows[row]:
                    for gate in mos.gates:
                        x = gate.center().x
                        points.append(x)
                        currents[f"line {line} at {x:.3f}"] += 1 / ng / BANK_SIZE
        network.bar(["Metal2"], box, [(x, f"line {line} at {x:.3f}") for x in points])
    tag(network, parts, "vcc Metal2 lines")
    return shares(network, parts, currents, "port")


def device_ohms(bank):
    """The wiring inside the devices, all 56 in parallel: the strips' Via1, and each gate finger's poly
    from its bar (a third of its length for a distributed load) with the contacts and Via1 over its
    end. A shared bar's contacts and vias carry the fingers on both sides."""
    ng = int(BANK_MOS["ng"])
    weights = [1] + [2] * (ng - 1) + [1]
    strips = sum((weight / sum(weights)) ** 2 for weight in weights) * VIA_OHMS["Via1"] / bank.strip_vias
    finger_width, finger_length = um(BANK_MOS["w"]) / ng, um(BANK_MOS["l"])
    finger = (POLY_OHMS * finger_width / finger_length / 3 + 2 * CONTACT_OHMS / bank.finger_contacts
              + 2 * VIA_OHMS["Via1"] / bank.finger_vias)
    return {"dd strips and Via1": strips / BANK_SIZE, "vcc gate poly, Cont and Via1": finger / ng / BANK_SIZE}


# whole cell

def draw_decoupling(layout):
    """The supply decoupling as the cell decoupling, lower-left corner at the origin, with vcc and
    gnd on TopMetal2 at the top edge; prints the estimate of the wiring in series with xrd.
    Returns the cell and its terminals by port."""
    load_kit()
    canvas = Canvas(layout, layout.create_cell("decoupling"))
    bank = draw_bank(canvas)

    # stack the MIMs right of the bank, xrd and the gnd column over them
    left = snap(bank.right + SPINE_GAP)
    (plate, top_plate), (upper_plate, upper_top_plate) = draw_capacitors(canvas, left)
    band_bottom = max(upper_plate.top + WIDE_SPACE, upper_top_plate.top + METAL_SPACE["TopMetal1"])
    ground_left = left + VCC_WIDTH + STRIPE_SPACE
    span = db.DBox(left, band_bottom, ground_left, band_bottom + DD_BAND)
    dd_stack, dd_vias, ground, ground_vias, dd_head, ground_head = draw_damping(
        canvas, ground_left, span, upper_plate, upper_top_plate)
    print("placed xcd1, xcd2 and xrd right of the bank")

    # strap the bank, then lay dd over its upper rows and vcc over all of it
    straps = draw_straps(canvas, bank, bank.sheets[-1].top, HEIGHT - EDGE_MARGIN)
    band, band_vias = draw_dd_band(canvas, bank, straps, dd_stack.right, dd_stack.bottom, dd_stack.top)
    riser = canvas.box("TopMetal2", left, 0, left + VCC_WIDTH, HEIGHT, "vcc")
    stripes, sheet, stacks = draw_vcc_stripes(canvas, straps, riser.right, band)
    print(f"laid the dd band, {len(stripes)} vcc stripes and {sum(map(len, stacks.values()))} vcc stacks")

    # take vcc down into both MIMs
    for top in (top_plate, upper_top_plate):
        canvas.fill_vias("TopMetal1", riser & top)

    # join the taps' spine to the lower MIM's bottom plate
    canvas.stack("Metal1", "Metal5", db.DBox(bank.spine.left, SPINE_HEIGHT, plate.left + WIDE_SPACE,
                                             SPINE_HEIGHT + SPINE_STACK), "gnd")

    if shorts := canvas.shorts():
        raise RuntimeError(f"decoupling: nets closer than their spacing: {shorts}")

    # estimate the wiring in series with xrd
    print("estimating the wiring in series with xrd")
    estimate = {
        "gnd head into Via1": head_ohms(ground_head.height()),
        "gnd Via2 to TopVia2": array_ohms(ground_vias, ["Via2", "Via3", "Via4", "TopVia1", "TopVia2"]),
        "gnd column up to the port": column_ohms(ground, ground_head),
        "dd head into Via1": head_ohms(dd_head.height()),
        "dd Via2 to Via4": array_ohms(dd_vias, ["Via2", "Via3", "Via4"]),
    }
    estimate.update(dd_network(bank, straps, band, band_vias, dd_head.center().x))
    estimate.update(device_ohms(bank))
    estimate.update(vcc_network(bank, straps, riser, stripes, sheet, stacks))
    for part, ohms in estimate.items():
        print(f"  {part:36s} {1e3 * ohms:6.1f} mohm")
    total = sum(estimate.values())
    print(f"wiring in series with xrd: {1e3 * total:.1f} mohm, limit {1e3 * DAMPING_WIRING:.0f} mohm")
    if total >= DAMPING_WIRING:
        raise RuntimeError("decoupling: the wiring in series with xrd reaches a tenth of its 3 ohm")

    pins = {"vcc": [("TopMetal2", db.DBox(riser.left, HEIGHT - PIN_DEPTH, riser.right, HEIGHT))],
            "gnd": [("TopMetal2", db.DBox(ground.left, HEIGHT - PIN_DEPTH, ground.right, HEIGHT))]}
    return canvas.cell, pins


if __name__ == "__main__":
    write_block(draw_decoupling, sys.argv)

# Cascode bias layout

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (LINE_MARGIN, PTAP_HEIGHT, RISER_PITCH, Resistor, draw_mos_row, draw_npn_rows,  # noqa: E402
                     draw_ptap)
from kit import (METAL_SPACE, VIA_PAD, VIA_PITCH, VIAS, Canvas, load_kit, pcell, shapes_of,  # noqa: E402
                 snap, um, write_block)

# device sizes from spice/cascode_bias.spice, as PCell parameters
DIVIDER_TOP = {"w": "0.5u", "l": "20u"}               # xrtop
DIVIDER_BOTTOM = {"w": "0.5u", "l": "15u"}            # xrbot, over the two diodes
FOLLOWER_COLLECTOR = {"w": "2u", "l": "2u"}           # xrtc: 300 ohm keeps the follower's VCE under 1.4 V
PULL_DOWN = {"w": "1u", "l": "12u"}                   # xrpull
ON_FEED = {"w": "0.5u", "l": "3.8u"}                  # xron: 2 kohm, 100 uA at slow_cold
RAIL_SWITCH = {"w": "40u", "l": "0.4u", "ng": "4"}    # xmpf, xmpr: 22 mV drop of the on set's base current
TAP_SWITCH = {"w": "4u", "l": "0.45u", "ng": "1"}     # xmnft, xmnrt
TAP_CAP = {"w": "73u", "l": "73u"}                    # xct1..12: 96 pF in all
ON_CAP = {"w": "57.7u", "l": "57.7u"}                 # xcon1, xcon2
RAIL_CAP = {"w": "25.8u", "l": "25.8u"}               # xccf, xccr

# arrangement: an npn is (collector, base, emitter), a MOS (size, strips left to right, gate)
FOLLOWER = ("tc", "fb", "tap")                                           # xqt1..10
NPN_ROW = [FOLLOWER] * 5 + [("dd", "dd", "dm"), ("dm", "dm", "gnd")] + [FOLLOWER] * 5 + [("on", "on", "tap")]
DIODES = (5, 6)                                                          # xqd1, xqd2 amid the follower's emitters
RESISTORS = [  # (size, bottom head, top head)
    (DIVIDER_TOP, "fb", "vcc"),                                          # xrtop
    (DIVIDER_BOTTOM, "dd", "fb"),                                        # xrbot
    (FOLLOWER_COLLECTOR, "tc", "vcc"),                                   # xrtc
    (ON_FEED, "on", "vcc"),                                              # xron
    (PULL_DOWN, "gnd", "tap"),                                           # xrpull
]
PMOS_ROW = [
    (RAIL_SWITCH, ["on", "cbf", "on", "cbf", "on"], "cdf"),              # xmpf
    (RAIL_SWITCH, ["on", "cbr", "on", "cbr", "on"], "cdr"),              # xmpr
]
NMOS_ROW = [
    (TAP_SWITCH, ["cbf", "tap"], "cdf"),                                 # xmnft
    (TAP_SWITCH, ["tap", "cbr"], "cdr"),                                 # xmnrt
]
TAP_COLUMNS = 6                                                          # two tap caps in each
TRACK_ORDER = ["gnd", "vcc", "cdf", "cdr", "on", "cbf", "cbr", "dd", "dm", "fb", "tc", "tap"]
WIDE_TRACKS = {"gnd": 2.0, "vcc": 2.0, "tap": 2.0}
SUPPLY_GAPS = (1, 2)                                                     # cap gaps that take vcc up to TopMetal2
TAP_GAP = 3                                                              # cap gap where the tap track meets the caps
GROUND_GAP = 4                                                           # cap gap under the gnd strap
TAP_PIN_GAP = 5

# placement and wiring (um)
BLOCK_GAP = 3.0
EMITTER_VIAS = 2        # vias side by side under each riser of the follower's emitter bus
RESISTOR_GAP = 2.5      # rppd body to rppd body, room for a riser beside each
RESISTOR_FLOOR = 1.5    # lowest rppd body end
HEAD_JOG = 1.0          # lower head's riser left of the body
CHANNEL_GAP = 1.5       # top of the devices to the first track
TRACK = 0.6
TRACK_SPACE = 0.4
EDGE = 1.0              # cap plates to the cell's left and bottom edges
CAP_GAP = 5.0           # Metal5 plate to plate, room for a landing or a supply stack
RIGHT_MARGIN = 5.0      # last plate to the right edge, with the cbr landing and riser
TOP_MARGIN = 1.0
BRIDGE = 20.0           # TopMetal1 joining two top plates of one net
BRIDGE_OVERLAP = 1.0
TAB = 3.0               # TopMetal1 from a top plate out to its landing
LANDING = 2.0           # Metal5 island height at a landing
SUPPLY_ISLAND = 5.0     # TopMetal1 island height at a vcc stack
STRAP = 12.0            # TopMetal2 vcc and gnd straps
PIN_WIDTH = 2.0
PIN_LENGTH = 2.0
PIN_SPACE = 4.0
PORT_STEP = 6.0         # cdf and cdr risers right of the devices

# kit rules (um)
PLATE_SPACE = 0.6       # Metal5 next to a plate (M5.f) and around an island
TOP_SPACE = METAL_SPACE["TopMetal1"]
TOP_ISLAND = VIAS["TopMetal1"][1] + 2 * VIAS["TopMetal1"][3]   # TopMetal1 around one TopVia2


# devices

def draw_npn_array(canvas):
    """xqd1 and xqd2 amid the ten follower cells, xqon at the end, all alike in orientation."""
    cells, points, _, right, centres = draw_npn_rows(canvas, "npn13G2", PTAP_HEIGHT + LINE_MARGIN, [NPN_ROW])
    row = cells[0]

    # join the follower and on-level emitters on a Metal2 bus each side of the diodes
    groups = [list(range(DIODES[0])), list(range(DIODES[1] + 1, len(row)))]
    for group in groups:
        first, last = row[group[0]].emitter, row[group[-1]].emitter
        y = snap(first.center().y)
        canvas.box("Metal2", first.left, y - 0.3, last.right, y + 0.3, "tap")
        for index in group[1:]:
            x = snap(centres[index])
            canvas.via(x, y, "Metal2", "Metal3", "tap", columns=EMITTER_VIAS)
            points["tap"].append((x, y, "Metal3", EMITTER_VIAS))

    # take each diode's emitter to the gap on its right
    for index in DIODES:
        npn = row[index]
        x = snap(centres[index + 1])
        points[npn.nets["emitter"]].append((x, npn.emitter_to(x, "Metal3"), "Metal3"))

    right += RISER_PITCH
    tap_y = draw_ptap(canvas, 0, 0, right)
    points["gnd"].append((right - RISER_PITCH / 2, tap_y, "Metal1"))
    return points


def draw_resistors(canvas):
    """The divider legs, the follower's collector resistor, the on-level feed and the pull-down, upright."""
    points = defaultdict(list)
    x = HEAD_JOG + VIA_PAD
    for params, bottom_net, top_net in RESISTORS:
        resistor = Resistor(canvas, params, x, RESISTOR_FLOOR, (bottom_net, top_net))
        head = resistor.bottom.center().y
        jog = snap(x - HEAD_JOG)
        canvas.wire("Metal1", (jog, head), (resistor.x, head), resistor.bottom.height(), bottom_net)
        points[bottom_net].append((jog, head, "Metal1"))
        columns = int((resistor.top.width() - VIA_PAD) / VIA_PITCH) + 1
        points[top_net].append((resistor.x, resistor.top.center().y, "Metal1", columns))
        x = snap(x + um(params["w"]) + RESISTOR_GAP)
    return points


def draw_pmos_row(canvas):
    """The rail switches from the on level, one well."""
    return draw_mos_row(canvas, "pmos", PMOS_ROW)


def draw_nmos_row(canvas):
    """The rail switches to the tap."""
    return draw_mos_row(canvas, "nmos", NMOS_ROW)


BLOCKS = [("npn_array", draw_npn_array), ("resistors", draw_resistors), ("pmos_row", draw_pmos_row),
          ("nmos_row", draw_nmos_row)]


def draw_devices(canvas):
    """The device blocks side by side from the left edge; returns their riser points by net, top and right end."""
    points = defaultdict(list)
    x, top = 0.0, 0.0
    for name, draw in BLOCKS:
        block = canvas.block("cascode_bias_" + name)
        found = draw(block)
        shift = canvas.adopt(block, x, 0)
        box = block.cell.dbbox().moved(shift)
        for net, places in found.items():
            points[net] += [(snap(px + shift.x), snap(py + shift.y), *rest) for px, py, *rest in places]
        x, top = box.right + BLOCK_GAP, max(top, box.top)
    return points, top, x - BLOCK_GAP


# channel

def track_width(net):
    return WIDE_TRACKS.get(net, TRACK)


def track_boxes(bottom):
    """Each net's Metal4 track as a band (bottom, top), from the bottom of the channel up."""
    bands, y = {}, bottom
    for net in TRACK_ORDER:
        bands[net] = (snap(y), snap(y + track_width(net)))
        y += track_width(net) + TRACK_SPACE
    return bands


def centre(band):
    return snap((band[0] + band[1]) / 2)


def draw_risers(canvas, points, bands, reach):
    """Metal3 from each device point up to its net's track, as wide as the vias that a point asks for."""
    for net, places in points.items():
        y = centre(bands[net])
        for x, low, layer, *rest in places:
            columns = rest[0] if rest else 1
            width = (columns - 1) * VIA_PITCH + VIA_PAD
            canvas.via(x, low, layer, "Metal3", net, columns=columns)
            canvas.wire("Metal3", (x, low), (x, y), width, net)
            canvas.via(x, y, "Metal3", "Metal4", net, columns=columns)
            reach[net] += [x - width / 2, x + width / 2]


def draw_tracks(canvas, bands, reach):
    for net, xs in reach.items():
        if xs:
            canvas.box("Metal4", min(xs), bands[net][0], max(xs), bands[net][1], net)


# capacitors

class Cap:
    """A placed cmim with its Metal5 bottom plate on gnd and its TopMetal1 top plate on net."""

    def __init__(self, canvas, params, x, y, net):
        cell = pcell(canvas.layout, "cmim", params)
        plate = shapes_of(cell, "Metal5")[0]
        shift = db.DVector(snap(x - plate.left), snap(y - plate.bottom))
        canvas.place(cell, shift.x, shift.y)
        self.plate = plate.moved(shift)
        self.top = shapes_of(cell, "TopMetal1")[0].moved(shift)
        canvas.claim("Metal5", self.plate, "gnd")
        canvas.claim("TopMetal1", self.top, net)
        canvas.nofill_mim(self.plate)


def plate_size(params):
    return um(params["w"]) + 2 * PLATE_SPACE


def draw_capacitors(canvas):
    """The tap caps in two rows of equal pitch, then a column of the on-level caps under the rail caps.
    Returns the tap columns, each (lower, upper), and the right column's caps by net."""
    pitch = plate_size(TAP_CAP) + CAP_GAP
    columns = [[Cap(canvas, TAP_CAP, EDGE + column * pitch, EDGE + row * pitch, "tap") for row in range(2)]
               for column in range(TAP_COLUMNS)]

    # stack the on-level caps and set the rail caps side by side over them
    x = EDGE + TAP_COLUMNS * pitch
    on_pitch = plate_size(ON_CAP) + CAP_GAP
    right = {"on": [Cap(canvas, ON_CAP, x, EDGE + row * on_pitch, "on") for row in range(2)]}
    rail_y = EDGE + 2 * on_pitch
    right["cbf"] = Cap(canvas, RAIL_CAP, x, rail_y, "cbf")
    right["cbr"] = Cap(canvas, RAIL_CAP, x + plate_size(ON_CAP) - plate_size(RAIL_CAP), rail_y, "cbr")
    return columns, right


def gap_span(columns, right, gap):
    """The x extent of cap gap k, the one right of tap column k - 1."""
    following = columns[gap][0] if gap < len(columns) else right["on"][0]
    return columns[gap - 1][0].plate.right, following.plate.left


def middle(span):
    return snap((span[0] + span[1]) / 2)


def island(span, y, height):
    """A Metal5 island across a cap gap, clear of the plates on both sides."""
    return db.DBox(span[0] + PLATE_SPACE, snap(y - height / 2), span[1] - PLATE_SPACE, snap(y + height / 2))


def draw_bridges(canvas, columns, right, heights):
    """TopMetal1 across the gaps joining the tap caps' top plates along each row and up each column,
    and the two on-level caps; returns the tap bridges' parts inside each gap, by row."""
    inside = []
    for row, y in enumerate(heights):
        parts = []
        for gap, (one, other) in enumerate(zip(columns, columns[1:]), 1):
            canvas.box("TopMetal1", one[row].top.right - BRIDGE_OVERLAP, y - BRIDGE / 2,
                       other[row].top.left + BRIDGE_OVERLAP, y + BRIDGE / 2, "tap")
            span = gap_span(columns, right, gap)
            parts.append(db.DBox(span[0], y - BRIDGE / 2, span[1], y + BRIDGE / 2))
        inside.append(parts)
    for (lower, upper), net in [*((column, "tap") for column in columns), (right["on"], "on")]:
        x = lower.top.center().x
        canvas.box("TopMetal1", x - BRIDGE / 2, lower.top.top - BRIDGE_OVERLAP, x + BRIDGE / 2,
                   upper.top.bottom + BRIDGE_OVERLAP, net)
    return inside


def land(canvas, metal5, top_metal, net):
    """A Metal5 island under a piece of TopMetal1, joined to it by TopVia1."""
    canvas.rect("Metal5", metal5, net)
    canvas.fill_vias("Metal5", metal5 & top_metal)


def drop_to_track(canvas, metal5, band):
    """Via4 from a Metal5 island down to the Metal4 track under it."""
    canvas.fill_vias("Metal4", metal5 & db.DBox(metal5.left, band[0], metal5.right, band[1]))


def drop_to_riser(canvas, metal5, riser, net):
    """A Metal4 pad under a Metal5 island, with vias down to the Metal3 riser under it."""
    canvas.rect("Metal4", metal5, net)
    canvas.fill_vias("Metal4", metal5)
    canvas.fill_vias("Metal3", metal5 & riser)


def draw_riser(canvas, x, band, height, net):
    """A Metal3 pin riser from its net's track up to the top edge."""
    riser = canvas.box("Metal3", x - PIN_WIDTH / 2, band[0], x + PIN_WIDTH / 2, height, net)
    canvas.fill_vias("Metal3", db.DBox(riser.left, band[0], riser.right, band[1]))
    return riser


def pin_of(layer, box, height):
    return [(layer, db.DBox(box.left, height - PIN_LENGTH, box.right, height))]


def draw_tap_wiring(canvas, columns, right, bands, height, reach):
    """The tap caps joined, landed on the tap track and on the tap pin's riser; returns the pin."""
    # hang the lower row's bridges from just under the tap track, so that its landing lies inside one
    lower_row = bands["tap"][0] - LANDING + BRIDGE / 2
    upper_row = columns[0][1].top.center().y
    inside = draw_bridges(canvas, columns, right, [lower_row, upper_row])

    # land the lower row on the track
    metal5 = island(gap_span(columns, right, TAP_GAP), centre(bands["tap"]), track_width("tap"))
    land(canvas, metal5, inside[0][TAP_GAP - 1], "tap")
    drop_to_track(canvas, metal5, bands["tap"])
    reach["tap"] += [metal5.left, metal5.right]

    # run the pin up its own gap and land the upper row on it
    span = gap_span(columns, right, TAP_PIN_GAP)
    riser = draw_riser(canvas, middle(span), bands["tap"], height, "tap")
    reach["tap"] += [riser.left, riser.right]
    metal5 = island(span, upper_row, LANDING)
    land(canvas, metal5, inside[1][TAP_PIN_GAP - 1], "tap")
    drop_to_riser(canvas, metal5, riser, "tap")
    return pin_of("Metal3", riser, height)


def draw_on_wiring(canvas, columns, right, bands, reach):
    """The lower on-level cap landed on the on track in the gap beside it."""
    span = gap_span(columns, right, TAP_COLUMNS)
    y = centre(bands["on"])
    tab = canvas.box("TopMetal1", columns[-1][0].top.right + TOP_SPACE, y - TAB / 2,
                     right["on"][0].top.left + BRIDGE_OVERLAP, y + TAB / 2, "on")
    metal5 = island(span, y, LANDING)
    land(canvas, metal5, tab, "on")
    drop_to_track(canvas, metal5, bands["on"])
    reach["on"] += [metal5.left, metal5.right]


def draw_rail_wiring(canvas, columns, right, bands, height, reach):
    """cbf up the gap left of its cap and cbr up the right margin, each landing its cap on the way;
    returns their pins."""
    cbf, cbr = right["cbf"], right["cbr"]
    margin = (cbr.plate.right, cbr.plate.right + RIGHT_MARGIN)
    places = {
        "cbf": (gap_span(columns, right, TAP_COLUMNS), columns[-1][0].top.right + TOP_SPACE,
                cbf.top.left + BRIDGE_OVERLAP),
        "cbr": (margin, cbr.top.right - BRIDGE_OVERLAP, margin[1] - PLATE_SPACE),
    }
    pins = {}
    for net, (span, tab_left, tab_right) in places.items():
        riser = draw_riser(canvas, middle(span), bands[net], height, net)
        reach[net] += [riser.left, riser.right]
        y = snap(right[net].top.center().y)
        tab = canvas.box("TopMetal1", tab_left, y - TAB / 2, tab_right, y + TAB / 2, net)
        metal5 = island(span, y, LANDING)
        land(canvas, metal5, tab, net)
        drop_to_riser(canvas, metal5, riser, net)
        pins[net] = pin_of("Metal3", riser, height)
    return pins


# supply and ground

def draw_supply(canvas, columns, right, bands, height, reach):
    """vcc from its track up through Metal5 and TopMetal1 islands in the supply gaps to a TopMetal2 strap
    that runs over them and up to the top edge; returns the pin."""
    y = centre(bands["vcc"])
    spans = [gap_span(columns, right, gap) for gap in SUPPLY_GAPS]
    first, last = middle(spans[0]), middle(spans[-1])
    strap = [canvas.box("TopMetal2", first - STRAP / 2, y - STRAP / 2, last + STRAP / 2, y + STRAP / 2, "vcc"),
             canvas.box("TopMetal2", first - STRAP / 2, y - STRAP / 2, first + STRAP / 2, height, "vcc")]
    for gap, span in zip(SUPPLY_GAPS, spans):
        metal5 = island(span, y, track_width("vcc"))
        left_plate, right_plate = columns[gap - 1][0].top, columns[gap][0].top
        top_metal = canvas.box("TopMetal1", left_plate.right + TOP_SPACE, y - SUPPLY_ISLAND / 2,
                               right_plate.left - TOP_SPACE, y + SUPPLY_ISLAND / 2, "vcc")
        land(canvas, metal5, top_metal, "vcc")
        drop_to_track(canvas, metal5, bands["vcc"])
        canvas.fill_vias("TopMetal1", top_metal)
        reach["vcc"] += [metal5.left, metal5.right]
    return pin_of("TopMetal2", strap[1], height)


def boxes_of(region, dbu):
    return [polygon.bbox().to_dtype(dbu) for polygon in region.decompose_convex_to_region().each()]


def draw_ground(canvas, columns, right, bands, height, reach):
    """The bottom plates joined by Metal5 across every gap, dropped onto the gnd track in each gap, and
    raised through TopMetal1 islands in the ground gap to a TopMetal2 strap up to the top edge; returns the pin."""
    dbu = canvas.layout.dbu
    caps = [cap for column in columns for cap in column] + right["on"] + [right["cbf"], right["cbr"]]
    area = db.DBox()
    for cap in caps:
        area += cap.plate

    # fill between the plates, clear of every other net's Metal5
    fill = db.Region(area.to_itype(dbu))
    for cap in caps:
        fill -= db.Region(cap.plate.to_itype(dbu))
    for net, region in canvas.nets["Metal5"].items():
        if net != "gnd":
            fill -= region.sized(round(PLATE_SPACE / dbu))
    for box in boxes_of(fill.merged(), dbu):
        canvas.rect("Metal5", box, "gnd")

    # drop the fill onto the gnd track in each gap
    band = db.DBox(area.left, bands["gnd"][0], area.right, bands["gnd"][1])
    for box in boxes_of(fill & db.Region(band.to_itype(dbu)), dbu):
        if box.width() > PLATE_SPACE:
            canvas.fill_vias("Metal4", box)
            reach["gnd"] += [box.left, box.right]

    # raise it through TopMetal1 islands in the ground gap to the strap
    span = gap_span(columns, right, GROUND_GAP)
    x = middle(span)
    strap = canvas.box("TopMetal2", x - STRAP / 2, area.bottom, x + STRAP / 2, height, "gnd")
    free = db.Region(db.DBox(span[0], area.bottom, span[1], area.top).to_itype(dbu))
    for net, region in canvas.nets["TopMetal1"].items():
        if net != "gnd":
            free -= region.sized(round(TOP_SPACE / dbu))
    for box in boxes_of(free.merged(), dbu):
        if min(box.width(), box.height()) >= TOP_ISLAND:
            canvas.rect("TopMetal1", box, "gnd")
            canvas.fill_vias("Metal5", box)
            canvas.fill_vias("TopMetal1", box)
    return pin_of("TopMetal2", strap, height)


# ports

def draw_control_ports(canvas, bands, devices_right, height, reach):
    """cdf and cdr straight up from their tracks, right of the devices."""
    pins = {}
    for step, net in enumerate(("cdf", "cdr"), 1):
        riser = draw_riser(canvas, snap(devices_right + step * PORT_STEP), bands[net], height, net)
        reach[net] += [riser.left, riser.right]
        pins[net] = pin_of("Metal3", riser, height)
    return pins


# whole cell

def draw_cascode_bias(layout):
    """The cascode bias as the cell cascode_bias, lower-left corner at the origin; returns the cell and
    its connection shapes by port."""
    load_kit()
    if not layout.technology_name:
        layout.technology_name = "sg13g2"
    canvas = Canvas(layout, layout.create_cell("cascode_bias"))

    points, devices_top, devices_right = draw_devices(canvas)
    bands = track_boxes(devices_top + CHANNEL_GAP)
    columns, right = draw_capacitors(canvas)
    height = snap(max(cap.plate.top for cap in [*columns[0], right["cbf"]]) + TOP_MARGIN)
    reach = defaultdict(list)
    draw_risers(canvas, points, bands, reach)

    pins = draw_control_ports(canvas, bands, devices_right, height, reach)
    pins["tap"] = draw_tap_wiring(canvas, columns, right, bands, height, reach)
    draw_on_wiring(canvas, columns, right, bands, reach)
    pins.update(draw_rail_wiring(canvas, columns, right, bands, height, reach))
    pins["vcc"] = draw_supply(canvas, columns, right, bands, height, reach)
    pins["gnd"] = draw_ground(canvas, columns, right, bands, height, reach)
    draw_tracks(canvas, bands, reach)

    # check the pin spacing and the wiring against the nets it was drawn for
    places = sorted(box.center().x for shapes in pins.values() for layer, box in shapes if layer == "Metal3")
    if any(upper - lower < PIN_SPACE for lower, upper in zip(places, places[1:])):
        raise RuntimeError(f"cascode_bias: Metal3 pins closer than {PIN_SPACE} um: {places}")
    if shorts := canvas.shorts():
        raise RuntimeError(f"cascode_bias: nets closer than their spacing: {shorts}")
    return canvas.cell, pins


if __name__ == "__main__":
    write_block(draw_cascode_bias, sys.argv)

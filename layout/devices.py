# Device cells and rows of them for the Varline layout scripts

from collections import defaultdict

import klayout.db as db

from kit import CONTACT, METALS, VIA_PAD, VIA_PITCH, kit_cell, pcell, shapes_of, snap

# placement and wiring (um)
ARRAY_GAP = 3.0         # between npn cells, room for an emitter line
LINE_MARGIN = 1.0       # device edge to its nearest Metal2 line
LINE_PITCH = 1.0
LINE_WIDTH = 0.4
RISER_PITCH = 1.0       # Metal3 risers side by side
STUB = 0.4              # Metal1 from an npn bar to its line
EXIT = 0.6              # Metal2 from an npn emitter to its line
MOS_GAP = 1.2           # active to active within a row
STRIP_MARGIN = 1.0      # tallest active to the first strip line
GATE_MARGIN = 1.2       # gate bar to the first gate line
TAP_MARGIN = 1.0        # last gate line to the tap
TAP_HEIGHT = 1.0        # n-taps and row taps, 1 um for the n-tap's buried layer (NBL.a)
PTAP_HEIGHT = 0.6       # substrate taps under the npn blocks
WELL_MARGIN = 0.62      # NWell past a pMOS active, as the PCell draws it
TAP_WELL_MARGIN = 0.24  # NWell past an n-tap, as the PCell draws it

TRACK_SPACE = 0.4       # Metal4 tracks of a channel over a block
CAP_MARGIN = 2.0        # a capacitor plate to the block's top edge
LANDING = 1.6           # Metal5 under 2 x 2 TopVia1 with 0.1 um to spare

# kit rules (um)
PLATE_SPACE = 0.6       # Metal5 to a plate wider than 10 um
TOP_VIA = 0.42          # TopVia1 size and space
TOP_VIA_ENCLOSURE = 0.42  # by TopMetal1
STRIP_PAD = 0.3         # Metal1 across a 0.16 um strip at a via, 0.05 um past each side of Via1
GATE_OVERHANG = 0.18    # PCell poly past the active
GATE_BAR = 0.34         # poly strap over the gate ends, a contact and 0.09 um each side
GATE_PAD = 0.3          # Metal1 over a gate contact

# terminals of the kit's npn cells from each cell's lower-left corner: emitter on Metal2, bars on Metal1
NPN_CELLS = {
    "npn13G2V": {"size": (7.74, 7.2), "origin": (0, 0), "emitter": (2.7, 2.82, 5.04, 4.38),
                 "base": (3.345, 1.45, 4.395, 2.1), "collector": (2.7, 5.1, 5.04, 5.75)},
    "npn13G2": {"size": (6.7, 7.11), "origin": (3.35, 3.33), "emitter": (2.425, 2.545, 4.275, 4.1),
                "base": (2.375, 2.07, 4.325, 2.31), "collector": (2.425, 4.34, 4.275, 4.58)},
}


# devices

class Mos:
    """A MOS PCell with its active box, its source and drain strips and its gates, from the left."""

    def __init__(self, canvas, kind, params, x, y, nets):
        cell = pcell(canvas.layout, kind, params)
        shift = db.DVector(snap(x), snap(y))
        canvas.place(cell, shift.x, shift.y)
        self.canvas, self.nets = canvas, list(nets)
        self.oxide = shapes_of(cell, "ThickGateOx")[0].moved(shift)
        self.active = shapes_of(cell, "Activ")[0].moved(shift)
        self.strips = [box.moved(shift) for box in shapes_of(cell, "Metal1")]
        self.gates = [box.moved(shift) for box in shapes_of(cell, "GatPoly")]
        for strip, net in zip(self.strips, self.nets):
            canvas.claim("Metal1", strip, net)

    def gate(self, net):
        """Strap the gate ends under the active with poly and contact them; returns the Metal1 over the contacts."""
        canvas = self.canvas
        bottom = self.active.bottom - GATE_OVERHANG - GATE_BAR
        canvas.box("GatPoly", self.gates[0].left, bottom, self.gates[-1].right, bottom + GATE_BAR)
        y = bottom + GATE_BAR / 2
        for gate in self.gates:
            x = gate.center().x
            canvas.box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        left, right = self.gates[0].center().x, self.gates[-1].center().x
        return canvas.box("Metal1", left - GATE_PAD / 2, y - GATE_PAD / 2, right + GATE_PAD / 2, y + GATE_PAD / 2, net)

    def strip_via(self, index, y):
        """Via1 on one strip at height y."""
        x, net = self.strips[index].center().x, self.nets[index]
        self.canvas.box("Metal1", x - STRIP_PAD / 2, y - VIA_PAD / 2, x + STRIP_PAD / 2, y + VIA_PAD / 2, net)
        self.canvas.via(x, y, "Metal1", "Metal2", net, bottom_pad=False)

    def strip_to(self, index, y):
        """Metal1 from the top of one strip up to height y, where a via meets a Metal2 line."""
        strip = self.strips[index]
        self.canvas.box("Metal1", strip.left, strip.top - CONTACT, strip.right, y, self.nets[index])
        self.strip_via(index, y)


class Npn:
    """A kit npn cell. Its collector leaves upwards, its base downwards and its emitter sideways."""

    def __init__(self, canvas, kind, x, y, nets):
        spec = NPN_CELLS[kind]
        x, y = snap(x), snap(y)
        canvas.place(kit_cell(canvas.layout, kind), x + spec["origin"][0], y + spec["origin"][1])
        self.canvas, self.nets = canvas, dict(zip(("collector", "base", "emitter"), nets))
        self.box = db.DBox(x, y, x + spec["size"][0], y + spec["size"][1])
        for terminal in ("emitter", "base", "collector"):
            box = db.DBox(*spec[terminal]).moved(db.DVector(x, y))
            setattr(self, terminal, box)
            canvas.claim("Metal2" if terminal == "emitter" else "Metal1", box, self.nets[terminal])
        self.x = self.base.center().x

    def collector_to(self, y):
        """Metal1 from the collector bar up to a Metal2 line at y."""
        net = self.nets["collector"]
        self.canvas.box("Metal1", self.x - STUB / 2, self.collector.bottom, self.x + STUB / 2, y + STUB / 2, net)
        self.canvas.via(self.x, y, "Metal1", "Metal2", net)

    def base_to(self, y):
        """Metal1 from the base bar down to a Metal2 line at y."""
        net = self.nets["base"]
        self.canvas.box("Metal1", self.x - STUB / 2, y - STUB / 2, self.x + STUB / 2, self.base.top, net)
        self.canvas.via(self.x, y, "Metal1", "Metal2", net)

    def emitter_to(self, x, layer):
        """Metal2 from the emitter sideways to x, with a via to `layer` there; returns its height."""
        net = self.nets["emitter"]
        y = snap(self.emitter.center().y)
        inner = self.emitter.left if x < self.emitter.left else self.emitter.right
        self.canvas.wire("Metal2", (inner, y), (x, y), EXIT, net)
        low, high = sorted(("Metal2", layer), key=METALS.index)
        self.canvas.via(x, y, low, high, net)
        return y


class Resistor:
    """An upright rppd PCell whose lower body end is at (x, y), with its Metal1 heads."""

    def __init__(self, canvas, params, x, y, nets):
        cell = pcell(canvas.layout, "rppd", params)
        shift = db.DVector(snap(x), snap(y))
        canvas.place(cell, shift.x, shift.y)
        heads = [box.moved(shift) for box in shapes_of(cell, "Metal1")]
        self.bottom, self.top = sorted(heads, key=lambda box: box.bottom)
        for head, net in zip((self.bottom, self.top), nets):
            canvas.claim("Metal1", head, net)
        self.x = self.top.center().x


def draw_ptap(canvas, left, bottom, length, height=PTAP_HEIGHT):
    """A substrate tap along x; returns the height of its centre."""
    canvas.place(pcell(canvas.layout, "ptap1", {"w": f"{length:.3f}u", "l": f"{height}u"}), left, bottom)
    canvas.claim("Metal1", db.DBox(left, bottom, left + length, bottom + height), "gnd")
    return bottom + height / 2


def draw_ntap(canvas, left, bottom, length):
    """A well tap along x, 1 um high."""
    canvas.place(pcell(canvas.layout, "ntap1", {"w": f"{length:.3f}u", "l": f"{TAP_HEIGHT}u"}), left, bottom)
    canvas.claim("Metal1", db.DBox(left, bottom, left + length, bottom + TAP_HEIGHT), "vcc")
    return bottom + TAP_HEIGHT / 2


# rows of devices

def draw_lines(canvas, lines, left, right):
    """Metal2 lines from left to past right, each ending at its own riser point, the lowest furthest out.
    Returns the riser points by net and the right end of the last one."""
    points = defaultdict(list)
    for order, (net, y) in enumerate(sorted(lines, key=lambda line: -line[1])):
        end = right + LINE_MARGIN + order * RISER_PITCH
        canvas.wire("Metal2", (left, y), (end, y), LINE_WIDTH, net)
        points[net].append((end, y, "Metal2"))
    return points, right + LINE_MARGIN + len(lines) * RISER_PITCH


def draw_npn_rows(canvas, kind, y0, rows, gaps=None):
    """Rows of npn cells with the base lines under each row and the collector lines over it.

    rows go from the bottom up. gaps are the spaces before each column and after the last. Returns the
    cells, the lines' riser points, the top of the last line, the right end and the centres of the gaps."""
    width, height = NPN_CELLS[kind]["size"]
    columns = len(rows[0])
    gaps = gaps or [ARRAY_GAP] * (columns + 1)
    lefts = [sum(gaps[:index + 1]) + index * width for index in range(columns)]
    centres = [sum(gaps[:index]) + index * width + gaps[index] / 2 for index in range(columns + 1)]

    # place the rows, with the lines of each gap between them
    lines, cells, y = [], [], y0
    for index, row in enumerate(rows):
        below = dict.fromkeys(nets[0] for nets in rows[index - 1]) if index else {}
        below.update(dict.fromkeys(nets[1] for nets in row))
        for net in below:
            lines.append((net, y))
            y += LINE_PITCH
        y += LINE_MARGIN - LINE_PITCH
        cells.append([Npn(canvas, kind, left, y, nets) for left, nets in zip(lefts, row)])
        y += height + LINE_MARGIN
    for net in dict.fromkeys(nets[0] for nets in rows[-1]):
        lines.append((net, y))
        y += LINE_PITCH
    top = y - LINE_PITCH + LINE_MARGIN

    # take each collector up and each base down to the nearest line of its net
    heights = defaultdict(list)
    for net, y in lines:
        heights[net].append(y)
    for npn in (npn for row in cells for npn in row):
        npn.collector_to(min(y for y in heights[npn.nets["collector"]] if y > npn.box.top))
        npn.base_to(max(y for y in heights[npn.nets["base"]] if y < npn.box.bottom))
    points, end = draw_lines(canvas, lines, lefts[0], lefts[-1] + width + gaps[-1])
    return cells, points, top, end, centres


def draw_mos_row(canvas, kind, devices):
    """MOS devices side by side over a tap, each gate taken down to a Metal2 line of its net
    and each source or drain strip up to a Metal2 line of its net. Returns the riser points."""
    well = kind == "pmos"
    gate_nets = list(dict.fromkeys(gate for _, _, gate in devices))
    strip_nets = list(dict.fromkeys(net for _, nets, _ in devices for net in nets))
    gate_lines = {net: TAP_HEIGHT + TAP_MARGIN + index * LINE_PITCH for index, net in enumerate(reversed(gate_nets))}
    active_y = max(gate_lines.values()) + GATE_MARGIN + GATE_OVERHANG + GATE_BAR

    # place the devices
    placed, x = [], 0
    for params, nets, gate in devices:
        mos = Mos(canvas, kind + "HV", params, x, active_y, nets)
        placed.append((mos, gate))
        x = mos.active.right + MOS_GAP
    right = x - MOS_GAP
    top = max(mos.active.top for mos, _ in placed)
    strip_lines = {net: top + STRIP_MARGIN + index * LINE_PITCH for index, net in enumerate(strip_nets)}

    # take gates down and strips up to their lines
    for mos, gate in placed:
        bar = mos.gate(gate)
        x = bar.center().x
        canvas.wire("Metal1", (x, bar.center().y), (x, gate_lines[gate]), STRIP_PAD, gate)
        canvas.via(x, gate_lines[gate], "Metal1", "Metal2", gate)
        for index, net in enumerate(mos.nets):
            mos.strip_to(index, strip_lines[net])
    points, end = draw_lines(canvas, [*gate_lines.items(), *strip_lines.items()], 0, right)
    end += RISER_PITCH

    # tap the row along its bottom, one well and one thick-oxide area
    if well:
        tap_y = draw_ntap(canvas, 0, 0, end)
        canvas.box("NWell", -WELL_MARGIN, -TAP_WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
    else:
        tap_y = draw_ptap(canvas, 0, 0, end, TAP_HEIGHT)
    points["vcc" if well else "gnd"].append((end - RISER_PITCH / 2, tap_y, "Metal1"))
    oxide = db.DBox()
    for mos, _ in placed:
        oxide += mos.oxide
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    return points


# channel of Metal4 tracks over a block

def track_heights(order, width, bottom):
    """The centre of each net's Metal4 track, from the bottom of the channel up, width(net) wide;
    returns them and the channel's top."""
    tracks, y = {}, bottom
    for net in order:
        tracks[net] = snap(y + width(net) / 2)
        y += width(net) + TRACK_SPACE
    return tracks, y - TRACK_SPACE


def draw_risers(canvas, points, tracks):
    """Metal3 from each block's points up to its net's Metal4 track; returns the x of each riser by net."""
    risers = defaultdict(list)
    for net, places in points.items():
        for x, y, layer in places:
            canvas.via(x, y, layer, "Metal3", net)
            canvas.wire("Metal3", (x, y), (x, tracks[net]), VIA_PAD, net)
            canvas.via(x, tracks[net], "Metal3", "Metal4", net)
            risers[net].append(x)
    return risers


def draw_tracks(canvas, tracks, reach, width):
    for net, (left, right) in reach.items():
        canvas.wire("Metal4", (left, tracks[net]), (right, tracks[net]), width(net), net)


def draw_capacitor(canvas, params, x, top_net, bottom_net, tracks, height):
    """A cmim whose Metal5 starts at x, as low as its two tracks allow, its bottom plate dropped onto its
    net's track and its top plate taken right to a landing over its own track. Returns the landing's
    centre and the Metal5 plate."""
    cell = pcell(canvas.layout, "cmim", params)
    plate = shapes_of(cell, "Metal5")[0]
    top_plate = shapes_of(cell, "TopMetal1")[0]
    extent = TOP_VIA * 1.5 + TOP_VIA_ENCLOSURE
    lift = max(CAP_MARGIN - plate.bottom, tracks[top_net] + extent - top_plate.top,
               tracks[bottom_net] + VIA_PAD - plate.top)
    if plate.top + lift > height - CAP_MARGIN or tracks[top_net] - extent < top_plate.bottom + lift:
        raise RuntimeError(f"{canvas.cell.name}: a {params} cmim cannot reach both the {top_net} and {bottom_net} tracks")
    shift = db.DVector(snap(x - plate.left), snap(lift))
    canvas.place(cell, shift.x, shift.y)
    plate = plate.moved(shift)
    top_plate = top_plate.moved(shift)
    canvas.claim("Metal5", plate, bottom_net)
    canvas.claim("TopMetal1", top_plate, top_net)
    canvas.nofill_mim(plate)

    # drop the bottom plate onto its track
    columns = int((plate.width() - 2 * VIA_PAD) / (2 * VIA_PITCH))
    for column in range(columns):
        via_x = plate.left + VIA_PAD + (column + 0.5) * 2 * VIA_PITCH
        canvas.via(via_x, tracks[bottom_net], "Metal4", "Metal5", bottom_net, rows=2)

    # land the top plate on Metal5 beside the cap, over its track
    landing = snap(plate.right + PLATE_SPACE + LANDING / 2)
    y = tracks[top_net]
    canvas.box("Metal5", landing - LANDING / 2, y - LANDING / 2, landing + LANDING / 2, y + LANDING / 2, top_net)
    canvas.box("TopMetal1", top_plate.right - LANDING, y - extent, landing + extent, y + extent, top_net)
    for dx in (-TOP_VIA, TOP_VIA):
        for dy in (-TOP_VIA, TOP_VIA):
            cx, cy = landing + dx, y + dy
            canvas.box("TopVia1", cx - TOP_VIA / 2, cy - TOP_VIA / 2, cx + TOP_VIA / 2, cy + TOP_VIA / 2)
    canvas.via(landing, y, "Metal4", "Metal5", top_net, columns=2)
    return landing, plate

# Varline macro layout

import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bypass import draw_bypass  # noqa: E402
from cascode_bias import draw_cascode_bias  # noqa: E402
from control import draw_control  # noqa: E402
from decoupling import draw_decoupling  # noqa: E402
from kit import FILLED, LAYERS, METALS, WIDE_LINE_SPACE, Canvas, Network, new_layout, render, snap  # noqa: E402
from line_ends import draw_port_coupling, draw_termination  # noqa: E402
from mode_bias import draw_mode_bias  # noqa: E402
from varline_core import STRIPE_HALF, Core  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LINES = ROOT / "spice" / "lines.spice"
SCHEMATIC = ROOT / "spice" / "varline_macro.spice"

# octagonal spirals on TopMetal2 for the coil sites: henry -> (turn width, turn space, turns), um
# Two turns keep the 400 and 450 pH sites inside a pair's pitch; the 6 nH chokes need seven.
SPIRALS = {400e-12: (5.0, 2.1, 2), 450e-12: (5.0, 2.1, 2), 6e-9: (4.0, 2.1, 7)}
MOHAN_OCTAGON = (1.07, 2.29, 0.00, 0.19)    # c1 to c4 of the current-sheet expression for an octagon
MU0 = 4e-7 * math.pi
SITE_CLEARANCE = 10.0       # around the spiral, clear of all other metal
SITE_GAP = 2.0              # a site past a ground stripe
COUPLING_GAP = WIDE_LINE_SPACE["TopMetal2"]   # a port coupling past a ground stripe, TM2.bR beside its p terminal's run to the bar
INNER_STEP = 0.1            # inner diameters are rounded up to this
TERMINAL_REACH = 12.0       # a site terminal past the site's edge, across its line bar

# floorplan (um), from the bottom: bias row, bias channel, line A sites, line channel, core,
# line channel, line B sites
LEFT_COLUMN = 60.0          # the supply riser to choke B and the bias routing, left of the core
RISER = (5.0, 20.0)         # TopMetal1 supply riser from the bus up to choke B's channel
ROUTING_PITCH = 3.0         # Metal4 tracks of the bias nets, the edge pins' 2 um tracks among them
COLUMN_PITCH = 2.0          # Metal3 columns of the bias nets left of the core
ROUTING_WIDTH = 1.0
VCC_COLUMN = 4.0            # the mode bias supply, about 1 mA, drops under 10 mV on it
BLOCK_GAP = 10.0            # between the blocks of the bias row
BUS_GAP = 3.0
VCC_BUS = 30.0              # TopMetal1 supply bus over the bias row, to both chokes and every block
GROUND_BUS = 30.0           # TopMetal2 ground bus over it, where the stripes and the blocks' grounds meet
LINE_CHANNEL = 16.0         # between the core and its sites, where the line nodes run on TopMetal1
LINE_BAR = 8.0              # TopMetal1 bar of a line node in its channel
FINGER = 24.0               # TopMetal2 stubs in fingers, under the 30 um that needs slits (Slt.c)
FINGER_GAP = WIDE_LINE_SPACE["TopMetal2"]     # TM2.bR between fingers over 5 um wide side by side for over 50 um
EDGE_PIN = 2.0              # pin shapes reach this far in from the macro's edge
ROW_ORDER = ["decoupling", "control", "cascode"]   # the decoupling next to the vcc pin at the left edge

# ground-signal-ground port groups on TopMetal2, a coplanar line near 50 ohm on the kit's oxide
SIGNAL_WIDTH = 10.0         # the port couplings' rf terminal
SIGNAL_GAP = 7.0            # signal to either ground
PORT_GROUND = 20.0          # each ground of the group
BRIDGE = 14.0               # TopMetal1 under the signal that joins the two grounds
BRIDGE_CLEARANCE = 2.0      # past the TopMetal1 spacing to the supply riser and the coupling's plates
TOP_GROUND = 28.0           # TopMetal2 from the last stripe to port 2's group along the top edge
GROUND_STRIP = 18.0         # TopMetal2 ground from a bypass to the ground bus or the top edge
SIGNAL_PIN = 2.0            # Metal4 width of the iref, dir and mode pins
RENDER_WIDTH = 1600         # pixels across doc/layout.png
RETURNS_FREQUENCY = 10e9    # where the loops' inductance is read

# bias nets: to the core's ports, to the macro's left edge, and between the row's blocks
CORE_NETS = ["vcc", "tap", "cbf", "cbr", "clf", "clr", "iref", "modex", "modeb", "enf", "enfb", "enr", "enrb"]
EDGE_NETS = ["iref", "dir", "mode"]
ROW_NETS = ["cdf", "cdr"]


# coil sites

def read_coils():
    """[(name, first node, second node, henry)] from the lines subcircuit, in its order."""
    coils = []
    for line in LINES.read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[3] == "coil" and words[4].startswith("l="):
            coils.append((words[0], words[1], words[2], spice_value(words[4][2:])))
    if len(coils) != 12:
        raise ValueError(f"{LINES}: {len(coils)} coils, expected 12")
    return coils


def spice_value(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def spiral_inductance(width, space, turns, inner):
    """Inductance (H) and outer diameter (um) of an octagonal spiral, from the current-sheet
    expression of "Simple Accurate Expressions for Planar Spiral Inductances" (Mohan,
    Hershenson, Boyd and Lee, 1999): L = mu0 n^2 davg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)."""
    c1, c2, c3, c4 = MOHAN_OCTAGON
    outer = inner + 2 * turns * width + 2 * (turns - 1) * space
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    henry = MU0 * turns ** 2 * average * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)
    return henry, outer


def size_spiral(henry):
    """The smallest inner diameter on the rounding step that reaches henry; returns the spiral."""
    value = min(SPIRALS, key=lambda known: abs(known - henry))
    if abs(value - henry) > 1e-6 * henry:
        raise ValueError(f"no spiral is set for {henry:g} H")
    width, space, turns = SPIRALS[value]
    low, high = 1.0, 1000.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if spiral_inductance(width, space, turns, middle)[0] < henry else (low, middle)
    inner = math.ceil(high / INNER_STEP) * INNER_STEP
    estimate, outer = spiral_inductance(width, space, turns, inner)
    return {"width": width, "space": space, "turns": turns, "inner": inner, "outer": outer, "henry": estimate}


class Site:
    """A coil site: the spiral's square, a clear ring around it, and two TopMetal2 terminals that
    leave the spiral on the side that faces the line channel."""

    def __init__(self, name, nodes, henry, left, bottom, facing):
        self.name, self.nodes, self.henry = name, nodes, henry
        self.spiral = size_spiral(henry)
        side = self.spiral["outer"] + 2 * SITE_CLEARANCE
        self.box = db.DBox(snap(left), snap(bottom), snap(left + side), snap(bottom + side))
        self.facing = facing

    def terminals(self):
        """{node: box} of the two terminals, from the spiral through the ring and into the channel."""
        core = self.box.enlarged(-SITE_CLEARANCE, -SITE_CLEARANCE)
        width = self.spiral["width"]
        if self.facing in ("up", "down"):
            inner = core.top if self.facing == "up" else core.bottom
            outer = self.box.top + TERMINAL_REACH if self.facing == "up" else self.box.bottom - TERMINAL_REACH
            spans = [(core.left, core.left + width), (core.right - width, core.right)]
            boxes = [db.DBox(a, min(inner, outer), b, max(inner, outer)) for a, b in spans]
        else:
            inner = core.right if self.facing == "right" else core.left
            outer = self.box.right + TERMINAL_REACH if self.facing == "right" else self.box.left - TERMINAL_REACH
            spans = [(core.top - width, core.top), (core.bottom, core.bottom + width)]
            boxes = [db.DBox(min(inner, outer), a, max(inner, outer), b) for a, b in spans]
        return dict(zip(self.nodes, boxes))

    def describe(self):
        spiral = self.spiral
        return (f"{self.name} {self.nodes[0]}-{self.nodes[1]}: {1e12 * self.henry:g} pH site "
                f"{self.box.width():.1f} um at ({self.box.left:.1f}, {self.box.bottom:.1f}), spiral w "
                f"{spiral['width']:g} um, s {spiral['space']:g} um, inner {spiral['inner']:.1f} um, "
                f"{spiral['turns']} turns, outer {spiral['outer']:.1f} um, {1e12 * spiral['henry']:.1f} pH")


def draw_site(canvas, site):
    """Keep the site clear of fill and draw its terminals."""
    canvas.nofill(FILLED, site.box)
    terminals = site.terminals()
    for node, box in terminals.items():
        canvas.rect("TopMetal2", box, node)
    return terminals


def fingers(left, right):
    """Split a span into pieces of at most FINGER um, FINGER_GAP apart, so that no TopMetal2 stub
    needs slits."""
    count = math.ceil((right - left + FINGER_GAP) / (FINGER + FINGER_GAP))
    width = (right - left - (count - 1) * FINGER_GAP) / count
    return [(left + index * (width + FINGER_GAP), left + index * (width + FINGER_GAP) + width) for index in range(count)]


def loop(network, drive, grounds):
    """Resistance at DC and inductance at RETURNS_FREQUENCY seen into drive, grounds at 0 V."""
    resistance = network.solve({drive: 1.0}, grounds)[drive]
    impedance = network.impedances({drive: 1.0}, grounds, RETURNS_FREQUENCY)[drive]
    return resistance, impedance.imag / (2 * math.pi * RETURNS_FREQUENCY)


def middle(box, axis):
    return box.center().x if axis == "x" else box.center().y


# the macro

class Macro:
    """varline_macro: the core, the bias row under it, the line ends and the twelve coil sites."""

    def __init__(self, layout):
        self.layout = layout
        self.canvas = Canvas(layout, layout.create_cell("varline_macro"))
        self.pins = defaultdict(list)       # port: [(layer, box)] at the edges and the sites
        self.pieces = defaultdict(list)     # line node: [(kind, box)] that its channel bar joins

        # draw the blocks
        self.core = Core(layout, draw_mode_bias)
        self.blocks = {"control": draw_control(layout), "cascode": draw_cascode_bias(layout),
                       "decoupling": draw_decoupling(layout)}
        self.bypass = draw_bypass(layout)
        self.coupling = draw_port_coupling(layout)
        self.termination = draw_termination(layout)

        # stack the rows
        self.row_top = max(cell.dbbox().height() for cell, _ in self.blocks.values())
        self.vcc_bus = (self.row_top + BUS_GAP, self.row_top + BUS_GAP + VCC_BUS)
        self.ground_bus = (self.vcc_bus[1] + BUS_GAP, self.vcc_bus[1] + BUS_GAP + GROUND_BUS)
        self.sites_a = self.ground_bus[1] + BUS_GAP
        self.site_height = max(size_spiral(henry)["outer"] for *_, henry in read_coils() if henry < 1e-9) \
            + 2 * SITE_CLEARANCE
        self.core_x = LEFT_COLUMN
        self.core_y = self.sites_a + self.site_height + LINE_CHANNEL
        self.core_top = self.core_y + self.core.height
        self.row_b_top = self.core_top + LINE_CHANNEL + self.site_height
        choke = max(size_spiral(henry)["outer"] for *_, henry in read_coils()) + 2 * SITE_CLEARANCE
        self.height = self.core_top + LINE_CHANNEL + max(self.site_height, choke)
        self.shift = db.DVector(self.core_x, self.core_y)
        self.channels = {"a": (self.core_y - LINE_CHANNEL, self.core_y),
                         "b": (self.core_top, self.core_top + LINE_CHANNEL)}

    def bar_span(self, line):
        low, high = self.channels[line]
        middle = (low + high) / 2
        return middle - LINE_BAR / 2, middle + LINE_BAR / 2

    def stripes(self):
        """Centres of the core's ground stripes, in macro coordinates."""
        return [stripe.center().x + self.core_x for stripe in self.core.stripes]

    # sites

    def place_sites(self):
        """Line A's sites under the core, each right of a stripe, and line B's over it, each left of
        one, so that every coil reaches one neighbour directly and the other across a stripe."""
        coils = {name: (first, second, henry) for name, first, second, henry in read_coils()}
        stripes = self.stripes()
        sites = []
        for index in range(5):
            first, second, henry = coils[f"xla{index}"]
            side = size_spiral(henry)["outer"] + 2 * SITE_CLEARANCE
            sites.append(Site(f"xla{index}", (first, second), henry, stripes[index] + STRIPE_HALF + SITE_GAP,
                              self.sites_a + self.site_height - side, "up"))
        for index in range(5):
            first, second, henry = coils[f"xlb{index}"]
            side = size_spiral(henry)["outer"] + 2 * SITE_CLEARANCE
            sites.append(Site(f"xlb{index}", (first, second), henry, stripes[index] - STRIPE_HALF - SITE_GAP - side,
                              self.core_top + LINE_CHANNEL, "down"))
        return sites, coils

    def place_chokes(self, coils, right, left):
        """Choke A beyond line A's termination, facing left, its line terminal level with line A's bar
        and its supply terminal under it; choke B over the mode bias, left of line B's termination,
        facing down into line B's channel, its line terminal nearer the termination."""
        supply, node, henry = coils["xchokea"]
        side = size_spiral(henry)["outer"] + 2 * SITE_CLEARANCE
        top = self.bar_span("a")[1] + SITE_CLEARANCE
        choke_a = Site("xchokea", (node, supply), henry, right, top - side, "left")
        supply, node, henry = coils["xchokeb"]
        side = size_spiral(henry)["outer"] + 2 * SITE_CLEARANCE
        choke_b = Site("xchokeb", (supply, node), henry, left - side, self.core_top + LINE_CHANNEL, "down")
        return choke_b, choke_a

    # drawing

    def draw(self):
        canvas = self.canvas
        canvas.place(self.core.canvas.cell, self.core_x, self.core_y)
        sites, coils = self.place_sites()
        right, left = self.place_line_ends(sites)
        choke_b, choke_a = self.place_chokes(coils, right + BLOCK_GAP, left - BLOCK_GAP)
        if choke_b.box.left < RISER[1] + BUS_GAP:
            raise ValueError("choke B's site runs into the supply riser")
        self.sites = sites + [choke_b, choke_a]
        self.width = snap(choke_a.box.right)
        for site in self.sites:
            for node, box in draw_site(canvas, site).items():
                self.pins[node].append(("TopMetal2", box))
                if node != "vcc":
                    self.pieces[node].append(("terminal", box))
            print(site.describe())

        self.draw_line_channels()
        self.draw_bias_row()
        self.draw_buses(choke_a, choke_b)
        self.draw_bypasses(choke_a, choke_b)
        self.draw_stripes()
        self.draw_bias_routing()
        self.draw_port_pins()
        canvas.boundary(db.DBox(0, 0, self.width, self.height))
        if shorts := canvas.shorts():
            raise RuntimeError(f"varline_macro: nets closer than their spacing: {shorts}")

    def place_line_ends(self, sites):
        """Port 1's coupling left of the first stripe under the core, port 2's turned over right of
        the last stripe over it, and each termination beside its line's outer site. Returns the right
        end of line A's termination and the left end of line B's."""
        stripes = self.stripes()
        coupling, coupling_pins = self.coupling
        termination, termination_pins = self.termination
        width = coupling.dbbox().width()
        line_a_end = next(site for site in sites if site.name == "xla4")
        line_b_start = next(site for site in sites if site.name == "xlb0")
        places = [
            (coupling, coupling_pins, stripes[0] - STRIPE_HALF - COUPLING_GAP - width, self.sites_a, False,
             {"rf": "rf1", "p": "pa"}),
            (coupling, coupling_pins, stripes[-1] + STRIPE_HALF + COUPLING_GAP + width, self.row_b_top, True,
             {"rf": "rf2", "p": "pb"}),
            (termination, termination_pins, line_a_end.box.right + BLOCK_GAP, self.sites_a, False,
             {"t": "ta", "gnd": "gnd"}),
            (termination, termination_pins, line_b_start.box.left - BLOCK_GAP, self.row_b_top, True,
             {"t": "tb", "gnd": "gnd"}),
        ]
        self.ends = {}
        for cell, pins, x, y, turned, names in places:
            self.canvas.place(cell, x, y, rotate=turned)
            trans = db.DTrans(db.DTrans.R180 if turned else db.DTrans.R0, db.DVector(x, y))
            for port, shapes in pins.items():
                for _, box in shapes:
                    self.ends.setdefault(names[port], []).append(box.transformed(trans))
        for node in ("pa", "pb", "ta", "tb"):
            self.pieces[node] += [("block", box) for box in self.ends[node]]
        size = termination.dbbox().width()
        return line_a_end.box.right + BLOCK_GAP + size, line_b_start.box.left - BLOCK_GAP - size

    def draw_line_channels(self):
        """A TopMetal1 bar for each line node across its channel. Site terminals reach across it
        and take TopVia2, block terminals run up or down to it on TopMetal2, and the core's line
        pins, also TopMetal1, run straight into it."""
        canvas = self.canvas
        for name, shapes in self.core.ports().items():
            if name[0] in "ab" and name[1:].isdigit():
                self.pieces[name].append(("core", shapes[0][1].moved(self.shift)))
        for node, pieces in self.pieces.items():
            line = "a" if node in ("pa", "a1", "a2", "a3", "a4", "ta") else "b"
            low, high = self.bar_span(line)
            bar = canvas.box("TopMetal1", min(box.left for _, box in pieces), low,
                             max(box.right for _, box in pieces), high, node)
            for kind, box in pieces:
                if kind == "core":
                    edge = self.core_y if line == "a" else self.core_top
                    canvas.box("TopMetal1", box.left, min(edge, bar.top), box.right, max(edge, bar.bottom), node)
                    continue
                if kind == "block":
                    box = canvas.box("TopMetal2", box.left, min(box.bottom, bar.bottom), box.right,
                                     max(box.top, bar.top), node)
                joint = box & bar
                if joint.empty() or min(joint.width(), joint.height()) < 1.9:
                    raise ValueError(f"{node}: a terminal at {box} misses its bar {bar}")
                canvas.fill_vias("TopMetal1", joint)

    def draw_bias_row(self):
        """Decoupling, control and cascode bias side by side, their tops level."""
        self.block_pins = defaultdict(list)
        self.row_pins = defaultdict(dict)
        x = self.core_x
        for name in ROW_ORDER:
            cell, pins = self.blocks[name]
            box = cell.dbbox()
            y = self.row_top - box.height()
            self.canvas.place(cell, x, y)
            for port, shapes in pins.items():
                self.block_pins[port] += [(layer, box.moved(db.DVector(x, y))) for layer, box in shapes]
                self.row_pins[name][port] = [box.moved(db.DVector(x, y)) for _, box in shapes]
            x += box.width() + BLOCK_GAP
        self.row_right = x - BLOCK_GAP

    def draw_buses(self, choke_a, choke_b):
        """The TopMetal1 supply bus from the left edge to choke A, with a riser to choke B, and the
        TopMetal2 ground bus over it; every block's supply and ground run up to them."""
        canvas = self.canvas
        end = choke_a.box.left - BUS_GAP
        vcc = canvas.box("TopMetal1", 0, *self.vcc_bus[:1], end, self.vcc_bus[1], "vcc")
        ground = canvas.box("TopMetal2", 0, self.ground_bus[0], end - TERMINAL_REACH - BUS_GAP,
                            self.ground_bus[1], "gnd")
        self.buses = {"vcc": vcc, "gnd": ground}

        # blocks' supply and ground terminals up to their buses
        for net, bus in (("vcc", vcc), ("gnd", ground)):
            for _, pin in self.block_pins[net]:
                for left, right in fingers(pin.left, pin.right):
                    stub = canvas.box("TopMetal2", left, pin.bottom, right, bus.top, net)
                    if net == "vcc":
                        canvas.fill_vias("TopMetal1", stub & bus)

        # choke A's supply terminal along to the bus end, choke B's down a riser to the bus
        supply = choke_a.terminals()["vcc"]
        canvas.box("TopMetal2", end - TERMINAL_REACH, supply.bottom, supply.left, supply.top, "vcc")
        landing = canvas.box("TopMetal2", end - TERMINAL_REACH, vcc.bottom, end, supply.top, "vcc")
        canvas.fill_vias("TopMetal1", landing & vcc)
        supply = choke_b.terminals()["vcc"]
        low, high = self.bar_span("b")
        riser = canvas.box("TopMetal1", RISER[0], vcc.bottom, RISER[1], high, "vcc")
        run = canvas.box("TopMetal1", RISER[0], low, supply.right, high, "vcc")
        canvas.fill_vias("TopMetal1", supply & run)
        self.supply_run = run
        self.supply = {"landing": landing, "riser": riser, "run": run, "choke_b": supply}

        # line A's termination down to the ground bus
        for box in self.ends["gnd"]:
            if box.center().y < self.core_y:
                canvas.box("TopMetal2", box.left, ground.top, box.right, box.top, "gnd")

    def draw_bypasses(self, choke_a, choke_b):
        """A bypass at each choke's supply terminal: choke A's on the bottom edge under the bus end,
        turned so that vcc rises to the bus, choke B's on the top edge left of its site, vcc down to
        the riser's run. Each ground is a gnd pin on its edge."""
        canvas = self.canvas
        cell, pins = self.bypass
        size = cell.dbbox()
        self.bypass_places = {}

        # choke A: vcc up to the bus in fingers beside the choke's landing, gnd on the bottom edge
        # and up a strip beside the block to the ground bus
        right = self.buses["vcc"].right - TERMINAL_REACH - BUS_GAP
        canvas.place(cell, right, size.height(), rotate=True)
        turn = db.DTrans(db.DTrans.R180, db.DVector(right, size.height()))
        vcc, = [box.transformed(turn) for _, box in pins["vcc"]]
        ground, = [box.transformed(turn) for _, box in pins["gnd"]]
        for left, end in fingers(vcc.left, vcc.right):
            stub = canvas.box("TopMetal2", left, vcc.bottom, end, self.buses["vcc"].top, "vcc")
            canvas.fill_vias("TopMetal1", stub & self.buses["vcc"])
        strip_right = min(ground.left - BUS_GAP, vcc.left - WIDE_LINE_SPACE["TopMetal2"])
        strip = canvas.box("TopMetal2", strip_right - GROUND_STRIP, 0, strip_right, self.buses["gnd"].top, "gnd")
        canvas.box("TopMetal2", strip.right, ground.bottom, ground.left, ground.top, "gnd")
        self.pins["gnd"].append(("TopMetal2", db.DBox(strip.left, 0, ground.right, EDGE_PIN)))
        self.bypass_places["a"] = (vcc, ground, strip)

        # choke B: vcc down to the run in fingers, gnd on the top edge
        left = choke_b.box.left - BUS_GAP - size.width()
        if left < RISER[1] + BUS_GAP:
            raise ValueError("choke B's bypass runs into the supply riser")
        bottom = self.height - size.height()
        canvas.place(cell, left, bottom)
        vcc, = [box.moved(db.DVector(left, bottom)) for _, box in pins["vcc"]]
        ground, = [box.moved(db.DVector(left, bottom)) for _, box in pins["gnd"]]
        run_bottom, _ = self.bar_span("b")
        for start, end in fingers(vcc.left, vcc.right):
            stub = canvas.box("TopMetal2", start, run_bottom, end, vcc.top, "vcc")
            canvas.fill_vias("TopMetal1", stub & self.supply_run)
        bar = canvas.box("TopMetal2", 0, ground.bottom, ground.left, ground.top, "gnd")
        self.pins["gnd"].append(("TopMetal2", db.DBox(0, self.height - EDGE_PIN, ground.right, self.height)))
        self.bypass_places["b"] = (vcc, ground, bar)

    def draw_stripes(self):
        """The core's ground stripes on down to the ground bus and up to the top edge. Over the core
        each stripe is a ground landing, a gnd pin that the chip's ground meets beside the cells."""
        for stripe in self.core.stripes:
            left, right = stripe.left + self.core_x, stripe.right + self.core_x
            self.canvas.box("TopMetal2", left, self.ground_bus[0], right, self.core_y, "gnd")
            self.canvas.box("TopMetal2", left, self.core_top, right, self.height, "gnd")
            self.pins["gnd"].append(("TopMetal2", db.DBox(left, self.height - EDGE_PIN, right, self.height)))
            self.pins["gnd"].append(("TopMetal2", db.DBox(left, self.core_y, right, self.core_top)))
        for box in self.ends["gnd"]:
            if box.center().y > self.core_y:
                self.canvas.box("TopMetal2", box.left, box.bottom, box.right, self.height, "gnd")
                self.pins["gnd"].append(("TopMetal2", db.DBox(box.left, self.height - EDGE_PIN, box.right, self.height)))

    def draw_bias_routing(self):
        """Metal3 risers from the blocks' pins to Metal4 tracks over the bias row, Metal3 columns
        left of the core up to its ports, and the edge pins' tracks out to the left edge."""
        canvas = self.canvas
        # the supply reaches the core's column from a stack at the bus, under the first track
        nets = [net for net in CORE_NETS if net != "vcc"] + [net for net in EDGE_NETS + ROW_NETS if net not in CORE_NETS]
        first = self.vcc_bus[0] + VCC_COLUMN + ROUTING_PITCH
        tracks = {net: first + index * ROUTING_PITCH for index, net in enumerate(nets)}
        if max(tracks.values()) > self.sites_a - BUS_GAP:
            raise ValueError("the bias tracks do not fit under the sites")
        columns = {net: self.core_x - 4 - index * COLUMN_PITCH for index, net in enumerate(nets) if net in CORE_NETS}
        columns["vcc"] = min(columns.values()) - COLUMN_PITCH - VCC_COLUMN / 2
        if columns["vcc"] - VCC_COLUMN / 2 < RISER[1] + 1:
            raise ValueError("the bias columns run into the supply riser")
        reach = {net: [] for net in nets}

        # risers from the blocks' signal pins
        for net in nets:
            for layer, pin in self.block_pins.get(net, []) if net != "vcc" else []:
                if layer != "Metal3":
                    raise ValueError(f"{net}: a bias pin on {layer}")
                x = pin.center().x
                canvas.box("Metal3", pin.left, pin.bottom, pin.right, tracks[net] + ROUTING_WIDTH / 2, net)
                canvas.via(x, tracks[net], "Metal3", "Metal4", net)
                reach[net].append(x)

        # columns up to the core's ports
        for net in CORE_NETS:
            x, width = columns[net], VCC_COLUMN if net == "vcc" else ROUTING_WIDTH
            _, port = self.core.left_ports[net]
            port = port.moved(self.shift)
            bottom = self.vcc_bus[0] if net == "vcc" else tracks[net] - ROUTING_WIDTH / 2
            canvas.box("Metal3", x - width / 2, bottom, x + width / 2, port.top, net)
            canvas.box("Metal4", x - width / 2, port.bottom, port.right, port.top, net)
            canvas.fill_vias("Metal3", db.DBox(x - width / 2, port.bottom, x + width / 2, port.top))
            if net == "vcc":
                canvas.stack("Metal3", "TopMetal1", db.DBox(x - width / 2, bottom, x + width / 2, bottom + VCC_COLUMN), net)
            else:
                canvas.via(x, tracks[net], "Metal3", "Metal4", net)
                reach[net].append(x)

        # edge pins out to the left edge
        for net in EDGE_NETS:
            reach[net].append(0.0)
            self.pins[net].append(("Metal4", db.DBox(0, tracks[net] - SIGNAL_PIN / 2, EDGE_PIN, tracks[net] + SIGNAL_PIN / 2)))
        for net, xs in reach.items():
            if len(xs) < 2:
                raise ValueError(f"{net}: the bias routing reaches it only once")
            width = SIGNAL_PIN if net in EDGE_NETS else ROUTING_WIDTH
            canvas.box("Metal4", max(0.0, min(xs) - ROUTING_WIDTH / 2), tracks[net] - width / 2,
                       max(xs) + ROUTING_WIDTH / 2, tracks[net] + width / 2, net)

    def draw_port_pins(self):
        """Each RF port a ground-signal-ground group at an edge, and the supply and ground pins at
        the left edge."""
        self.draw_port_one()
        self.draw_port_two()

        # the supply pin, stacked up from the bus end
        canvas = self.canvas
        bus = self.buses["vcc"]
        pad = db.DBox(0, bus.bottom, VCC_BUS, bus.top)
        canvas.rect("TopMetal2", pad, "vcc")
        canvas.fill_vias("TopMetal1", pad)
        self.pins["vcc"].append(("TopMetal2", db.DBox(0, pad.bottom, EDGE_PIN, pad.top)))
        bus = self.buses["gnd"]
        self.pins["gnd"].append(("TopMetal2", db.DBox(0, bus.bottom, EDGE_PIN, bus.top)))
        column = self.ground_column
        self.pins["gnd"].append(("TopMetal2", db.DBox(0, column.bottom, EDGE_PIN, column.top)))

    def draw_port_one(self):
        """rf1 out to the left edge between a lower ground, TM2.bR's spacing over the ground bus, and an
        upper ground, all three joined under the signal near the edge and near the coupling."""
        canvas = self.canvas
        terminal, = self.ends["rf1"]
        end = terminal.left - SIGNAL_GAP
        signal = canvas.box("TopMetal2", 0, terminal.bottom, terminal.right, terminal.top, "rf1")
        bottom = max(signal.bottom - SIGNAL_GAP - PORT_GROUND, self.buses["gnd"].top + WIDE_LINE_SPACE["TopMetal2"])
        if signal.bottom - SIGNAL_GAP - bottom < PORT_GROUND / 2:
            raise ValueError("port 1's lower ground has no room over the ground bus")
        lower = canvas.box("TopMetal2", 0, bottom, end, signal.bottom - SIGNAL_GAP, "gnd")
        upper = canvas.box("TopMetal2", 0, signal.top + SIGNAL_GAP, end, signal.top + SIGNAL_GAP + PORT_GROUND, "gnd")
        bridges = [self.bridge(left, self.buses["gnd"], upper, between=[lower])
                   for left in (RISER[1] + BRIDGE_CLEARANCE, end - BRIDGE)]

        # run a ground column over the supply riser from the upper ground to the top edge, where
        # choke B's bypass takes its ground
        self.ground_column = canvas.box("TopMetal2", 0, upper.top, GROUND_STRIP, self.height, "gnd")
        self.pins["rf1"].append(("TopMetal2", db.DBox(0, signal.bottom, EDGE_PIN, signal.top)))
        for ground in (lower, upper):
            self.pins["gnd"].append(("TopMetal2", db.DBox(0, ground.bottom, EDGE_PIN, ground.top)))
        self.port_feeds = {"rf1": (signal, [lower, upper], bridges)}

    def draw_port_two(self):
        """rf2 straight up from its coupling to the top edge between two grounds, joined under the
        signal over the coupling; the left ground meets the last stripe along the top edge."""
        canvas = self.canvas
        terminal, = self.ends["rf2"]
        start = self.row_b_top + SIGNAL_GAP
        signal = canvas.box("TopMetal2", terminal.left, terminal.bottom, terminal.right, self.height, "rf2")
        left = canvas.box("TopMetal2", signal.left - SIGNAL_GAP - PORT_GROUND, start, signal.left - SIGNAL_GAP,
                          self.height, "gnd")
        right = canvas.box("TopMetal2", signal.right + SIGNAL_GAP, terminal.bottom, signal.right + SIGNAL_GAP + PORT_GROUND,
                           self.height, "gnd")
        stripe = self.core.stripes[-1].right + self.core_x
        canvas.box("TopMetal2", stripe, self.height - TOP_GROUND, left.left, self.height, "gnd")
        bridge = self.bridge(start + BRIDGE_CLEARANCE, left, right, across=True)
        self.pins["rf2"].append(("TopMetal2", db.DBox(signal.left, self.height - EDGE_PIN, signal.right, self.height)))
        for ground in (left, right):
            self.pins["gnd"].append(("TopMetal2", db.DBox(ground.left, self.height - EDGE_PIN, ground.right, self.height)))
        self.port_feeds["rf2"] = (signal, [left, right], [bridge])

    def bridge(self, start, first, second, across=False, between=()):
        """TopMetal1 under a signal from one of its grounds to the other, with TopVia2 to each of
        them and to any ground in between. The bridge runs in y at x = start, or in x at y = start
        when across."""
        if across:
            box = db.DBox(first.left, start, second.right, start + BRIDGE)
        else:
            box = db.DBox(start, first.bottom, start + BRIDGE, second.top)
        bar = self.canvas.rect("TopMetal1", box, "gnd")
        for ground in (first, *between, second):
            self.canvas.fill_vias("TopMetal1", bar & ground)
        return bar

    # returns of the feeds and the supply

    def feed_loops(self):
        """Each RF feed from its pin to its coupling, the signal's current returning in the
        group's grounds, the far end joined to them at the bridge next to the coupling."""
        loops = {}
        signal, (lower, upper), (near, far) = self.port_feeds["rf1"]
        terminal, = self.ends["rf1"]
        network = Network()
        network.bar(["TopMetal2"], signal, [(0.0, "pin"), (terminal.center().x, "far")])
        bus = self.buses["gnd"]
        for name, strip in (("lower", lower), ("upper", upper), ("bus", bus)):
            network.bar(["TopMetal2"], strip, [(0.0, f"{name}_pin"), (near.center().x, f"{name}_near"),
                                               (far.center().x, "far")])
        network.bar(["TopMetal1"], near, [(bus.center().y, "bus_near"), (lower.center().y, "lower_near"),
                                          (upper.center().y, "upper_near")])
        loops["rf1"] = loop(network, "pin", ["lower_pin", "upper_pin", "bus_pin"])

        signal, (left, right), (bridge,) = self.port_feeds["rf2"]
        terminal, = self.ends["rf2"]
        network = Network()
        network.bar(["TopMetal2"], signal, [(terminal.center().y, "far"), (self.height, "pin")])
        for name, strip in (("left", left), ("right", right)):
            network.bar(["TopMetal2"], strip, [(bridge.center().y, "far"), (self.height, f"{name}_pin")])
        loops["rf2"] = loop(network, "pin", ["left_pin", "right_pin"])
        return loops

    def supply_loops(self):
        """The supply from its pin to the decoupling, and from the decoupling to each choke's
        bypass and to each block's supply terminal, each returning along the ground bus. The
        decoupling, the bypasses and the blocks are taken as shorts between their two terminals."""
        vcc, ground = self.buses["vcc"], self.buses["gnd"]
        decoupling = self.row_pins["decoupling"]
        dec_x = {net: decoupling[net][0].center().x for net in ("vcc", "gnd")}

        def stubs(network, pins, node):
            for net, bus in (("vcc", vcc), ("gnd", ground)):
                pin = pins[net][0]
                stub = db.DBox(pin.left, pin.bottom, pin.right, bus.top)
                network.bar(["TopMetal2"], stub, [(pin.center().y, node), (bus.center().y, f"{node}_{net}")])

        loops = {}
        network = Network()
        network.bar(["TopMetal1"], vcc, [(0.0, "pin"), (dec_x["vcc"], "decoupling_vcc")])
        network.bar(["TopMetal2"], ground, [(0.0, "ground_pin"), (dec_x["gnd"], "decoupling_gnd")])
        stubs(network, decoupling, "decoupling")
        loops["vcc pin to decoupling"] = loop(network, "pin", ["ground_pin"])

        # choke A's bypass: its vcc stubs on the bus, its ground strip up to the ground bus
        bypass_vcc, bypass_ground, strip = self.bypass_places["a"]
        network = Network()
        network.bar(["TopMetal1"], vcc, [(dec_x["vcc"], "decoupling_vcc"), (bypass_vcc.center().x, "bypass_vcc")])
        network.bar(["TopMetal2"], db.DBox(bypass_vcc.left, bypass_vcc.bottom, bypass_vcc.right, vcc.top),
                    [(vcc.center().y, "bypass_vcc"), (bypass_vcc.center().y, "bypass")])
        network.bar(["TopMetal2"], strip, [(bypass_ground.center().y, "bypass"), (ground.center().y, "strip_top")])
        network.bar(["TopMetal2"], ground, [(dec_x["gnd"], "decoupling_gnd"), (strip.center().x, "strip_top")])
        loops["decoupling to choke A's bypass"] = loop(network, "decoupling_vcc", ["decoupling_gnd"])

        # choke B's bypass: the bus, the riser and the run out, the column and port 1's upper
        # ground back to the bus
        bypass_vcc, bypass_ground, bar = self.bypass_places["b"]
        riser, run = self.supply["riser"], self.supply["run"]
        _, (_, upper), (near, _) = self.port_feeds["rf1"]
        column = self.ground_column
        network = Network()
        network.bar(["TopMetal1"], vcc, [(riser.center().x, "riser_foot"), (dec_x["vcc"], "decoupling_vcc")])
        network.bar(["TopMetal1"], riser, [(vcc.center().y, "riser_foot"), (run.center().y, "riser_top")])
        network.bar(["TopMetal1"], run, [(riser.center().x, "riser_top"), (bypass_vcc.center().x, "bypass")])
        network.bar(["TopMetal2"], bar, [(column.center().x, "column_top"), (bypass_ground.center().x, "bypass")])
        network.bar(["TopMetal2"], column, [(upper.center().y, "column_foot"), (bar.center().y, "column_top")])
        network.bar(["TopMetal2"], upper, [(column.center().x, "column_foot"), (near.center().x, "upper_near")])
        network.bar(["TopMetal1"], near, [(ground.center().y, "bus_near"), (upper.center().y, "upper_near")])
        network.bar(["TopMetal2"], ground, [(near.center().x, "bus_near"), (dec_x["gnd"], "decoupling_gnd")])
        loops["decoupling to choke B's bypass"] = loop(network, "decoupling_vcc", ["decoupling_gnd"])

        # each block's ground along the ground bus to the gnd pin at the left edge and up the
        # stripes to the landings, as partial inductance against the chip's ground
        stripes = [stripe.moved(db.DVector(self.core_x, self.core_y)) for stripe in self.core.stripes]
        landing = self.core_y + self.core.height / 2
        for name in ROW_ORDER:
            pin = self.row_pins[name]["gnd"][0]
            network = Network()
            taps = [(0.0, "pin"), (pin.center().x, "block")]
            for index, stripe in enumerate(stripes):
                taps.append((stripe.center().x, f"stripe{index}"))
                column = db.DBox(stripe.left, ground.bottom, stripe.right, landing)
                network.bar(["TopMetal2"], column, [(ground.center().y, f"stripe{index}"), (landing, "landing")])
            network.bar(["TopMetal2"], ground, taps)
            network.bar(["TopMetal2"], db.DBox(pin.left, pin.bottom, pin.right, ground.top),
                        [(pin.center().y, "terminal"), (ground.center().y, "block")])
            loops[f"ground of {name} to the pins"] = loop(network, "terminal", ["pin", "landing"])

        # the other blocks of the row
        for name in ROW_ORDER[1:]:
            pins = self.row_pins[name]
            network = Network()
            network.bar(["TopMetal1"], vcc, [(dec_x["vcc"], "decoupling_vcc"), (pins["vcc"][0].center().x, "block_vcc")])
            network.bar(["TopMetal2"], ground, [(dec_x["gnd"], "decoupling_gnd"), (pins["gnd"][0].center().x, "block_gnd")])
            stubs(network, pins, "block")
            loops[f"decoupling to {name}"] = loop(network, "decoupling_vcc", ["decoupling_gnd"])
        return loops

    def write_returns(self, path):
        """The feeds' and supply paths' loops as series R and L, the subcircuit macro_returns that
        the returns bench puts at the macro's pins."""
        feeds, supply = self.feed_loops(), self.supply_loops()
        for name, (ohms, henry) in {**feeds, **supply}.items():
            print(f"returns: {name:32s} {1e3 * ohms:7.1f} mohm {1e12 * henry:7.1f} pH")
        elements = [("rf1", "rf1_pin", "rf1", feeds["rf1"]), ("rf2", "rf2_pin", "rf2", feeds["rf2"]),
                    ("vcc", "vcc_pin", "vcc", supply["vcc pin to decoupling"]),
                    ("chokea", "vcc", "choke_a", supply["decoupling to choke A's bypass"]),
                    ("chokeb", "vcc", "choke_b", supply["decoupling to choke B's bypass"])]
        lines = ["* Port feeds and supply paths of varline_macro, each as its loop's DC resistance and its",
                 f"* inductance at {RETURNS_FREQUENCY / 1e9:g} GHz, generated by layout/varline_macro.py from its rectangles",
                 "", ".subckt macro_returns rf1_pin rf1 rf2_pin rf2 vcc_pin vcc choke_a choke_b"]
        for name, first, second, (ohms, henry) in elements:
            lines += [f"r{name} {first} {name}_mid {ohms:.6g}", f"l{name} {name}_mid {second} {henry:.6g}"]
        lines += [".ends macro_returns", ""]
        Path(path).write_text("\n".join(lines))
        print(f"wrote {path}")

    # labels and views

    def port_order(self):
        for line in SCHEMATIC.read_text().splitlines():
            words = line.split()
            if words[:2] == [".subckt", "varline_macro"]:
                return words[2:]
        raise ValueError(f"no varline_macro subcircuit in {SCHEMATIC}")

    def label(self):
        """Pin shapes and labels of every port, and the core's probe labels under their flat names."""
        for port in self.port_order():
            if not self.pins.get(port):
                raise ValueError(f"port {port} has no pin")
            for layer, box in self.pins[port]:
                self.canvas.pin(layer, port, box)
        for layer, name, box in self.core.probe_labels("xcore_"):
            self.canvas.label(layer, name, box.moved(self.shift))

    def write_lef(self, path):
        """The abstract: size, pins, and obstructions over every block and every other drawn metal."""
        dbu = self.layout.dbu
        lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 "MACRO varline_macro", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN varline_macro 0 0 ;",
                 f"  SIZE {self.width:.3f} BY {self.height:.3f} ;", "  SYMMETRY X Y ;"]
        directions = {"vcc": ("INOUT", "POWER"), "gnd": ("INOUT", "GROUND"), "iref": ("INPUT", "SIGNAL"),
                      "dir": ("INPUT", "SIGNAL"), "mode": ("INPUT", "SIGNAL")}
        pin_regions = defaultdict(db.Region)
        for port in self.port_order():
            direction, use = directions.get(port, ("INOUT", "SIGNAL"))
            lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
            for layer, box in self.pins[port]:
                lines += [f"      LAYER {layer} ;", f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
                pin_regions[layer].insert(box.to_itype(dbu))
            lines += ["    END", f"  END {port}"]
        lines.append("  OBS")
        for layer in METALS:
            lines += [f"    LAYER {layer} ;"] + [f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"
                                                for box in self.obstructions(layer, pin_regions[layer])]
        lines += ["  END", "END varline_macro", "", "END LIBRARY", ""]
        Path(path).write_text("\n".join(lines))
        print(f"wrote {path}")

    def obstructions(self, layer, pins):
        """Boxes over a metal's shapes: each placed block whole but for the pins over it, such as
        the ground landings over the core, and the macro's own wiring less its pins."""
        dbu = self.layout.dbu
        cell = self.canvas.cell
        index = cell.layout().layer(*LAYERS[layer])
        covered = db.Region()
        for instance in cell.each_inst():
            child = instance.cell
            if not db.Region(child.begin_shapes_rec(index)).is_empty():
                box = child.dbbox_per_layer(index).transformed(instance.dcplx_trans)
                covered.insert(box.to_itype(dbu))
        covered = (covered - pins).merged()
        wiring = (db.Region(cell.shapes(index)) - pins).merged()
        boxes = []
        for region in (covered, wiring):
            for piece in region.decompose_trapezoids_to_region().each():
                boxes.append(piece.bbox().to_dtype(dbu))
        return boxes


def main():
    arguments = sys.argv[1:]
    if not arguments or arguments[0].startswith("-"):
        sys.exit("usage: varline_macro.py OUT.gds [--lef OUT.lef] [--returns OUT.spice] [--png OUT.png]")
    options = dict(zip(arguments[1::2], arguments[2::2]))
    layout = new_layout()
    print("drawing varline_macro")
    macro = Macro(layout)
    macro.draw()
    macro.label()
    layout.write(arguments[0])
    print(f"wrote {arguments[0]}: {macro.width:.1f} x {macro.height:.1f} um")
    if "--lef" in options:
        macro.write_lef(options["--lef"])
    if "--returns" in options:
        macro.write_returns(options["--returns"])
    if "--png" in options:
        render(layout, macro.canvas.cell, options["--png"], RENDER_WIDTH)
        print(f"wrote {options['--png']}")


if __name__ == "__main__":
    main()

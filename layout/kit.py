# Kit access and drawing for the Varline layout scripts

import os
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH = KIT / "libs.tech" / "klayout"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

# layers (number, drawing datatype) from the kit's sg13g2.map and sg13g2.lyp
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "prBoundary": (189, 0),
}
PIN, NOFILL, LABEL, BOUNDARY = 2, 23, 25, 4
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
FILLED = ["Activ", "GatPoly"] + METALS   # layers that the kit's filler fills
MIM_NOFILL = ["Metal4", "Metal5", "TopMetal1", "TopMetal2"]   # the plates and the metals next to them

# kit rules (um)
GRID = 0.005
CONTACT = 0.16
VIA = 0.19              # Via1 to Via4
VIA_PAD = 0.4           # square metal around a via, over the 0.144 um2 minimum area
VIA_PITCH = 0.45        # 0.26 um between vias
METAL_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
               "TopMetal1": 1.64, "TopMetal2": 2.0}
# space beside a wide line over a long run: Mn.e beside Metal2 to Metal5 over 0.39 um wide for more
# than 1 um, TM2.bR beside TopMetal2 over 5 um wide for more than 50 um
WIDE_LINE_SPACE = {"Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24, "TopMetal2": 5.0}

# via from a metal to the next one up, in arrays that fill a box:
# (layer, size, space, enclosure by the metal below, enclosure by the metal above)
VIAS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),     # TV1.a, TV1.b, TV1.c, TV1.d
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),    # TV2.a to TV2.d
}

# typical sheet and via resistances, from the kit's sg13g2_typ.itf (ohm per square, ohm per via)
SHEET_OHMS = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
              "TopMetal1": 0.018, "TopMetal2": 0.011}
VIA_OHMS = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# bottom and top of each metal over the substrate (um), its thickness and the oxides under it
# summed from the same file
METAL_STACK = {"Metal1": (1.08, 1.50), "Metal2": (2.42, 2.91), "Metal3": (3.94, 4.43), "Metal4": (5.46, 5.95),
               "Metal5": (6.98, 7.47), "TopMetal1": (8.81, 10.81), "TopMetal2": (15.61, 18.61)}


# kit

def load_kit():
    """Register the kit's PCell library SG13_dev."""
    for folder in (TECH / "python", TECH / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    os.environ.setdefault("KLAYOUT_PATH", str(TECH))
    import sg13g2_pycell_lib  # noqa: F401


def new_layout():
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no {name} for {params}")
    return cell


def kit_cell(layout, name):
    """A cell of sg13g2_pr.gds, copied into the layout once."""
    if layout.has_cell(name):
        return layout.cell(name)
    library = db.Layout()
    library.read(str(KIT_CELLS))
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell


def um(text):
    """A PCell size such as '9.5u' in um."""
    return float(text.rstrip("u"))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def shapes_of(cell, layer, x=0.0, y=0.0):
    """The merged boxes of one layer of a cell and its children, moved by (x, y), from the left."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu).moved(db.DVector(x, y)) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def edges(box):
    return box.left, box.bottom, box.right, box.top


# drawing

class Canvas:
    """The shapes of one cell in um. Every metal shape drawn with a net keeps it for the short check."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.nets = defaultdict(lambda: defaultdict(db.Region))

    def shapes(self, layer, purpose=None):
        number, datatype = LAYERS[layer]
        return self.cell.shapes(self.layout.layer(number, datatype if purpose is None else purpose))

    def claim(self, layer, box, net):
        if net:
            self.nets[layer][net].insert(box.to_itype(self.layout.dbu))

    def box(self, layer, left, bottom, right, top, net=None):
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.shapes(layer).insert(box)
        self.claim(layer, box, net)
        return box

    def rect(self, layer, box, net=None):
        return self.box(layer, *edges(box), net)

    def wire(self, layer, start, end, width, net):
        """A straight wire whose ends reach half its width past the two points."""
        (x1, y1), (x2, y2) = start, end
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{net}: {start} to {end} is not straight")
        half = width / 2
        return self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)

    def via(self, x, y, bottom, top, net, columns=1, rows=1, bottom_pad=True):
        """Via1 to Via4 from metal `bottom` up to metal `top` at a point, with a pad on each metal."""
        low, high = METALS.index(bottom), METALS.index(top)
        if high > METALS.index("Metal5"):
            raise ValueError("point vias reach Metal5 at most; use stack() above it")
        x, y = snap(x), snap(y)
        half_x = ((columns - 1) * VIA_PITCH + VIA_PAD) / 2
        half_y = ((rows - 1) * VIA_PITCH + VIA_PAD) / 2
        for level in range(low if bottom_pad else low + 1, high + 1):
            self.box(METALS[level], x - half_x, y - half_y, x + half_x, y + half_y, net)
        for level in range(low, high):
            for column in range(columns):
                for row in range(rows):
                    cx = x - (columns - 1) * VIA_PITCH / 2 + column * VIA_PITCH
                    cy = y - (rows - 1) * VIA_PITCH / 2 + row * VIA_PITCH
                    self.box(VIAS[METALS[level]][0], cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)

    def via_array(self, layer, box, size, space):
        """As many vias as fit in box, centred, the first on the grid so that every via keeps its size;
        returns how many."""
        columns = int((box.width() + space + 1e-6) // (size + space))
        rows = int((box.height() + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {box}")
        x0 = snap(box.center().x - (columns * size + (columns - 1) * space) / 2)
        y0 = snap(box.center().y - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def fill_vias(self, lower, box):
        """Vias from a metal to the next one up, filling box where both are drawn; returns how many."""
        name, size, space, below, above = VIAS[lower]
        return self.via_array(name, box.enlarged(-max(below, above)), size, space)

    def stack(self, bottom, top, box, net=None):
        """A pad on each metal from bottom to top over box, joined by vias; returns the via counts by layer."""
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.rect(metal, box, net)
        return {VIAS[metal][0]: self.fill_vias(metal, box) for metal in METALS[first:last]}

    def place(self, child, x, y, rotate=False):
        turn = db.DTrans.R180 if rotate else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(turn, db.DVector(snap(x), snap(y)))))

    def text(self, layer, string, x, y, purpose=LABEL):
        self.shapes(layer, purpose).insert(db.DText(string, db.DTrans(db.DVector(x, y))))

    def label(self, layer, string, box):
        """A net name on a metal, at the centre of box."""
        self.text(layer, string, box.center().x, box.center().y)

    def pin(self, layer, string, box):
        """A port: its pin shape on the metal's pin purpose, with its label."""
        self.shapes(layer, PIN).insert(box)
        self.label(layer, string, box)

    def nofill(self, layers, box):
        """Keep the kit's filler out of box on each of layers."""
        for layer in layers:
            self.shapes(layer, NOFILL).insert(box)

    def nofill_mim(self, plate):
        """Keep fill off a MIM's plates and the metals next to them, over its Metal5 plate."""
        self.nofill(MIM_NOFILL, plate)

    def boundary(self, box):
        self.shapes("prBoundary", BOUNDARY).insert(box)

    def block(self, name):
        """A canvas for a block in a cell of its own, to be placed with adopt()."""
        return Canvas(self.layout, self.layout.create_cell(name))

    def adopt(self, block, x, y):
        """Place a block with its lower-left corner at (x, y); returns its shift."""
        box = block.cell.dbbox()
        shift = db.DVector(snap(x - box.left), snap(y - box.bottom))
        self.place(block.cell, shift.x, shift.y)
        for layer, nets in block.nets.items():
            for net, region in nets.items():
                self.nets[layer][net].insert(region.moved(shift.to_itype(self.layout.dbu)))
        return shift

    def shorts(self):
        """(layer, net, net, place) wherever two nets' metal comes closer than the layer's spacing."""
        found = []
        dbu = self.layout.dbu
        for layer, nets in self.nets.items():
            space = round(METAL_SPACE[layer] / dbu) - 1
            for net, region in nets.items():
                grown = region.sized(space)
                for other, other_region in nets.items():
                    touching = grown.interacting(other_region)
                    if other > net and not touching.is_empty():
                        found.append((layer, net, other, touching.bbox().to_dtype(dbu).center()))
        return found


# rendering

def render(layout, cell, path, width):
    """A PNG of a cell, with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.load_layer_props(str(TECH / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    view.save_image(str(path), width, int(width * box.height() / box.width()))


# resistance and inductance of drawn metal

class Network:
    """A network of drawn metal, from the kit's typical sheet and via resistances.

    Each drawn bar conducts along its long side between the taps put on it, and each via array
    joins two nodes with its vias in parallel. A branch drawn with its geometry also carries the
    partial inductance of that piece of metal, coupled to every parallel piece. A branch's first
    node sits at the low end of its piece: bar() orders its taps so, and a via stack is given
    from its lower node up."""

    def __init__(self):
        self.resistors = []
        self.pieces = []        # each resistor's conductor as (axis, low corner, high corner), or None
        self.matrix = None      # their inductance matrix, once asked for

    def resistor(self, first, second, ohms, piece=None):
        if ohms <= 0:
            raise ValueError(f"{first} to {second}: {ohms} ohm")
        self.resistors.append((first, second, ohms))
        self.pieces.append(piece)
        self.matrix = None

    def bar(self, layers, box, taps):
        """A bar of one or more stacked metals over box; taps are (position along its long side, node)."""
        along_x = box.width() >= box.height()
        width = box.height() if along_x else box.width()
        siemens_per_square = sum(1 / SHEET_OHMS[layer] for layer in layers)
        bottom = min(METAL_STACK[layer][0] for layer in layers)
        top = max(METAL_STACK[layer][1] for layer in layers)
        ordered = sorted(taps)
        for (start, first), (end, second) in zip(ordered, ordered[1:]):
            if first == second:
                continue
            if end - start > 1e-6:
                if along_x:
                    piece = ("x", (start, box.bottom, bottom), (end, box.top, top))
                else:
                    piece = ("y", (box.left, start, bottom), (box.right, end, top))
                self.resistor(first, second, (end - start) / width / siemens_per_square, piece)
            elif first != second:
                raise ValueError(f"{first} and {second} meet at one point of a bar")

    def vias(self, first, second, counts, box=None):
        """A via stack: counts of vias by via layer, each level in series. Given the stack's
        footprint, it rises from the top of the metal under its lowest via to the bottom of the
        metal over its highest one."""
        piece = None
        if box is not None:
            levels = [METALS.index(metal) for metal, via in VIAS.items() if via[0] in counts]
            bottom = METAL_STACK[METALS[min(levels)]][1]
            top = METAL_STACK[METALS[max(levels) + 1]][0]
            piece = ("z", (box.left, box.bottom, bottom), (box.right, box.top, top))
        self.resistor(first, second, sum(VIA_OHMS[layer] / count for layer, count in counts.items()), piece)

    def nodes(self):
        return sorted({node for first, second, _ in self.resistors for node in (first, second)})

    def solve(self, currents, grounds):
        """Node voltages with the grounds held at 0 V and currents (A) fed into nodes."""
        import numpy as np
        free = [node for node in self.nodes() if node not in grounds]
        index = {node: number for number, node in enumerate(free)}
        conductance = np.zeros((len(free), len(free)))
        for first, second, ohms in self.resistors:
            for one, other in ((first, second), (second, first)):
                if one in index:
                    conductance[index[one], index[one]] += 1 / ohms
                    if other in index:
                        conductance[index[one], index[other]] -= 1 / ohms
        fed = np.zeros(len(free))
        for node, current in currents.items():
            fed[index[node]] += current
        voltages = dict.fromkeys(grounds, 0.0)
        voltages.update(zip(free, np.linalg.solve(conductance, fed)))
        return voltages

    def bars(self):
        """Each branch's conductor as an inductance.Bar; every branch must have one."""
        from inductance import Bar
        missing = [f"{first}-{second}" for (first, second, _), piece in zip(self.resistors, self.pieces) if piece is None]
        if missing:
            raise ValueError(f"branches drawn without their geometry: {', '.join(missing[:5])}")
        return [Bar(*piece) for piece in self.pieces]

    def impedances(self, currents, grounds, frequency):
        """Complex node voltages at one frequency with the grounds held at 0 V and currents fed into
        nodes: nodal analysis with the branch impedance matrix R + j w L, mutual terms included."""
        import numpy as np
        from inductance import inductance_matrix
        free = [node for node in self.nodes() if node not in grounds]
        index = {node: number for number, node in enumerate(free)}
        incidence = np.zeros((len(free), len(self.resistors)))
        for branch, (first, second, _) in enumerate(self.resistors):
            if first in index:
                incidence[index[first], branch] = 1
            if second in index:
                incidence[index[second], branch] = -1
        if self.matrix is None:
            self.matrix = inductance_matrix(self.bars())
        impedance = np.diag([ohms for _, _, ohms in self.resistors]) + 2j * np.pi * frequency * self.matrix
        admittance = incidence @ np.linalg.inv(impedance) @ incidence.T
        fed = np.zeros(len(free), dtype=complex)
        for node, current in currents.items():
            fed[index[node]] += current
        voltages = dict.fromkeys(grounds, 0j)
        voltages.update(zip(free, np.linalg.solve(admittance, fed)))
        return voltages

    def write_rl(self, path, name, ports, title):
        """The network as a SPICE subcircuit of resistors in series with coupled inductors; returns
        the number of couplings written."""
        from inductance import write_rl
        branches = [(first, second, ohms, bar) for (first, second, ohms), bar in zip(self.resistors, self.bars())]
        return write_rl(path, name, ports, branches, title)

    def write(self, path, name, ports, title):
        """The network as a SPICE subcircuit of resistors."""
        lines = [f"* {title}", "", f".subckt {name} {' '.join(ports)}"]
        for number, (first, second, ohms) in enumerate(self.resistors, 1):
            lines.append(f"r{number} {first} {second} {ohms:.6g}")
        lines += [f".ends {name}", ""]
        Path(path).write_text("\n".join(lines))


# a block on its own

def write_block(draw, argv):
    """Draw one block alone, label its ports and write it: the main of a block script, which
    draw(layout) draws as (cell, {port: [(layer, box)]})."""
    if len(argv) != 2:
        sys.exit(f"usage: {Path(argv[0]).name} OUT.gds")
    path = Path(argv[1])
    layout = new_layout()
    print(f"drawing {draw.__name__.removeprefix('draw_')}")
    cell, pins = draw(layout)
    canvas = Canvas(layout, cell)
    for port, shapes in pins.items():
        for layer, box in shapes:
            canvas.pin(layer, port, box)
    print(f"labelled {len(pins)} ports: " + ", ".join(f"{port} on {shapes[0][0]}" for port, shapes in pins.items()))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = cell.dbbox()
    print(f"wrote {path}: {cell.name} {box.width():.2f} x {box.height():.2f} um, "
          f"lower-left corner at ({box.left:g}, {box.bottom:g})")

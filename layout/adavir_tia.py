import sys
from pathlib import Path

import klayout.db as db

# LAYERS
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 5: (67, 25)}
PIN = (67, 2)
BOUNDARY = (189, 4)             # prBoundary, read by the LEF writer

# RULES (um)
CUT = 0.19                      # Via3 and Via4
CUT_SPACE = 0.29                # V3.b1 and V4.b1, for arrays of more than three by three
ENCLOSURE = 0.1
CLEARANCE = 0.5                 # new metal against other nets' metal on the same layer
LINE_WIDTH = 3.2                # widest channel line of a block

# PLACEMENT
# The core sits at its own origin, the banks beside it mirrored about x = 0 so that the summing
# nodes and outputs of the two sides are mirror images, and the bias cell below the core.
GAP = 48.0                      # core to bank, room for the trunks on each side
BIAS_GAP = 10.0                 # bias cell to core
PIN_DEPTH = 2.0                 # pin shapes at the macro's bottom edge

SIGNAL = (0.8, 1.0)             # stub height (Metal4), trunk width (Metal5)
POWER = (3.0, 4.0)

# WIRES
# Each net has a Metal5 trunk in the gap beside the core, and each of its points leaves its
# block's Metal3 channel line level in Metal4 toward the trunk. A point is (instance, the net's
# name in that block, y). Nets on both sides have a trunk on each side; the right side is the
# left one mirrored about x = 0 with p and n exchanged. A bar joins a net's two trunks in Metal4
# below the bias cell, and a pin is drawn at the bottom end of a trunk.
class LayoutError(Exception):
    pass


# CHANNEL LINES OF A LEAF
def channel_lines(layout, cell):
    """Metal3 lines of each named net: {net: [box, ...]}, boxes in um."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = {level: l2n.make_layer(layout.layer(*spec), f"m{level}") for level, spec in METAL.items()}
    vias = {level: l2n.make_layer(layout.layer(*spec), f"v{level}") for level, spec in VIA.items()}
    texts = {level: l2n.make_text_layer(layout.layer(*spec), f"t{level}") for level, spec in TEXT.items()}
    for level, metal in metals.items():
        l2n.connect(metal)
        if level in vias:
            l2n.connect(metal, vias[level])
            l2n.connect(vias[level], metals[level + 1])
        if level in texts:
            l2n.connect(metal, texts[level])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    lines = {}
    for net in circuit.each_net():
        if net.name is None or net.name == "":
            continue
        for polygon in l2n.shapes_of_net(net, metals[3], True).each():
            box = polygon.bbox()
            if box.width() * layout.dbu <= LINE_WIDTH and box.height() > box.width() / 4:
                lines.setdefault(net.name, []).append(box.to_dtype(layout.dbu))
    return lines


# DRAWING
def cuts(cell, layer, box):
    """An array of via cuts filling box, each at ENCLOSURE inside it."""
    dbu = cell.layout().dbu
    pitch = CUT + CUT_SPACE
    x1, y1, x2, y2 = (value * dbu for value in (box.left, box.bottom, box.right, box.top))
    nx = max(1, int((x2 - x1 - 2 * ENCLOSURE + CUT_SPACE) // pitch))
    ny = max(1, int((y2 - y1 - 2 * ENCLOSURE + CUT_SPACE) // pitch))
    x0 = (x1 + x2) / 2 - (nx * pitch - CUT_SPACE) / 2
    y0 = (y1 + y2) / 2 - (ny * pitch - CUT_SPACE) / 2
    for i in range(nx):
        for j in range(ny):
            cell.shapes(layer).insert(db.DBox(x0 + i * pitch, y0 + j * pitch,
                                              x0 + i * pitch + CUT, y0 + j * pitch + CUT))


class Macro:
    def __init__(self, folder):
        self.layout = db.Layout()
        self.layout.dbu = 0.001         # as Magic writes the blocks
        self.top = self.layout.create_cell("adavir_tia")
        self.folder = folder
        self.instances = {}
        self.lines = {}
        self.drawn = {4: [], 5: []}          # (net, box) of every new Metal4 and Metal5 shape
        self.trunks = {}
        self.bottom = 0.0
        self.layer = {name: self.layout.layer(*spec) for name, spec in
                      [*((f"m{k}", v) for k, v in METAL.items()), *((f"v{k}", v) for k, v in VIA.items()),
                       ("t5", TEXT[5]), ("pin", PIN), ("boundary", BOUNDARY)]}

    def leaf(self, name):
        """The flat layout of a leaf without its labels, and its channel lines."""
        source = db.Layout()
        source.read(str(self.folder / f"{name}_flat.gds"))
        top = source.top_cell()
        lines = channel_lines(source, top)
        for index in source.layer_indexes():
            shapes = top.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(shape)
        cell = self.layout.create_cell(name)
        cell.copy_tree(top)
        return cell, lines

    def place(self, instance, cell, lines, x, y, mirrored):
        # a mirror about the x axis turned by 180 degrees is a mirror about the y axis
        transform = db.DCplxTrans(1.0, 180.0, True, x, y) if mirrored else db.DCplxTrans(1.0, 0.0, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        self.instances[instance] = (cell, transform)
        self.lines[instance] = {net: [box.transformed(transform) for box in boxes]
                                for net, boxes in lines.items()}

    def line(self, instance, net, y, toward):
        """The line of net in instance that holds y (any line if y is None) and faces x = toward."""
        found = [box for box in self.lines[instance].get(net, [])
                 if y is None or box.bottom + 0.15 <= y <= box.top - 0.15]
        if not found:
            raise LayoutError(f"{instance} has no {net} line through y = {y}")
        return min(found, key=lambda box: abs(box.center().x - toward))

    def metal(self, level, net, box):
        self.drawn[level].append((net, box))
        self.top.shapes(self.layer[f"m{level}"]).insert(box)

    def stub(self, net, instance, name, y, toward, height, reach=0.0):
        """Metal4 from the line of name through y over the trunk at x = toward, reach to each side of it."""
        box = self.line(instance, name, y, toward)
        half = height / 2
        self.metal(4, net, db.DBox(min(box.left, toward - reach), y - half, max(box.right, toward + reach), y + half))
        landing = box & db.DBox(box.left, y - half, box.right, y + half)
        # a line shorter than the stub lands wholly, so its cuts keep their enclosure in Metal3
        cuts(self.top, self.layer["v3"], landing.to_itype(self.layout.dbu))

    def trunk(self, net, x, points, size=SIGNAL, pin=False):
        height, width = size
        ys = []
        for instance, name, y in points:
            if y is None:
                line = self.line(instance, name, None, x)
                y = line.center().y
            self.stub(net, instance, name, y, x, height, width / 2)
            cuts(self.top, self.layer["v4"], db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
                 .to_itype(self.layout.dbu))
            ys.append(y)
        bottom = self.bottom if pin else min(ys) - height / 2
        box = db.DBox(x - width / 2, bottom, x + width / 2, max(ys) + height / 2)
        self.metal(5, net, box)
        self.trunks.setdefault(net, []).append(box)
        if pin:
            pin_box = db.DBox(box.left, bottom, box.right, bottom + PIN_DEPTH)
            self.top.shapes(self.layer["pin"]).insert(pin_box)
            self.top.shapes(self.layer["t5"]).insert(db.DText(net, db.DTrans(pin_box.center().x, pin_box.center().y)))

    def bar(self, net, y, height=SIGNAL[0]):
        """Metal4 across the bottom joining every trunk of net, each trunk brought down to it."""
        trunks = self.trunks.get(net, [])
        if len(trunks) < 2:
            raise LayoutError(f"{net} has {len(trunks)} trunk, a bar needs two")
        low, high = y - height / 2, y + height / 2
        self.metal(4, net, db.DBox(min(box.left for box in trunks), low, max(box.right for box in trunks), high))
        for box in trunks:
            if box.bottom > low:
                self.metal(5, net, db.DBox(box.left, low, box.right, box.bottom))
            cuts(self.top, self.layer["v4"], db.DBox(box.left, low, box.right, high).to_itype(self.layout.dbu))

    def check(self):
        """No new wire comes within CLEARANCE of another net's metal on its own layer."""
        dbu = self.layout.dbu
        for level, items in self.drawn.items():
            leaves = db.Region()
            for instance, (cell, transform) in self.instances.items():
                region = db.Region(cell.begin_shapes_rec(self.layer[f"m{level}"]))
                leaves += region.transformed(db.VCplxTrans(1 / dbu) * transform * db.CplxTrans(dbu))
            margin = round(CLEARANCE / dbu)
            for index, (net, box) in enumerate(items):
                grown = db.Region(box.to_itype(dbu)).sized(margin)
                if not (grown & leaves).is_empty():
                    raise LayoutError(f"Metal{level} of {net} at {box} touches a block's Metal{level}")
                for other, other_box in items[index + 1:]:
                    if other != net and not (grown & db.Region(other_box.to_itype(dbu))).is_empty():
                        raise LayoutError(f"Metal{level} of {net} at {box} meets {other} at {other_box}")


# FLOOR PLAN AND WIRES
def build(folder):
    macro = Macro(folder)
    core, core_lines = macro.leaf("ota_core")
    bank, bank_lines = macro.leaf("fbbank")
    bias, bias_lines = macro.leaf("bias")
    dbu = macro.layout.dbu
    core_box, bank_box, bias_box = (cell.dbbox() for cell in (core, bank, bias))

    # the channel lines of the core are mirror images about x = 0, its box is not
    edge = max(core_box.right, -core_box.left)
    bank_x = edge + GAP - bank_box.left
    bias_y = core_box.bottom - BIAS_GAP - bias_box.top
    macro.place("core", core, core_lines, 0.0, 0.0, False)
    macro.place("bankn", bank, bank_lines, bank_x, 0.0, False)
    macro.place("bankp", bank, bank_lines, -bank_x, 0.0, True)
    macro.place("bias", bias, bias_lines, 0.0, bias_y, False)
    macro.bottom = bias_y + bias_box.bottom - 16.0
    below = bias_y + bias_box.bottom

    # Left side, then its mirror image. A trunk's x is measured from the core's edge.
    left = lambda offset: -(edge + offset)
    b = lambda y: bias_y + y                      # bias cell's own y
    sides = [
        ("left", -1, {"inp": "inp", "outp": "outp", "gp": "gp", "sinkp": "sinkp", "xg": "xgn",
                      "tap": "tapp", "bank": "bankp"}),
        ("right", 1, {"inp": "inn", "outp": "outn", "gp": "gn", "sinkp": "sinkn", "xg": "xgp",
                      "tap": "tapn", "bank": "bankn"}),
    ]
    for side, sign, name in sides:
        x = lambda offset: sign * (edge + offset)
        bank_name = name["bank"]
        macro.trunk("vss", x(44.0), [("core", "vss", 20.0), ("core", "vss", 400.0), ("core", "vss", 700.0),
                                     (bank_name, "vss", 40.0), ("bias", "vss", b(90.0))],
                    POWER, pin=side == "left")
        macro.trunk("vdd", x(38.0), [("core", "vdd", 500.0), (bank_name, "vdd", 25.0), ("bias", "vdd", b(280.0))],
                    POWER, pin=side == "left")
        macro.trunk(name["outp"], x(33.0), [("core", name["outp"], 110.0), (bank_name, "out", 110.0)], pin=True)
        macro.trunk(name["inp"], x(30.5), [("core", name["gp"], 100.0), (bank_name, "sum", 100.0),
                                           ("bias", name["sinkp"], b(40.0))], pin=True)
        macro.trunk("wide", x(28.0), [("core", "wide", 600.0), (bank_name, "wide", 60.0), ("bias", "wide", b(380.0))],
                    pin=side == "left")
        macro.trunk(name["tap"], x(16.0), [("core", name["xg"], 233.0 if side == "left" else 245.0),
                                           ("core", name["tap"], 300.0 if side == "left" else 310.0)])
        macro.trunk("cmo", x(13.5), [("core", "cmc", 430.0), ("core", "cmo", 270.0)])
    macro.trunk("mid", left(25.5), [("bankp", "mid", 15.0)], pin=True)
    macro.trunk("mid", edge + 25.5, [("core", "mid", 305.0), ("bankn", "mid", 15.0), ("bias", "mid", b(210.0))])
    macro.trunk("vcm", left(23.0), [("core", "vcm", None), ("bias", "vcm", b(330.0))])
    macro.trunk("vcas", left(20.5), [("core", "vcas", 150.0), ("bias", "vcas", b(360.0))])
    macro.trunk("pb", left(18.5), [("core", "pb", 470.0), ("bias", "pb", b(300.0))])
    macro.trunk("iref", left(11.0), [("bias", "iref", b(120.0))], pin=True)
    macro.trunk("nb", edge + 23.0, [("core", "nb", 380.0), ("bias", "nb", b(300.0))])
    macro.trunk("np", edge + 20.5, [("core", "np", 520.0), ("bias", "np", b(200.0))])
    macro.trunk("tail", left(8.5), [("core", "tail", 160.0), ("bias", "tail", None)])
    macro.bar("vdd", below - 3.0, POWER[0])
    macro.bar("vss", below - 7.0, POWER[0])
    macro.bar("wide", below - 10.0)
    macro.bar("mid", below - 12.0)
    macro.check()

    box = macro.top.dbbox()
    macro.top.shapes(macro.layer["boundary"]).insert(box)
    return macro


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: adavir_tia.py BUILD_FOLDER")
    folder = Path(arguments[1])
    try:
        macro = build(folder)
    except LayoutError as error:
        sys.exit(f"error: {error}")
    macro.layout.write(str(folder / "adavir_tia.gds"))
    print(f"adavir_tia bounding box {macro.top.dbbox()} um")


if __name__ == "__main__":
    main(sys.argv)

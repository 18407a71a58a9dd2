#!/usr/bin/env python3
"""Wenlo top assembly"""
import math
import re
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb

from prims import EDGE, METAL3, METAL4, MIM, box, label, via

BLOCKS = "build/gds"
NETLISTS = "ip"

# the core at the upper left with the divider and the power-down buffer below it, each tier left to right
CORE = "wenlo_core"
LEFT = [[CORE], ["wenlo_div", "wenlo_pd"]]

# the amplifier over the bias block right of the channel, mirrored so that their trunks face it
RIGHT = [["wenlo_ea"], ["wenlo_bias"]]

PINS = ["VIN", "VSS", "VOUT", "VREF", "PD"]

# the load current's pins are the core's plates over its pass row, which reach the upper edge
FED = ["VIN", "VOUT"]

# The supply trunks carry only the blocks' own currents, since the load current stays on the plates.
WIDE = {"VIN": 1.0, "VSS": 1.0, "VOUT": 1.0}

# channel trunk order, supplies outermost
TRUNKS = ["VIN", "VOUT", "VCTRL", "VG", "SUP", "PDH", "PDL", "IBCORE", "IBEA", "FB", "VREF", "PD", "VSS"]

WIRE = 0.30
ROW_CLEAR = 0.40
TRUNK_GAP = 0.80
GAP = 2.0
PIN_DEPTH = 1.0
STEP = 0.05


def instances():
    """(block, {block port: top net}) for every instance of the top netlist."""
    cells = netlists()
    return [(words[-1], dict(zip(cells[words[-1]][0], words[1:-1]))) for words in cells["wenlo"][1]]


# pins that reach only gates, for the router's antenna check
GATE_PINS = ["VREF", "PD"]
RESISTORS = ("rhigh", "rppd", "rsil")
SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def netlists(folder=NETLISTS):
    """Every subcircuit of the IP as (ports, element lines), by name."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        text = path.read_text().replace("\n+", " ")
        for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
            lines = [line.split("$")[0].split() for line in match.group(3).splitlines()]
            cells[match.group(1)] = (match.group(2).split(), [words for words in lines if words and words[0][0] in "xX"])
    return cells


def length_um(text):
    match = re.fullmatch(r"([-+.\deE]+)([munp]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def gate_area(cells, name, net):
    """Gate area in um2 that a net of a cell reaches through wires and resistors, into its blocks too.

    A gate behind a resistor counts, since the poly body conducts the charge that an antenna collects.
    """
    if name not in cells:
        raise ValueError(f"no subcircuit {name} in the netlists")
    reached, area = {net}, 0.0
    elements = cells[name][1]

    # spread the net through resistors
    grown = True
    while grown:
        grown = False
        for words in elements:
            if words[-1] in RESISTORS or (len(words) > 4 and words[4] in RESISTORS):
                ends = words[1:3]
                if set(ends) & reached and not set(ends) <= reached:
                    reached |= set(ends)
                    grown = True

    # sum the gates on it, and those that the blocks' ports lead to
    for words in elements:
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sg13")), None)
        if model is not None and words[2] in reached:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            area += length_um(sizes["w"]) * length_um(sizes["l"])
        elif model is None and words[-1] in cells:
            for port, node in zip(cells[words[-1]][0], words[1:-1]):
                if node in reached:
                    area += gate_area(cells, words[-1], port)
    return area


# conducting layers and the cuts that join them, for tracing a pin's metal
CONDUCTORS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
              "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
CUTS = [("Cont", (6, 0), "GatPoly", "Metal1"), ("Via1", (19, 0), "Metal1", "Metal2"),
        ("Via2", (29, 0), "Metal2", "Metal3"), ("Via3", (49, 0), "Metal3", "Metal4"),
        ("Via4", (66, 0), "Metal4", "Metal5"), ("TopVia1", (125, 0), "Metal5", "TopMetal1"),
        ("TopVia2", (133, 0), "TopMetal1", "TopMetal2")]
METAL_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# the MIM's Metal5 enclosure, kept clear on TopMetal2 around each plate
PLATE_MARGIN = 0.6


def partial_metal(path, cell, points):
    """Metal area in um2 on each layer that each pin's Metal3 point reaches, through poly and every cut.

    Poly is traced too, because a resistor's body conducts the charge that its far side's metal collects.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.cell(cell), []))
    regions = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    for name, region in regions.items():
        extractor.connect(region)
    for name, spec, lower, upper in CUTS:
        cut = extractor.make_layer(layout.layer(*spec), name)
        extractor.connect(cut)
        extractor.connect(cut, regions[lower])
        extractor.connect(cut, regions[upper])
    extractor.extract_netlist()

    # sum each pin's merged shapes by layer
    dbu = layout.dbu
    areas = {}
    for pin, (x, y) in points.items():
        net = extractor.probe_net(regions["Metal3"], kdb.DPoint(x, y))
        if net is None:
            raise ValueError(f"no Metal3 net under pin {pin} at ({x:.3f}, {y:.3f})")
        areas[pin] = {}
        for layer in METAL_LAYERS:
            area = extractor.shapes_of_net(net, regions[layer], True).merged().area() * dbu * dbu
            if area > 0:
                areas[pin][layer] = area
    return areas


def plates(path, cell):
    """Bounding boxes of the MIM plates of the flattened cell, widened by their Metal5 enclosure."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged()
    dbu = layout.dbu
    return [(box.left * dbu - PLATE_MARGIN, box.bottom * dbu - PLATE_MARGIN,
             box.right * dbu + PLATE_MARGIN, box.top * dbu + PLATE_MARGIN)
            for box in (polygon.bbox() for polygon in region.each())]


def port_places(cell):
    """Port name to (x, y) from the block's Metal3 labels."""
    return {text.text: tuple(text.origin) for text in cell.labels if (text.layer, text.texttype) == (30, 25)}


def width_of(net):
    return WIDE.get(net, WIRE)


def metal_under(cell, x, y, layer=METAL3):
    """Bounding box of the tallest shape of a layer under a point of a block."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 <= x <= x1 and y0 <= y <= y1:
            found.append((y1 - y0, (x0, y0, x1, y1)))
    if not found:
        raise ValueError(f"no {layer} shape under ({x:.3f}, {y:.3f})")
    return max(found)[1]


def plate_of(cell, port):
    """x extent of the Metal3 plate that a fed port's label sits on, at the block's top edge."""
    x0, _, x1, _ = metal_under(cell, *port_places(cell)[port])
    return x0, x1


def pin_rise(core):
    """Length of a fed plate above the core's top edge; the core's upper edge is the top's."""
    return core.bounding_box()[1][1] - EDGE


class Placed:
    """A block as placed in the top, mirrored about its vertical axis when it sits right of the channel."""

    def __init__(self, cell, left, top, mirrored):
        self.cell, self.mirrored = cell, mirrored
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.dy = top - y1
        self.dx = left + x1 if mirrored else left - x0
        self.x0, self.x1 = left, left + x1 - x0
        self.y0, self.y1 = y0 + self.dy, top

    def point(self, x, y):
        return (self.dx - x if self.mirrored else self.dx + x), y + self.dy

    def box(self, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def reference(self):
        if self.mirrored:
            return gdstk.Reference(self.cell, (self.dx, self.dy), rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.cell, (self.dx, self.dy))

    def metal4(self):
        shapes = [polygon.bounding_box() for polygon in self.cell.polygons
                  if (polygon.layer, polygon.datatype) == METAL4]
        return [self.box(x0, y0, x1, y1) for (x0, y0), (x1, y1) in shapes]


class Channel:
    """Vertical Metal3 trunks between the two columns, each joined by Metal4 rows from the blocks' ports."""

    def __init__(self, cell, x, nets):
        self.cell, self.x, self.levels = cell, {}, {net: [] for net in nets}
        for net in nets:
            self.x[net] = x + width_of(net) / 2
            x += width_of(net) + TRUNK_GAP
        self.right = x - TRUNK_GAP
        self.taken = []

    def free(self, x0, y0, x1, y1, obstacles):
        return all(x1 <= left or right <= x0 or y1 <= bottom or top <= y0
                   for left, bottom, right, top in obstacles + self.taken)

    def route(self, block, port, net, obstacles):
        """Metal4 row from a block's port to its net's trunk, at the highest level clear of every other Metal4."""
        x, y = port_places(block.cell)[port]
        x0, y0, x1, y1 = metal_under(block.cell, x, y)
        start, _ = block.point(x, y)
        trunk = self.x[net]
        left, right = min(start, trunk) - 0.2, max(start, trunk) + 0.2
        level = block.point(x, y1 - 0.4)[1]
        while level >= block.point(x, y0 + 0.4)[1]:
            low, high = level - WIRE / 2 - ROW_CLEAR, level + WIRE / 2 + ROW_CLEAR
            if self.free(left, low, right, high, obstacles):
                break
            level = round(level - STEP, 3)
        else:
            raise ValueError(f"no free level for {block.cell.name} port {port}")
        self.taken.append((left, level - WIRE / 2 - 0.05, right, level + WIRE / 2 + 0.05))
        box(self.cell, METAL4, start, level - WIRE / 2, trunk, level + WIRE / 2)
        via(self.cell, start, level, 3)
        via(self.cell, trunk, level, 3)
        self.levels[net].append(level)

    def draw(self, top):
        for net, levels in self.levels.items():
            high = top if net in PINS and net not in FED else max(levels) + WIRE / 2 + 0.1
            box(self.cell, METAL3, self.x[net] - width_of(net) / 2, min(levels) - WIRE / 2 - 0.1,
                self.x[net] + width_of(net) / 2, high)


def build(path, lef_path):
    library = gdstk.Library("wenlo", unit=1e-6, precision=1e-9)
    top = library.new_cell("wenlo")
    blocks = {}
    for name in [name for column in (LEFT, RIGHT) for tier in column for name in tier]:
        source = gdstk.read_gds(str(Path(BLOCKS, f"{name}.gds")))
        blocks[name] = next(cell for cell in source.cells if cell.name == name)
        library.add(blocks[name])
    nets = {block: ports for block, ports in instances()}

    # place the left column against the channel, tiers downwards from the upper edge
    placed, upper = {}, 0.0
    level = upper
    for tier in LEFT:
        right = 0.0
        for name in reversed(tier):
            (x0, y0), (x1, y1) = blocks[name].bounding_box()
            placed[name] = Placed(blocks[name], right - (x1 - x0), level, False)
            right -= x1 - x0 + GAP
        level = min(placed[name].y0 for name in tier) - GAP

    # place the right column mirrored, right of the channel
    channel = Channel(top, GAP, TRUNKS)
    column = channel.right + GAP
    level = upper
    for tier in RIGHT:
        left = column
        for name in tier:
            (x0, y0), (x1, y1) = blocks[name].bounding_box()
            placed[name] = Placed(blocks[name], left, level, True)
            left += x1 - x0 + GAP
        level = min(placed[name].y0 for name in tier) - GAP
    for block in placed.values():
        top.add(block.reference())

    # join every port to its trunk, on rows clear of the blocks' own Metal4
    obstacles = [shape for block in placed.values() for shape in block.metal4()]
    for name, block in placed.items():
        for port, net in nets[name].items():
            channel.route(block, port, net, obstacles)
    channel.draw(upper)

    # the pins on the upper edge, the fed ones on the core's plates
    pins = {pin: (channel.x[pin] - width_of(pin) / 2, channel.x[pin] + width_of(pin) / 2) for pin in PINS}
    core = placed[CORE]
    for pin in FED:
        x0, x1 = plate_of(blocks[CORE], pin)
        pins[pin] = (core.point(x0, 0)[0], core.point(x1, 0)[0])
    for pin, (x0, x1) in pins.items():
        label(top, 3, (x0 + x1) / 2, upper - 0.5, pin)

    # move the lower-left corner to the origin, where a user places the cell
    (left, bottom), (right, upper) = top.bounding_box()
    for polygon in top.polygons:
        polygon.translate(-left, -bottom)
    for item in top.references + top.labels:
        item.origin = (round(item.origin[0] - left, 3), round(item.origin[1] - bottom, 3))
    pins = {pin: (x0 - left, x1 - left) for pin, (x0, x1) in pins.items()}

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    width, height = right - left, upper - bottom
    print(f"layout: wenlo written to {path}", flush=True)
    print(f"area: {width:.1f} x {height:.1f} um = {width * height:.0f} um2")
    for name, block in placed.items():
        (x0, y0), (x1, y1) = blocks[name].bounding_box()
        print(f"  {name}: {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2"
              f" at ({block.x0 - left:.1f}, {block.y0 - bottom:.1f}){', mirrored' if block.mirrored else ''}")
    for pin, (x0, x1) in pins.items():
        print(f"  pin {pin}: x = {(x0 + x1) / 2:.2f} um on the upper edge, {x1 - x0:.2f} um wide, Metal3")
    cells = netlists()
    antenna = {pin: gate_area(cells, "wenlo", pin) for pin in GATE_PINS}
    for pin, area in antenna.items():
        print(f"  pin {pin}: {area:.3f} um2 of gate")

    # trace the gate pins' metal and find the plates, on the written cell
    metal = partial_metal(path, "wenlo", {pin: ((pins[pin][0] + pins[pin][1]) / 2, height - 0.5) for pin in GATE_PINS})
    for pin, layers in metal.items():
        print(f"  pin {pin}: metal " + ", ".join(f"{layer} {area:.3f} um2" for layer, area in layers.items()))
    covered = [(max(x0, 0.0), max(y0, 0.0), min(x1, width), min(y1, height)) for x0, y0, x1, y1 in plates(path, "wenlo")]
    print(f"  {len(covered)} MIM plates obstructed on TopMetal2")
    write_lef(lef_path, width, height, pins, antenna, metal, covered)


def write_lef(path, width, height, pins, antenna, metal, covered):
    """Abstract of the top: its size, the pins on Metal3 at its upper edge, every layer obstructed below them."""
    pin_bottom = height - PIN_DEPTH
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO wenlo",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN wenlo 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for pin, (x0, x1) in pins.items():
        use = {"VIN": "POWER", "VOUT": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
        direction = {"VIN": "INOUT", "VSS": "INOUT", "VOUT": "OUTPUT"}.get(pin, "INPUT")
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if pin in antenna:
            lines += [f"    ANTENNAGATEAREA {antenna[pin]:.3f} ;"]
        for layer, area in metal.get(pin, {}).items():
            lines += [f"    ANTENNAPARTIALMETALAREA {area:.3f} LAYER {layer} ;"]
        lines += ["    PORT",
                  "      LAYER Metal3 ;", f"        RECT {x0:.3f} {pin_bottom:.3f} {x1:.3f} {height:.3f} ;",
                  "    END", f"  END {pin}"]
    lines += ["  OBS"]
    for layer in ["Metal1", "Metal2", "Metal4", "Metal5", "TopMetal1"]:
        lines += [f"    LAYER {layer} ;", f"      RECT 0 0 {width:.3f} {height:.3f} ;"]
    lines += ["    LAYER Metal3 ;", f"      RECT 0 0 {width:.3f} {pin_bottom:.3f} ;"]

    # obstruct the upper band between the pins too, since the core's trunks reach the edge
    edge = 0.0
    for x0, x1 in sorted(pins.values()):
        if x0 > edge:
            lines += [f"      RECT {edge:.3f} {pin_bottom:.3f} {x0:.3f} {height:.3f} ;"]
        edge = max(edge, x1)
    if edge < width:
        lines += [f"      RECT {edge:.3f} {pin_bottom:.3f} {width:.3f} {height:.3f} ;"]

    # keep TopMetal2 off the capacitor plates, where a route would couple into their nodes
    lines += ["    LAYER TopMetal2 ;"]
    lines += [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in covered]
    lines += ["  END", "END wenlo", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    print(f"lef: wenlo written to {path}", flush=True)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/lef/wenlo.lef")

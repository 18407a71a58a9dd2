#!/usr/bin/env python3
"""Wenlo top assembly"""
import re
import sys
from pathlib import Path

import gdstk

from prims import EDGE, METAL3, METAL4, TRACK, box, label, via

BLOCKS = "build/gds"
NETLISTS = "ip"

# the core on the left, the other blocks in tiers right of the channel, each tier left to right
CORE = "wenlo_core"
TIERS = [["wenlo_ea", "wenlo_pd"], ["wenlo_bias", "wenlo_div"]]

PINS = ["VIN", "VSS", "VOUT", "VREF", "PD"]

# the load current's pins rise straight from the core's plates over its pass row
FED = ["VIN", "VOUT"]

# wide nets carry the load current with margin, 2 mA/um on Metal3 and Metal4
WIDE = {"VIN": 2.0, "VSS": 2.0, "VOUT": 2.0}
WIDE_VIAS = 3
STUB = 0.6

# channel trunk order, supplies outermost so their wide rows cross the fewest trunks
TRUNKS = ["VIN", "VOUT", "VCTRL", "VG", "SUP", "PDH", "PDL", "IBCORE", "IBEA", "FB", "VREF", "PD", "VSS"]

WIRE = 0.30
ROW_GAP = 0.60
TRUNK_GAP = 0.80
GAP = 2.0
PIN_DEPTH = 1.0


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


def port_places(cell):
    """Port name to (x, y) from the block's Metal3 labels."""
    return {text.text: tuple(text.origin) for text in cell.labels if (text.layer, text.texttype) == (30, 25)}


def width_of(net):
    return WIDE.get(net, WIRE)


def plate_of(cell, port):
    """x extent of the Metal3 plate that a fed port's label sits on, at the block's top edge."""
    x, y = port_places(cell)[port]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != METAL3:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 < x < x1 and y0 < y < y1:
            found.append((x1 - x0, x0, x1))
    if not found:
        raise ValueError(f"no plate under the {port} port")
    return max(found)[1:]


def core_band(core):
    """Height of the core's row band above its bounding box, to the top's upper edge."""
    (x0, y0), (x1, y1) = core.bounding_box()
    nets = dict(instances())[CORE]
    return Strip(None, [(core, (-x0, -y1), nets)], GAP).top + GAP


def pin_rise(core):
    """Length of a fed plate from the core's top edge up to the top's pins."""
    return core_band(core) + core.bounding_box()[1][1] - EDGE


class Strip:
    """Metal4 rows above one tier of blocks, one a port, from its stub to the net's trunk."""

    def __init__(self, top_cell, tier, base):
        self.rows, self.cell = [], top_cell
        level = base
        for block, offset, nets in tier:
            places = port_places(block)
            for port, net in nets.items():
                x, y = places[port]
                level += width_of(net) / 2
                self.rows.append((net, x + offset[0], y + offset[1], level))
                level += width_of(net) / 2 + ROW_GAP
        self.top = level

    def draw(self, channel):
        for net, x, y, level in self.rows:
            # stub up from the port's trunk end to the row, wider above the block for a supply
            box(self.cell, METAL3, x - TRACK / 2, y, x + TRACK / 2, level)
            if net in WIDE:
                box(self.cell, METAL3, x - STUB / 2, y + 0.145, x + STUB / 2, level)
            via(self.cell, x, level, 3, rows=WIDE_VIAS if net in WIDE else 1)
            channel.join(net, x, level)


def strip_height(nets):
    return sum(width_of(net) + ROW_GAP for ports in nets for net in ports.values())


class Channel:
    """Vertical Metal3 trunks between the core and the column."""

    def __init__(self, cell, x, nets):
        self.cell, self.x, self.levels = cell, {}, {net: [] for net in nets}
        for net in nets:
            self.x[net] = x + width_of(net) / 2
            x += width_of(net) + TRUNK_GAP

    def join(self, net, start, level):
        trunk, half = self.x[net], width_of(net) / 2
        end = trunk + half if start < trunk else trunk - half
        box(self.cell, METAL4, start, level - half, end, level + half)
        columns = WIDE_VIAS if net in WIDE else 1
        via(self.cell, trunk, level, 3, columns=columns, rows=columns)
        self.levels[net].append(level)

    def draw(self, top):
        for net, levels in self.levels.items():
            high = top if net in PINS and net not in FED else max(levels) + width_of(net) / 2
            box(self.cell, METAL3, self.x[net] - width_of(net) / 2, min(levels) - width_of(net) / 2,
                self.x[net] + width_of(net) / 2, high)


def build(path, lef_path):
    library = gdstk.Library("wenlo", unit=1e-6, precision=1e-9)
    top = library.new_cell("wenlo")
    blocks = {}
    for name in [CORE] + [name for tier in TIERS for name in tier]:
        source = gdstk.read_gds(str(Path(BLOCKS, f"{name}.gds")))
        blocks[name] = next(cell for cell in source.cells if cell.name == name)
        library.add(blocks[name])
    nets = {block: ports for block, ports in instances()}

    # place the core with its top edge at y = 0
    (x0, y0), (x1, y1) = blocks[CORE].bounding_box()
    offsets = {CORE: (-x0, -y1)}
    core_right = x1 - x0

    # measure the channel, then stack the tiers right of it from the core's top edge down, each below its own rows
    channel_width = sum(width_of(net) + TRUNK_GAP for net in TRUNKS)
    column_x = core_right + GAP + channel_width + GAP
    bottom = 0.0
    strips = [Strip(top, [(blocks[CORE], offsets[CORE], nets[CORE])], GAP)]
    for tier in TIERS:
        base = bottom - GAP - strip_height(nets[name] for name in tier)
        level = base - GAP
        x = column_x
        for name in tier:
            (x0, y0), (x1, y1) = blocks[name].bounding_box()
            offsets[name] = (x - x0, level - y1)
            x += x1 - x0 + GAP
        strips.append(Strip(top, [(blocks[name], offsets[name], nets[name]) for name in tier], base))
        bottom = min(offsets[name][1] + blocks[name].bounding_box()[0][1] for name in tier)
    band_top = strips[0].top

    for name, offset in offsets.items():
        top.add(gdstk.Reference(blocks[name], offset))

    # wires, trunks and the top's pins on the channel's upper edge
    channel = Channel(top, core_right + GAP, TRUNKS)
    for strip in strips:
        strip.draw(channel)
    pin_level = band_top + GAP
    channel.draw(pin_level)
    pins = {pin: (channel.x[pin] - width_of(pin) / 2, channel.x[pin] + width_of(pin) / 2) for pin in PINS}

    # the fed pins, each the core's plate carried up to the upper edge
    dx, dy = offsets[CORE]
    for pin in FED:
        x0, x1 = plate_of(blocks[CORE], pin)
        box(top, METAL3, x0 + dx, EDGE + dy, x1 + dx, pin_level)
        pins[pin] = (x0 + dx, x1 + dx)
    for pin, (x0, x1) in pins.items():
        label(top, 3, (x0 + x1) / 2, pin_level - 0.5, pin)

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
    for name in offsets:
        (x0, y0), (x1, y1) = blocks[name].bounding_box()
        print(f"  {name}: {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    for pin, (x0, x1) in pins.items():
        print(f"  pin {pin}: x = {(x0 + x1) / 2:.2f} um on the upper edge, {x1 - x0:.2f} um wide, Metal3")
    cells = netlists()
    antenna = {pin: gate_area(cells, "wenlo", pin) for pin in GATE_PINS}
    for pin, area in antenna.items():
        print(f"  pin {pin}: {area:.3f} um2 of gate")
    write_lef(lef_path, width, height, pins, antenna)


def write_lef(path, width, height, pins, antenna):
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
        lines += ["    PORT",
                  "      LAYER Metal3 ;", f"        RECT {x0:.3f} {pin_bottom:.3f} {x1:.3f} {height:.3f} ;",
                  "    END", f"  END {pin}"]
    lines += ["  OBS"]
    for layer in ["Metal1", "Metal2", "Metal4", "Metal5", "TopMetal1"]:
        lines += [f"    LAYER {layer} ;", f"      RECT 0 0 {width:.3f} {height:.3f} ;"]
    lines += ["    LAYER Metal3 ;", f"      RECT 0 0 {width:.3f} {pin_bottom:.3f} ;"]
    lines += ["  END", "END wenlo", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    print(f"lef: wenlo written to {path}", flush=True)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wenlo.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/lef/wenlo.lef")

"""Wenlo layout primitives"""
from pathlib import Path

import gdstk

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
SUBSTRATE = (40, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
RESMARK = (52, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
PINS = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXTS = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

# rules used below, in um
CONT_SIZE = 0.16
CONT_PITCH = 0.36
CONT_TO_GATE = 0.11
ACTIV_OVER_CONT = 0.07
POLY_ENDCAP = 0.18
VIA_SIZE = 0.19
VIA_PITCH = 0.48
TRACK = 0.24
TRACK_PITCH = 0.50
TRUNK_PITCH = 1.2
NWELL_OVER_ACTIV = 0.31
PSD_OVER_ACTIV = 0.18
PSD_OVER_GATE = 0.30
PAD = 2 * ACTIV_OVER_CONT + CONT_SIZE  # narrowest diffusion that holds a contact
NARROW_CONT_TO_GATE = ACTIV_OVER_CONT + 0.07  # a pad keeps Gat.d's 0.07 um from the gate
EDGE = 1.0  # the ports' ends, above the first group's ring


def snap(value):
    return round(value * 200) / 200


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def contact_count(span):
    """Contacts that fit along a span at the kit's pitch."""
    return max(1, int((span - CONT_SIZE) / CONT_PITCH + 1e-6) + 1)


def contacts(cell, x0, y0, x1, y1):
    """Fill a box with contacts at the kit's pitch, centred."""
    columns = contact_count(x1 - x0)
    rows = contact_count(y1 - y0)
    left = (x0 + x1) / 2 - ((columns - 1) * CONT_PITCH + CONT_SIZE) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * CONT_PITCH + CONT_SIZE) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * CONT_PITCH
            y = bottom + row * CONT_PITCH
            box(cell, CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)


def via(cell, x, y, lower, upper=None, columns=1, rows=1):
    """Stack of vias from metal lower to metal upper, centred at (x, y)."""
    upper = upper or lower + 1
    width = (columns - 1) * VIA_PITCH + VIA_SIZE
    height = (rows - 1) * VIA_PITCH + VIA_SIZE
    for level in range(lower, upper):
        for column in range(columns):
            for row in range(rows):
                vx = x - width / 2 + column * VIA_PITCH
                vy = y - height / 2 + row * VIA_PITCH
                box(cell, VIAS[level], vx, vy, vx + VIA_SIZE, vy + VIA_SIZE)

    # pads, the inner ones grown to the minimum metal area
    for level in range(lower, upper + 1):
        grow = 0.05 if level in (lower, upper) else 0.105
        box(cell, METALS[level], x - width / 2 - grow, y - height / 2 - grow,
            x + width / 2 + grow, y + height / 2 + grow)


def wire(cell, level, points, width=TRACK):
    path = gdstk.FlexPath([(snap(x), snap(y)) for x, y in points], width, ends="extended",
                          layer=METALS[level][0], datatype=METALS[level][1])
    cell.add(*path.to_polygons())


def label(cell, level, x, y, text):
    box(cell, PINS[level], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXTS[level][0], texttype=TEXTS[level][1]))


class Row:
    """Fingers side by side, each (left net, gate net, right net), on one or more strips of diffusion.

    A finger may carry a fourth item, its own gate length, for a short dummy at a row's end.

    Neighbours share a drain or source where their nets meet, and the diffusion breaks where they
    don't. Each drain or source net gets an M2 track above the row and each gate net one below,
    in the order first met, so the caller joins rows through those tracks. A track named in wide
    is drawn that wide, for a net that carries the load current.
    """

    def __init__(self, cell, kind, x, y, width, length, fingers, wide=None):
        self.cell, self.kind, self.x, self.y = cell, kind, x, y
        self.width, self.length = width, length
        self.wide = wide or {}
        self.gap = CONT_TO_GATE if width >= PAD else NARROW_CONT_TO_GATE
        self.sd, self.sd_x, self.gates, self.gate_x, self.strips = [], [], [], [], []
        self.terminals = []  # each finger's left and right contacts, as indices into sd
        self.lengths = [finger[3] if len(finger) > 3 else length for finger in fingers]
        position = x + ACTIV_OVER_CONT + CONT_SIZE / 2
        start = x
        for index, (left, gate, right, *_) in enumerate(fingers):
            length = self.lengths[index]
            if index == 0 or left != self.sd[-1]:
                if index > 0:
                    # close the strip and leave the diffusion gap
                    end = self.sd_x[-1] + CONT_SIZE / 2 + ACTIV_OVER_CONT
                    self.strips.append((start, end))
                    start = end + 0.25
                    position = start + ACTIV_OVER_CONT + CONT_SIZE / 2
                self.sd.append(left)
                self.sd_x.append(position)
            begin = position + CONT_SIZE / 2 + self.gap
            self.gates.append(gate)
            self.gate_x.append(begin + length / 2)
            position = begin + length + self.gap + CONT_SIZE / 2
            self.sd.append(right)
            self.sd_x.append(position)
            self.terminals.append((len(self.sd) - 2, len(self.sd) - 1))
        self.right = self.sd_x[-1] + CONT_SIZE / 2 + ACTIV_OVER_CONT
        self.strips.append((start, self.right))
        self.sd_nets = list(dict.fromkeys(self.sd))
        self.gate_nets = list(dict.fromkeys(self.gates))
        self.levels = track_levels(y + width + 0.55, self.sd_nets, self.wide)
        last = self.sd_nets[-1]
        self.top = self.levels[last] + self.track_width(last) / 2
        self.bottom = y - 0.95 - TRACK_PITCH * (len(self.gate_nets) - 1) - TRACK / 2
        self.track = {}
        self.draw()

    def track_width(self, net):
        return self.wide.get(net, TRACK)

    def sd_track(self, net):
        return self.levels[net]

    def gate_track(self, net):
        return self.y - 0.95 - TRACK_PITCH * self.gate_nets.index(net)

    def draw(self):
        cell, x, y, width = self.cell, self.x, self.y, self.width
        for start, end in self.strips:
            box(cell, ACTIV, start, y, end, y + width)

        # drains and sources, on pads of diffusion where the strip is narrower than a contact
        for net, xc in zip(self.sd, self.sd_x):
            middle = y + width / 2
            if width < PAD:
                box(cell, ACTIV, xc - PAD / 2, middle - PAD / 2, xc + PAD / 2, middle + PAD / 2)
            contacts(cell, xc - CONT_SIZE / 2, y + ACTIV_OVER_CONT, xc + CONT_SIZE / 2, y + width - ACTIV_OVER_CONT)
            level = self.sd_track(net)
            box(cell, METAL1, xc - 0.08, min(y + 0.02, middle - CONT_SIZE / 2 - 0.05), xc + 0.08, level)
            via(cell, xc, level, 1)

        # gates, contacted below the strip
        for net, xc, length in zip(self.gates, self.gate_x, self.lengths):
            half_head = max(length, 0.30) / 2
            box(cell, GATPOLY, xc - length / 2, y - 0.47, xc + length / 2, y + width + POLY_ENDCAP)
            box(cell, GATPOLY, xc - half_head, y - 0.47, xc + half_head, y - 0.17)
            box(cell, CONT, xc - 0.08, y - 0.40, xc + 0.08, y - 0.24)
            level = self.gate_track(net)
            box(cell, METAL1, xc - 0.08, y - 0.19, xc + 0.08, level)
            via(cell, xc, level, 1)

        # tracks across the strip
        for net in self.sd_nets:
            self.track[net] = self.sd_track(net)
            start = min(xc for name, xc in zip(self.sd, self.sd_x) if name == net)
            self.extend(net, start - 0.145, self.right)
        for net in self.gate_nets:
            self.track.setdefault(net, self.gate_track(net))
            start = min(xc for name, xc in zip(self.gates, self.gate_x) if name == net)
            self.extend(net, start - 0.145, self.right, self.gate_track(net))

        # implant for PMOS
        if self.kind == "p":
            box(cell, PSD, x - PSD_OVER_ACTIV, y - PSD_OVER_GATE, self.right + PSD_OVER_ACTIV,
                y + width + PSD_OVER_GATE)

    def extend(self, net, x0, x1, level=None):
        half = self.track_width(net) / 2 if level is None else TRACK / 2
        level = self.track[net] if level is None else level
        box(self.cell, METAL2, x0, level - half, x1, level + half)

    def tracks(self, net):
        """Every track of a net in this row, above and below."""
        found = []
        if net in self.sd_nets:
            found.append(self.sd_track(net))
        if net in self.gate_nets:
            found.append(self.gate_track(net))
        return found


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate (p) or well (n) tie, contacted along its length."""
    box(cell, ACTIV, x0, y0, x1, y1)
    contacts(cell, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    box(cell, METAL1, x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if kind == "p":
        box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def ring(cell, kind, x0, y0, x1, y1, width=0.36):
    """Tie ring inside the box (x0, y0, x1, y1)."""
    for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                               (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        box(cell, ACTIV, sx0, sy0, sx1, sy1)
        box(cell, METAL1, sx0 + 0.02, sy0 + 0.02, sx1 - 0.02, sy1 - 0.02)
        if kind == "p":
            box(cell, PSD, sx0 - 0.03, sy0 - 0.03, sx1 + 0.03, sy1 + 0.03)
    contacts(cell, x0 + 0.07, y0 + 0.07, x1 - 0.07, y0 + width - 0.07)
    contacts(cell, x0 + 0.07, y1 - width + 0.07, x1 - 0.07, y1 - 0.07)
    contacts(cell, x0 + 0.07, y0 + width + 0.2, x0 + width - 0.07, y1 - width - 0.2)
    contacts(cell, x1 - width + 0.07, y0 + width + 0.2, x1 - 0.07, y1 - width - 0.2)


def resistor(cell, x, y, width, length):
    """rhigh bar from (x, y) upwards, with its heads' contacts below y and above y + length."""
    box(cell, GATPOLY, x, y - 0.43, x + width, y + length + 0.43)
    for head in (y - 0.36, y + length + 0.20):
        box(cell, CONT, x + 0.07, head, x + width - 0.07, head + 0.16)
    for layer in (PSD, NSD):
        box(cell, layer, x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    box(cell, EXTBLOCK, x - 0.20, y - 0.61, x + width + 0.20, y + length + 0.61)
    box(cell, SALBLOCK, x - 0.20, y, x + width + 0.20, y + length)
    box(cell, POLYRES, x, y, x + width, y + length)
    box(cell, RESMARK, x, y, x + width, y + length)
    box(cell, METAL1, x + 0.02, y - 0.41, x + width - 0.02, y - 0.15)
    box(cell, METAL1, x + 0.02, y + length + 0.15, x + width - 0.02, y + length + 0.41)


def capacitor(cell, x, y, side, length=None):
    """cap_cmim of side x length um (square unless given), bottom plate on Metal5 and top plate on TopMetal1."""
    length = side if length is None else length
    box(cell, METAL5, x - 0.6, y - 0.6, x + side + 0.6, y + length + 0.6)
    box(cell, MIM, x, y, x + side, y + length)
    box(cell, TOPMETAL1, x - 0.04, y - 0.04, x + side + 0.04, y + length + 0.04)
    columns = int((side - 0.76) / 1.26) + 1
    rows = int((length - 0.76) / 1.26) + 1
    left = (side - ((columns - 1) * 1.26 + 0.42)) / 2
    bottom = (length - ((rows - 1) * 1.26 + 0.42)) / 2
    for column in range(columns):
        for row in range(rows):
            vx = x + left + column * 1.26
            vy = y + bottom + row * 1.26
            box(cell, VMIM, vx, vy, vx + 0.42, vy + 0.42)


class Bank:
    """rhigh bars side by side, joined in series by Metal1 straps at alternate ends.

    A chain runs from its first bar's lower head to its last bar's free head, and its two
    end nets get M2 tracks below the bank, like a row's gates.
    """

    def __init__(self, cell, x, y, width, length, chains):
        self.cell, self.x, self.y, self.width, self.length = cell, x, y, width, length
        self.pitch = width + 0.30
        self.nets = list(dict.fromkeys(net for chain in chains for net in chain[:2]))
        self.track = {net: y - 1.2 - TRACK_PITCH * index for index, net in enumerate(self.nets)}
        self.bottom = min(self.track.values()) - TRACK / 2
        self.top = y + length + 0.61
        self.starts = {}
        position = x
        for first, last, bars in chains:
            ends = []
            for index in range(bars):
                resistor(cell, position, y, width, length)
                centre = position + width / 2
                if index % 2 == 1:
                    box(cell, METAL1, centre - self.pitch, y + length + 0.15, centre, y + length + 0.41)
                elif index > 0:
                    box(cell, METAL1, centre - self.pitch, y - 0.41, centre, y - 0.15)
                ends.append(centre)
                position += self.pitch
            top_end = bars % 2 == 1
            self.tie(first, ends[0], False)
            self.tie(last, ends[-1], top_end)
            position += self.pitch
        self.right = position - self.pitch
        for net in self.nets:
            box(cell, METAL2, self.starts[net] - 0.145, self.track[net] - TRACK / 2, self.right,
                self.track[net] + TRACK / 2)

    def tie(self, net, centre, top):
        """Bring one head down to its net's track on Metal1 beside the bank's ends."""
        level = self.track[net]
        self.starts[net] = min(self.starts.get(net, centre), centre)
        if top:
            # run up and over the bar's end, then down the outside of the bank
            outside = centre + self.width / 2 + 0.45
            box(self.cell, METAL1, centre - 0.1, self.y + self.length + 0.15, outside + 0.08,
                self.y + self.length + 0.41)
            box(self.cell, METAL1, outside - 0.08, level, outside + 0.08, self.y + self.length + 0.41)
            via(self.cell, outside, level, 1)
        else:
            box(self.cell, METAL1, centre - 0.08, level, centre + 0.08, self.y - 0.15)
            via(self.cell, centre, level, 1)

    def tracks(self, net):
        return [self.track[net]] if net in self.track else []


BANK_RING = 1.2  # room that a bank's ring takes above and below it
RING_SIDE = 1.4  # and right of it


def bank_ring(cell, bank, net):
    """Substrate tie ring round a bank, clear of its implants and tracks; returns its connection."""
    x0, x1 = bank.x - 1.6, bank.right + RING_SIDE
    y0, y1 = bank.bottom - 1.0, bank.top + 1.2
    ring(cell, "p", x0, y0, x1, y1)
    box(cell, SUBSTRATE, x0, y0, x1, y1)
    via(cell, x1 - 0.6, y1 - 0.18, 1)
    return net, y1 - 0.18, x1 - 0.6


BESIDE = "beside"  # in place of a bank's ring net: the bank sits left of the last group
BESIDE_GAP = 2.0


def bank_beside(cell, group, spec):
    """Bank left of a group, its tracks level with the group's lower ring so that they pass under its rows."""
    width, length, chains = spec[:3]
    span = Bank(gdstk.Cell("scratch"), 0.0, 0.0, width, length, chains).right
    return Bank(cell, group.x0 - BESIDE_GAP - span, group.y0 + 1.7, width, length, chains)


def track_levels(base, nets, wide):
    """Centre of each drain and source track, the first at base, a wide one grown upwards."""
    levels, edge = {}, base - TRACK / 2
    for net in nets:
        width = wide.get(net, TRACK)
        levels[net] = edge + width / 2
        edge += width + TRACK_PITCH - TRACK
    return levels


def row_height(width, fingers, wide=None):
    sd = list(dict.fromkeys(net for left, _, right, *_ in fingers for net in (left, right)))
    gates = {finger[1] for finger in fingers}
    levels = track_levels(width + 0.55, sd, wide or {})
    above = levels[sd[-1]] + (wide or {}).get(sd[-1], TRACK) / 2
    below = 0.95 + TRACK_PITCH * (len(gates) - 1) + TRACK / 2
    return above, below


TIE_WIDTH = 0.36  # a tie strip, as wide as a ring's side
TIE_GAP = 1.04  # from a row's diffusion to a tie, as the ring keeps
TIE_JOINT = 0.3  # uncontacted length where a strip meets the ring, clear of the ring's contacts


class Group:
    """Rows of one kind stacked downwards from top, inside a tie ring (and an n-well for PMOS).

    ties names rows, by index, that a tie strip runs beside, for a group too large for its ring alone
    to keep every device within the kit's latch-up reach of a tie.
    """

    def __init__(self, cell, kind, net, x, top, rows, ties=()):
        self.cell, self.kind, self.net = cell, kind, net
        self.rows = []
        cursor = top - 1.4
        for width, length, fingers, *wide in rows:
            above, below = row_height(width, fingers, *wide)
            row = Row(cell, kind, x, cursor - above, width, length, fingers, *wide)
            self.rows.append(row)
            cursor = row.bottom - 0.5
        self.x0, self.x1 = x - 1.4, max(row.right for row in self.rows) + 1.4
        self.y0, self.y1 = cursor - 0.9, top
        ring(cell, "n" if kind == "p" else "p", self.x0, self.y0, self.x1, self.y1)
        if kind == "p":
            box(cell, NWELL, self.x0 - 0.24, self.y0 - 0.24, self.x1 + 0.24, self.y1 + 0.24)
        else:
            box(cell, SUBSTRATE, self.x0, self.y0, self.x1, self.y1)

        for index in ties:
            self.tie(self.rows[index])

        # the ring's own net leaves from its top side
        self.ring_track = self.y1 - 0.18
        via(cell, self.x1 - 0.6, self.ring_track, 1)

    def tie(self, row):
        """Tie strip level with a short row, from its right end to the ring's right side, which it joins.

        It lies level with the row's diffusion, where the row's tracks leave room, so it needs none of its own.
        """
        kind = "n" if self.kind == "p" else "p"
        middle = row.y + row.width / 2
        y0, y1 = middle - TIE_WIDTH / 2, middle + TIE_WIDTH / 2
        end = self.x1 - TIE_WIDTH - TIE_JOINT
        tap(self.cell, kind, row.right + TIE_GAP, y0, end, y1)
        # the joint, over the strip's end and into the ring's side
        box(self.cell, ACTIV, end - 0.1, y0, self.x1, y1)
        box(self.cell, METAL1, end - 0.1, y0 + 0.02, self.x1, y1 - 0.02)
        if kind == "p":
            box(self.cell, PSD, end - 0.1, y0 - 0.03, self.x1, y1 + 0.03)

    def connections(self):
        """(net, level, x) for every track end that must reach a trunk."""
        found = [(self.net, self.ring_track, self.x1 - 0.6)]
        for row in self.rows:
            for net in dict.fromkeys(row.sd_nets + row.gate_nets):
                found += [(net, level, row.right) for level in row.tracks(net)]
        return found


class Channel:
    """Vertical Metal3 trunks, one a net, that every track of that net runs to on Metal2."""

    def __init__(self, cell, x, nets):
        self.cell = cell
        self.x = {net: x + TRUNK_PITCH * index for index, net in enumerate(nets)}
        self.span = {net: [] for net in nets}

    def join(self, net, level, start):
        trunk = self.x[net]
        box(self.cell, METAL2, start, level - TRACK / 2, trunk + 0.145, level + TRACK / 2)
        via(self.cell, trunk, level, 2)
        self.span[net].append(level)

    def drop(self, net, level, end, lower=4):
        """Metal4 strap from a trunk to x = end, for the capacitors' plates."""
        trunk = self.x[net]
        box(self.cell, METAL4, trunk - 0.145, level - TRACK / 2, end, level + TRACK / 2)
        via(self.cell, trunk, level, 3)
        self.span[net].append(level)

    def draw(self):
        for net, levels in self.span.items():
            if levels:
                box(self.cell, METAL3, self.x[net] - TRACK / 2, min(levels) - 0.145,
                    self.x[net] + TRACK / 2, max(levels) + 0.145)


def capacitor_joined(cell, channel, x, y, side, top_net, bottom_net, length=None, joint="left"):
    """cap_cmim with its bottom plate and top plate strapped to their trunks on Metal4.

    The joint says where the plates' connections sit: the lip left and the tab below (left), both
    below the plate (below), or both right of it near its lower edge (right).
    """
    capacitor(cell, x, y, side, length)
    if joint == "right":
        edge = x + side

        # bottom plate, through a lip of Metal5 right of the plate
        box(cell, METAL5, edge + 0.6, y, edge + 2.6, y + 2.0)
        via(cell, edge + 1.6, y + 1.0, 4)
        channel.drop(bottom_net, y + 1.0, edge + 1.6)

        # top plate, through a TopMetal1 tab out to a Metal5 island right of the plate
        box(cell, TOPMETAL1, edge, y + 4.0, edge + 4.0, y + 6.0)
        box(cell, METAL5, edge + 2.2, y + 4.2, edge + 3.8, y + 5.8)
        box(cell, TOPVIA1, edge + 2.79, y + 4.79, edge + 3.21, y + 5.21)
        via(cell, edge + 3.0, y + 5.0, 4)
        channel.drop(top_net, y + 5.0, edge + 3.0)
        return

    # bottom plate, through a lip of Metal5 left of the plate, or below it
    if joint == "below":
        box(cell, METAL5, x + 5.0, y - 2.6, x + 7.0, y - 0.6)
        via(cell, x + 6.0, y - 1.6, 4)
        channel.drop(bottom_net, y - 1.6, x + 6.0)
    else:
        box(cell, METAL5, x - 2.6, y, x - 0.6, y + 2.0)
        via(cell, x - 1.6, y + 1.0, 4)
        channel.drop(bottom_net, y + 1.0, x - 1.6)

    # top plate, through a TopMetal1 tab down to a Metal5 island below the plate
    box(cell, TOPMETAL1, x + 1.0, y - 4.0, x + 3.0, y)
    box(cell, METAL5, x + 1.2, y - 3.8, x + 2.8, y - 2.2)
    box(cell, TOPVIA1, x + 1.79, y - 3.21, x + 2.21, y - 2.79)
    via(cell, x + 2.0, y - 3.0, 4)
    channel.drop(top_net, y - 3.0, x + 2.145)


def bridge(cell, groups, channel):
    """Fill the notch that a trunk's via leaves beside a row's via of the same net on one track."""
    pad = VIA_SIZE + 0.1
    for group in groups:
        for row in group.rows:
            vias = ([(net, x, row.sd_track(net)) for net, x in zip(row.sd, row.sd_x)]
                    + [(net, x, row.gate_track(net)) for net, x in zip(row.gates, row.gate_x)])
            for net, x, level in vias:
                trunk = channel.x.get(net)
                if trunk is not None and pad < abs(x - trunk) < pad + 0.21:
                    box(cell, METAL2, min(x, trunk) - pad / 2, level - pad / 2, max(x, trunk) + pad / 2,
                        level + pad / 2)


FEED_GAP = 1.0  # between two plates, clear of Mn.f for plates wider than 10 um


class Plate:
    """Metal3 plate from a row's wide track up to the block's top edge, Via2s along the track."""

    def __init__(self, cell, row, net, x0, x1):
        self.net, self.x0, self.x1 = net, x0, x1
        self.level, self.width = row.sd_track(net), row.track_width(net)
        self.columns = int((x1 - x0 - 0.1 - VIA_SIZE) / VIA_PITCH + 1e-6) + 1
        self.rows = int((self.width - 0.1 - VIA_SIZE) / VIA_PITCH + 1e-6) + 1
        box(cell, METAL3, x0, self.level - self.width / 2, x1, EDGE + 0.145)
        via(cell, (x0 + x1) / 2, self.level, 2, columns=self.columns, rows=self.rows)
        label(cell, 3, (x0 + x1) / 2, EDGE, net)

    @property
    def vias(self):
        return self.columns * self.rows


class Drawn:
    """A block as drawn: its cell, its groups and the plates that feed its wide tracks."""

    def __init__(self, cell, groups, plates):
        self.cell, self.groups, self.plates = cell, groups, plates


AT = "at"  # in place of a bank's ring net: the bank's lower left corner follows


def build(name, path, groups, banks, capacitors, ports, order, over=None, feeds=None, gaps=None, bank_gap=2.0,
          ties=None):
    """Draw a block. feeds maps a port to (group, row, start, end): a plate over that share of the row.

    gaps adds room above a group, by its index, and bank_gap above a bank below the groups. ties gives a
    group, by its index, the rows that a tie strip runs beside. A capacitor
    given a fifth item, (length, x, y, joint), is drawn side x length at (x, y) instead of in the column
    at the left.
    """
    feeds, gaps, ties = feeds or {}, gaps or {}, ties or {}
    library = gdstk.Library("wenlo", unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)

    # transistor groups, stacked downwards
    # measure every group and bank on a scratch cell, so each can sit against the trunks
    scratch = gdstk.Cell("scratch")
    widths = [Group(scratch, kind, net, 0.0, 0.0, rows).x1 for kind, net, rows, *_ in groups]
    widths += [Bank(scratch, 0.0, 0.0, *spec[:3]).right + (RING_SIDE if len(spec) > 3 and spec[3] != AT else 0.0)
               for spec in banks]
    right = max(widths)

    # transistor groups, stacked downwards
    # A group given a fourth item sits beside the one before it, that far left of the block's right edge.
    placed, top = [], 0.0
    for index, ((kind, net, rows, *shift), width) in enumerate(zip(groups, widths)):
        top -= gaps.get(index, 0.0)
        if shift:
            group = Group(cell, kind, net, right - shift[0] - width, placed[-1].y1, rows, ties.get(index, ()))
            top = min(top, group.y0 - 2.4)
        else:
            group = Group(cell, kind, net, right - width, top, rows, ties.get(index, ()))
            top = group.y0 - 2.4
        placed.append(group)
    connections = [item for group in placed for item in group.connections()]

    # resistor banks below them, each with its own tie ring where a net is given
    for spec, span in zip(banks, widths[len(groups):]):
        width, length, chains = spec[:3]
        if spec[3:] == (BESIDE,):
            bank = bank_beside(cell, placed[-1], spec)
            connections += [(net, bank.track[net], bank.right) for net in bank.nets]
            continue
        if spec[3:4] == (AT,):
            bank = Bank(cell, spec[4], spec[5], width, length, chains)
            connections += [(net, bank.track[net], bank.right) for net in bank.nets]
            continue
        if len(spec) > 3:
            top -= BANK_RING
        bank = Bank(cell, right - span, top - length - bank_gap, width, length, chains)
        connections += [(net, bank.track[net], bank.right) for net in bank.nets]
        top = bank.bottom - 2.0
        if len(spec) > 3:
            connections.append(bank_ring(cell, bank, spec[3]))
            top -= BANK_RING

    # trunks, then the capacitors over the rows on Metal5 and TopMetal1
    nets = list(dict.fromkeys([net for net, _, _ in connections] + [net for cap in capacitors for net in cap[2:4]]))
    # a net met once, and not a port, needs no trunk
    counts = {net: sum(1 for item in connections if item[0] == net) for net in nets}
    counts.update({net: 2 for cap in capacitors for net in cap[2:4]})
    nets = [net for net in nets if counts[net] > 1 or net in ports]
    nets.sort(key=lambda net: order.index(net) if net in order else len(order))
    # over the rows when asked, the last trunk that far left of the right edge
    start = right + 1.5
    if over is not None:
        start = right - over - TRUNK_PITCH * (len(nets) - 1)
    channel = Channel(cell, start, nets)
    for net, level, start in connections:
        if net in channel.x:
            channel.join(net, level, start)
    if over is not None:
        bridge(cell, placed, channel)
    x = 3.0
    y = 0.0
    for side, _, top_net, bottom_net, *placed_at in capacitors:
        if placed_at:
            length, cap_x, cap_y, joint = placed_at[0]
            capacitor_joined(cell, channel, cap_x, cap_y, side, top_net, bottom_net, length, joint)
            continue
        y -= side + 0.6
        capacitor_joined(cell, channel, x, y, side, top_net, bottom_net)
        y -= 6.0

    # ports leave on their trunks at the block's top edge, where the level above meets them
    # A fed port leaves on its plate instead, and its trunk only joins the block's other devices.
    plates = []
    for port, (group, index, start, end) in feeds.items():
        row = placed[group].rows[index]
        span = row.right - row.x
        x0 = row.x + start * span + (FEED_GAP / 2 if start > 0 else 0.0)
        x1 = row.x + end * span - (FEED_GAP / 2 if end < 1 else 0.0)
        plates.append(Plate(cell, row, port, x0, x1))
    for port in ports:
        if port not in feeds:
            channel.span[port].append(EDGE)
    channel.draw()
    for port in ports:
        if port not in feeds:
            label(cell, 3, channel.x[port], EDGE, port)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"layout: {name} written to {path}", flush=True)
    return Drawn(cell, placed, plates)


def repeat(fingers, count):
    """A pattern of fingers laid count times, mirrored each time so neighbours share diffusion."""
    laid = []
    for index in range(count):
        laid += fingers if index % 2 == 0 else [(right, gate, left) for left, gate, right in reversed(fingers)]
    return laid

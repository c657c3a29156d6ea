# ----------------------------------------------------------------------------
# ddta_layout.py   Drawn DDTA, generated from its netlist
# ----------------------------------------------------------------------------
# Run from the project's root:
#     KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ddta_layout.py
# Options: -rd netlist=FILE -rd output=FILE.gds -rd image=FILE.png

import os
import re
import sys

import pya

NETLIST = globals().get("netlist", "cells/ddta.spice")
OUTPUT  = globals().get("output", "build/layout/ddta.gds")
IMAGE   = globals().get("image", "")
TOP     = "ddta"
SUPPLY  = "vdd"
GROUND  = "vss"
BULKS   = ("dbp", "dbn", "tbp", "tbn")
CONTROL = ("rst", "lim", "hold")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "pin3":      (30, 2),
    "text3":     (30, 25),
    "nwell":     (31, 0),
    "mim":       (36, 0),
    "substrate": (40, 0),
    "tgo":       (44, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}

# ----------------------------------------------------------------------------
# Dimensions in um
# ----------------------------------------------------------------------------
# Device cells are drawn relative to the device's Activ origin.

SOURCE_Y     = -0.80    # source bus
DRAIN_Y      = -1.60    # drain bus
GATE_Y       = -2.40    # gate pin
GATE_X       = -0.60    # gate column
TIE_LEFT     = -1.60    # left tie column
TIE_RIGHT    =  1.20    # right tie column, from the Activ's right edge
TIE_TOP      =  1.20    # top tie strip, from the Activ's top edge
TIE_BOTTOM   = -0.50    # lower end of the tie columns' Activ
TIE_WIDTH    =  0.36
TIE_METAL    =  0.26
TIE_PITCH    =  0.50    # contacts along a tie
CELL_GAP     =  0.80    # tie to tie inside a group
GROUP_GAP    =  2.50    # outer features of neighbouring groups
WELL_MARGIN  =  0.40    # NWell beyond its ties
RING_CLEAR   =  1.20    # NWell to its substrate ring
RING_Y       = -3.20    # lower side of every ring

CUT          =  0.19    # Via1 to Via4
PAD          =  0.39    # Metal2 to Metal4 landing pads
WIRE         =  0.24    # vertical wires on Metal2 and Metal4
TRACK        =  0.30    # horizontal tracks on Metal3
TRACK_PITCH  =  0.70
TRACK_GAP    =  1.00    # between two nets on one track
CHANNEL_TOP  =  1.00    # lowest row feature to the first track
CONTROL_KEEP =  5.00    # bulk nodes against rst, lim and hold, along a track

PLATE_GAP_Y  =  2.00    # Metal5 plates, row to row
SLOT_FIRST   =  1.20    # plate edge to the first line of its gap
SLOT_PITCH   =  0.60
SLOT_CLEAR   =  2.00    # last line of a gap to the next plate
ARRAY_GAP    =  2.50    # channel to the arrays, array to array
TOP_STRAP    =  1.64    # TopMetal1 strap width
TOPVIA       =  0.42
TOPVIA_PAD   =  0.62    # Metal5 under a TopVia1

DBU = 0.001


def fail(message):
    # KLayout exits with 0 on a SystemExit that carries a message.
    print(f"ddta_layout: {message}", file=sys.stderr)
    sys.exit(1)


def grid(value):
    return int(round(value / DBU / 5.0)) * 5


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

class Element:
    def __init__(self, name, nets, model, params, section):
        self.name, self.nets, self.model, self.params, self.section = name, nets, model, params, section

    def size(self, key, default=None):
        if key not in self.params:
            if default is None:
                fail(f"{self.name}: no {key}")
            return default
        return um(self.params[key])


def um(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        fail(f"unreadable size {text}")
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}.get(match[2])
    if scale is None:
        fail(f"unreadable size {text}")
    return float(match[1]) * scale


def read_netlist(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    rule = re.compile(r"^\*\s*-{20,}\s*$")
    elements, section, inside = [], "", False
    for index, line in enumerate(joined):
        if rule.match(line) and index + 2 < len(joined) and rule.match(joined[index + 2]):
            section = joined[index + 1].lstrip("* ").strip()
            continue
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == TOP
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        name = words[0].lower()
        if not name.startswith("x"):
            fail(f"{name}: an ideal element can't be drawn")
        values = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        elements.append(Element(name, [net.lower() for net in values[:-1]], values[-1].lower(), params, section))
    return ports, elements


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.verticals = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(pya.Text(name, pya.Trans(grid(x), grid(y))))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"the PDK's library gave no {name} cell; is KLAYOUT_PATH set?")
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x), grid(y))))
        return cell

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
                      for box in (polygon.bbox() for polygon in region.merged().each()))

    # Cuts and pads from a Metal1 or Metal2 landing up to a Metal4 wire
    def stack(self, x, y, low="metal1"):
        if low == "metal1":
            self.square("via1", x, y, CUT)
            self.square("metal2", x, y, PAD)
        self.square("via2", x, y, CUT)
        self.square("metal3", x, y, PAD)
        self.square("via3", x, y, CUT)


def contacts_along(canvas, x1, y1, x2, y2):
    """Contacts from end to end of a centre line, at least TIE_PITCH apart."""
    length = max(x2 - x1, y2 - y1)
    count = int(length / TIE_PITCH) + 1
    step = length / (count - 1) if count > 1 else 0.0
    for at in range(count):
        if x2 - x1 >= y2 - y1:
            canvas.square("cont", x1 + at * step, y1, 0.16)
        else:
            canvas.square("cont", x1, y1 + at * step, 0.16)


def tie_segment(canvas, kind, x1, y1, x2, y2, trim=(0.0, 0.0)):
    """One straight tie between two centre points, with its Activ, contacts and Metal1.

    trim keeps contacts off the ends where another segment of the tie has its own.
    """
    half = TIE_WIDTH / 2
    canvas.box("activ", x1 - half, y1 - half, x2 + half, y2 + half)
    if x2 - x1 >= y2 - y1:
        contacts_along(canvas, x1 + trim[0], y1, x2 - trim[1], y2)
    else:
        contacts_along(canvas, x1, y1 + trim[0], x2, y2 - trim[1])
    canvas.box("metal1", x1 - TIE_METAL / 2, y1 - TIE_METAL / 2, x2 + TIE_METAL / 2, y2 + TIE_METAL / 2)
    if kind == "p":
        canvas.box("psd", x1 - half - 0.1, y1 - half - 0.1, x2 + half + 0.1, y2 + half + 0.1)
        canvas.box("substrate", x1 - half, y1 - half, x2 + half, y2 + half)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV"}


def size_text(value):
    return f"{value:g}u"


class Transistor:
    def __init__(self, element):
        if element.model not in PCELLS or len(element.nets) != 4:
            fail(f"{element.name}: no PCell for {element.model}")
        self.element = element
        self.name = element.name
        self.drain, self.gate, self.source, self.bulk = element.nets
        self.pcell = PCELLS[element.model]
        self.pfet = self.pcell.startswith("p")
        self.thick = self.pcell.endswith("HV")
        self.w = element.size("w")
        self.l = element.size("l")
        self.ng = int(element.params.get("ng", "1"))
        self.finger = self.w / self.ng

    def draw(self, canvas, x0):
        """Draws the device with its Activ at (x0, 0); returns the pins and the Activ's width."""
        cell = canvas.pcell(self.pcell, {"w": size_text(self.w), "l": size_text(self.l), "ng": str(self.ng)}, x0, 0)
        activ = canvas.shapes_of(cell, "activ")
        width = max(box[2] for box in activ)
        height = max(box[3] for box in activ)
        if abs(height - self.finger) > 0.006:
            fail(f"{self.name}: the PCell drew fingers of {height} um for {self.finger} um")
        strips = [box for box in canvas.shapes_of(cell, "metal1") if box[3] - box[1] > height * 0.9]
        fingers = [box for box in canvas.shapes_of(cell, "poly") if box[1] < 0 and box[3] > height]
        if len(strips) != self.ng + 1 or len(fingers) != self.ng:
            fail(f"{self.name}: {len(strips)} strips and {len(fingers)} gates for ng = {self.ng}")
        top = self.finger

        # Gate bar and column
        centres = [x0 + (box[0] + box[2]) / 2 for box in fingers]
        reach = max(self.l / 2, 0.15)
        canvas.box("poly", centres[0] - reach, top + 0.18, centres[-1] + reach, top + 0.54)
        for centre in centres:
            canvas.square("cont", centre, top + 0.36, 0.16)
        gate_x = x0 + GATE_X
        canvas.box("metal1", gate_x - 0.13, top + 0.23, centres[-1] + 0.13, top + 0.49)
        canvas.box("metal1", gate_x - 0.13, GATE_Y - 0.145, gate_x + 0.13, top + 0.49)
        canvas.stack(gate_x, GATE_Y)
        pins = [(gate_x, GATE_Y, self.gate)]

        # Source and drain buses
        for net, level, parity in ((self.source, SOURCE_Y, 0), (self.drain, DRAIN_Y, 1)):
            xs = [x0 + (box[0] + box[2]) / 2 for at, box in enumerate(strips) if at % 2 == parity]
            for x in xs:
                canvas.box("metal1", x - 0.08, level - 0.145, x + 0.08, 0.1)
                canvas.square("metal1", x, level, 0.29)
                canvas.square("via1", x, level, CUT)
            canvas.box("metal2", xs[0] - PAD / 2, level - PAD / 2, xs[-1] + PAD / 2, level + PAD / 2)
            pin_x = xs[0] if parity == 0 else xs[-1]
            canvas.stack(pin_x, level, "metal2")
            pins.append((pin_x, level, net))

        if self.thick:
            canvas.box("tgo", x0 - 0.62, -0.62, x0 + width + 0.62, top + 0.62)
        return pins, width


# ----------------------------------------------------------------------------
# Row groups
# ----------------------------------------------------------------------------
# A group shares one bulk: the substrate (nfets), the supply's n-well, or an
# n-well of its own on a bulk node, which gets a substrate ring.

class Group:
    def __init__(self, kind, net, devices):
        self.kind, self.net, self.devices = kind, net, devices

    @property
    def ringed(self):
        return self.kind == "well" and self.net != SUPPLY

    def draw(self, canvas, x0):
        """Draws the group from x0; returns the pins, the right end and the lowest feature."""
        tie = "p" if self.kind == "substrate" else "n"
        tie_net = GROUND if self.kind == "substrate" else self.net
        pins, tops = [], []
        start = x0 + (RING_CLEAR + WELL_MARGIN + TIE_WIDTH + 0.5 if self.ringed else 0)
        cursor = start
        for device in self.devices:
            origin = cursor + TIE_WIDTH / 2 - TIE_LEFT
            device_pins, width = device.draw(canvas, origin)
            left, right = origin + TIE_LEFT, origin + width + TIE_RIGHT
            upper = device.finger + TIE_TOP
            tie_segment(canvas, tie, left, upper, right, upper)
            tie_segment(canvas, tie, left, TIE_BOTTOM, left, upper, (0.0, TIE_PITCH))
            tie_segment(canvas, tie, right, TIE_BOTTOM, right, upper, (0.0, TIE_PITCH))
            for x in (left, right):
                canvas.box("metal1", x - TIE_METAL / 2, SOURCE_Y - 0.145, x + TIE_METAL / 2, TIE_BOTTOM)
                canvas.stack(x, SOURCE_Y)
                device_pins.append((x, SOURCE_Y, tie_net))
            pins += [(x, y, net, device.name) for x, y, net in device_pins]
            tops.append(upper)
            cursor = right + TIE_WIDTH / 2 + CELL_GAP
        end = cursor - CELL_GAP
        lowest = GATE_Y - 0.3

        if self.kind == "well":
            well = (start - WELL_MARGIN, TIE_BOTTOM - TIE_WIDTH / 2 - WELL_MARGIN,
                    end + WELL_MARGIN, max(tops) + TIE_WIDTH / 2 + WELL_MARGIN)
            canvas.box("nwell", *well)
            end = well[2]
            if self.ringed:
                offset = RING_CLEAR + TIE_WIDTH / 2
                left, right = well[0] - offset, well[2] + offset
                upper = well[3] + offset
                tie_segment(canvas, "p", left, RING_Y, right, RING_Y)
                tie_segment(canvas, "p", left, upper, right, upper)
                tie_segment(canvas, "p", left, RING_Y, left, upper, (TIE_PITCH, TIE_PITCH))
                tie_segment(canvas, "p", right, RING_Y, right, upper, (TIE_PITCH, TIE_PITCH))
                canvas.stack(left + 1.0, RING_Y)
                pins.append((left + 1.0, RING_Y, GROUND, f"ring of {self.net}"))
                end = right + TIE_WIDTH / 2
                lowest = RING_Y - 0.3
        return pins, end, lowest


def plan_groups(elements):
    """Row groups in netlist order of sections: supply well, bulk wells, nfets."""
    sections = []
    for element in elements:
        if element.model == "cap_cmim":
            continue
        if not sections or sections[-1][0] != element.section:
            sections.append((element.section, []))
        sections[-1][1].append(Transistor(element))

    groups = []
    for section, devices in sections:
        supply = [device for device in devices if device.pfet and device.bulk == SUPPLY]
        driven, resistors = {}, []
        for device in devices:
            if not device.pfet or device.bulk == SUPPLY:
                continue
            if device.bulk in (device.source, device.drain):
                resistors.append(device)
            else:
                driven.setdefault(device.bulk, []).append(device)
        nfets = [device for device in devices if not device.pfet]
        for device in nfets:
            if device.bulk != GROUND:
                fail(f"{device.name}: an nfet with its bulk on {device.bulk} needs an isolated well")
        if supply:
            groups.append((section, Group("well", SUPPLY, supply)))
        for net, members in driven.items():
            groups.append((section, Group("well", net, members)))
        for device in resistors:
            groups.append((section, Group("well", device.bulk, [device])))
        if nfets:
            groups.append((section, Group("substrate", GROUND, nfets)))
    return groups


# ----------------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------------
# Each array holds the plates of one unit size. Three units on each bulk fill
# a 3 x 3 core along its three wrapped diagonals (dummies on the main one), so
# that both bulks and the dummies share the core's centre and every row and
# column holds one of each. One unit on each bulk makes a pair, mirrored about
# the array's centre, and a plate with no partner sits alone. A ring of
# dummies surrounds the core. Every plate is led out to the gap on its right,
# where each net has its own Metal2 line up to the channel.

def plan_array(caps):
    tops = list(dict.fromkeys(cap.nets[0] for cap in caps))
    if len(caps) == 1:
        grid_ = [[None] * 3 for _ in range(3)]
        grid_[1][1] = caps[0]
        return grid_
    if len(tops) != 2:
        fail(f"plates of one size on {len(tops)} bulks: {' '.join(tops)}")
    sides = [[cap for cap in caps if cap.nets[0] == net] for net in tops]
    count = len(sides[0])
    if len(sides[1]) != count:
        fail(f"unequal plate counts on {tops[0]} and {tops[1]}")
    if count == 1:
        core = [[sides[0][0], sides[1][0]]]
    elif count == 3:
        core = [[None] * 3 for _ in range(3)]
        for row in range(3):
            for column in range(3):
                diagonal = (column - row) % 3
                if diagonal:
                    core[row][column] = sides[diagonal - 1].pop(0)
    else:
        fail(f"no common-centroid plan for {count} plates on each bulk")
    rows, columns = len(core) + 2, len(core[0]) + 2
    grid_ = [[None] * columns for _ in range(rows)]
    for row, line in enumerate(core):
        for column, cap in enumerate(line):
            grid_[row + 1][column + 1] = cap
    return grid_


def gap_slots(units, column):
    """Lines of one gap, plate side first: inputs, then each bulk between vss shields."""
    inputs, bulks = [], []
    for line in units:
        cap = line[column]
        if cap is not None:
            bulks += [cap.nets[0]] if cap.nets[0] not in bulks else []
            inputs += [cap.nets[1]] if cap.nets[1] not in inputs else []
    slots = inputs + [GROUND]
    for net in bulks:
        slots += [net, GROUND]
    return slots


def draw_array(canvas, units, size, x0, top):
    """Draws an array whose Metal5 spans from x0 and ends at top; returns its line pins and right end."""
    rows, columns = len(units), len(units[0])
    slots = [gap_slots(units, column) for column in range(columns)]
    gap = SLOT_FIRST + (max(map(len, slots)) - 1) * SLOT_PITCH + SLOT_CLEAR + TOP_STRAP / 2
    gap = max(gap, TOP_STRAP * 3)
    plate = size + 1.2
    pitch_x, pitch_y = plate + gap, plate + PLATE_GAP_Y
    bottom = top - rows * pitch_y + PLATE_GAP_Y
    lowest = {}

    for row in range(rows):
        for column in range(columns):
            cap = units[row][column]
            mim_x = x0 + column * pitch_x + 0.6
            mim_y = bottom + row * pitch_y + 0.6
            cell = canvas.pcell("cmim", {"w": size_text(size), "l": size_text(size)}, mim_x, mim_y)
            mim = canvas.shapes_of(cell, "mim")[0]
            if abs(mim[2] - mim[0] - size) > 0.006:
                fail(f"the cmim PCell drew {mim[2] - mim[0]} um for {size} um")
            edge = mim_x + size + 0.6
            plate_top = max(box[2] for box in canvas.shapes_of(cell, "topmetal1")) + mim_x
            upper_y = mim_y + size - 1.54
            lower_y = mim_y + 1.0

            def slot_x(net):
                return round(edge + SLOT_FIRST + slots[column].index(net) * SLOT_PITCH, 4)

            def strap(x, y):
                canvas.box("topmetal1", plate_top - 1.0, y - TOP_STRAP / 2, x + TOP_STRAP / 2, y + TOP_STRAP / 2)
                canvas.square("topvia1", x, y, TOPVIA)
                canvas.square("metal5", x, y, TOPVIA_PAD)

            def tab(x, y):
                canvas.box("metal5", edge - 0.5, y - 0.5, x + 0.31, y + 0.5)

            def down(x, y, net):
                canvas.square("via4", x, y, CUT)
                canvas.square("metal4", x, y, PAD)
                canvas.square("via3", x, y, CUT)
                canvas.square("metal3", x, y, PAD)
                canvas.square("via2", x, y, CUT)
                lowest[x] = min(lowest.get(x, (y, net))[0], y), net

            if cap is None:
                x = slot_x(GROUND)
                tab(x, upper_y)
                strap(x, upper_y)
                down(x, upper_y, GROUND)
                continue
            plus, minus = cap.nets
            x = slot_x(plus)
            strap(x, upper_y)
            down(x, upper_y, plus)
            x = slot_x(minus)
            tab(x, lower_y)
            down(x, lower_y, minus)

    # Shields start level with the lowest line of their gap.
    for column in range(columns):
        edge = x0 + column * pitch_x + 0.6 + size + 0.6
        xs = [round(edge + SLOT_FIRST + at * SLOT_PITCH, 4) for at in range(len(slots[column]))]
        start = min(lowest[x][0] for x in xs if x in lowest)
        for x, net in zip(xs, slots[column]):
            if x not in lowest:
                lowest[x] = start, net
    pins = [(x, y, net, "array") for x, (y, net) in sorted(lowest.items())]
    right = x0 + columns * pitch_x
    return pins, right, bottom


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# Device pins come down on Metal4 and plate lines come up on Metal2, so the
# two never meet, and each net takes one Metal3 track.

def assign_tracks(spans):
    """Left-edge packing. A bulk node's track has no neighbour but vss on the
    rows beside it, and keeps CONTROL_KEEP from rst, lim and hold on its own row."""
    def clash(one, other, margin):
        return one[0] - margin < other[1] and other[0] - margin < one[1]

    def allowed(net, other, distance):
        if other == net:
            return True
        pair = {net, other}
        if distance == 0:
            margin = CONTROL_KEEP if pair & set(BULKS) and pair & set(CONTROL) else TRACK_GAP
        elif pair & set(BULKS) and GROUND not in pair:
            margin = CONTROL_KEEP
        else:
            return True
        return not clash(spans[net], spans[other], margin)

    rows, assigned = [], {}
    order = sorted(spans, key=lambda net: (net not in CONTROL, spans[net][0]))
    for net in order:
        row = 0
        while True:
            while len(rows) <= row + 1:
                rows.append([])
            if all(allowed(net, other, abs(near - row))
                   for near in (row - 1, row, row + 1) if near >= 0 for other in rows[near]):
                break
            row += 1
        rows[row].append(net)
        assigned[net] = row
    return assigned, len([row for row in rows if row])


def spans_of(pins):
    spans = {}
    for x, _, net, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def route(canvas, upper, lower, track_y):
    for net, (low, high) in spans_of(upper + lower).items():
        y = track_y[net]
        reach = max(0.2, 0.3 - (high - low) / 2)
        canvas.box("metal3", low - reach, y - TRACK / 2, high + reach, y + TRACK / 2)
    for x, y, net, _ in upper:
        canvas.box("metal4", x - WIRE / 2, track_y[net] - 0.145, x + WIRE / 2, y + 0.145)
        canvas.square("via3", x, track_y[net], CUT)
        canvas.verticals.append((net, x, track_y[net], y))
    for x, y, net, _ in lower:
        canvas.box("metal2", x - WIRE / 2, y - 0.195, x + WIRE / 2, track_y[net] + 0.145)
        canvas.square("via2", x, track_y[net], CUT)


def check_pins(pins, layer):
    ordered = sorted(pins)
    for one, other in zip(ordered, ordered[1:]):
        if other[0] - one[0] < WIRE + 0.21 and one[2] != other[2]:
            fail(f"{layer} wires of {one[2]} ({one[3]}) and {other[2]} ({other[3]}) "
                             f"are {other[0] - one[0]:.3f} um apart at x = {one[0]:.3f}")


def check_control(canvas):
    """No wire of a bulk node runs beside one of rst, lim or hold."""
    for net, x, low, high in canvas.verticals:
        if net not in BULKS:
            continue
        for other, x2, low2, high2 in canvas.verticals:
            run = min(high, high2) - max(low, low2)
            if other in CONTROL and abs(x - x2) < 1.2 and run > 0:
                fail(f"{net} runs {run:.2f} um beside {other} at x = {x:.2f}")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def build():
    ports, elements = read_netlist(NETLIST)
    canvas = Canvas()

    # Device row
    groups = plan_groups(elements)
    upper, cursor, lowest, extent = [], 0.0, 0.0, {}
    for section, group in groups:
        pins, end, low = group.draw(canvas, cursor)
        upper += pins
        if group.ringed:
            span = extent.setdefault(section, [cursor, end])
            span[0], span[1] = min(span[0], cursor), max(span[1], end)
        lowest = min(lowest, low)
        cursor = end + GROUP_GAP
    row_end = cursor - GROUP_GAP
    check_pins(upper, "Metal4")

    # Plate arrays, centred under their sections' wells. A first drawing on
    # a scratch canvas gives each array's width and lines; the channel's
    # depth then sets their height.
    caps = [element for element in elements if element.model == "cap_cmim"]
    for cap in caps:
        if len(cap.nets) != 2 or abs(cap.size("w") - cap.size("l")) > 1e-9:
            fail(f"{cap.name}: plates are drawn square with two terminals")
    sizes = {}
    for cap in caps:
        sizes.setdefault((cap.section, cap.size("w")), []).append(cap)
    arrays, lower, array_end = [], [], None
    for (section, size), members in sorted(sizes.items(), key=lambda item: (extent.get(item[0][0], [0])[0], -item[0][1])):
        units = plan_array(members)
        _, width, _ = draw_array(Canvas(), units, size, 0.0, 0.0)
        centre = sum(extent.get(section, [0.0, row_end])) / 2
        x0 = centre - width / 2
        if array_end is not None:
            x0 = max(x0, array_end + ARRAY_GAP)
        pins, array_end, _ = draw_array(Canvas(), units, size, x0, 0.0)
        arrays.append((units, size, x0))
        lower += pins
    check_pins(lower, "Metal2")

    # Channel and arrays
    channel_top = lowest - CHANNEL_TOP
    rows, count = assign_tracks(spans_of(upper + lower))
    track_y = {net: channel_top - TRACK_PITCH / 2 - row * TRACK_PITCH for net, row in rows.items()}
    array_top = channel_top - count * TRACK_PITCH - ARRAY_GAP
    lower = []
    for units, size, x0 in arrays:
        lower += draw_array(canvas, units, size, x0, array_top)[0]
    route(canvas, upper, lower, track_y)
    check_control(canvas)

    # Labels
    spans = spans_of(upper + lower)
    for net in [port.lower() for port in ports] + list(BULKS):
        if net not in spans:
            fail(f"{net} reaches no track")
        x, y = spans[net][0], track_y[net]
        if net in BULKS:
            canvas.text("text3", net, x, y)
        else:
            canvas.box("pin3", x - 0.15, y - TRACK / 2, x + 0.15, y + TRACK / 2)
            canvas.text("pin3", net, x, y)
    return canvas


def save(canvas):
    folder = os.path.dirname(OUTPUT)
    if folder:
        os.makedirs(folder, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    canvas.layout.write(OUTPUT, options)
    box = canvas.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.1f} um x {box.height():.1f} um")


def picture(canvas):
    view = pya.LayoutView()
    view.load_layout(OUTPUT, False)
    tech = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
    if os.path.exists(tech):
        view.load_layer_props(tech)
    view.max_hier()
    view.zoom_fit()
    view.save_image(IMAGE, 1200, 560)
    print(f"wrote {IMAGE}")


canvas = build()
save(canvas)
if IMAGE:
    picture(canvas)

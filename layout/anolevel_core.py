"""Layout of anolevel_core: the two quads in their isolated p-well, the input pair, tail and loads."""
import argparse
import pathlib
import sys

import gdstk

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
GRID = 0.005

# DEVICE SIZES, AS IN THE SCHEMATIC
MRC1_W, MRC1_L = 1.4, 12.0                         # four units a quad position
MRC2_W, MRC2_L, MRC2_SEGMENTS = 1.0, 6.72, 8       # four stacks a quad position
PAIR_DEVICE_W, PAIR_DEVICES, PAIR_L = 750.0, 16, 1.0
PAIR_FINGERS = 6                                   # fingers a schematic device, as 2-finger units
PAIR_ROWS = 2
SEGMENT_UNITS = 8                                  # units between n-tap columns, each finger within 15 um of one
TAIL_W, TAIL_L, TAIL_DEVICES = 2.0, 4.0, 20
LOAD_W, LOAD_L, BIAS_DIODES = 2.5, 20.0, 4
START_W, START_L, START_SEGMENTS = 0.42, 20.0, 4
RESISTORS = [                                      # net, width, length, bars, side of its bus
    ("BIAS_DEGEN", 1.0, 387.0, 6, "left"),
    ("TRIM_P", 1.0, 774.0, 13, "left"),
    ("DEGEN_P", 5.0, 427.0, 7, "left"),
    ("DEGEN_N", 5.0, 427.0, 7, "right"),
    ("TRIM_N", 1.0, 774.0, 13, "right"),
]

PAIR_FINGER_W = PAIR_DEVICE_W / PAIR_FINGERS
PAIR_UNITS_A_ROW = PAIR_DEVICES * PAIR_FINGERS // PAIR_ROWS      # both sides
REPLICA_UNITS = PAIR_FINGERS // 2                                # a side


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    # SHAPES

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Square cuts centred in a box, as many as fit."""
        across = max(1, int((x1 - x0 - size + 1e-9) // (size + space)) + 1)
        up = max(1, int((y1 - y0 - size + 1e-9) // (size + space)) + 1)
        left = (x0 + x1 - across * size - (across - 1) * space) / 2
        bottom = (y0 + y1 - up * size - (up - 1) * space) / 2
        for i in range(across):
            for j in range(up):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def strap(self, x0, y0, x1, y1):
        """li over a licon column or row, then mcons and met1 over it."""
        self.box("li", x0, y0, x1, y1)
        if y1 - y0 >= x1 - x0:
            self.cuts("mcon", x0, y0 + 0.03, x1, y1 - 0.03, 0.17, 0.19)
        else:
            self.cuts("mcon", x0 + 0.03, y0, x1 - 0.03, y1, 0.17, 0.19)
        self.box("met1", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def wire(self, layer, x0, y0, x1, y1, width):
        """A straight wire of the given width between two points on one axis."""
        half = width / 2
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        if abs(y1 - y0) < 1e-9:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)

    # DEVICES

    def tap(self, x0, y0, x1, y1, kind):
        """A contacted tap strip, p for a p-well or the substrate, n for an n-well."""
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if x1 - x0 >= y1 - y0:
            middle = (y0 + y1) / 2
            self.cuts("licon", x0 + 0.12, middle - 0.085, x1 - 0.12, middle + 0.085, 0.17, 0.17)
            self.strap(x0 + 0.04, middle - 0.085, x1 - 0.04, middle + 0.085)
        else:
            middle = (x0 + x1) / 2
            self.cuts("licon", middle - 0.085, y0 + 0.12, middle + 0.085, y1 - 0.12, 0.17, 0.17)
            self.strap(middle - 0.085, y0 + 0.04, middle + 0.085, y1 - 0.04)

    def ring(self, x0, y0, x1, y1, width, kind):
        """A tap ring whose outer edge is the box."""
        self.tap(x0, y0, x1, y0 + width, kind)
        self.tap(x0, y1 - width, x1, y1, kind)
        self.tap(x0, y0 + width, x0 + width, y1 - width, kind)
        self.tap(x1 - width, y0 + width, x1, y1 - width, kind)
        for y in (y0 + width / 2, y1 - width / 2):
            self.wire("met1", x0 + width / 2, y, x1 - width / 2, y, 0.23)
        for x in (x0 + width / 2, x1 - width / 2):
            self.wire("met1", x, y0 + width / 2, x, y1 - width / 2, 0.23)

    def mos(self, x0, middle, width, lengths, contacted, kind, head="up"):
        """Gates of one net across one diffusion strip, joined by a poly head above or below it.

        contacted says for each inner diffusion whether it gets a contact column; the two ends always do.
        Returns the contact columns' x spans, the gates' x spans, the head's y span and the strip's box.
        """
        contact_gap, bare_gap = 0.29, 0.21
        inner = list(contacted) + [True]
        columns, gates, x = [(x0, x0 + contact_gap)], [], x0 + contact_gap
        for index, length in enumerate(lengths):
            gates.append((x, x + length))
            x += length
            gap = contact_gap if inner[index] else bare_gap
            if inner[index]:
                columns.append((x, x + gap))
            x += gap
        y0, y1 = middle - width / 2, middle + width / 2
        self.box("diff", x0, y0, x, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x0 - 0.125, y0 - 0.125, x + 0.125, y1 + 0.125)
        if kind == "nlvt":
            self.box("lvtn", gates[0][0] - 0.18, y0 - 0.18, gates[-1][1] + 0.18, y1 + 0.18)
        for left, right in columns:
            self.cuts("licon", left + 0.06, y0 + 0.08, right - 0.06, y1 - 0.08, 0.17, 0.17)
            self.strap(left + 0.06, y0, right - 0.06, y1)
        row = (y1 + 0.24, y1 + 0.41) if head == "up" else (y0 - 0.41, y0 - 0.24)
        for left, right in gates:
            if head == "up":
                self.box("poly", left, y0 - 0.13, right, row[1] + 0.08)
            else:
                self.box("poly", left, row[0] - 0.08, right, y1 + 0.13)
        start, stop = gates[0][0], gates[-1][1]
        self.box("poly", start, row[0] - 0.08, stop, row[1] + 0.08)
        self.cuts("licon", start + 0.08, row[0], stop - 0.08, row[1], 0.17, 0.17)
        self.box("npc", start - 0.15, row[0] - 0.1, stop + 0.15, row[1] + 0.1)
        self.strap(start, row[0], stop, row[1])
        return columns, gates, row, (x0, y0, x, y1)


# QUADS
MRC1_ORDER = ["FIXED_P", "CROSS_N", "CROSS_P", "FIXED_N", "FIXED_N", "CROSS_P", "CROSS_N", "FIXED_P"] * 2
MRC2_ORDER = ["FIXED_P", "CROSS_P", "CROSS_N", "FIXED_N", "FIXED_N", "CROSS_N", "CROSS_P", "FIXED_P"] * 2
MRC1_NETS = {"FIXED_P": ("INP", "SUMP", "VDD"), "CROSS_N": ("INN", "SUMP", "V1"),
             "CROSS_P": ("INP", "SUMN", "V1"), "FIXED_N": ("INN", "SUMN", "VDD")}
MRC2_NETS = {"FIXED_P": ("OUTP", "SUMN", "VDD"), "CROSS_P": ("OUTP", "SUMP", "V2"),
             "CROSS_N": ("OUTN", "SUMN", "V2"), "FIXED_N": ("OUTN", "SUMP", "VDD")}
STRIP_PITCH = 3.0               # a p-tap row under every strip keeps each n-diffusion near a tap
BUS_PITCH = 0.8
STUB = 0.3


def strips(drawing, x0, y0, width, lengths, order, outer_side, nets, buses, tap_to):
    """One quad's strips, bottom to top with a dummy at each end, each wired to its buses by met1 stubs.

    outer_side is the side ("left" or "right") of the input or output columns; the summing-node column goes
    the other way and the gate head to the outer side. Each strip has a p-tap row under it, which runs out to
    the x of tap_to. Returns the dummies' boxes.
    """
    contacted = [False] * (len(lengths) - 1)
    dummies = []
    for index, name in enumerate(["DUMMY"] + order + ["DUMMY"]):
        bottom = y0 + index * STRIP_PITCH
        columns, gates, row, extent = drawing.mos(x0, bottom + 0.7 + width / 2, width, lengths, contacted, "nlvt")
        drawing.tap(extent[0], bottom, extent[2], bottom + 0.3, "p")
        drawing.wire("met1", extent[0], bottom + 0.15, tap_to, bottom + 0.15, 0.23)
        if name == "DUMMY":
            dummies.append(extent)
            continue
        middle = bottom + 0.7 + width / 2
        outer, summing, gate = nets[name]
        outer_column, summing_column = (columns[0], columns[-1]) if outer_side == "left" else (columns[-1], columns[0])
        for net, column in ((outer, outer_column), (summing, summing_column)):
            drawing.wire("met1", sum(column) / 2, middle, buses[net], middle, STUB)
            drawing.via1(buses[net], middle)
        head_y = sum(row) / 2
        start = gates[0][0] if outer_side == "left" else gates[-1][1]
        drawing.wire("met1", start, head_y, buses[gate], head_y, STUB)
        drawing.via1(buses[gate], head_y)
    return dummies


def quads(drawing, x0, y0):
    """Both quads side by side in one isolated p-well, with their buses. Returns the bus x positions, the
    p-tap ring and the n-well ring's outer box."""
    mrc1_length = 0.58 + MRC1_L
    mrc2_length = 0.58 + MRC2_SEGMENTS * MRC2_L + (MRC2_SEGMENTS - 1) * 0.21
    buses = {}
    x = x0
    for net in ("V1", "VDD_LEFT", "INN", "INP"):
        buses[net] = x
        x += BUS_PITCH
    mrc1_x = x + 0.2
    x = mrc1_x + mrc1_length + 1.0
    for net in ("SUMP", "SUMN"):
        buses[net] = x
        x += BUS_PITCH
    mrc2_x = x + 0.2
    x = mrc2_x + mrc2_length + 1.0
    for net in ("OUTP", "OUTN", "VDD_RIGHT", "V2"):
        buses[net] = x
        x += BUS_PITCH
    x1 = x - BUS_PITCH
    count = len(MRC1_ORDER) + 2
    shift = (len(MRC1_ORDER) - len(MRC2_ORDER)) // 2 * STRIP_PITCH + STRIP_PITCH / 2
    ring = (x0 - 1.2, y0 - 1.2, x1 + 1.2, y0 + count * STRIP_PITCH + shift + 0.6)

    # MRC2 is centred on MRC1 and a half pitch off, so its summing-node stubs fall between those of MRC1
    left = dict(buses, VDD=buses["VDD_LEFT"])
    right = dict(buses, VDD=buses["VDD_RIGHT"])
    dummies = strips(drawing, mrc1_x, y0, MRC1_W, [MRC1_L], MRC1_ORDER, "left", MRC1_NETS, left, ring[0] + 0.25)
    dummies += strips(drawing, mrc2_x, y0 + shift, MRC2_W, [MRC2_L] * MRC2_SEGMENTS, MRC2_ORDER,
                      "right", MRC2_NETS, right, ring[2] - 0.25)

    # p-tap ring on VCM, with the dummies tied to their tap rows
    drawing.ring(*ring, 0.5, "p")
    for sx0, sy0, sx1, sy1 in dummies:
        drawing.box("met1", sx0, sy0 - 0.85, sx1, sy1 + 0.44)

    # deep n-well with its n-well ring on VDD
    dnw = (ring[0] - 1.6, ring[1] - 1.6, ring[2] + 1.6, ring[3] + 1.6)
    drawing.box("dnwell", *dnw)
    outer = (dnw[0] - 0.4, dnw[1] - 0.4, dnw[2] + 0.4, dnw[3] + 0.4)
    for box in ((outer[0], outer[1], outer[2], dnw[1] + 1.03), (outer[0], dnw[3] - 1.03, outer[2], outer[3]),
                (outer[0], outer[1], dnw[0] + 1.03, outer[3]), (dnw[2] - 1.03, outer[1], outer[2], outer[3])):
        drawing.box("nwell", *box)
    drawing.ring(dnw[0] - 0.1, dnw[1] - 0.1, dnw[2] + 0.1, dnw[3] + 0.1, 0.6, "n")
    for net in ("VDD_LEFT", "VDD_RIGHT"):
        for y in (dnw[1] + 0.2, dnw[3] - 0.2):
            drawing.via1(buses[net], y)
    return buses, ring, outer


# INPUT PAIR
PAIR_ROW_PITCH = PAIR_FINGER_W + 2.6
PAIR_UNIT_PITCH = 2 * PAIR_L + 0.58
SIDE = 1.0                                          # spacing of the vertical met3 buses beside an array


def pair_pattern(row, units):
    """Units of one row, A (SUMP side) and B (SUMN side), in ABBA order that alternates from row to row."""
    first, second = ("A", "B") if row % 2 == 0 else ("B", "A")
    return [(first, second, second, first)[index % 4] for index in range(units)]


def unit_fingers(pattern, nets, source, dummies=(True, True)):
    """Columns and gates of a row of 2-finger units that share their sources.

    nets maps a unit name to (drain, gate, head). A dummy finger tied to the source closes the left and the
    right end where dummies says so.
    """
    columns, gates = [source], []
    if dummies[0]:
        gates.append(("DUMMY", "up"))
        columns.append(source)
    for unit in pattern:
        drain, gate, head = nets[unit]
        gates += [(gate, head), (gate, head)]
        columns += [drain, source]
    if dummies[1]:
        gates.append(("DUMMY", "up"))
        columns.append(source)
    return columns, gates


def segment_width(units, dummies):
    """Width of one diffusion segment of 2-finger units with the dummies asked for."""
    return 0.29 + units * PAIR_UNIT_PITCH + sum(dummies) * (PAIR_L + 0.29)


def segmented_width(units):
    """Width of a pair row: segments of SEGMENT_UNITS between n-tap columns, dummies at the two ends."""
    counts = [min(SEGMENT_UNITS, units - start) for start in range(0, units, SEGMENT_UNITS)]
    last = len(counts) - 1
    return 0.4 + sum(0.8 + segment_width(count, (index == 0, index == last)) + 0.4
                     for index, count in enumerate(counts))


def segmented_row(drawing, x0, middle, width, pattern, nets, source):
    """A pair row: segments of 2-finger units with an n-tap column on the source net before, between and
    after them, so that every finger lies within 15 um of a tap. Returns columns, heads and the box."""
    columns, heads = [], []
    y0, y1 = middle - width / 2, middle + width / 2
    x = x0
    segments = [pattern[start:start + SEGMENT_UNITS] for start in range(0, len(pattern), SEGMENT_UNITS)]
    for index, segment in enumerate(segments):
        drawing.tap(x, y0, x + 0.4, y1, "n")
        columns.append((x + 0.2, source))
        x += 0.8
        fingers = unit_fingers(segment, nets, source, (index == 0, index == len(segments) - 1))
        segment_columns, segment_heads, box = finger_row(drawing, x, middle, width, PAIR_L, "p", *fingers)
        columns += segment_columns
        heads += segment_heads
        x = box[2] + 0.4
    drawing.tap(x, y0, x + 0.4, y1, "n")
    columns.append((x + 0.2, source))
    return columns, heads, (x0, y0, x + 0.4, y1)


def finger_row(drawing, x0, middle, width, length, kind, column_nets, gate_nets):
    """One diffusion strip of single fingers that share their contact columns.

    column_nets holds one net a column, gate_nets one (net, head) a finger. Adjacent fingers with the same
    net and head share a poly head. A finger whose net is DUMMY is tied to its outer column. Returns the
    columns as (x, net), the heads as (x0, x1, y, net) and the strip's box.
    """
    if len(column_nets) != len(gate_nets) + 1:
        raise ValueError("a finger row needs one column more than it has fingers")
    columns, heads = [], []
    x, index = x0, 0
    while index < len(gate_nets):
        net, head = gate_nets[index]
        run = 1
        while net != "DUMMY" and index + run < len(gate_nets) and gate_nets[index + run] == (net, head):
            run += 1
        lengths = [length] * run
        unit_columns, gates, row, extent = drawing.mos(x, middle, width, lengths, [True] * (run - 1), kind, head)
        for offset, span in enumerate(unit_columns):
            columns.append((sum(span) / 2, column_nets[index + offset]))
        if net == "DUMMY":
            outer = unit_columns[0] if index == 0 else unit_columns[-1]
            if index == 0:
                drawing.box("met1", outer[0] + 0.03, extent[3] - 0.5, gates[0][1] - 0.2, row[1] + 0.03)
            else:
                drawing.box("met1", gates[0][0] + 0.2, extent[3] - 0.5, outer[1] - 0.03, row[1] + 0.03)
        else:
            heads.append((gates[0][0], gates[-1][1], sum(row) / 2, net))
        x = extent[2] - 0.29
        index += run
    return columns, heads, (x0, middle - width / 2, x + 0.29, middle + width / 2)


def row_lines(drawing, columns, heads, box, lines, head_lines, reach):
    """Horizontal met2 lines of one row, with vias to their columns and heads.

    lines maps a net to its line's y inside the row; head_lines maps a gate net to the y of its heads.
    reach maps every net to the x where its line ends (a side bus), with a via2 there.
    """
    for net, y in list(lines.items()) + list(head_lines.items()):
        buses = reach[net] if isinstance(reach[net], (tuple, list)) else (reach[net],)
        start, stop = min([box[0], *buses]), max([box[2], *buses])
        drawing.wire("met2", start, y, stop, y, 0.4 if net in lines else 0.3)
        for bus in buses:
            drawing.via2(bus, y)
    for x, net in columns:
        drawing.via1(x, lines[net])
    for x0, x1, y, net in heads:
        drawing.via1((x0 + x1) / 2, y)


def tap_strip(drawing, x0, x1, y, buses, kind="n"):
    """A tap strip on its well's net, tied through via1 and via2 to met3 buses at the given x."""
    drawing.tap(x0, y - 0.2, x1, y + 0.2, kind)
    ends = (x0 + 0.4, x1 - 0.4)
    for end in ends:
        drawing.via1(end, y)
    for bus in buses:
        end = min(ends, key=lambda x: abs(x - bus))
        drawing.wire("met2", bus, y, end, y, 0.3)
        drawing.via2(bus, y)


def pair(drawing, x0, y0, buses):
    """The input pair rows and, beside the first row in its own n-well, the load-bias replica. Returns the
    box."""
    width = PAIR_FINGER_W
    row_width = segmented_width(PAIR_UNITS_A_ROW)
    pair_nets = {"A": ("O1P", "SUMP", "up"), "B": ("O1N", "SUMN", "down")}
    replica_nets = {"A": ("BIAS", "SUMP", "up"), "B": ("BIAS", "SUMN", "down")}
    replica_x = x0 + row_width + 3.0

    # pair rows between n-tap strips on TAIL; the replica shares the first row's head lines
    y = y0
    right = replica_x
    for row in range(PAIR_ROWS):
        tap_strip(drawing, x0, x0 + row_width, y + 0.2, buses["TAIL"])
        middle = y + 1.3 + width / 2
        columns, heads, box = segmented_row(drawing, x0, middle, width, pair_pattern(row, PAIR_UNITS_A_ROW),
                                            pair_nets, "TAIL")
        lines = {"TAIL": middle - width / 4, "O1P": middle, "O1N": middle + width / 4}
        if row == 0:
            replica_columns, replica_heads, replica_box = segmented_row(
                drawing, replica_x, middle, width, pair_pattern(0, 2 * REPLICA_UNITS), replica_nets,
                "REPLICA_TAIL")
            row_lines(drawing, replica_columns, [], replica_box,
                      {"REPLICA_TAIL": middle - width / 8, "BIAS": middle + width / 8}, {}, buses)
            drawing.box("nwell", replica_x - 0.6, replica_box[1] - 0.6, replica_box[2] + 0.6, replica_box[3] + 0.6)
            heads += replica_heads
            box = (box[0], box[1], replica_box[2], box[3])
            right = replica_box[2]
        row_lines(drawing, columns, heads, box, lines, {"SUMP": box[3] + 0.325, "SUMN": box[1] - 0.325}, buses)
        y += PAIR_ROW_PITCH
    tap_strip(drawing, x0, x0 + row_width, y + 0.2, buses["TAIL"])
    drawing.box("nwell", x0 - 0.6, y0 - 0.6, x0 + row_width + 0.6, y + 1.0)
    return (x0, y0, right, y + 1.0)


# TAIL
def tail(drawing, x0, y0, buses):
    """The tail sources and the replica's, 2-finger units on VBP that share VDD, in one n-well."""
    units = TAIL_DEVICES // 2
    pattern = ["T"] * (units // 2) + ["R"] + ["T"] * (units - units // 2)
    fingers = unit_fingers(pattern, {"T": ("TAIL", "VBP", "up"), "R": ("REPLICA_TAIL", "VBP", "up")}, "VDD")
    middle = y0 + 1.3 + TAIL_W / 2
    columns, heads, box = finger_row(drawing, x0, middle, TAIL_W, TAIL_L, "p", *fingers)
    lines = {"VDD": middle - 0.6, "TAIL": middle, "REPLICA_TAIL": middle + 0.6}
    row_lines(drawing, columns, heads, box, lines, {"VBP": box[3] + 0.325}, buses)
    top = box[3] + 1.5
    tap_strip(drawing, x0, box[2], y0 + 0.2, buses["VDD"])
    tap_strip(drawing, x0, box[2], top - 0.2, buses["VDD"])
    top = start_up(drawing, x0, top + 0.4, buses) + 0.6
    tap_strip(drawing, x0, box[2], top - 0.2, buses["VDD"])
    drawing.box("nwell", x0 - 0.6, y0 - 0.6, box[2] + 0.6, top + 0.4)
    return (x0, y0, box[2], top + 0.4)


# LOADS
LOAD_ROWS = [("P", True), ("N", True), ("N", False), ("P", False), ("P", False), ("N", False)]  # side, trimmed
LOADS_A_ROW = 6
SIDES = {"P": ("O1P", "DEGEN_P", "TRIM_P"), "N": ("O1N", "DEGEN_N", "TRIM_N")}


def loads(drawing, x0, y0, buses):
    """The first-stage loads in rows of fingers that share drain and source columns, each trim finger at the
    start of its row on its own source, then the bias diodes, with p-tap strips on VSS between the rows.
    Returns the block's box."""
    rows = []
    for side, trimmed in LOAD_ROWS:
        drain, source, trim = SIDES[side]
        columns = [source, drain] * (LOADS_A_ROW // 2) + [source]
        gates = [("BIAS", "up")] * LOADS_A_ROW
        if trimmed:
            columns = [trim] + [drain, source] * (LOADS_A_ROW // 2) + [drain]
            gates = [("VCMFB", "down")] + gates
        rows.append((columns, gates))
    rows.append((["BIAS_DEGEN", "BIAS"] * (BIAS_DIODES // 2) + ["BIAS_DEGEN"], [("BIAS", "up")] * BIAS_DIODES))
    width = (LOADS_A_ROW + 1) * (LOAD_L + 0.29) + 0.29
    y, right = y0, x0
    for columns_nets, gates in rows:
        tap_strip(drawing, x0, x0 + width, y + 0.2, buses["VSS"], "p")
        middle = y + 1.3 + LOAD_W / 2
        columns, heads, box = finger_row(drawing, x0, middle, LOAD_W, LOAD_L, "n", columns_nets, gates)
        nets = list(dict.fromkeys(columns_nets))
        step = 0.8 if len(nets) == 3 else 1.2
        lines = {net: middle + (index - (len(nets) - 1) / 2) * step for index, net in enumerate(nets)}
        head_lines = {net: (box[3] + 0.325 if head == "up" else box[1] - 0.325) for net, head in gates}
        row_lines(drawing, columns, heads, box, lines, head_lines, buses)
        right = max(right, box[2])
        y = box[3] + 1.3
    tap_strip(drawing, x0, x0 + width, y + 0.2, buses["VSS"], "p")
    return (x0, y0, max(right, x0 + width), y + 0.4)


# START-UP PULL-UPS
def start_up(drawing, x0, y0, buses):
    """The two series pull-up stacks from VDD into the first-stage outputs, gates on VBP. They sit in the
    tail's n-well. Returns the top edge."""
    y = y0
    for output in ("O1P", "O1N"):
        middle = y + 1.6
        columns, gates, row, extent = drawing.mos(x0, middle, START_W, [START_L] * START_SEGMENTS,
                                                  [False] * (START_SEGMENTS - 1), "p")
        for (left, right), net, line in ((columns[0], "VDD", y + 0.3), (columns[-1], output, y + 0.9)):
            x = (left + right) / 2
            drawing.wire("met1", x, middle, x, line, 0.23)
            drawing.via1(x, line)
            bus = buses[net][0]
            drawing.wire("met2", x, line, bus, line, 0.3)
            drawing.via2(bus, line)
        head = sum(row) / 2
        drawing.via1((gates[0][0] + gates[-1][1]) / 2, head)
        drawing.wire("met2", (gates[0][0] + gates[-1][1]) / 2, head, buses["VBP"][0], head, 0.3)
        drawing.via2(buses["VBP"][0], head)
        y = row[1] + 0.6
    return y


# DEGENERATION RESISTORS
HEAD = 2.16                                         # poly beyond the body, for the 2.0 um contact slots


def resistor_bar(drawing, x0, y0, width, length):
    """One res_high_po bar standing on y0, with its contact heads. Returns the heads' met1 boxes."""
    x1, y1 = x0 + width, y0 + length
    drawing.box("poly", x0, y0 - HEAD, x1, y1 + HEAD)
    drawing.box("polyres", x0, y0, x1, y1)
    slots = max(1, int((width - 0.35) // 0.71) + 1)
    span = slots * 0.19 + (slots - 1) * 0.52
    heads = []
    for bottom, top in ((y0 - 2.08, y0 - 0.08), (y1 + 0.08, y1 + 2.08)):
        left = x0 + (width - span) / 2
        for index in range(slots):
            slot_x = left + index * 0.71
            drawing.box("licon", slot_x, bottom, slot_x + 0.19, top)
        li_bottom, li_top = (y0 - HEAD, y0 + 0.08) if bottom < y0 else (y1 - 0.08, y1 + HEAD)
        drawing.box("li", x0, li_bottom, x1, li_top)
        drawing.cuts("mcon", x0 + 0.11, li_bottom + 0.11, x1 - 0.11, li_top - 0.11, 0.17, 0.19)
        box = (x0 + 0.05, li_bottom + 0.025, x1 - 0.05, li_top - 0.03)
        drawing.box("met1", *box)
        heads.append(box)
    return heads


def resistors(drawing, x0, y0, resistors_spec, length, pitch, reverse=False):
    """Resistors in series-connected bars of one length, interleaved bar by bar in the order given.

    resistors_spec lists (name, width, bars, jumper layer). Each resistor's first bar starts at its bottom
    head and its last bar ends on VSS. Returns each resistor's two terminal boxes in met1 and the block's box.
    """
    order = []
    for index in range(max(spec[2] for spec in resistors_spec)):
        order += [spec for spec in resistors_spec if index < spec[2]]
    heads = {spec[0]: [] for spec in resistors_spec}
    for index, spec in enumerate(order):
        slot = len(order) - 1 - index if reverse else index
        heads[spec[0]].append(resistor_bar(drawing, x0 + slot * pitch, y0, spec[1], length))
    x1 = x0 + (len(order) - 1) * pitch + max(spec[1] for spec in resistors_spec)
    for name, width, bars, layer in resistors_spec:
        offset = 0.6 if layer == "met1" else 1.2
        for index in range(bars - 1):
            end = 1 if index % 2 == 0 else 0
            first, second = heads[name][index][end], heads[name][index + 1][end]
            y = (first[3] + offset) if end == 1 else (first[1] - offset)
            for box in (first, second):
                x = (box[0] + box[2]) / 2
                edge = box[3] if end == 1 else box[1]
                if layer == "met1":
                    drawing.wire("met1", x, edge, x, y, 0.3)
                else:
                    drawing.via1(x, (box[1] + box[3]) / 2)
                    drawing.wire("met2", x, (box[1] + box[3]) / 2, x, y, 0.3)
            drawing.wire(layer, (first[0] + first[2]) / 2, y, (second[0] + second[2]) / 2, y, 0.3)
    terminals = {name: (heads[name][0][0], heads[name][-1][0 if bars % 2 == 0 else 1])
                 for name, width, bars, layer in resistors_spec}
    box = (x0, y0 - HEAD, x1, y0 + length + HEAD)
    drawing.box("rpm", box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2)
    drawing.box("psdm", box[0] - 0.11, box[1] - 0.11, box[2] + 0.11, box[3] + 0.11)
    drawing.box("npc", box[0] - 0.095, box[1] - 0.095, box[2] + 0.095, box[3] + 0.095)
    return terminals, box


# CORE
LEFT = ["TAIL", "O1P", "SUMP", "VDD", "VBP", "DEGEN_P", "TRIM_P", "BIAS_DEGEN", "VSS"]
RIGHT = ["TAIL", "O1N", "SUMN", "REPLICA_TAIL", "BIAS", "VCMFB", "DEGEN_N", "TRIM_N", "VSS"]
PORTS_BELOW = ["O1P", "O1N", "VBP", "VCMFB", "VDD", "VSS"]


def terminal(drawing, head, y, bus):
    """A resistor terminal: via1 on its met1 head, met2 down to y, then across to a met3 bus."""
    x, centre = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
    drawing.via1(x, centre)
    drawing.wire("met2", x, centre, x, y, 0.3)
    drawing.wire("met2", x, y, bus, y, 0.3)
    drawing.via2(bus, y)


def core():
    drawing = Drawing("anolevel_core")
    row_width = segmented_width(PAIR_UNITS_A_ROW) + 3.0 + segmented_width(2 * REPLICA_UNITS)
    buses = {}
    for index, net in enumerate(LEFT):
        buses.setdefault(net, []).append(-(index + 1) * SIDE)
    for index, net in enumerate(RIGHT):
        buses.setdefault(net, []).append(row_width + (index + 1) * SIDE)
    buses = {net: tuple(xs) for net, xs in buses.items()}

    # degeneration resistors between two p-tap strips on VSS
    tap_strip(drawing, 0, row_width, 0.2, buses["VSS"], "p")
    x, bottom, top = 1.0, 6.0 + HEAD, 0.0
    ends = []
    for index, (name, width, length, bars, side) in enumerate(RESISTORS):
        spec = [(name, width, bars, "met1")]
        terminals, box = resistors(drawing, x, bottom, spec, length / bars, width + 0.6, reverse=(side == "right"))
        head, ground = terminals[name]
        # lines nearer their bus run higher, so that none crosses another's drop
        rank = index if side == "left" else len(RESISTORS) - 1 - index
        terminal(drawing, head, 5.4 - 0.6 * rank, buses[name][0])
        ends.append((ground, bars % 2 == 1))
        top = max(top, box[3])
        x = box[2] + 2.0
    resistor_top = top + 1.5
    for ground, at_top in ends:
        middle = (ground[0] + ground[2]) / 2
        drawing.wire("met1", middle, ground[3] if at_top else ground[1], middle,
                     resistor_top + 0.2 if at_top else 0.2, 0.4)

    # loads, tail, pair and replica
    load_box = loads(drawing, 0, resistor_top, buses)
    tail_box = tail(drawing, 0, load_box[3] + 2.0, buses)
    pair_box = pair(drawing, 0, tail_box[3] + 2.0, buses)

    # quads, with their summing nodes and VDD brought down to the side buses
    quad_buses, ring, outer = quads(drawing, 6.0, pair_box[3] + 7.8)
    joins = {"SUMP": pair_box[3] + 1.0, "SUMN": pair_box[3] + 1.6, "VDD_LEFT": pair_box[3] + 2.4}
    targets = {"SUMP": buses["SUMP"][0], "SUMN": buses["SUMN"][0], "VDD_LEFT": buses["VDD"][0]}
    for net, y in joins.items():
        x = quad_buses[net]
        drawing.wire("met2", x, y, x, outer[3], 0.4)
        drawing.wire("met2", x, y, targets[net], y, 0.4)
        drawing.via2(targets[net], y)
    top = outer[3] + 2.0
    for net in ("V1", "INN", "INP", "OUTP", "OUTN", "VDD_RIGHT", "V2"):
        x = quad_buses[net]
        drawing.wire("met2", x, outer[1], x, top, 0.4)
        drawing.label("met2", net.replace("_RIGHT", ""), x, top - 0.3)
    drawing.label("met1", "VCM", (ring[0] + ring[2]) / 2, ring[3] - 0.25)

    # side buses from the bottom to the quads, ports labelled at the bottom
    for net, xs in buses.items():
        for x in xs:
            upper = joins["VDD_LEFT"] if net == "VDD" else joins.get(net, pair_box[3])
            drawing.wire("met3", x, 0.2, x, upper, 0.6)
            if net in PORTS_BELOW:
                drawing.label("met3", net, x, 0.5)
    return drawing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path, help="GDS file to write")
    args = parser.parse_args()
    if args.gds.suffix != ".gds":
        sys.exit(f"anolevel_core: {args.gds} is not a .gds path")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(core().cell)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()

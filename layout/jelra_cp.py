import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "lvtn": (125, 44), "met2.label": (69, 5), "met2.pin": (69, 16),
}
PORTS = "vdd vss ib up dn hold vmid trim0 trim1 trim2 out".split()

PITCH = 0.5      # met1 track pitch inside a row
GAP = 0.9        # diffusion gap between columns, room for the gate contact
BUS = 0.6        # met2 spine pitch in the buses
SINK = 1.264     # sink unit width
REFERENCE = 1.21 # sink reference and buffer tail unit width
LEG = 1.33       # trim leg unit width, the widest, so it sets the sink array's pitch
SOURCE = 0.29    # diffusion beyond a gate: contact and its enclosures

# inside a region the switching nets take the tracks nearest to the contacts, the up gate's output first,
# and the steered nodes the furthest, with quiet nets between them
STEERED = ["out", "dump", "upc", "dnc"]
SWITCHED = ["upb", "upt", "dnt", "upa", "dna", "up", "dn", "upout", "updump", "dnout", "dndump", "dno0", "gups0", "ddn0"]


def order(nets, level):
    steered = [net for net in nets if net in STEERED]
    quiet = [net for net in nets if net not in STEERED and net not in SWITCHED]
    switched = sorted((net for net in nets if net in SWITCHED), key=SWITCHED.index)
    if level and switched:
        return switched + quiet + steered
    return steered + quiet + switched[::-1]


# met2 spines in two buses, listed outwards from the rows. the steered nodes and the supplies run east,
# next to the pairs, and the static controls west. up and dn come up from the south edge into their own
# drive rows, so that no switching net crosses a pair.
EAST = ["vdd", "upc", "out", "dump", "dnc", "vss", "vbp", "ib", "vbnc", "vbn", "pt", "pb", "pc", "bx", "vmid"]
WEST = ["gate0", "gate1", "gate2", "trim0", "trim1", "trim2", "holdb", "hold"]
INPUTS = ["dn", "up"]  # down row, up row

# sink columns west to east: D dummy, C sink unit, R reference unit, 0 1 2 trim leg units.
# each column stacks a mirror unit under its cascode. the order is mirrored about the middle
# column, the one leg 0 unit, so every group has its centroid on that axis. the reference units
# stand 6 or 7 columns apart over the whole array.
SINK_ORDER = "DCCCRCCC2CCRCC1CCRCC2CCCRCC0CCRCCC2CCRCC1CCRCC2CCCRCCCD"

# up mirror in two tiers, each column a source unit under its cascode: C output, R up reference,
# M sink reference feed. the second tier swaps R and M to cross-couple them. O columns east of
# the dummies hold two units each of the dump buffer's pull-up.
UP_ORDER = ("DCCCCRMMRCCCCDOOOO", "DCCCCMRRMCCCCDOOO")

# top plate, bottom plate, capm side, south-west corner of its met3, y of its met4 lane (none: straight east)
MIMS = [
    ("vbn", "vss", 40, 0.0, 0.0, 45.5), ("vbnc", "vss", 20, 43.0, 20.0, 44.6), ("dump", "vss", 42, 80.0, 0.0, None),
    ("vbp", "vdd", 40, 0.0, 62.7, 46.4), ("ib", "vdd", 20, 43.0, 66.0, 47.3), ("bx", "dump", 32, 66.0, 66.0, None),
]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("jelra_cp")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return int(round(value * 200)) * 5


def snap(value):
    return grid(value) / 1000


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def centred(layer, centre, width, y0, y1):
    left = snap(centre - width / 2)
    rect(layer, left, y0, left + width, y1)


# cut, its size, and the pad drawn on the layers below and above
CUTS = {
    "mcon": (0.17, ("li", 0.33), ("met1", 0.29)),
    "via": (0.15, ("met1", 0.32), ("met2", 0.32)),
    "via2": (0.2, ("met2", 0.37), ("met3", 0.5)),
    "via3": (0.2, ("met3", 0.5), ("met4", 0.5)),
}
LEVELS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def stack(x, y, low, high):
    for level in LEVELS[LEVELS.index(low):LEVELS.index(high)]:
        cut, size, below, above = CUT_ABOVE[level], *CUTS[CUT_ABOVE[level]]
        square(cut, x, y, size)
        square(below[0], x, y, below[1])
        square(above[0], x, y, above[1])


def licons(x0, y0, x1, y1, margin_x, margin_y):
    def positions(a, b, margin):
        count = max(1, int((b - a - 2 * margin - 0.17) / 0.34 + 1e-6) + 1)
        start = snap((a + b) / 2 - (0.17 + 0.34 * (count - 1)) / 2)
        return [start + 0.085 + 0.34 * i for i in range(count)]
    xs = positions(x0, x1, margin_x)
    ys = positions(y0, y1, margin_y)
    for x in xs:
        for y in ys:
            square("licon", x, y, 0.17)
    rect("li", xs[0] - 0.165, ys[0] - 0.085, xs[-1] + 0.165, ys[-1] + 0.085)


def band(x0, x1, y, kind, tracks):
    rect("tap", x0, y - 0.25, x1, y + 0.25)
    rect("nsdm" if kind == "p" else "psdm", x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)
    licons(x0, y - 0.25, x1, y + 0.25, 0.12, 0.06)
    x = x0 + 0.4
    while x < x1 - 0.3:
        square("mcon", x, y, 0.17)
        x += 0.68
    tracks.append(("vdd" if kind == "p" else "vss", y, x0, x1, "band"))


class Column:
    def __init__(self, code, kind, widths, nodes, gates, lengths=None, lvt=False, west=False):
        self.code, self.kind, self.widths, self.nodes, self.gates = code, kind, widths, nodes, gates
        self.lengths, self.lvt, self.west = lengths, lvt, west
        self.width = max(widths) if widths else 0.5


# a gate contact on the west side needs a gap of its own after one on the east side
def turned(previous, column):
    return column.west and previous is not None and previous.code != "T" and not previous.west


def tap(net, kind):
    return Column("T", kind, [], [net], [])


# a row is columns of stacked devices. every diffusion node and gate meets its net on a met1
# track that runs over the diffusion region it belongs to (gates: the region above them).
# a column may have shorter gates than its row, and its diffusion then starts at its own gate.
class Row:
    def __init__(self, y, lengths, groups, east=()):
        self.contacts = {}
        self.lengths = lengths
        self.groups = list(groups) + list(east)
        self.east = len(groups) if east else None
        groups = self.groups
        levels = len(lengths)
        self.nets = [[] for _ in range(levels + 1)]
        for group in groups:
            for column in group:
                if column.code == "T":
                    continue
                for level, net in enumerate(column.gates):
                    self.add(level + 1, net)
                for level, net in enumerate(column.nodes):
                    self.add(level, net)
        for group in groups:
            for column in group:
                if column.code == "T":
                    self.add(0, column.nodes[0])

        # region and gate heights, south to north
        self.track_y = []
        self.gate_y = []
        cursor = y
        self.y0 = y
        for level, nets in enumerate(self.nets):
            nets = order(nets, level)
            cursor += 0.35 - PITCH
            self.track_y.append({})
            for index, net in enumerate(nets):
                # a free track between two switching nets, and where the kind of net changes
                kinds = [(name in STEERED) - (name in SWITCHED) for name in nets[index - 1:index + 1]]
                spaced = index and (kinds[0] != kinds[1] or net in SWITCHED)
                cursor += PITCH * (2 if spaced else 1)
                self.track_y[-1][net] = cursor
            cursor += 0.5 if level < levels else 0.35
            if level < levels:
                self.gate_y.append(cursor)
                cursor += lengths[level]
        self.y1 = cursor

    def add(self, level, net):
        if net not in self.nets[level]:
            self.nets[level].append(net)

    def length(self, column, level):
        return column.lengths[level] if column.lengths else self.lengths[level]

    def region(self, level, column):
        bottom = self.gate_y[level - 1] + self.length(column, level - 1) if level else self.y0
        ceiling = self.gate_y[level] if level < len(self.gate_y) else self.y1
        return bottom, ceiling

    def width(self, groups):
        extra = sum(GAP for group in groups for previous, column in zip(group, group[1:]) if turned(previous, column))
        return sum(column.width + GAP for group in groups for column in group) + 0.8 * len(groups) - GAP - 0.8 + extra

    def place(self, x, right=None):
        self.x0 = x
        for number, group in enumerate(self.groups):
            if number == self.east and right is not None:
                x = right - self.width(self.groups[number:])
            for previous, column in zip([None] + group, group):
                if turned(previous, column):
                    x += GAP
                column.x = x
                x += column.width + GAP
            x += 0.8
        self.x1 = x - GAP - 0.8
        return self.x1

    def draw(self, tracks):
        previous_well = None
        for group in self.groups:
            kind = group[-1].kind
            reach = 1.5 if kind == "p" and len(self.groups) > 1 else 0.8
            implant = "nsdm" if kind == "n" else "psdm"
            columns = [c for c in group if c.code != "T"]
            left, right = columns[0].x - 0.125, columns[-1].x + columns[-1].width + 0.125
            rect(implant, left, self.y0 - 0.125, right, self.y1 + 0.125)
            x0, x1 = group[0].x, group[-1].x + group[-1].width
            if kind == "p":
                # neighbouring pmos groups share one well
                west = previous_well if previous_well is not None else x0 - 0.3
                rect("nwell", west, self.y0 - reach - 0.55, x1 + 0.3, self.y1 + reach + 0.55)
            previous_well = x1 + 0.3 if kind == "p" else None
            for y in (self.y0 - reach, self.y1 + reach):
                band(x0, x1, y, kind, tracks)
            for column in group:
                if column.code == "T":
                    self.draw_tap(column, reach)
                else:
                    self.draw_column(column, tracks)

            # the low-threshold devices of a group stand together under one lvtn shape
            lvt = [column for column in group if column.lvt]
            if lvt:
                rect("lvtn", lvt[0].x - 0.3, self.y0 - 0.2, lvt[-1].x + lvt[-1].width + 0.3, self.y1 + 0.2)

        for (level, net), xs in self.contacts.items():
            tracks.append((net, self.track_y[level][net], min(xs) - 0.3, max(xs) + 0.3, self))

    def draw_tap(self, column, reach):
        x0, x1 = column.x, column.x + column.width
        rect("tap", x0, self.y0, x1, self.y1)
        rect("nsdm" if column.kind == "p" else "psdm", x0 - 0.125, self.y0 - reach, x1 + 0.125, self.y1 + reach)
        licons(x0, self.y0, x1, self.y1, 0.06, 0.06)
        net = column.nodes[0]
        for level, ys in enumerate(self.track_y):
            if net in ys:
                square("mcon", (x0 + x1) / 2, ys[net], 0.17)
                self.contacts.setdefault((level, net), []).append((x0 + x1) / 2)

    def draw_column(self, column, tracks):
        centre = snap(column.x + column.width / 2)
        head = column.x - 0.36 if column.west else column.x + column.width + 0.36
        gates = len(column.gates)

        # gates and their contacts, each taken up to its track in the region above
        for level, net in enumerate(column.gates):
            y0, length, width = self.gate_y[level], self.length(column, level), column.widths[level]
            centred("diff", centre, width, y0, y0 + length)
            if column.west:
                rect("poly", head, y0, snap(centre - width / 2) + width + 0.13, y0 + length)
            else:
                rect("poly", snap(centre - width / 2) - 0.13, y0, head, y0 + length)
            middle = y0 + length / 2
            rect("poly", head - 0.165, middle - 0.135, head + 0.165, middle + 0.135)
            square("licon", head, middle, 0.17)
            square("npc", head, middle, 0.37)
            square("li", head, middle, 0.33)
            track = self.track_y[level + 1][net]
            rect("li", head - 0.085, middle, head + 0.085, track + 0.085)
            square("mcon", head, track, 0.17)
            self.contacts.setdefault((level + 1, net), []).append(head)

        # diffusion nodes: one contact row beside each gate, so the junctions stay as small as in the
        # schematic, and li from there to the node's track
        for level, net in enumerate(column.nodes):
            bottom, ceiling = self.region(level, column)
            parts = []
            if level:
                parts.append((bottom, bottom + SOURCE, column.widths[level - 1]))
            if level < gates:
                parts.append((ceiling - SOURCE, ceiling, column.widths[level]))
            if len(parts) == 2 and parts[1][0] - parts[0][1] < 0.3:
                split = (bottom + ceiling) / 2
                parts = [(bottom, split, parts[0][2]), (split, ceiling, parts[1][2])]
            for y0, y1, width in parts:
                centred("diff", centre, width, y0, y1)
                licons(snap(centre - width / 2), y0, snap(centre - width / 2) + width, y1, 0.06, 0.06)
            track = self.track_y[level][net]
            low = min([track - 0.085] + [y0 + 0.06 for y0, y1, width in parts])
            high = max([track + 0.085] + [y1 - 0.06 for y0, y1, width in parts])
            rect("li", centre - 0.165, low, centre + 0.165, high)
            square("mcon", centre, track, 0.17)
            self.contacts.setdefault((level, net), []).append(centre)


def sink(code):
    if code == "D":
        column = Column(code, "n", [SINK, SINK], ["vss"] * 3, ["vss"] * 2)
    elif code == "C":
        column = Column(code, "n", [SINK, SINK], ["vss", "nt", "dnc"], ["vbn", "vbnc"])
    elif code == "R":
        column = Column(code, "n", [REFERENCE, REFERENCE], ["vss", "na", "vbn"], ["vbn", "vbnc"])
    else:
        column = Column(code, "n", [LEG, LEG], ["vss", f"lt{code}", "dnc"], ["vbn", f"gate{code}"])
    column.width = LEG
    return column


def source(code):
    nodes = {"D": ["vdd"] * 3, "C": ["vdd", "pt", "upc"], "R": ["vdd", "pb", "vbp"], "M": ["vdd", "pc", "vbnc"],
             "O": ["vdd", "dump", "vdd"]}[code]
    gates = {"D": ["vdd"] * 2, "O": ["vbp"] * 2}.get(code, ["vbp", "ib"])
    return Column(code, "p", [6, 6], nodes, gates)


def single(kind, width, low, gate, high, length=None, lvt=False, west=False):
    return Column("S", kind, [width], [low, high], [gate], None if length is None else [length], lvt, west)


# hold and trim polarity, trim gates
STATIC_P = [tap("vdd", "p"), single("p", 1, "vdd", "hold", "holdb")]
STATIC_P += [single("p", 1, "vdd", f"trim{k}", f"trimb{k}") for k in range(3)]
STATIC_P += [single("p", 1, "vbnc", f"trimb{k}", f"gate{k}") for k in range(3)]
STATIC_N = [single("n", 0.5, "vss", "hold", "holdb")]
STATIC_N += [single("n", 0.5, "vss", f"trim{k}", f"trimb{k}") for k in range(3)]
STATIC_N += [single("n", 0.5, "vbnc", f"trim{k}", f"gate{k}") for k in range(3)]
STATIC_N += [single("n", 0.5, "vss", f"trimb{k}", f"gate{k}") for k in range(3)]
STATIC_N += [tap("vss", "n")]

# up and down drive, each chain in its own row from its input to its pair and the hold switch at the
# east end. the devices are single columns, oriented so that each switching net keeps one track. each
# row has an nmos and a pmos group for each stage, which keeps the first stage's outputs off the second
# stage and shortens upt and dnt. a device marked west takes its gate contact on the west side, where
# the net that drives it arrives, so that the track ends at the device instead of crossing it.
UP_FIRST_N = [
    tap("vss", "n"),
    single("n", 4, "gups0", "holdb", "vss"), single("n", 2, "gups0", "up", "upb"),
    single("n", 2, "vss", "upb", "upa"), single("n", 2, "upt", "vdd", "upb"),
]
UP_FIRST_P = [
    single("p", 3, "vdd", "up", "upb", west=True), single("p", 1, "vdd", "holdb", "upb"),
    single("p", 4, "upt", "vss", "upb"), single("p", 4, "vdd", "upb", "upa", west=True),
]
UP_SECOND_N = [single("n", 4, "vss", "upt", "updump", west=True), single("n", 4, "vss", "upa", "upout", west=True)]
UP_SECOND_P = [
    single("p", 8, "vdd", "upt", "updump", west=True), single("p", 8, "vdd", "upa", "upout", west=True),
    single("p", 16, "upc", "updump", "dump", west=True), single("p", 16, "upc", "upout", "out", west=True),
    single("p", 4, "vmid", "holdb", "out", west=True),
    tap("vdd", "p"),
]
DOWN_FIRST_P = [
    tap("vdd", "p"),
    single("p", 2, "vdd", "dn", "dna"), single("p", 2, "dnt", "vss", "dn"),
]
DOWN_FIRST_N = [single("n", 1, "vss", "dn", "dna"), single("n", 1, "dnt", "vdd", "dn")]
DOWN_SECOND_P = [
    single("p", 10, "dno0", "dna", "vdd"), single("p", 10, "dno0", "hold", "dnout"),
    single("p", 1, "vdd", "holdb", "dndump"), single("p", 1.5, "vdd", "dnt", "dndump"),
]
DOWN_SECOND_N = [
    single("n", 1.5, "vss", "dna", "dnout", west=True), single("n", 0.5, "vss", "hold", "dnout", west=True),
    single("n", 3, "ddn0", "dnt", "dndump", west=True), single("n", 3, "ddn0", "holdb", "vss", west=True),
    single("n", 3, "dnc", "dndump", "dump", west=True), single("n", 3, "dnc", "dnout", "out", west=True),
    single("n", 2, "vmid", "hold", "out", west=True),
    tap("vss", "n"),
]

# dump buffer: the turn-around mirrors and the output device, the tail units and the lvt input
# pairs, the pmos tail and the lvt pairs and mirrors
BUFFER_N = [
    tap("vss", "n"),
    single("n", 20, "vss", "bx", "dump", 0.5),
    single("n", 1, "vss", "bm", "bx"), single("n", 1, "vss", "bm", "bm"),
    single("n", 1, "vss", "bpa", "bpa"), single("n", 1, "vss", "bpa", "bx"),
    single("n", REFERENCE, "vss", "vbn", "bnt", 0.5), single("n", REFERENCE, "vss", "vbn", "bnt", 0.5),
    single("n", 2, "bnt", "dump", "bna", 0.5, lvt=True), single("n", 2, "bnt", "out", "bnb", 0.5, lvt=True),
]
BUFFER_P = [
    tap("vdd", "p"),
    single("p", 6, "vdd", "vbp", "bpt", 0.5),
    single("p", 4, "bpt", "dump", "bpa", 0.5, lvt=True), single("p", 4, "bpt", "out", "bx", 0.5, lvt=True),
    single("p", 4, "vdd", "bna", "bx", 0.5, lvt=True), single("p", 4, "vdd", "bna", "bna", 0.5, lvt=True),
    single("p", 4, "vdd", "bnb", "bnb", 0.5, lvt=True), single("p", 4, "vdd", "bnb", "bm", 0.5, lvt=True),
]


def resistor(x, y, length, west, east, tracks):
    rect("poly", x - 2.08, y - 0.345, x + length + 2.08, y + 0.345)
    rect("polyres", x, y - 0.345, x + length, y + 0.345)
    rect("psdm", x - 2.19, y - 0.455, x + length + 2.19, y + 0.455)
    rect("npc", x - 2.175, y - 0.44, x + length + 2.175, y + 0.44)
    rect("rpm", x - 2.28, y - 0.635, x + length + 2.28, y + 0.635)
    for end, net in ((x - 2.0, west), (x + length, east)):
        rect("licon", end, y - 0.095, end + 2.0, y + 0.095)
        rect("li", end - 0.08, y - 0.345, end + 2.08, y + 0.345)
        stub = end + 1.0
        rect("li", stub - 0.085, y, stub + 0.085, tracks[net])
        stack(stub, tracks[net], "li", "met1")


def main(path):
    tracks = []

    # bias resistors
    resistor_y = 0.8
    res_tracks = {net: resistor_y + 1.4 + PITCH * i for i, net in enumerate(["vbp", "ib", "vbnc", "vbn"])}
    resistor(2.3, resistor_y, 20, "ib", "vbp", res_tracks)
    resistor(29.0, resistor_y, 12, "vbn", "vbnc", res_tracks)
    for net, y in res_tracks.items():
        tracks.append((net, y, 0.0, 45.0, "resistors"))

    # sink array, down and up drive
    sink_row = Row(res_tracks["vbn"] + 2.0, [0.5, 0.5], [[tap("vss", "n")] + [sink(c) for c in SINK_ORDER] + [tap("vss", "n")]])
    down = Row(sink_row.y1 + 4.5, [0.15], [STATIC_P, STATIC_N], [DOWN_FIRST_P, DOWN_FIRST_N, DOWN_SECOND_P, DOWN_SECOND_N])
    up = Row(down.y1 + 5.5, [0.15], [], [UP_FIRST_N, UP_FIRST_P, UP_SECOND_N, UP_SECOND_P])
    tiers = []
    y = up.y1 + 5.0
    for order in UP_ORDER:
        tiers.append(Row(y, [0.5, 0.5], [[tap("vdd", "p")] + [source(c) for c in order] + [tap("vdd", "p")]]))
        y = tiers[-1].y1 + 3.2
    buffer = Row(tiers[-1].y1 + 5.0, [1.0], [BUFFER_N, BUFFER_P])
    rows = [up, down, sink_row] + tiers + [buffer]
    right = max(row.place(0.0) for row in rows)
    for row in rows:
        row.place(0.0, right)
        row.draw(tracks)
    rect("nwell", -0.3, tiers[0].y0 - 1.35, tiers[-1].x1 + 0.3, tiers[-1].y1 + 1.35)
    height = max([buffer.y1 + 2.05] + [y0 + size + 1.8 for plate, rail, size, x0, y0, lane in MIMS])

    # met2 spines for nets that leave their row, a jumper for one that only changes track
    owners = {}
    for net, y, x0, x1, owner in tracks:
        owners.setdefault(net, []).append(owner)
    spine_set = {n for n in owners if n in PORTS or len(set(owners[n])) > 1 or n in [m[0] for m in MIMS]}
    missing = spine_set - set(EAST) - set(WEST) - set(INPUTS)
    if missing:
        raise SystemExit(f"no spine place for {sorted(missing)}")
    spine_x = {net: right + 1.5 + BUS * i for i, net in enumerate(EAST) if net in spine_set}
    spine_x.update({net: -1.5 - BUS * i for i, net in enumerate(WEST) if net in spine_set})

    # an input rises at its first contact, or beside the plates where that lies under one, because a
    # plate's met3 over the spine couples it to a rail
    for net, row in zip(INPUTS, (down, up)):
        first = min(x for (level, name), xs in row.contacts.items() if name == net for x in xs)
        reach_y = max(ys[net] for ys in row.track_y if net in ys)
        plates = [(x0 - 0.6, x0 + size + 2.4) for plate, rail, size, x0, y0, lane in MIMS if y0 < reach_y]
        edges = [first] + [edge for plate in plates for edge in plate]
        spine_x[net] = min((x for x in edges if not any(a < x < b for a, b in plates)), key=lambda x: abs(x - first))

    # a jumper stands at the east end of the overlap of its tracks, or where the eastern one begins
    ends = {}
    for net, y, x0, x1, owner in tracks:
        if net not in spine_set and len(owners[net]) > 1:
            ends.setdefault(net, []).append((x0, x1))
    jumper_x = {net: max(min(x1 for x0, x1 in spans), max(x0 for x0, x1 in spans)) for net, spans in ends.items()}
    reach = {net: [] for net in spine_x}
    jumps = {}
    for net, y, x0, x1, owner in tracks:
        if net in spine_x:
            x0, x1 = min(x0, spine_x[net]), max(x1, spine_x[net])
            reach[net].append(y)
            stack(spine_x[net], y, "met1", "met2")
        elif net in jumper_x:
            x0, x1 = min(x0, jumper_x[net]), max(x1, jumper_x[net])
            jumps.setdefault(net, []).append(y)
            stack(jumper_x[net], y, "met1", "met2")
        if net in spine_x or net in jumper_x:
            rect("met1", x0 - 0.16, y - 0.16, x1 + 0.16, y + 0.16)
        else:
            rect("met1", x0, y - 0.115, x1, y + 0.115)
    blocked = [(spine_x[net], 0.0, max(reach[net])) for net in INPUTS]
    for net, ys in jumps.items():
        rect("met2", jumper_x[net] - 0.16, min(ys) - 0.16, jumper_x[net] + 0.16, max(ys) + 0.16)
        blocked.append((jumper_x[net], min(ys), max(ys)))

    # capacitors over the rows, in two bands with a channel between them. a top plate leaves on met4 into
    # the channel and runs east there to its spine. the plates further east take the lanes nearer to their
    # band, so no lane crosses another plate's riser. the east plate of each band runs straight east.
    for plate, rail, size, x0, y0, lane in MIMS:
        cx0, cy0 = x0 + 0.9, y0 + 0.9
        rect("met3", x0, y0, cx0 + size + 0.9, cy0 + size + 0.9)
        rect("capm", cx0, cy0, cx0 + size, cy0 + size)
        if lane is None:
            bar = lane = cy0 + size - 0.5
        else:
            bar = cy0 + size - 0.5 if lane > cy0 else cy0 + 0.5
        for i in range(int((size - 0.5) / 0.5)):
            square("via3", cx0 + 0.45 + 0.5 * i, bar, 0.2)
        rect("met4", cx0 + 0.2, bar - 0.25, cx0 + size - 0.2, bar + 0.25)
        riser = cx0 + size - 0.5
        rect("met4", riser - 0.25, min(bar, lane) - 0.25, riser + 0.25, max(bar, lane) + 0.25)
        rect("met4", riser - 0.25, lane - 0.25, spine_x[plate] + 0.25, lane + 0.25)
        stack(spine_x[plate], lane, "met2", "met4")
        reach[plate].append(lane)

        # the bottom plate meets its rail tracks from the skirt outside the capm, since via2 may not sit
        # under it, wherever the stack's met2 clears the jumpers
        if rail == "dump":
            middle = cy0 + size / 2
            rect("met3", cx0 + size, middle - 0.25, spine_x[rail] + 0.25, middle + 0.25)
            stack(spine_x[rail], middle, "met2", "met3")
            reach[rail].append(middle)
            continue
        drops = 0
        for x in (x0 + 0.45, cx0 + size + 0.45):
            for net, y, t0, t1, owner in tracks:
                clear = all(abs(x - bx) > 0.7 or y < b0 - 0.7 or y > b1 + 0.7 for bx, b0, b1 in blocked)
                if net == rail and t0 < x - 0.2 and x + 0.2 < t1 and cy0 + 0.3 < y < cy0 + size - 0.3 and clear:
                    stack(x, y, "met1", "met3")
                    drops += 1
        if not drops:
            raise SystemExit(f"the {plate} capacitor meets no {rail} track")

    # ports: the east bus ends at the north edge, the others at the south edge
    for net, x in spine_x.items():
        low, high = min(reach[net]) - 0.16, max(reach[net]) + 0.16
        if net in PORTS and x > right:
            high = height
            rect("met2.pin", x - 0.16, high - 0.5, x + 0.16, high)
            top.shapes(index["met2.label"]).insert(db.Text(net, db.Trans(grid(x), grid(high - 0.25))))
        elif net in PORTS:
            low = 0.0
            rect("met2.pin", x - 0.16, low, x + 0.16, low + 0.5)
            top.shapes(index["met2.label"]).insert(db.Text(net, db.Trans(grid(x), grid(low + 0.25))))
        rect("met2", x - 0.16, low, x + 0.16, high)

    layout.write(path)
    box = top.dbbox()
    print(f"jelra_cp {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])

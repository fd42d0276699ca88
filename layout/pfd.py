import math

import klayout.db as db

# klayout -zz -rd netlist=build/xschem/pfd.spice -rd gds=build/layout/pfd.gds -r layout/pfd.py

DRAWING = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0),
               m3=(30, 0), nwell=(31, 0), psd=(14, 0))
PORTS = "vdd vss ref fb up upb dn dnb".split()

# drops on metal3 on a 1 um grid, the pmos row's grid half a micron off the nmos row's, so that drops of
# the two rows never meet, and tracks on metal2 in the channel
COLUMN = 1.0
SLOT_MARGIN = 0.15
GAP = 0.6
CUT, LAND = 0.19, 0.29

# tracks a micron apart, which took 2.8 fF off the reset net against half a micron
TRACK, SUPPLY, CLEAR = 1.0, 1.0, 0.4

# fingers at most as wide as the flip-flops' widest device, so both rows stay low
FINGER = 2.0

# the reset delay's rppd in series segments under the nmos row, at most this long
SEGMENT = 17.0
SEGMENT_SPACE = 1.0

ly = db.Layout()
ly.dbu, ly.technology_name = 0.001, "sg13g2"
top = ly.create_cell("pfd")
index = {name: ly.layer(*number) for name, number in DRAWING.items()}


def um(text):
    """A netlist length (0.5u or 34e-6) in microns."""
    text = text.strip().lower()
    return float(text.rstrip("u")) * (1.0 if text.endswith("u") else 1e6)


def netlist_devices(path):
    found = {}
    for words in (line.split() for line in open(path)):
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] not in "Xx":
            raise SystemExit(f"pfd.py: {words[0]} is no kit device and cannot be drawn")
        *nets, model = [word for word in words[1:] if "=" not in word]
        found[words[0][1:]] = dict((word.split("=", 1) for word in words if "=" in word), nets=nets, model=model)
    return found


def rect(cell, layer, left, bottom, right, top_edge, place=db.DCplxTrans()):
    shape = db.DBox(min(left, right), min(bottom, top_edge), max(left, right), max(bottom, top_edge))
    cell.shapes(index[layer]).insert(place * shape)


def centred(cell, layer, x, y, size, place=db.DCplxTrans()):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, place)


def via2_stack(cell, x, y):
    centred(cell, "m2", x, y, LAND)
    centred(cell, "via2", x, y, CUT)
    centred(cell, "m3", x, y, LAND)


def kit(name, **values):
    return ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in values.items()})


class Row:
    """One row of devices in a cell of its own, baseline at y = 0, the channel at +y or, flipped, at -y.
    Runs of devices start at an origin and go right or, mirrored, left; drop columns lie on the row's grid."""

    def __init__(self, name, flipped, grid):
        self.cell = ly.create_cell(name)
        self.flipped = flipped
        self.grid = grid
        self.pins = []
        self.depth = 0.0
        self.left = self.right = None

    def run(self, origin, side):
        self.origin, self.side, self.cursor = origin, side, 0.0

    def frame(self, offset=0.0):
        mirror = self.flipped == (self.side > 0)
        turn = 0 if self.side > 0 else 180
        return db.DCplxTrans(1, turn, mirror, self.origin, 0) * db.DCplxTrans(offset, 0)

    def claim(self, width, count):
        """The next slot with `count` drop columns; its width and its columns, both from the slot's start."""
        first = self.grid + math.ceil(self.cursor + SLOT_MARGIN - self.grid - 1e-9)
        columns = [first + k * COLUMN - self.cursor for k in range(count)]
        width = max(width, columns[-1] + SLOT_MARGIN)
        ends = [self.origin + self.side * self.cursor, self.origin + self.side * (self.cursor + width)]
        self.left = min(ends + ([self.left] if self.left is not None else []))
        self.right = max(ends + ([self.right] if self.right is not None else []))
        return width, columns

    def pin(self, place, x, y, net):
        point = place * db.DPoint(x, y)
        self.pins.append((point.x, point.y, net))

    def mos(self, name):
        device = devices.pop(name)
        drain, gate, source = device["nets"][:3]
        units = int(device.get("m", 1))
        total = um(device["w"]) * units
        length = um(device["l"])
        fingers = max(int(device.get("ng", 1)) * units, math.ceil(total / FINGER - 1e-6))
        pitch = length + 0.38
        span = 0.3 + fingers * pitch
        width, (gate_x, source_x, drain_x) = self.claim(span, 3)
        place = self.frame(self.cursor)
        cell = kit("pmos" if "pmos" in device["model"] else "nmos",
                   w=f"{total:.3f}u", l=f"{length:.3f}u", ng=fingers)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), place))
        height = cell.dbbox_per_layer(index["activ"]).top
        source_y, drain_y, gate_y = -0.405, height - 0.145, height + 0.4

        # diffusion strips: sources strapped below the active, drains on its channel edge
        for strip in range(fingers + 1):
            x = 0.15 + strip * pitch
            y = source_y if strip % 2 == 0 else drain_y
            if strip % 2 == 0:
                rect(self.cell, "m1", x - 0.08, -0.55, x + 0.08, 0, place)
                centred(self.cell, "m1", x, y, LAND, place)
            else:
                # reaches into the active, for metal1's least area on a narrow device
                rect(self.cell, "m1", x - LAND / 2, y - 0.25, x + LAND / 2, y + LAND / 2, place)
            centred(self.cell, "via1", x, y, CUT, place)
        for y in (source_y, drain_y):
            rect(self.cell, "m2", 0, y - LAND / 2, max(span, drain_x + LAND / 2), y + LAND / 2, place)

        # gate bar past the poly ends, contacted above every finger
        gates = [0.34 + finger * pitch + length / 2 for finger in range(fingers)]
        rect(self.cell, "poly", gates[0] - 0.15, height + 0.18, gates[-1] + 0.15, height + 0.62, place)
        for x in gates:
            centred(self.cell, "cont", x, height + 0.4, 0.16, place)
        rect(self.cell, "m1", min(gates[0] - 0.15, gate_x - LAND / 2), height + 0.25,
             max(gates[-1] + 0.15, gate_x + LAND / 2), height + 0.55, place)
        centred(self.cell, "via1", gate_x, gate_y, CUT, place)
        rect(self.cell, "m2", gate_x - 0.3, gate_y - LAND / 2, gate_x + 0.3, gate_y + LAND / 2, place)

        self.pin(place, gate_x, gate_y, gate)
        self.pin(place, source_x, source_y, source)
        self.pin(place, drain_x, drain_y, drain)
        self.depth = max(self.depth, height + 0.62)
        self.cursor += width + GAP

    def tie(self, net):
        """A drop from the row's tap rail to its supply track."""
        width, (x,) = self.claim(COLUMN, 1)
        place = self.frame(self.cursor)
        centred(self.cell, "via1", x, -1.3, CUT, place)
        rect(self.cell, "m2", x - LAND / 2, -1.6, x + LAND / 2, -1.0, place)
        self.pin(place, x, -1.3, net)
        self.cursor += width + GAP

    def reserve(self, count):
        """Free drop columns for wires from under the row, as points at the row's baseline."""
        width, columns = self.claim(COLUMN, count)
        place = self.frame(self.cursor)
        self.cursor += width + GAP
        return [(place * db.DPoint(x, 0)).x for x in columns]

    def tap(self, kind):
        """One substrate or well tie along the whole row, on the far side from the channel."""
        sign = -1 if self.flipped else 1
        span = round(self.right - self.left, 1)
        rect(self.cell, "m1", self.left, sign * -1.45, self.left + span, sign * -1.15)
        if kind == "ptap1":
            cell, bottom = kit("ptap1", w=f"{span:.1f}u", l="0.3u"), -1.45
        else:
            cell, bottom = kit("ntap1", w=f"{span:.1f}u", l="1u"), -1.8
        y = bottom if sign > 0 else -bottom - cell.dbbox_per_layer(index["activ"]).height()
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(self.left, y))))


def delay_resistor(row, name, centre, columns):
    """The rppd as equal segments in series, stacked downward below the tap, each end wired on metal2 to a
    reserved column."""
    device = devices.pop(name)
    width, length = um(device["w"]), um(device["l"])
    count = max(1, math.ceil(length / SEGMENT - 1e-6))
    piece = length / count
    right = centre + piece / 2
    heads = []
    for segment in range(count):
        y = -2.8 - width - segment * (width + SEGMENT_SPACE)
        cell = kit("rppd", w=f"{width:.3f}u", l=f"{piece:.3f}u", b=0)
        row.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 90, False, right, y)))
        heads.append(((right - piece - 0.28, y + width / 2), (right + 0.28, y + width / 2)))

    # links alternate between the right and the left ends
    for segment in range(count - 1):
        side = 1 if segment % 2 == 0 else 0
        (x, lower), (_, upper) = heads[segment + 1][side], heads[segment][side]
        rect(row.cell, "m1", x - 0.15, lower, x + 0.15, upper)
    last = heads[-1][0 if count % 2 == 0 else 1] if count > 1 else heads[0][1]
    for (x, y), column, net in zip((heads[0][0], last), columns, device["nets"][:2]):
        centred(row.cell, "via1", x, y, CUT)
        rect(row.cell, "m2", min(x, column) - LAND / 2, y - LAND / 2, max(x, column) + LAND / 2, y + LAND / 2)
        row.pins.append((column, y, net))


# each flip-flop from the nand outward, its clear devices first, because behind the delay resistor every
# femtofarad of the reset net widens the pulse by about 12 ps
FLIP_FLOP = {"p": ("1", "2", "4", "13p", "7p", "8p", "9p", "10", "12p"),
             "n": ("3", "6", "5", "13n", "7n", "8n", "9n", "11", "12n")}

devices = netlist_devices(netlist)
lower = Row("pfd_nmos_row", False, 0.0)
upper = Row("pfd_pmos_row", True, COLUMN / 2)

# the reset nand, its inverter and the delay in the middle, the stacks of the nand in swapped order on
# either side of the delay's columns
for row in (lower, upper):
    row.run(0.0, 1)
for name in ("M1", "M7"):
    upper.mos(name)
upper.tie("vdd")
upper.mos("M2")
for name in ("M3", "M4", "M8"):
    lower.mos(name)
lower.tie("vss")
delay_columns = lower.reserve(2)
for name in ("M6", "M5"):
    lower.mos(name)
middle = math.ceil(max(lower.cursor, upper.cursor))

# the flip-flops drawn alike from the middle outward, the ref side mirrored about the middle's centre
for side, prefix, origin in ((-1, "ref", -COLUMN), (1, "fb", middle + COLUMN)):
    for row, kind, supply in ((upper, "p", "vdd"), (lower, "n", "vss")):
        row.run(origin, side)
        for stage in FLIP_FLOP[kind]:
            row.mos(f"M{prefix}{stage}")
        row.tie(supply)
delay_resistor(lower, "R1", middle / 2, delay_columns)
if devices:
    raise SystemExit(f"pfd.py: no place for {', '.join(sorted(devices))}")
lower.tap("ptap1")
upper.tap("ntap1")


def partner(net):
    """The net's counterpart on the other flip-flop, for sorting pairs next to each other."""
    swaps = (("fb", "ref"), ("dnb", "upb"), ("dn", "up"))
    for old, new in swaps:
        if net == old or net.startswith(old + "_"):
            return new + net[len(old):]
    return net


# channel tracks: nets of the nmos row alone at the bottom, of both rows, then of the pmos row alone; a net
# takes the lowest track of its band that is free along its span, so each ref net and its fb partner share one
spans, rows = {}, {}
for row in (lower, upper):
    for x, _, net in row.pins:
        spans.setdefault(net, [x, x])
        spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
        rows.setdefault(net, set()).add(row)
bands = [{lower}, {lower, upper}, {upper}]
signals = sorted((net for net in spans if net not in ("vdd", "vss")),
                 key=lambda net: (bands.index(rows[net]), partner(net), net))
taken, track_of, floor = [], {}, 0
for band in bands:
    for net in (net for net in signals if rows[net] == band):
        left, right = spans[net]
        track = floor
        while track < len(taken) and any(left < end + COLUMN and right > start - COLUMN
                                         for start, end in taken[track]):
            track += 1
        if track == len(taken):
            taken.append([])
        taken[track].append((left, right))
        track_of[net] = track
    floor = len(taken)

vss_y = lower.depth + CLEAR + SUPPLY / 2
first = vss_y + SUPPLY / 2 + 0.21 + LAND / 2
height = {net: first + track * TRACK for net, track in track_of.items()}
height["vss"] = vss_y
height["vdd"] = first + (len(taken) - 1) * TRACK + LAND / 2 + 0.21 + SUPPLY / 2
baseline = height["vdd"] + SUPPLY / 2 + CLEAR + upper.depth
top.insert(db.DCellInstArray(lower.cell.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(upper.cell.cell_index(), db.DTrans(db.DVector(0, baseline))))

# drops: every pin on metal3 straight to its net's track
for row, shift in ((lower, 0.0), (upper, baseline)):
    for x, y, net in row.pins:
        via2_stack(top, x, y + shift)
        via2_stack(top, x, height[net])
        rect(top, "m3", x - 0.1, y + shift, x + 0.1, height[net])
left = min(lower.left, upper.left) - COLUMN
right = max(lower.right, upper.right) + COLUMN
spans["vdd"] = spans["vss"] = [left, right]
for net, (start, end) in spans.items():
    half = SUPPLY / 2 if net in ("vdd", "vss") else 0.1
    rect(top, "m2", start - LAND / 2, height[net] - half, max(end, start + 1.0) + LAND / 2, height[net] + half)

# wells and implant of the pmos row
rect(upper.cell, "nwell", upper.left - 1.0, -upper.depth - 0.7, upper.right + 1.0, 2.1)
rect(upper.cell, "psd", upper.left, -upper.depth - 0.3, upper.right, 0.3)

# port labels on the tracks, in the schematic's port order
for net in PORTS:
    x, y = spans[net][0] + 0.1, height[net]
    top.shapes(ly.layer(10, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    top.shapes(ly.layer(10, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

top.write(gds)
box = top.dbbox()
print(f"pfd: {len(lower.pins) + len(upper.pins)} pins, {len(spans)} nets on {len(taken)} tracks and 2 supplies, "
      f"{box.width():.1f} x {box.height():.1f} um")

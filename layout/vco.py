import math

import klayout.db as db

# klayout -zz -rd netlist=build/xschem/vco.spice -rd gds=build/layout/vco.gds -r layout/vco.py

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0)}
TEXT = {"m4": (50, 25), "m5": (67, 25)}
PIN = {"m4": (50, 2), "m5": (67, 2)}

# drops run on metal3 at one column a micron in each row, offset by half a micron between the rows
# below and above the channel, so that no two drops ever meet; tracks run on metal4
DROP_PITCH = 1.0
TRACK_PITCH = 0.5
VIA = 0.19
PAD = 0.29
GAP = 0.6
# every finger is one device in the extracted netlist, so fingers are as tall as the rows allow: 12 um
# for switching devices, whose gates are contacted at one end, and 18 um for the current sources, where
# gate resistance does not matter and every part stays within 20 um of the well tie (LU.a)
FINGER = 12.0
SOURCE_FINGER = 18.0
DEPTH = SOURCE_FINGER + 0.62
WIDE = {"vdd": 2.0, "vss": 2.0}

# ring nodes keep their distance from the shields, which sets most of their wiring capacitance
RING_SPACE = 1.5

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("vco")
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2, trans=db.DCplxTrans()):
    top.shapes(layer[name]).insert(trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    top.shapes(ly.layer(*TEXT[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    top.shapes(ly.layer(*PIN[metal])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def stack(x, y, low, high):
    for level in range(low, high):
        square(f"m{level}", x, y, PAD)
        square(f"via{level}", x, y, VIA)
    square(f"m{high}", x, y, PAD)


def pcell(name, params, trans=None):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if trans is not None:
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def microns(value):
    value = value.strip().lower()
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def read_netlist(path):
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0][1:]] = {"nets": nets[:-1], "model": nets[-1], **params}
    return devices


class Row:
    """Devices side by side on one baseline, each drawn in a frame whose +y side faces the channel."""

    def __init__(self, baseline, flip, offset):
        self.baseline = baseline
        self.flip = flip
        self.offset = offset
        self.x = 0.0
        self.start = 0.0
        self.pins = []
        self.rail = []
        self.depth = 0.0

    def frame(self, x):
        return db.DCplxTrans(1, 0, self.flip, x, self.baseline)

    def columns(self, left, right):
        first = math.ceil((left - self.offset) / DROP_PITCH - 1e-9)
        found = []
        k = first
        while self.offset + k * DROP_PITCH <= right + 1e-9:
            found.append(self.offset + k * DROP_PITCH)
            k += 1
        return found

    def slot(self, width, needed):
        columns = self.columns(self.x + 0.15, self.x + width - 0.15)
        while len(columns) < needed:
            width += DROP_PITCH
            columns = self.columns(self.x + 0.15, self.x + width - 0.15)
        return width, columns

    def pin(self, column, y, net):
        self.pins.append((column, self.frame(0) * db.DPoint(0, y), net))

    def skip(self, width):
        self.x += width

    def mos(self, device, drops=None):
        model = device["model"]
        count = int(device.get("m", 1))
        total = microns(device["w"]) * count
        length = microns(device["l"])
        tallest = SOURCE_FINGER if length >= 0.26 else FINGER
        fingers = math.ceil(total / tallest - 1e-6)
        drain, gate, source = device["nets"][:3]
        pitch = length + 0.38
        width = 0.3 + fingers * pitch
        slot, columns = self.slot(width, drops or 3)
        x = self.x
        cell = pcell("pmos" if "pmos" in model else "nmos",
                     {"w": f"{total:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
        height = cell.dbbox_per_layer(layer["activ"]).top

        place = self.frame(x)
        top.insert(db.DCellInstArray(cell.cell_index(), place))

        # source strap below the active, drain strap on its far edge, gate bar past the poly ends
        lanes = {"s": -0.405, "d": height - 0.145, "g": height + 0.4}
        strips = [0.15 + i * pitch for i in range(fingers + 1)]
        for i, centre in enumerate(strips):
            y = lanes["s"] if i % 2 == 0 else lanes["d"]
            if i % 2 == 0:
                box("m1", centre - 0.08, -0.55, centre + 0.08, 0, place)
            box("m1", centre - 0.145, y - 0.145, centre + 0.145, y + 0.145, place)
            box("via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095, place)
        gates = [0.34 + j * pitch + length / 2 for j in range(fingers)]
        box("poly", gates[0] - 0.15, height + 0.18, gates[-1] + 0.15, height + 0.62, place)
        for centre in gates:
            box("cont", centre - 0.08, height + 0.32, centre + 0.08, height + 0.48, place)

        gate_x = columns[0] - x
        box("m1", min(gates[0] - 0.15, gate_x - 0.145), height + 0.25,
            max(gates[-1] + 0.15, gate_x + 0.145), height + 0.55, place)
        box("via1", gate_x - 0.095, height + 0.305, gate_x + 0.095, height + 0.495, place)
        box("m2", gate_x - 0.3, height + 0.255, gate_x + 0.3, height + 0.545, place)
        right = max(width, columns[-1] - x + 0.145)
        for lane in ("s", "d"):
            box("m2", 0, lanes[lane] - 0.145, right, lanes[lane] + 0.145, place)

        self.pin(columns[0], lanes["g"], gate)
        for k, column in enumerate(columns[1:]):
            self.pin(column, lanes["s"] if k % 2 == 0 else lanes["d"], source if k % 2 == 0 else drain)
        self.rail.append((x, x + slot))
        self.depth = max(self.depth, height + 0.62)
        self.x += slot + GAP

    def resistors(self, device, series=1, units=None):
        """Equal rppd segments hanging from the row, in parallel or in series, ends on two drops. In
        parallel, the schematic's m units may be drawn as fewer and wider ones."""
        units = units or int(device.get("m", 1))
        count = units * series
        length = microns(device["l"]) / series
        width = microns(device["w"]) * int(device.get("m", 1)) / units
        pitch = width + 1.0
        centres = [0.25 + i * pitch + width / 2 for i in range(count)]
        first, second = device["nets"][:2]
        slot, columns = self.slot(count * pitch, 2)
        x = self.x
        top_pad = -2.4
        place = self.frame(x)
        for i in range(count):
            pcell("rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0},
                  place * db.DCplxTrans(1, 0, False, centres[i] - width / 2, top_pad - 0.28 - length))
        ends = (top_pad, top_pad - length - 0.56)
        if series == 1:
            for y in ends:
                box("m1", centres[0] - 0.25, y - 0.15, centres[-1] + 0.25, y + 0.15, place)
                for cx in centres:
                    box("via1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095, place)
                box("m2", 0, y - 0.145, slot, y + 0.145, place)
            self.pin(columns[0], ends[0], first)
            self.pin(columns[1], ends[1], second)
        else:
            for i in range(count - 1):
                y = ends[1] if i % 2 == 0 else ends[0]
                box("m1", centres[i], y - 0.15, centres[i + 1], y + 0.15, place)
            for i, net, column in ((0, first, columns[0]), (count - 1, second, columns[-1])):
                cx = centres[i]
                box("via1", cx - 0.095, ends[0] - 0.095, cx + 0.095, ends[0] + 0.095, place)
                box("m2", min(cx, column - x) - 0.3, ends[0] - 0.145, max(cx, column - x) + 0.3,
                    ends[0] + 0.145, place)
                self.pin(column, ends[0], net)
        self.x += slot + GAP

    def tie(self, net):
        """A drop from the row's tie rail to its supply track."""
        slot, columns = self.slot(DROP_PITCH, 1)
        x = columns[0] - self.x
        place = self.frame(self.x)
        box("via1", x - 0.095, -1.395, x + 0.095, -1.205, place)
        box("m2", x - 0.145, -1.6, x + 0.145, -1.0, place)
        self.pin(columns[0], -1.3, net)
        self.x += slot + GAP

    def taps(self, kind):
        """One substrate or well tie along the whole row, on the far side from the channel."""
        place = self.frame(0)
        length = f"{round(self.x - self.start, 1):.1f}u"
        box("m1", self.start, -1.45, self.x, -1.15, place)
        if kind == "ptap1":
            pcell("ptap1", {"w": length, "l": "0.3u"}, place * db.DCplxTrans(1, 0, False, self.start, -1.45))
        else:
            pcell("ntap1", {"w": length, "l": "1u"}, place * db.DCplxTrans(1, 0, False, self.start, -1.8))
            box("psd", self.start, -0.3, self.x, DEPTH + 0.3, place)


# five identical columns, the ring running left to right, each stage with the buffers of its node
CHAINS = [(0, 5), (6, 1), (2, 7), (8, 3), (4, 9)]
# the true and complement node of each stage side by side, every one on a full-length shielded track
RING = [f"ring{side}{k}" for k in range(5) for side in ("", "b")]
PHASES = [f"ph{k}" for k in range(10)]


def local_nets():
    """Nets that stay inside one column, sorted by their role and then by column, so that the tracks next to
    one another never overlap and every column sees the same wiring."""
    order = {}
    for k, (true, complement) in enumerate(CHAINS):
        names = [f"ntail{k}", f"ptail{k}", f"tap{k}", f"tapb{k}"]
        for phase in (true, complement):
            names += [f"ph{phase}_1", f"ph{phase}_2", f"ph{phase}_3", f"ph{phase}"]
        for role, net in enumerate(names):
            order[net] = (role, k)
    return order


def channel_tracks(devices):
    """Track centres from the bottom of the channel, every group of nets fenced by vss shields: vss, the long
    nets of nmos devices alone, the local ones, the long nets of both, the local ones, the ring nodes, the
    local nets of pmos devices alone, the long ones, vdd."""
    sides = {}
    for device in devices.values():
        side = "p" if device["model"] == "sg13_lv_pmos" else "n"
        for net in device["nets"][:3]:
            sides.setdefault(net, set()).add(side)
    local = local_nets()
    order = [("vss", WIDE["vss"], 0.21)]
    for side in ({"n"}, {"n", "p"}, "ring", {"p"}):
        if side == "ring":
            for net in RING:
                order += [("vss", 0.2, RING_SPACE), (net, 0.2, RING_SPACE)]
            order += [("vss", 0.2, RING_SPACE)]
            continue
        nets = [net for net in sides if sides[net] == side and net not in RING and net not in WIDE]
        long = sorted(net for net in nets if net not in local)
        short = sorted((net for net in nets if net in local), key=local.get)
        groups = [long, short] if side != {"p"} else [short, long]
        for group in groups:
            order += [(net, 0.2, 0.21) for net in group] + [("vss", 0.2, 0.21)]
    order += [("vdd", WIDE["vdd"], 0.21)]
    tracks, y, last = [], 0.0, 0.21
    for net, width, space in order:
        y += max(TRACK_PITCH, width / 2 + max(space, last) + 0.145)
        tracks.append((net, y, width))
        y += width / 2
        last = space
    return tracks, y + 1.0


devices = read_netlist(netlist)
tracks, channel = channel_tracks(devices)
bottom = DEPTH + 0.6
lower = Row(0.0, False, 0.0)
upper = Row(bottom + channel + 0.6 + DEPTH, True, 0.5)
for row in (lower, upper):
    row.x = row.start = 0.0

# bias and band switches
BIAS = {"n": ("Mctat_top", "Mctat_bottom", "Mctat", "Mfixed_diode", "Mfixed_out", "Mtune", "Mnbias", "Mbypass_n",
              "Mpreset_inv_n"),
        "p": ("Mref", "Mfixed", "Mctat_feed", "Mctat_diode", "Mctat_copy", "Mpbias", "Mpmirror", "Mbypass_p",
              "Mpreset_inv_p")}
for row, kind, supply in ((lower, "n", "vss"), (upper, "p", "vdd")):
    for name in BIAS[kind]:
        row.mos(devices[name])
    row.tie(supply)
    # each bias line's switch pairs with a device of the row's own type on the other line
    other = "p" if kind == "n" else "n"
    for bit in range(4):
        for name in (f"Minv_{kind}{bit}", f"Mon_{kind}{bit}", f"Moff_{kind}{bit}", f"Mon2_{other}{bit}"):
            row.mos(devices[name])
    row.mos(devices[f"Mtap_out_{kind}"])
    row.tie(supply)
for name in ("Rctat", "Rfixed_diode"):
    lower.resistors(devices[name])
for name in ("Rfixed_out", "Rtune"):
    lower.resistors(devices[name], units=2)
lower.resistors(devices["Rfilter"], series=20)

ring_start = math.ceil(max(lower.x, upper.x)) + 2.0
width = None
fences = []
for k, (true, complement) in enumerate(CHAINS):
    column = ring_start + k * (width or 0)
    for row, kind in ((lower, "n"), (upper, "p")):
        row.x = column
        row.tie("vss" if kind == "n" else "vdd")
        base = "Mnbase" if kind == "n" else "Mpbase"
        row.mos(devices[f"{base}{k}"])
        for bit in range(4):
            row.mos(devices[f"M{kind}leg{bit}_{k}"])

    # the true and complement halves drawn alike from a common start in both rows, each between two
    # vss fences across the channel, so that every ringb drop has the same neighbours as its ring drop
    for suffix, phase in (("", true), ("b", complement)):
        start = math.ceil(max(lower.x, upper.x)) + 2.0
        fences.append(start - 1.0)
        for row, kind in ((lower, "n"), (upper, "p")):
            row.x = start
            row.tie("vss" if kind == "n" else "vdd")
            for name in ("inv", "lat"):
                row.mos(devices[f"M{kind}{name}{suffix}{k}"])
            row.mos(devices[f"Mtap{suffix}{k}_{kind}"])
            for stage in ("1", "2", "3", "4"):
                row.mos(devices[f"Mph{phase}_{stage}_{kind}"])
    for row, kind in ((lower, "n"), (upper, "p")):
        row.tie("vss" if kind == "n" else "vdd")
    fences.append(math.ceil(max(lower.x, upper.x)) + 1.0)
    lower.x = upper.x = fences[-1] + 1.0
    if width is None:
        width = 2 * math.ceil((max(lower.x, upper.x) - ring_start + 1.0) / 2)
ring_end = ring_start + 5 * width
# each phase leaves above the first drop of its own driver in the upper row, so that no ring drop
# lies under an output and every output sits alike in its half
exits = {}
for x, point, net in upper.pins:
    if net in PHASES and net not in exits:
        exits[net] = x
lower.taps("ptap1")
upper.taps("ntap1")

# channel: every pin drops on metal3 to its net's track; vss pins take the wide track
main = {}
for net, y, width in tracks:
    main.setdefault(net, (bottom + y, width))
spans = {net: [] for net in main}
for x, point, net in lower.pins + upper.pins:
    y = main[net][0]
    stack(x, point.y, 2, 3)
    box("m3", x - 0.1, point.y, x + 0.1, y)
    stack(x, y, 3, 4)
    spans[net].append(x)

# shields beside the ring nodes, tied to the wide vss track at the ring's left end and at every fence
link = ring_start - 1.0
for net in RING:
    spans[net] += [ring_start - 0.3, ring_end]
spans["vss"] += fences
for net, y, width in tracks:
    y += bottom
    if net == "vss" and width < 1:
        box("m4", link - 0.145, y - 0.1, ring_end, y + 0.1)
        for x in [link] + fences:
            stack(x, y, 3, 4)
        top_shield = y
for x in [link] + fences:
    box("m3", x - 0.1, main["vss"][0], x + 0.1, top_shield)
    stack(x, main["vss"][0], 3, 4)

# loop filter capacitor left of the rows, its bottom plate on vss and its top plate on ib_filt
cap_x, cap_y = -70.0, bottom - 5.0
pcell("cmim", {"w": "63u", "l": "63u"}, db.DCplxTrans(1, 0, False, cap_x, cap_y))
vss_y, filt_y = main["vss"][0], main["ib_filt"][0]
for x in range(5, 60, 5):
    square("via4", cap_x + x, vss_y, VIA)
spans["vss"].append(cap_x + 5)
island = cap_x + 65.5
square("m5", island, filt_y, 1.0)
square("topvia1", island, filt_y, 0.42)
box("tm1", cap_x + 55, filt_y - 1.0, island + 1.0, filt_y + 1.0)
stack(island, filt_y, 4, 5)
spans["ib_filt"].append(island)

# phase outputs leave the top edge at one pitch on metal5
edge = upper.baseline + 2.4
for net, x in exits.items():
    y = main[net][0]
    stack(x, y, 4, 5)
    box("m5", x - 0.2, y, x + 0.2, edge)
    label("m5", net, x, edge - 0.3)
    spans[net].append(x)

for net, (y, width) in main.items():
    left, right = min(spans[net]), max(max(spans[net]), min(spans[net]) + 2.0)
    box("m4", left - 0.145, y - width / 2, right + 0.145, y + width / 2)
    if net in ("vdd", "vss", "vctrl", "ib", "tap", "preset") or net.startswith("band"):
        label("m4", net, left + 0.1, y)

box("nwell", upper.start - 1.0, upper.baseline - DEPTH - 0.7, upper.x + 1.0, upper.baseline + 2.1)
top.write(gds)
print(f"vco: {len(devices)} devices, {len(main)} nets, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

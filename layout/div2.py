import klayout.db as db

# klayout -zz -rd netlist=build/xschem/div2.spice -rd gds=build/layout/div2.gds -r layout/div2.py

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0),
          "via1": (19, 0), "m2": (10, 0), "m1_pin": (8, 2), "m1_text": (8, 25)}

# gate columns of the four diffusion strips as (pmos, nmos); neighbours in a strip share their
# diffusion, so the three stages need no wire on their stack nodes while both devices are of one width
STRIPS = [[("M1", "M3"), ("M2", None)],
          [("M4", "M6"), (None, "M5")],
          [("M7", "M9"), (None, "M8")],
          [("M10", "M11"), ("M12", "M13")]]

# metal1 lanes between the rows, from the nmos row up; q and qb span the same length side by side
LEVELS = [("first", "third"), ("second",), ("q",), ("qb",), ("clk",)]
MATCHED = ("q", "qb")
RAILS = {"n": "vss", "p": "vdd"}

# edge to diffusion and one strip to the next; lane width, lane pitch and via landing
MARGIN, BREAK = 0.31, 0.51
LANE, LANE_PITCH, PAD = 0.22, 0.42, 0.29

ly = db.Layout()
top = ly.create_cell("div2")
ly.technology_name = "sg13g2"


def shapes(name):
    return top.shapes(ly.layer(*LAYERS[name]))


def rect(name, left, bottom, right, top_edge):
    shapes(name).insert(db.DBox(left, bottom, right, top_edge))


def centred(name, x, y, width, height):
    rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def size(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def read(path):
    devices, ports = {}, []
    for line in open(path):
        words = line.split()
        if words[:1] == [".subckt"]:
            ports = words[2:]
        elif words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words[6:])
            if params.get("ng", "1") != "1":
                raise SystemExit(f"{words[0]}: only single fingers are drawn")
            devices[words[0][1:]] = {"drain": words[1], "gate": words[2], "source": words[3],
                                     "row": "p" if "pmos" in words[5] else "n",
                                     "w": size(params["w"]) * int(params.get("m", 1)), "l": size(params["l"])}
    return devices, ports


def split(strips):
    """Strips broken wherever two neighbours in a row differ in width, because a narrower device's
    gate would stand beside the wider one's diffusion."""
    result = []
    for strip in strips:
        part = [strip[0]]
        for column in strip[1:]:
            if any(a and b and devices[a]["w"] != devices[b]["w"] for a, b in zip(part[-1], column)):
                result.append(part)
                part = []
            part.append(column)
        result.append(part)
    return result


def ends(row_devices):
    """Left and right diffusion net of each device in a row of one strip."""
    nets = [{devices[name]["drain"], devices[name]["source"]} for name in row_devices]
    sides = []
    for k, both in enumerate(nets):
        right = (both & nets[k + 1]) if k + 1 < len(nets) else set()
        left = (both & nets[k - 1]) if k > 0 else set()
        if not right and not left:
            left = both & set(RAILS.values()) or {sorted(both)[0]}
        right = right or both - left
        left = left or both - right
        sides.append((left.pop(), right.pop()))
    return sides


devices, ports = read(netlist)
for strip in STRIPS:
    for row in (0, 1):
        names = [column[row] for column in strip if column[row]]
        for name, sides in zip(names, ends(names)):
            devices[name]["sides"] = sides

# columns left to right: each device stands at its left diffusion column
pins, gates = [], []
x = MARGIN + 0.15
for strip in split(STRIPS):
    for column in strip:
        lengths = {devices[name]["l"] for name in column if name}
        if len(lengths) > 1:
            raise SystemExit(f"{column}: a shared gate needs one length")
        length = lengths.pop()
        for name in column:
            if name:
                device = devices[name]
                device["x"] = x - 0.15
                left, right = device["sides"]
                pins.append((device["row"], x, left, name))
                pins.append((device["row"], x + length + 0.38, right, name))
        gates.append((x + 0.19 + length / 2, [devices[name] for name in column if name]))
        x += length + 0.38
    x += BREAK
width = x - BREAK + 0.15 + MARGIN
pins = sorted(set((row, round(at, 4), net) for row, at, net, name in pins))

# rows: nmos on the vss rail, pmos hung from the vdd rail
nmos = [d for d in devices.values() if d["row"] == "n"]
pmos = [d for d in devices.values() if d["row"] == "p"]
n_bottom = 0.72
lane_y = [n_bottom + max(d["w"] for d in nmos) + 0.30 + k * LANE_PITCH for k in range(len(LEVELS))]
p_top = lane_y[-1] + LANE / 2 + 0.18 + max(d["w"] for d in pmos)
tap_bottom = p_top + 0.5
height = tap_bottom + 1.24
for device in devices.values():
    y = n_bottom if device["row"] == "n" else p_top - device["w"]
    device["y"] = y
    place("nmos" if device["row"] == "n" else "pmos",
          {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u", "ng": 1}, device["x"], y)

# rails, ties and wells
rect("m1", 0, 0, width, 0.42)
place("ptap1", {"w": f"{width - 0.22:.3f}u", "l": "0.3u"}, 0.11, 0.06)
rect("psd", 0, 0, width, 0.42)
rect("m1", 0, tap_bottom, width, height)
place("ntap1", {"w": f"{width - 0.48:.3f}u", "l": "1u"}, 0.24, tap_bottom)
rect("psd", 0, p_top - max(d["w"] for d in pmos) - 0.3, width, p_top + 0.3)
rect("nwell", 0, p_top - max(d["w"] for d in pmos) - 0.31, width, height)

lane = {net: lane_y[k] for k, group in enumerate(LEVELS) for net in group}
spans = {}


def reach(net, at):
    spans.setdefault(net, []).append(at)


# diffusion columns: rail nets drop to their rail, routed nets rise to their lane on metal2
edges = {"n": ({}, {}), "p": ({}, {})}
for device in devices.values():
    for at in (device["x"] + 0.15, device["x"] + device["l"] + 0.53):
        low, high = edges[device["row"]]
        key = round(at, 4)
        low[key] = min(low.get(key, 9e9), device["y"])
        high[key] = max(high.get(key, -9e9), device["y"] + device["w"])
for row, at, net in pins:
    low, high = edges[row][0][at], edges[row][1][at]
    if net == RAILS[row]:
        if row == "n":
            rect("m1", at - 0.08, 0.3, at + 0.08, low + 0.1)
        else:
            rect("m1", at - 0.08, high - 0.1, at + 0.08, tap_bottom + 0.1)
    elif net in lane:
        end = high - PAD / 2 if row == "n" else low + PAD / 2
        centred("m1", at, end, 0.21, PAD)
        for y in (end, lane[net]):
            centred("via1", at, y, 0.19, 0.19)
        rect("m2", at - 0.1, min(end, lane[net]) - 0.145, at + 0.1, max(end, lane[net]) + 0.145)
        reach(net, at)

# stack nodes of a broken strip are bridged on metal1 inside their row
stack = {}
for row, at, net in pins:
    if net not in lane and net not in RAILS.values():
        stack.setdefault((row, net), []).append(at)
for (row, net), places in stack.items():
    if len(places) > 1:
        y = edges[row][0][places[0]] + 0.2
        rect("m1", min(places) - 0.08, y - 0.08, max(places) + 0.08, y + 0.08)

# gates: poly from each device to the lane of its net, one contact there
for at, column in gates:
    net = column[0]["gate"]
    length = column[0]["l"]
    ends_y = [d["y"] - 0.18 if d["row"] == "p" else d["y"] + d["w"] + 0.18 for d in column] + [lane[net]]
    rect("poly", at - length / 2, min(ends_y), at + length / 2, max(ends_y))
    centred("poly", at, lane[net], max(0.3, length), 0.3)
    centred("cont", at, lane[net], 0.16, 0.16)
    reach(net, at)

left = min(at for net in MATCHED for at in spans[net])
right = max(at for net in MATCHED for at in spans[net])
for net in MATCHED:
    spans[net] += [left, right]
for net, places in spans.items():
    rect("m1", min(places) - 0.15, lane[net] - LANE / 2, max(places) + 0.15, lane[net] + LANE / 2)

# ports in the schematic's order: supplies mid-rail, clk at its lane's left end, outputs at the right
where = {"vss": (width / 2, 0.21), "vdd": (width / 2, (tap_bottom + height) / 2)}
for net in ports:
    x, y = where.get(net) or (min(spans[net]) if net == "clk" else max(spans[net]), lane[net])
    shapes("m1_text").insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    centred("m1_pin", x, y, 0.16, 0.16)

top.write(gds)
print(f"div2: {len(devices)} devices, {width:.2f} x {height:.2f} um")

import argparse
import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [root + "/python", root + "/python/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0),
}
PIN_LAYERS = {"m3": 30, "m4": 50}

CORE_PORTS = "iin vo vout vcm vrefp vrefn dump sign csel0 csel1 csel2 int_rst pwr_on ibias vdda vdd vss".split()
SUPPLIES = {"vss", "vdd", "vdda"}

TRACK_PITCH = 0.46
TRUNK_PITCH = 0.5


# netlist

def value(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in open(path):
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current[1].append(words)
    return subcircuits


class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets = name, model, nets
        self.w = value(params["w"]) if "w" in params else 0.0
        self.l = value(params["l"]) if "l" in params else 0.0
        self.ng = int(params.get("ng", "1"))

    @property
    def kind(self):
        return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd"}[self.model]


def flatten(subcircuits, name, netmap, prefix, out):
    for words in subcircuits[name][1]:
        instance = words[0]
        if instance[0] in "cC":
            raise SystemExit(f"ideal element {prefix}{instance} in {name}")
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], nodes[:-1]
        nets = [netmap.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            ports = subcircuits[model][0]
            flatten(subcircuits, model, dict(zip(ports, nets)), prefix + instance + ".", out)
        else:
            out[prefix + instance] = Device(prefix + instance, model, nets, params)


def split(device, pieces):
    if pieces == 1:
        return [device]
    assert device.ng % pieces == 0, device.name
    parts = []
    for index in range(pieces):
        part = Device.__new__(Device)
        part.name, part.model, part.nets = f"{device.name}/{index}", device.model, device.nets
        part.w, part.l, part.ng = device.w / pieces, device.l, device.ng // pieces
        parts.append(part)
    return parts


# drawing primitives

class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.cache = {}

    @staticmethod
    def nm(v):
        return int(round(v * 200.0)) * 5

    def rect(self, layer, x1, y1, x2, y2):
        nm = self.nm
        self.top.shapes(self.index[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def place(self, cell, x, y, rotation=0):
        trans = pya.Trans(rotation, False, self.nm(x), self.nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def shapes(self, cell, layer):
        boxes = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.bbox().transformed(iterator.trans())
                boxes.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
            iterator.next()
        return boxes

    def via1(self, x, y):
        self.rect("v1", x - .095, y - .095, x + .095, y + .095)
        self.rect("m1", x - .145, y - .16, x + .145, y + .16)
        self.rect("m2", x - .1, y - .145, x + .1, y + .145)

    def via2(self, x, y):
        self.rect("v2", x - .095, y - .095, x + .095, y + .095)
        self.rect("m2", x - .1, y - .145, x + .1, y + .145)
        self.rect("m3", x - .145, y - .1, x + .145, y + .1)

    def via3(self, x, y):
        self.rect("v3", x - .095, y - .095, x + .095, y + .095)
        self.rect("m3", x - .145, y - .1, x + .145, y + .1)
        self.rect("m4", x - .1, y - .145, x + .1, y + .145)

    def via4(self, x, y):
        self.rect("v4", x - .095, y - .095, x + .095, y + .095)
        self.rect("m4", x - .145, y - .145, x + .145, y + .145)
        self.rect("m5", x - .145, y - .145, x + .145, y + .145)

    def stack(self, x, y, top):
        self.place(self.pcell("via_stack", b_layer="Metal3", t_layer=top, vn_columns=2, vn_rows=2), x, y)

    def label(self, layer, net, x1, y1, x2, y2):
        number = PIN_LAYERS[layer]
        nm = self.nm
        self.top.shapes(self.layout.layer(number, 2)).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        text = pya.Text(net, pya.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(number, 25)).insert(text)


# rows of devices with a routing channel below each

class Terminal:
    def __init__(self, net, x, y, up=False):
        self.net, self.x, self.y, self.up = net, x, y, up


class Row:
    def __init__(self, name, elements, order=None):
        self.name, self.elements = name, elements
        self.order = order or []
        self.terminals = []


def draw_mos(canvas, device, x, y, up=()):
    cell = canvas.pcell(device.kind, w=f"{device.w:.4f}u", l=f"{device.l:.4f}u", ng=device.ng)
    canvas.place(cell, x, y)
    stripes = sorted({round((b[0] + b[2]) / 2, 3): b for b in canvas.shapes(cell, "m1")}.items())
    fingers = canvas.shapes(cell, "poly")
    active = canvas.shapes(cell, "activ")
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    terminals = []
    for index, (sx, box) in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        terminals.append(Terminal(net, x + sx, y + (box[1] + box[3]) / 2, "sd" in up))
    pitch = stripes[1][0] - stripes[0][0]
    gx = x + stripes[-1][0] + max(pitch, 0.51)
    bottom = y + min(f[1] for f in fingers)
    gy = bottom - 0.15
    canvas.rect("poly", x + min(f[0] for f in fingers), bottom - 0.3, gx + 0.15, bottom)
    canvas.rect("cont", gx - .08, gy - .08, gx + .08, gy + .08)
    canvas.rect("m1", gx - .145, gy - .16, gx + .145, gy + .16)
    terminals.append(Terminal(gate, gx, gy, "g" in up))
    right = max(a[2] for a in active)
    top = max(a[3] for a in active)
    return terminals, gx + 0.45, (y + top, x + right)


def draw_rppd(canvas, device, x, y):
    cell = canvas.pcell("rppd", w=f"{device.w:.4f}u", l=f"{device.l:.4f}u", b="0")
    length = device.l
    canvas.place(cell, x + 0.2, y + 0.61)
    base = y + 0.61
    terminals = [Terminal(device.nets[0], x + 0.45, base - 0.28), Terminal(device.nets[1], x + 0.95, base + length + 0.28)]
    return terminals, x + device.w + 0.9, (base + length + 0.61, x + 1.4)


def draw_rows(canvas, rows, x0, y0):
    channels = []
    y = y0
    for row in rows:
        # channel first, sized from the row's nets
        nets = []
        for element in row.elements:
            device = element[1]
            for net in device.nets[:3]:
                if net not in nets:
                    nets.append(net)
        nets += [net for net in taps_of(row) if net not in nets]
        order = [net for net in row.order if net in nets or net == "vss"]
        tracks = [net for net in nets if net not in row.order] + order
        channel_top = y + 0.4 + TRACK_PITCH * len(tracks)
        track_y = [channel_top - 0.2 - TRACK_PITCH * i for i in range(len(tracks))]
        row_y = channel_top + 0.9
        x = x0
        run_kind, runs = None, []
        top = row_y
        for element in row.elements:
            kind, device = element[0], element[1]
            if kind != run_kind:
                if run_kind is not None:
                    x += 1.6
                runs.append([kind, x, x, device.nets[3] if kind in ("nmos", "pmos") else None])
                x += 1.0
                run_kind = kind
            if kind in ("nmos", "pmos"):
                terminals, x_next, (atop, ax2) = draw_mos(canvas, device, x, row_y, element[2] if len(element) > 2 else ())
                if kind == "pmos" and runs[-1][3] != device.nets[3]:
                    raise SystemExit(f"well of {device.name} is not {runs[-1][3]}")
            else:
                terminals, x_next, (atop, ax2) = draw_rppd(canvas, device, x, row_y - 0.9)
            row.terminals += terminals
            top = max(top, atop)
            runs[-1][2] = max(runs[-1][2], ax2, x_next - 0.45)
            x = x_next
        row_right = x
        tap_y = top + 0.7
        for kind, rx1, rx2, bulk in runs:
            length = rx2 - rx1 + 0.4
            if kind == "pmos":
                canvas.place(canvas.pcell("ntap1", w=f"{length:.3f}u", l="1u"), rx1, tap_y + 0.2)
                canvas.rect("nwell", rx1 - 0.4, row_y - 0.45, rx1 + length + 0.4, tap_y + 1.6)
                canvas.rect("psd", rx1 + 0.8, row_y - 0.3, rx2 + 0.2, top + 0.3)
                row.terminals.append(Terminal(bulk, rx1 + 0.45, tap_y + 0.7))
                tap_top = tap_y + 1.6
            else:
                canvas.place(canvas.pcell("ptap1", w=f"{length:.3f}u", l="0.78u"), rx1, tap_y)
                row.terminals.append(Terminal("vss", rx1 + 0.45, tap_y + 0.39))
                tap_top = tap_y + 0.8
        channels.append({"row": row, "tracks": tracks, "track_y": track_y, "x1": x0, "x2": row_right,
                         "bottom": y, "top": channel_top})
        y = tap_top + 0.6
    return channels, y


def taps_of(row):
    nets = []
    kinds = [element[0] for element in row.elements]
    if "nmos" in kinds or "rppd" in kinds:
        nets.append("vss")
    for element in row.elements:
        if element[0] == "pmos" and element[1].nets[3] not in nets:
            nets.append(element[1].nets[3])
    return nets


def route_channels(canvas, channels, trunks, reach):
    rising = []
    for index, channel in enumerate(channels):
        for terminal in channel["row"].terminals:
            canvas.via1(terminal.x, terminal.y)
            if terminal.up:
                rising.append((index, terminal))
                continue
            track = channel["tracks"].index(terminal.net)
            ty = channel["track_y"][track]
            canvas.rect("m2", terminal.x - .1, terminal.y, terminal.x + .1, ty - .145)
            canvas.via2(terminal.x, ty)
            channel.setdefault("spans", {}).setdefault(track, []).append(terminal.x)

    # a rising drop jogs above its row's contacts to clear the vias already on the track
    for index, terminal in rising:
        row, target = channels[index]["row"], channels[index + 1]
        track = target["tracks"].index(terminal.net)
        ty = target["track_y"][track]
        landed = target["spans"].get(track, [])
        jog_y = max(t.y for t in row.terminals if not t.up and t.net not in SUPPLIES) + 0.6
        crossing = [t.x for t in row.terminals if t is not terminal and (t.up or t.y > jog_y)]
        for step in range(40):
            shift = (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
            x = terminal.x + shift
            if all(abs(x - other) >= 0.5 for other in landed) and all(abs(x - other) >= 0.45 for other in crossing):
                break
        else:
            raise SystemExit(f"no room for the rising drop of {terminal.net}")
        canvas.rect("m2", terminal.x - .1, terminal.y, terminal.x + .1, jog_y + .1)
        canvas.rect("m2", min(x, terminal.x) - .1, jog_y - .1, max(x, terminal.x) + .1, jog_y + .1)
        canvas.rect("m2", x - .1, jog_y - .1, x + .1, ty + .145)
        canvas.via2(x, ty)
        landed.append(x)
        target["spans"].setdefault(track, landed)

    for channel in channels:
        spans = channel.get("spans", {})
        shielded = []
        for track, net in enumerate(channel["tracks"]):
            if net in channel["row"].order and net not in SUPPLIES:
                shielded += spans.get(track, []) + reach.get((channel["row"].name, net), [])
        for track, net in enumerate(channel["tracks"]):
            ty = channel["track_y"][track]
            xs = list(spans.get(track, []))
            xs += reach.get((channel["row"].name, net), [])
            if net in SUPPLIES and net in channel["row"].order and shielded:
                xs += [min(shielded) + 0.7, max(shielded) + 0.4]
            if net in trunks:
                xs.append(trunks[net][0])
                trunks[net][1].append(ty)
                canvas.via3(trunks[net][0], ty)
            if not xs:
                continue
            canvas.rect("m3", min(xs) - .145, ty - .1, max(xs) + .145, ty + .1)


def draw_trunks(canvas, trunks, ports):
    for net, (x, ys, width) in trunks.items():
        if not ys:
            continue
        low, high = min(ys) - 0.45, max(ys) + 0.45
        canvas.rect("m4", x - width / 2, low, x + width / 2, high)
        if net in ports:
            canvas.label("m4", ports[net], x - 0.1, high - 0.4, x + 0.1, high - 0.1)


# capacitors

def draw_cmim(canvas, side, x, y):
    canvas.place(canvas.pcell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u"), x, y)


def draw_plate_cap(canvas, device, x, y, lanes, trunk_lanes):
    side = device.w
    draw_cmim(canvas, side, x, y)
    top_net, bottom_net = device.nets[0], device.nets[1]
    lane_top, lane_bottom = lanes
    # top plate down to a Metal3 lane
    canvas.rect("tm1", x + 0.5, lane_top - 0.95, x + 2.4, y + 1.0)
    canvas.stack(x + 1.45, lane_top, "TopMetal1")
    # bottom plate out on Metal5
    bx = x + 6.0
    canvas.rect("m5", bx - 0.5, lane_bottom - 0.3, bx + 0.5, y - 0.3)
    canvas.stack(bx, lane_bottom, "Metal5")
    trunk_lanes.append((top_net, x + 1.45, lane_top))
    trunk_lanes.append((bottom_net, bx, lane_bottom))


def draw_injector_array(canvas, units, x0, y0, trunk_lanes):
    pitch = 11.0
    # 6.402 um is off the 5 nm grid; 6.400 um keeps the units equal and is within the LVS tolerance
    side = 6.4
    plan = {(1, 1): "b2", (1, 2): "b1", (1, 3): "b2",
            (2, 1): "d", (2, 2): "b0", (2, 3): "d",
            (3, 1): "b2", (3, 2): "b1", (3, 3): "b2"}
    grid = {}
    for r in range(5):
        for c in range(5):
            grid[(r, c)] = plan.get((r, c), "d")
    expected = {"b0": 1, "b1": 2, "b2": 4}
    for bit, number in expected.items():
        assert len(units[bit]) == number, (bit, units[bit])
    nets = {bit: units[bit][0].nets[:2] for bit in expected}
    origin = lambda r, c: (x0 + c * pitch, y0 + r * pitch)
    for (r, c), key in grid.items():
        ux, uy = origin(r, c)
        draw_cmim(canvas, side, ux, uy)

    # dummy sheet: Metal5 and TopMetal1 joined between neighbouring dummies
    def dummy(r, c):
        return grid.get((r, c)) == "d"
    for (r, c), key in grid.items():
        if key != "d":
            continue
        ux, uy = origin(r, c)
        if dummy(r, c + 1):
            gx1, gx2 = ux + side + 0.6, ux + pitch - 0.6
            canvas.rect("m5", gx1 - 0.01, uy - 0.6, gx2 + 0.01, uy + side + 0.6)
            canvas.rect("tm1", ux + side - 0.05, uy + 0.05, ux + pitch + 0.05, uy + side - 0.05)
            for vy in (uy + 1.2, uy + 3.2, uy + 5.2):
                cx = (gx1 + gx2) / 2
                canvas.rect("tv1", cx - .21, vy - .21, cx + .21, vy + .21)
        if dummy(r + 1, c):
            gy1, gy2 = uy + side + 0.6, uy + pitch - 0.6
            canvas.rect("m5", ux - 0.6, gy1 - 0.01, ux + side + 0.6, gy2 + 0.01)
            canvas.rect("tm1", ux + 0.05, uy + side - 0.05, ux + side - 0.05, uy + pitch + 0.05)
            for vx in (ux + 1.2, ux + 3.2, ux + 5.2):
                cy = (gy1 + gy2) / 2
                canvas.rect("tv1", vx - .21, cy - .21, vx + .21, cy + .21)

    exit_x = x0 + 4 * pitch + side + 3.2
    # top plates: TopMetal2 strips over each inner row
    strips = {1: [("b2", 0.2), ("b1", 4.2)], 2: [("b0", 0.2)], 3: [("b2", 0.2), ("b1", 4.2)]}
    for r, items in strips.items():
        for bit, offset in items:
            uy = origin(r, 1)[1]
            sy = uy + offset + 1.0
            columns = [c for c in (1, 2, 3) if grid[(r, c)] == bit]
            sx1 = origin(r, columns[0])[0] + side / 2 - 1.0
            canvas.rect("tm2", sx1, sy - 1.0, exit_x + 1.0, sy + 1.0)
            for c in columns:
                cx = origin(r, c)[0] + side / 2
                canvas.rect("tv2", cx - .45, sy - .45, cx + .45, sy + .45)
            canvas.stack(exit_x, sy, "TopMetal2")
            trunk_lanes.append((nets[bit][0], exit_x, sy))
    # bottom plates: Metal5 tabs down to Metal4 strips in the gaps
    gaps = {1: [("b2", 1.6), ("b1", 2.8)], 2: [("b0", 1.6)], 3: [("b2", 1.6), ("b1", 2.8)]}
    for r, items in gaps.items():
        for bit, depth in items:
            uy = origin(r, 0)[1]
            sy = uy - depth
            columns = [c for c in (1, 2, 3) if grid[(r, c)] == bit]
            sx1 = origin(r, columns[0])[0] + side / 2 - 0.6
            canvas.rect("m4", sx1, sy - 0.2, exit_x + 0.145, sy + 0.2)
            for c in columns:
                cx = origin(r, c)[0] + side / 2
                canvas.rect("m5", cx - 0.5, sy - 0.35, cx + 0.5, uy - 0.5)
                for dx in (-0.25, 0.25):
                    canvas.rect("v4", cx + dx - .095, sy - .095, cx + dx + .095, sy + .095)
            canvas.rect("v3", exit_x - .095, sy - .095, exit_x + .095, sy + .095)
            canvas.rect("m3", exit_x - .145, sy - .1, exit_x + .145, sy + .1)
            trunk_lanes.append((nets[bit][1], exit_x, sy))
    # dummy sheet to vss
    ux, uy = origin(0, 4)
    sy = uy + side / 2
    canvas.rect("m5", ux + side, sy - 0.5, exit_x + 0.35, sy + 0.5)
    canvas.stack(exit_x, sy, "Metal5")
    trunk_lanes.append(("vss", exit_x, sy))
    return x0 + 5 * pitch + 4.5, y0 + 5 * pitch


def draw_lanes(canvas, trunk_lanes, trunks):
    for net, x, y in trunk_lanes:
        tx = trunks[net][0]
        canvas.rect("m3", x - .145, y - .1, tx + .145, y + .1)
        canvas.via3(tx, y)
        trunks[net][1].append(y)


# the OTA, drawn from its own table so that a new OTA only edits these lines

OTA_SPLIT = {"xn_sink": 2, "xn_tail": 2, "xp_mirror": 5, "xp_load": 5, "xn_inn": 2, "xn_inp": 2}
OTA_ROWS = [
    ("ota_out", ["xp_out"]),
    ("ota_bias", ["xn_sink/0", "xn_tail/0", "xn_bias", "xn_tail/1", "xn_sink/1", "xr_zero"]),
    ("ota_load", ["xp_mirror/0", "xp_load/0", "xp_load/1", "xp_mirror/1", "xp_mirror/2",
                  "xp_load/2", "xp_load/3", "xp_mirror/3", "xp_mirror/4", "xp_load/4"]),
    ("ota_pair", ["xn_inn/0", "xn_inp/0", "xn_inp/1", "xn_inn/1"]),
]
OTA_RISING = {"xn_inn": ("g",)}
OTA_CAPS = ["xc_comp"]


def ota_rows(devices, prefix):
    pieces = {}
    for name, device in devices.items():
        if not name.startswith(prefix):
            continue
        local = name[len(prefix):]
        if device.kind == "cmim":
            continue
        for part in split(device, OTA_SPLIT.get(local, 1)):
            pieces[part.name[len(prefix):]] = part
    rows = []
    placed = set()
    for row_name, names in OTA_ROWS:
        elements = []
        for name in names:
            device = pieces[name]
            base = name.split("/")[0]
            elements.append((device.kind, device, OTA_RISING.get(base, ())))
            placed.add(name)
        rows.append(Row(row_name, elements))
    missing = set(pieces) - placed
    if missing:
        raise SystemExit(f"OTA devices with no place: {sorted(missing)}")
    return rows


# the injector and the reset switch

def pick(devices, prefixes, kind):
    chosen = []
    for prefix in prefixes:
        found = [d for name, d in devices.items() if name.startswith(prefix) and d.kind == kind]
        if not found:
            raise SystemExit(f"nothing at {prefix}")
        chosen += found
    return [(kind, device) for device in chosen]


def switch_row(devices, with_reset):
    inj = "xinj."
    elements = []
    if with_reset:
        elements += [("nmos", devices["xn_rst"]), ("pmos", devices["xp_rst"])]
    def bit(k, half, pieces):
        names = [f"xp_vcm_dt{k}", f"xp_vcm{k}", f"xp_sum{k}", f"xp_sum_dt{k}", f"xp_sum_ds{k}"]
        parts = []
        for name in names:
            parts.append(("pmos", split(devices[inj + name], pieces)[half]))
        return parts
    elements += bit(2, 0, 2)[::-1] + bit(1, 0, 2)[::-1] + bit(0, 0, 1) + bit(1, 1, 2) + bit(2, 1, 2)
    return Row("switches", elements, order=["vss", "iin", "vss"])


def gate_rows(devices, with_reset):
    inj = "xinj."
    common = [inj + p for p in ("xi_pd.", "xi_dumpb.", "xg_son.", "xg_von.", "xd_son1.", "xd_son2.", "xd_von1.",
                                "xd_von2.", "xl_set.", "xl_reset.", "xd_bot1.", "xd_bot2.", "xx_1.", "xx_2.", "xx_3.", "xx_4.")]
    def bits(ks):
        out = []
        for k in ks:
            out += [inj + p + f"{k}." for p in ("xi_cselb", "xg_sum", "xg_vcm", "xi_sumb", "xi_vcmb", "xg_p", "xg_n")]
        return out
    reset_n = ["xn_rst_nand_a", "xn_rst_nand_b", "xn_rst_inv"] if with_reset else []
    reset_p = ["xp_rst_nand_a", "xp_rst_nand_b", "xp_rst_inv"] if with_reset else []
    rows = [
        Row("common_n", pick(devices, common, "nmos")),
        Row("common_p", pick(devices, common, "pmos")),
        Row("bits01_n", pick(devices, bits([0, 1]) + [inj + "xn_ref0", inj + "xn_ref1"], "nmos")),
        Row("bits01_p", pick(devices, bits([0, 1]) + [inj + "xp_ref0", inj + "xp_ref1"], "pmos")),
        Row("bit2_n", pick(devices, bits([2]) + [inj + "xn_ref2"] + reset_n, "nmos")),
        Row("bit2_p", pick(devices, bits([2]) + [inj + "xp_ref2"] + reset_p, "pmos")),
    ]
    return rows


# the core

def build(stage, out):
    here = os.path.dirname(os.path.abspath(__file__))
    cells = os.path.join(here, "..", "cells")
    subcircuits = read_subcircuits([os.path.join(cells, f) for f in ("kf_core.spice", "kf_injector.spice", "kf_ota.spice")])
    devices = {}
    flatten(subcircuits, "kf_core", {p: p for p in subcircuits["kf_core"][0]}, "", devices)

    with_reset = stage in ("reset", "core")
    with_ota = stage == "core"
    canvas = Canvas("kf_injector" if stage == "injector" else "kf_core")
    if stage == "injector":
        inj_ports = subcircuits["kf_injector"][0]
        inj_line = next(w for w in subcircuits["kf_core"][1] if w[0] == "xinj")
        ports = dict(zip(inj_line[1:1 + len(inj_ports)], inj_ports))
    else:
        ports = {p: p for p in CORE_PORTS}

    rows = []
    if with_ota:
        rows += ota_rows(devices, "xota.")
    rows.append(switch_row(devices, with_reset))
    rows += gate_rows(devices, with_reset)

    x0 = 48.0 if with_reset else 2.0
    channels, rows_top = draw_rows(canvas, rows, x0, 0.0)
    switch_channel = next(c for c in channels if c["row"].name == "switches")
    iin_y = switch_channel["track_y"][-2]

    trunk_lanes = []
    reach = {}
    # integrating capacitor left of the switch channel, top plate on the summing node
    if with_reset:
        cint = devices["xc_int.xc"]
        vout_y = switch_channel["track_y"][switch_channel["tracks"].index(cint.nets[1])]
        side = cint.w
        cx, cy = x0 - 6.0 - side, max(iin_y, vout_y) + 3.0
        draw_cmim(canvas, side, cx, cy)
        ix, vx = cx + 4.0, cx + 10.0
        canvas.rect("tm1", ix - 0.95, iin_y, ix + 0.95, cy + 1.0)
        canvas.stack(ix, iin_y, "TopMetal1")
        canvas.rect("m5", vx - 0.5, vout_y, vx + 0.5, cy - 0.3)
        canvas.stack(vx, vout_y, "Metal5")
        reach[("switches", cint.nets[0])] = [ix]
        reach[("switches", cint.nets[1])] = [vx]
        canvas.label("m3", ports["iin"], ix + 1.0, iin_y - 0.1, ix + 1.4, iin_y + 0.1)
    else:
        reach[("switches", "iin")] = [x0 + 0.2]
        canvas.label("m3", ports["iin"], x0 + 0.2, iin_y - 0.1, x0 + 0.6, iin_y + 0.1)

    # Cinj array above the rows, plate capacitors above the array
    units = {"b0": [], "b1": [], "b2": []}
    for name, device in devices.items():
        if name.startswith("xinj.xc_b"):
            units["b" + name[len("xinj.xc_b")]].append(device)
    array_y = rows_top + 6.0
    array_right, array_top = draw_injector_array(canvas, units, x0, array_y, trunk_lanes)
    plates = [devices["xinj.xc_dec_refp"], devices["xinj.xc_dec_refn"], devices["xinj.xc_dec_vcm"]]
    if with_ota:
        plates.append(devices["xota.xc_comp"])
    px, base = x0, array_top
    for pair in (plates[:2], plates[2:]):
        lane_y = [base + 1.0 + 0.9 * i for i in range(2 * len(pair))]
        plate_y = lane_y[-1] + 3.0
        x = x0
        for index, device in enumerate(pair):
            draw_plate_cap(canvas, device, x, plate_y, (lane_y[2 * index], lane_y[2 * index + 1]), trunk_lanes)
            x += device.w + 6.0
        px = max(px, x)
        base = plate_y + max(device.w for device in pair) + 2.5
    right = max(max(c["x2"] for c in channels), array_right, px)

    # trunks for every net that leaves its channel, and for the ports
    used = {}
    for channel in channels:
        for terminal in channel["row"].terminals:
            used.setdefault(terminal.net, set()).add(channel["row"].name + ("+" if terminal.up else ""))
    for net, x, y in trunk_lanes:
        used.setdefault(net, set()).add("caps")
    for key in reach:
        used.setdefault(key[1], set()).add("cint")
    trunk_nets = [net for net, where in used.items() if net != "iin" and (len(where) > 1 or net in ports)]
    trunk_nets.sort(key=lambda n: (n not in SUPPLIES, n))
    trunks = {}
    tx = right + 2.0
    for net in trunk_nets:
        width = 1.0 if net in SUPPLIES else 0.2
        tx += width / 2
        trunks[net] = [tx, [], width]
        tx += width / 2 + TRUNK_PITCH - 0.2 + (0.3 if net in SUPPLIES else 0)

    route_channels(canvas, channels, trunks, reach)
    draw_lanes(canvas, trunk_lanes, trunks)
    draw_trunks(canvas, trunks, ports)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    canvas.layout.write(out)
    box = canvas.top.bbox()
    print(f"{canvas.top.name}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")
    return canvas


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", choices=["injector", "reset", "core"], default="core")
    parser.add_argument("-o", "--output", default="build/gds/kf_core.gds")
    args = parser.parse_args()
    build(args.stage, args.output)


if __name__ == "__main__":
    main()

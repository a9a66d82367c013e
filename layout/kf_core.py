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


# rows of devices, each drawn in its own cell above a routing channel

class Terminal:
    def __init__(self, net, x, y, up=False):
        self.net, self.x, self.y, self.up = net, x, y, up


class Row:
    def __init__(self, name, elements, order=None, head=None, gate_top=False):
        self.name, self.elements = name, elements
        self.order = order or []
        self.head = head or []
        self.gate_top = gate_top
        self.terminals = []


def draw_mos(canvas, device, x, y, up=(), gate_top=False):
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
    top = max(a[3] for a in active)
    if gate_top:
        edge = y + max(f[3] for f in fingers)
        gy = edge + 0.15
        canvas.rect("poly", x + min(f[0] for f in fingers), edge, gx + 0.15, edge + 0.3)
        top = edge + 0.5 - y
    else:
        bottom = y + min(f[1] for f in fingers)
        gy = bottom - 0.15
        canvas.rect("poly", x + min(f[0] for f in fingers), bottom - 0.3, gx + 0.15, bottom)
    canvas.rect("cont", gx - .08, gy - .08, gx + .08, gy + .08)
    canvas.rect("m1", gx - .145, gy - .16, gx + .145, gy + .16)
    terminals.append(Terminal(gate, gx, gy, "g" in up))
    right = max(a[2] for a in active)
    return terminals, gx + 0.45, (y + top, x + right)


def draw_rppd(canvas, device, x, y):
    cell = canvas.pcell("rppd", w=f"{device.w:.4f}u", l=f"{device.l:.4f}u", b="0")
    length = device.l
    canvas.place(cell, x + 0.2, y + 0.61)
    base = y + 0.61
    terminals = [Terminal(device.nets[0], x + 0.45, base - 0.28), Terminal(device.nets[1], x + 0.95, base + length + 0.28)]
    return terminals, x + device.w + 0.9, (base + length + 0.61, x + 1.4)


def draw_row(canvas, row, x0):
    # devices sit at y = 0 in the row's own cell, which is placed once its channel is sized
    row.cell = canvas.layout.create_cell(f"{canvas.top.name}_{row.name}")
    outer, canvas.top = canvas.top, row.cell
    x = x0
    run_kind, runs = None, []
    top = 0.0
    for element in row.elements:
        kind, device = element[0], element[1]
        if kind != run_kind:
            if run_kind is not None:
                x += 1.6
            runs.append([kind, x, x, device.nets[3] if kind in ("nmos", "pmos") else None])
            x += 1.0
            run_kind = kind
        if kind in ("nmos", "pmos"):
            terminals, x_next, (atop, ax2) = draw_mos(canvas, device, x, 0.0, element[2] if len(element) > 2 else (),
                                                      row.gate_top)
            if kind == "pmos" and runs[-1][3] != device.nets[3]:
                raise SystemExit(f"well of {device.name} is not {runs[-1][3]}")
        else:
            terminals, x_next, (atop, ax2) = draw_rppd(canvas, device, x, -0.9)
        row.terminals += terminals
        top = max(top, atop)
        runs[-1][2] = max(runs[-1][2], ax2, x_next - 0.45)
        x = x_next
    tap_y = top + 0.7
    for kind, rx1, rx2, bulk in runs:
        length = rx2 - rx1 + 0.4
        if kind == "pmos":
            canvas.place(canvas.pcell("ntap1", w=f"{length:.3f}u", l="1u"), rx1, tap_y + 0.2)
            canvas.rect("nwell", rx1 - 0.4, -0.45, rx1 + length + 0.4, tap_y + 1.6)
            canvas.rect("psd", rx1 + 0.8, -0.3, rx2 + 0.2, top + 0.3)
            row.terminals.append(Terminal(bulk, rx1 + 0.45, tap_y + 0.7))
            tap_top = tap_y + 1.6
        else:
            canvas.place(canvas.pcell("ptap1", w=f"{length:.3f}u", l="0.78u"), rx1, tap_y)
            row.terminals.append(Terminal("vss", rx1 + 0.45, tap_y + 0.39))
            tap_top = tap_y + 0.8
    canvas.top = outer
    row.right = x
    row.height = tap_top


# channels: each net's track spans only its own terminals and trunks, and nets
# whose spans do not meet share a track

SPAN_GAP = 0.8


def extent(xs):
    # a track with one via is stretched to the Metal3 minimum area
    low, high = min(xs), max(xs)
    if high - low < 0.5:
        middle = (low + high) / 2
        low, high = middle - 0.25, middle + 0.25
    return low, high


class Channel:
    def __init__(self, row):
        self.row = row
        self.xs = {}
        self.rising = {}
        self.vias = {}
        self.landed = {}

    def pack(self):
        fixed = set(self.row.order) | set(self.row.head)
        rising = {net: xs for net, xs in self.rising.items() if net not in fixed}
        upper = {net: xs for net, xs in self.xs.items() if net not in fixed and net not in rising}
        lower = {}
        for net, xs in rising.items():
            low, high = extent(xs + self.xs.get(net, []))
            lower[net] = [low - 1.0, high + 1.0]

        # nets that rise from the row below keep to the lowest packed tracks, so their drops cross no other net
        def greedy(spans):
            tracks = []
            for net, xs in sorted(spans.items(), key=lambda item: extent(item[1])):
                low, high = extent(xs)
                for track in tracks:
                    if track[1] + SPAN_GAP <= low:
                        track[0].append(net)
                        track[1] = high
                        break
                else:
                    tracks.append([[net], high])
            return [nets for nets, end in tracks]

        self.tracks = [[net] for net in self.row.head] + greedy(upper) + greedy(lower) + [[net] for net in self.row.order]
        self.track_of = {}
        for index, nets in enumerate(self.tracks):
            for net in nets:
                self.track_of.setdefault(net, index)


def stack_rows(canvas, rows, channels):
    y = 0.0
    for row, channel in zip(rows, channels):
        count = len(channel.tracks)
        top = y + 0.4 + TRACK_PITCH * count
        channel.track_y = [top - 0.2 - TRACK_PITCH * index for index in range(count)]
        channel.bottom, channel.top = y, top
        row_y = top + 0.9
        canvas.top.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(0, False, 0, canvas.nm(row_y))))
        for terminal in row.terminals:
            terminal.y += row_y
        row.y = row_y
        y = row_y + row.height + 0.6
    return y


class Trunk:
    def __init__(self, net, x, width, channels):
        self.net, self.x, self.width, self.channels = net, x, width, set(channels)
        self.ys = []


def route_channels(canvas, rows, channels, trunks):
    for index, channel in enumerate(channels):
        for terminal in rows[index].terminals:
            canvas.via1(terminal.x, terminal.y)
            if terminal.up:
                continue
            track = channel.track_of[terminal.net]
            ty = channel.track_y[track]
            canvas.rect("m2", terminal.x - .1, terminal.y, terminal.x + .1, ty - .145)
            canvas.via2(terminal.x, ty)
            channel.vias.setdefault(track, []).append(terminal.x)

    # a rising drop jogs above its row's contacts, or above its row's tap for a gate on top,
    # to clear the vias already on the track
    for index, row in enumerate(rows):
        for terminal in row.terminals:
            if not terminal.up:
                continue
            target = channels[index + 1]
            track = target.track_of[terminal.net]
            ty = target.track_y[track]
            landed = target.vias.setdefault(track, [])
            jog_y = max(t.y for t in row.terminals if not t.up and t.net not in SUPPLIES) + 0.6
            if terminal.y > jog_y - 0.6:
                jog_y = row.y + row.height + 0.3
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
            target.landed.setdefault(terminal.net, []).append(x)

    for index, channel in enumerate(channels):
        order = channel.row.order
        served = {}
        for trunk in trunks:
            if index in trunk.channels:
                served.setdefault(trunk.net, []).append(trunk)
        shielded = []
        for track, nets in enumerate(channel.tracks):
            if nets[0] in order and nets[0] not in SUPPLIES:
                shielded += channel.vias.get(track, []) + channel.xs.get(nets[0], [])
        channel.spans = {}
        for track, nets in enumerate(channel.tracks):
            ty = channel.track_y[track]
            for net in nets:
                if net in order:
                    xs = channel.vias.get(track, []) + [t.x for t in served.get(net, [])]
                    if net not in SUPPLIES:
                        xs += channel.xs.get(net, [])
                    elif shielded:
                        xs += [min(shielded) + 0.7, max(shielded) + 0.4]
                else:
                    xs = channel.xs.get(net, []) + channel.landed.get(net, [])
                if not xs:
                    continue
                for trunk in served.get(net, []):
                    trunk.ys.append(ty)
                    canvas.via3(trunk.x, ty)
                low, high = extent(xs)
                canvas.rect("m3", low - .145, ty - .1, high + .145, ty + .1)
                channel.spans.setdefault(net, (min(xs), ty))


def draw_trunks(canvas, trunks):
    for trunk in trunks:
        if not trunk.ys:
            continue
        low, high = min(trunk.ys) - 0.45, max(trunk.ys) + 0.45
        canvas.rect("m4", trunk.x - trunk.width / 2, low, trunk.x + trunk.width / 2, high)
        trunk.top = high


# capacitors

def snap(v):
    return round(v * 200.0) / 200.0


def draw_cmim(canvas, side, x, y):
    canvas.place(canvas.pcell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u"), x, y)


def draw_side_cap(canvas, device, x, y, top_trunk, bottom_trunk, rises=(4.0, 10.0)):
    side = device.w
    draw_cmim(canvas, side, x, y)
    right = top_trunk.x > x
    top_y, bottom_y = y + rises[0], y + rises[1]
    inner = x + side - 1.5 if right else x + 1.5
    canvas.rect("tm1", inner, top_y - 0.9, top_trunk.x, top_y + 0.9)
    canvas.place(canvas.pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1),
                 top_trunk.x, top_y)
    top_trunk.ys.append(top_y)
    edge = x + side + 0.1 if right else x - 0.1
    reach = bottom_trunk.x + (0.3 if right else -0.3)
    canvas.rect("m5", edge, bottom_y - 0.5, reach, bottom_y + 0.5)
    for dy in ((-0.25, 0.25) if bottom_trunk.width > 0.5 else (0.0,)):
        canvas.via4(bottom_trunk.x, bottom_y + dy)
    bottom_trunk.ys.append(bottom_y)


def draw_injector_array(canvas, units, x0, y0, bottom_trunks, line_x):
    pitch = 11.0
    side = units["b0"][0].w
    if abs(side * 200 - round(side * 200)) > 1e-6:
        raise SystemExit(f"Cinj unit side {side} um is off the 5 nm grid")
    # the cmim PCell insets its TopMetal1 by an amount that depends on the side, so joins use its own edges
    plate = canvas.shapes(canvas.pcell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u"), "tm1")[0]
    inset = plate[0]
    half = snap(side / 2)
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
            canvas.rect("tm1", ux + side - inset - 0.05, uy + inset, ux + pitch + inset + 0.05, uy + side - inset)
            for vy in (uy + 1.2, uy + 3.2, uy + 5.2):
                cx = snap((gx1 + gx2) / 2)
                canvas.rect("tv1", cx - .21, vy - .21, cx + .21, vy + .21)
        if dummy(r + 1, c):
            gy1, gy2 = uy + side + 0.6, uy + pitch - 0.6
            canvas.rect("m5", ux - 0.6, gy1 - 0.01, ux + side + 0.6, gy2 + 0.01)
            canvas.rect("tm1", ux + inset, uy + side - inset - 0.05, ux + side - inset, uy + pitch + inset + 0.05)
            for vx in (ux + 1.2, ux + 3.2, ux + 5.2):
                cy = snap((gy1 + gy2) / 2)
                canvas.rect("tv1", vx - .21, cy - .21, vx + .21, cy + .21)

    exit_x = x0 + 4 * pitch + side + 3.2
    line_top = {}
    # top plates: TopMetal2 strips over each inner row, then TopMetal1 under the other lines to their own
    strips = {1: [("b2", 0.2), ("b1", 4.2)], 2: [("b0", 0.2)], 3: [("b2", 0.2), ("b1", 4.2)]}
    for r, items in strips.items():
        for bit, offset in items:
            uy = origin(r, 1)[1]
            sy = uy + offset + 1.0
            columns = [c for c in (1, 2, 3) if grid[(r, c)] == bit]
            sx1 = origin(r, columns[0])[0] + half - 1.0
            canvas.rect("tm2", sx1, sy - 1.0, exit_x + 1.0, sy + 1.0)
            for c in columns:
                cx = origin(r, c)[0] + half
                canvas.rect("tv2", cx - .45, sy - .45, cx + .45, sy + .45)
            lx = line_x[bit]
            canvas.rect("tv2", exit_x - .45, sy - .45, exit_x + .45, sy + .45)
            canvas.rect("tm1", exit_x - 1.0, sy - 1.0, lx + 1.0, sy + 1.0)
            canvas.rect("tv2", lx - .45, sy - .45, lx + .45, sy + .45)
            line_top[bit] = max(line_top.get(bit, sy), sy)

    # bottom plates: Metal5 tabs down to Metal4 strips in the gaps, then Metal3 to trunks left of the inner units
    entry_x = max(trunk.x for trunk in bottom_trunks.values()) + 1.05
    gaps = {1: [("b2", 1.6), ("b1", 2.8)], 2: [("b0", 1.6)], 3: [("b2", 1.6), ("b1", 2.8)]}
    for r, items in gaps.items():
        for bit, depth in items:
            uy = origin(r, 0)[1]
            sy = uy - depth
            columns = [c for c in (1, 2, 3) if grid[(r, c)] == bit]
            sx2 = origin(r, columns[-1])[0] + half + 0.6
            canvas.rect("m4", entry_x - 0.145, sy - 0.2, sx2, sy + 0.2)
            for c in columns:
                cx = origin(r, c)[0] + half
                canvas.rect("m5", cx - 0.5, sy - 0.35, cx + 0.5, uy - 0.5)
                for dx in (-0.25, 0.25):
                    canvas.rect("v4", cx + dx - .095, sy - .095, cx + dx + .095, sy + .095)
            trunk = bottom_trunks[bit]
            canvas.rect("v3", entry_x - .095, sy - .095, entry_x + .095, sy + .095)
            canvas.rect("m3", trunk.x - .145, sy - .1, entry_x + .145, sy + .1)
            canvas.via3(trunk.x, sy)
            trunk.ys.append(sy)
    return line_top, (inset, side - inset)


# the OTA, drawn from its own tables so that a new OTA only edits these lines

OTA_SPLIT = {"xn_sink": 2, "xn_tail": 2, "xn_inn": 2, "xn_inp": 2, "xp_src_n": 4, "xp_src_p": 4,
             "xp_cas_n": 2, "xp_cas_p": 2, "xn_cas_n": 2, "xn_cas_p": 2, "xn_load_n": 2, "xn_load_p": 2}
OTA_ROWS = [
    ("ota_bias", ["xn_sink/0", "xn_tail/0", "xn_pbias", "xn_bias", "xn_cpbias", "xn_tail/1", "xn_sink/1"]),
    ("ota_out", ["xp_out", "xr_zero"]),
    ("ota_mirror", ["xn_cbias_bot", "xn_cbias", "dummy", "xn_load_n/0", "xn_load_p/0", "xn_load_p/1", "xn_load_n/1",
                    "dummy", "xn_cas_n/0", "xn_cas_p/0", "xn_cas_p/1", "xn_cas_n/1", "dummy"]),
    ("ota_cascode", ["xp_cbias_top", "xp_cbias", "dummy", "xp_cas_n/0", "xp_cas_p/0", "xp_cas_p/1", "xp_cas_n/1",
                     "dummy"]),
    ("ota_fold", ["xp_ncbias", "dummy", "xp_src_n/0", "xp_src_p/0", "xp_src_p/1", "xp_src_n/1", "xp_pbias",
                  "xp_src_n/2", "xp_src_p/2", "xp_src_p/3", "xp_src_n/3", "dummy"]),
    ("ota_pair", ["dummy", "xn_inn/0", "xn_inp/0", "xn_inp/1", "xn_inn/1", "dummy"]),
]
OTA_RISING = {"xn_inn": ("g",)}
OTA_GATE_TOP = {"ota_pair"}
OTA_COMPENSATION = "xc_comp"


def dummy_of(device, name):
    # one finger of its neighbour with every terminal on the bulk, which LVS drops
    part = Device.__new__(Device)
    part.name, part.model = name, device.model
    part.nets = [device.nets[3]] * 4
    part.w, part.l, part.ng = device.w / device.ng, device.l, 1
    return part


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
        for index, name in enumerate(names):
            if name == "dummy":
                # a copy of the matched piece beside it
                before = names[index - 1] if index > 0 else ""
                neighbour = before if "/" in before else names[index + 1]
                device = dummy_of(pieces[neighbour], f"{row_name}_dummy{index}")
                elements.append((device.kind, device))
                continue
            device = pieces[name]
            elements.append((device.kind, device, OTA_RISING.get(name.split("/")[0], ())))
            placed.add(name)
        rows.append(Row(row_name, elements, gate_top=row_name in OTA_GATE_TOP))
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
        elements += [("nmos", devices["xn_rst"], ("g",)), ("pmos", devices["xp_rst"], ("g",))]
    def bit(k, half, pieces):
        names = [f"xp_vcm_dt{k}", f"xp_vcm{k}", f"xp_sum{k}", f"xp_sum_dt{k}", f"xp_sum_ds{k}"]
        parts = []
        for name in names:
            parts.append(("pmos", split(devices[inj + name], pieces)[half], ("g",)))
        return parts
    elements += bit(2, 0, 2)[::-1] + bit(1, 0, 2)[::-1] + bit(0, 0, 1) + bit(1, 1, 2) + bit(2, 1, 2)
    # gates rise to the channel above, so the top plates share this channel with quiet nets only
    tops = [devices[inj + f"xc_b{k}u0.xc"].nets[0] for k in (2, 1, 0)]
    return Row("switches", elements, order=["vss", "iin", "vss"], head=tops, gate_top=True)


def shielded(supply, nets):
    # bottom-plate tracks at the foot of their channel, each between two supply tracks
    order = [supply]
    for net in nets:
        order += [net, supply]
    return order


def gate_rows(devices, with_reset):
    inj = "xinj."
    common = [inj + p for p in ("xi_pd.", "xi_dumpb.", "xi_dumpb2.", "xi_dumpb3.", "xg_son.", "xg_von.", "xd_son1.", "xd_son2.", "xd_von1.",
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
        Row("bits01_n", pick(devices, bits([0, 1]) + [inj + "xn_ref0", inj + "xn_ref1"], "nmos"),
            order=shielded("vss", [inj + "bot0", inj + "bot1"])),
        Row("bits01_p", pick(devices, bits([0, 1]) + [inj + "xp_ref0", inj + "xp_ref1"], "pmos"),
            order=shielded("vdd", [inj + "bot0", inj + "bot1"])),
        Row("bit2_n", pick(devices, bits([2]) + [inj + "xn_ref2"] + reset_n, "nmos"), order=shielded("vss", [inj + "bot2"])),
        Row("bit2_p", pick(devices, bits([2]) + [inj + "xp_ref2"] + reset_p, "pmos"), order=shielded("vdd", [inj + "bot2"])),
    ]
    return rows


# the core

def place_trunk(trunks, taken, net, x, width, channels, low=None, high=None):
    trunk = Trunk(net, x, width, channels)
    trunks.append(trunk)
    span = (min(channels) if low is None else low, max(channels) if high is None else high)
    taken.append((x, width, span))
    return trunk


def free_x(taken, x, width, span, lowest, highest):
    for step in range(2000):
        candidate = round(x + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1), 3)
        if not lowest <= candidate <= highest:
            continue
        if all(abs(candidate - other) >= (width + other_width) / 2 + 0.3
               for other, other_width, (low, high) in taken if low <= span[1] and span[0] <= high):
            return candidate
    raise SystemExit("no room for a trunk")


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
    position = {row.name: index for index, row in enumerate(rows)}
    switches = position["switches"]
    x0 = 64.0
    for row in rows:
        draw_row(canvas, row, x0)

    # left column: supply and reference trunks, then the plate capacitors
    gap = {}
    cursor = x0 - 1.0
    for net in ("vss", "vdd", "vdda", "vcm", "vrefn", "vrefp"):
        width = 1.0 if net in SUPPLIES else 0.2
        gap[net] = (cursor - width / 2, width)
        cursor -= width + 0.45
    column = cursor - 2.5

    reach = {}
    if with_reset:
        cint = devices["xc_int.xc"]
        cint_x = column - cint.w
        iin_x, vout_x = column - 2.5, column - 6.5
        reach[(switches, cint.nets[0])] = [iin_x]
        reach[(switches, cint.nets[1])] = [vout_x]
    else:
        reach[(switches, "iin")] = [x0 + 0.2]

    line_x = {}
    for k, bit in enumerate(("b0", "b1", "b2")):
        line_x[bit] = rows[switches].right + 3.0 + 4.0 * k
        reach[(switches, "xinj.top" + bit[1])] = [line_x[bit]]

    # who uses each net
    users, places = {}, {}
    for index, row in enumerate(rows):
        for terminal in row.terminals:
            users.setdefault(terminal.net, set()).add(index + 1 if terminal.up else index)
            places.setdefault(terminal.net, []).append(terminal.x)
    for (index, net), xs in reach.items():
        users.setdefault(net, set()).add(index)
        places.setdefault(net, []).extend(xs)

    trunks, taken = [], []
    named = {}
    top_channel = len(rows)
    for net, (x, width) in gap.items():
        named[net] = place_trunk(trunks, taken, net, x, width, users.get(net, {switches}), 0, top_channel)

    # Cinj array above the rows: bottom plates leave on the left to trunks in the array's first gap,
    # top plates on the right to TopMetal2 lines over a vss plane
    units = {"b0": [], "b1": [], "b2": []}
    for name, device in devices.items():
        if name.startswith("xinj.xc_b"):
            units["b" + name[len("xinj.xc_b")]].append(device)
    # every bottom-plate trunk runs between two vss trunks, because a switching net beside it
    # kicks the plate while the top plate is on the summing node
    bottom_trunks = {}
    first_bit = min(min(users[units[bit][0].nets[1]]) for bit in units)
    shield_channels = {index for index in users["vss"] if first_bit <= index < top_channel}
    shields = []
    x = x0 + 7.2
    for bit in ("b0", "b1", "b2"):
        shields.append(place_trunk(trunks, taken, "vss", x, 0.2, shield_channels, None, top_channel))
        net = units[bit][0].nets[1]
        bottom_trunks[bit] = place_trunk(trunks, taken, net, x + 0.5, 0.2, users[net], None, top_channel)
        x += 1.0
    shields.append(place_trunk(trunks, taken, "vss", x, 0.2, shield_channels, None, top_channel))
    for bit, x in line_x.items():
        taken.append((x, 2.0, (switches, switches + 1)))
    vss_x = line_x["b2"] + 3.0
    vss_channels = {index for index in users["vss"] if index >= switches}
    right_vss = place_trunk(trunks, taken, "vss", vss_x, 1.0, vss_channels, None, top_channel)

    # compensation capacitor right of the second stage, below the input pair row
    if with_ota:
        out_row = rows[position["ota_out"]]
        comp = devices["xota." + OTA_COMPENSATION]
        first_x = out_row.right + 0.8
        first = place_trunk(trunks, taken, comp.nets[0], first_x, 0.2, users[comp.nets[0]])
        zero = place_trunk(trunks, taken, comp.nets[1], first_x + 0.7, 0.2, users[comp.nets[1]])

    # every other net in more than one channel gets a trunk near its users
    for net in sorted(users):
        if any(trunk.net == net for trunk in trunks) or len(users[net]) < 2:
            continue
        xs = sorted(places[net])
        lowest = x0 + 0.6
        highest = min(rows[index].right for index in users[net]) - 0.4
        span = (min(users[net]), max(users[net]))
        x = free_x(taken, xs[len(xs) // 2], 0.2, span, lowest, highest)
        place_trunk(trunks, taken, net, x, 0.2, users[net])

    # channels sized by their packed tracks, rows stacked on them
    channels = []
    for index, row in enumerate(rows):
        channel = Channel(row)
        for terminal in row.terminals:
            if not terminal.up:
                channel.xs.setdefault(terminal.net, []).append(terminal.x)
        if index > 0:
            for terminal in rows[index - 1].terminals:
                if terminal.up:
                    channel.rising.setdefault(terminal.net, []).append(terminal.x)
        for (where, net), xs in reach.items():
            if where == index:
                channel.xs.setdefault(net, []).extend(xs)
        for trunk in trunks:
            if index in trunk.channels:
                channel.xs.setdefault(trunk.net, []).append(trunk.x)
        channel.pack()
        channels.append(channel)
    rows_top = stack_rows(canvas, rows, channels)
    switch_channel = channels[switches]
    iin_y = switch_channel.track_y[switch_channel.track_of["iin"]]

    # integrating capacitor left of the switch channel, top plate on the summing node
    if with_reset:
        vout_y = switch_channel.track_y[switch_channel.track_of[cint.nets[1]]]
        cint_y = max(switch_channel.top + 1.0, max(iin_y, vout_y) + 3.0)
        draw_cmim(canvas, cint.w, cint_x, cint_y)
        canvas.rect("tm1", iin_x - 0.95, iin_y, iin_x + 0.95, cint_y + 1.0)
        canvas.stack(iin_x, iin_y, "TopMetal1")
        canvas.rect("m5", vout_x - 0.5, vout_y, vout_x + 0.5, cint_y - 0.3)
        canvas.stack(vout_x, vout_y, "Metal5")
        refs_y = cint_y + cint.w + 3.0
    else:
        refs_y = switch_channel.top + 3.0

    # decoupling: vcm below the summing node, the references above Cint
    vcm_cap = devices["xinj.xc_dec_vcm"]
    draw_side_cap(canvas, vcm_cap, column - vcm_cap.w, switch_channel.bottom - 2.0 - vcm_cap.w,
                  named["vcm"], named["vss"])
    for name in ("xinj.xc_dec_refn", "xinj.xc_dec_refp"):
        cap = devices[name]
        draw_side_cap(canvas, cap, column - cap.w, refs_y, named[cap.nets[0]], named[cap.nets[1]])
        refs_y += cap.w + 3.0

    if with_ota:
        comp_y = min(out_row.y + out_row.height / 2 - comp.w / 2, channels[switches - 1].bottom - 1.6 - comp.w)
        # clear of every row beside the capacitor, which may be wider than the second stage
        beside = [row.right for row in rows[:switches]
                  if row.y - 1.0 < comp_y + comp.w and comp_y < row.y + row.height + 1.0]
        comp_x = max([first_x + 2.2] + [right + 1.5 for right in beside])
        draw_side_cap(canvas, comp, comp_x, comp_y, first, zero)

    route_channels(canvas, rows, channels, trunks)
    array_y = rows_top + 1.0
    line_top, (plate_low, plate_high) = draw_injector_array(canvas, units, x0, array_y, bottom_trunks, line_x)
    for shield in shields:
        shield.ys.append(max(y for trunk in bottom_trunks.values() for y in trunk.ys))

    # top-plate lines: Metal4 risers from the switch channel, TopMetal2 up to the array
    stack_y = rows[switches].y + 1.5
    for bit, x in line_x.items():
        ty = switch_channel.track_y[switch_channel.track_of["xinj.top" + bit[1]]]
        canvas.via3(x, ty)
        canvas.rect("m4", x - .1, ty, x + .1, stack_y)
        canvas.place(canvas.pcell("via_stack", b_layer="Metal4", t_layer="TopMetal2", vn_columns=1, vn_rows=1), x, stack_y)
        canvas.rect("tm2", x - 1.0, stack_y - 1.0, x + 1.0, line_top[bit] + 1.0)

    # vss plane under the lines, joined to the dummy sheet and to the right-hand vss trunk
    plane_x1, plane_x2 = line_x["b0"] - 2.5, vss_x + 1.0
    plane_y1, plane_y2 = stack_y + 3.0, array_y + plate_high
    canvas.rect("tm1", plane_x1, plane_y1, plane_x2, plane_y2)
    canvas.rect("tm1", x0 + 4 * 11.0 + plate_high - 0.05, array_y + plate_low, plane_x1 + 0.1, plane_y2)
    step = (plane_y2 - plane_y1 - 2.0) / 4
    for index in range(5):
        y = plane_y1 + 1.0 + index * step
        canvas.place(canvas.pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1), vss_x, y)
        right_vss.ys.append(y)
    draw_trunks(canvas, trunks)

    # port labels on a trunk, or on the Metal3 track of a net that stays in one channel
    for net, port in ports.items():
        trunk = next((t for t in trunks if t.net == net and t.ys), None)
        if trunk:
            canvas.label("m4", port, trunk.x - 0.1, trunk.top - 0.4, trunk.x + 0.1, trunk.top - 0.1)
            continue
        channel = next((c for c in channels if net in c.spans), None)
        if channel is None:
            continue
        x, y = channel.spans[net]
        canvas.label("m3", port, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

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

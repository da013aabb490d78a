# Power cell layout
import math
import os
import re
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, KIT + "/python")
sys.path.insert(0, KIT + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "power.sp")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m2pin": (10, 2), "m2text": (10, 25),
}

GRID = 0.52          # stub and trunk pitch
TRACK = 0.52         # channel track pitch
WIRE = 0.24          # stub, trunk and track width
VIA = 0.19
POWER = ("vin", "vss", "lx")
FINGERS = 16         # most fingers in one drawn part
RES_PIECE = 12.0     # longest drawn rppd piece

# stagger chain nets inside a slice
TAP_NETS = ("in", "out", "a", "xtap/b", "xtap/ka", "copy")

# the chain leaves each slice at its right edge
EAST_PARTS = ("xtap/xr",)
EAST_NETS = ("out",)

# row lengths that give the three blocks about the same height
HIGH_WIDTH = 70.0
LOW_WIDTH = 18.0
MIDDLE_WIDTH = 220.0


# read the schematic

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckts(path):
    subckts = {}
    current = None
    for line in open(path):
        line = line.split("*", 1)[0].strip() if not line.startswith("*") else ""
        if not line:
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=") for w in words[2:] if "=" in w)
            current = {"ports": ports, "params": params, "items": []}
            subckts[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            current["items"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


PRIMITIVES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")


def flatten(subckts, name, nets, params, prefix, skip=()):
    devices = []
    cell = subckts[name]
    local = dict(cell["params"])
    local.update(params)
    mapping = dict(zip(cell["ports"], nets))

    def net(node):
        if node in mapping:
            return mapping[node]
        return prefix + node

    for inst, nodes, model, inst_params in cell["items"]:
        if inst in skip:
            continue
        values = {}
        for key, value in inst_params.items():
            value = value.strip("{}'")
            values[key] = local.get(value, value)
        if model in PRIMITIVES:
            values = {k: number(v) for k, v in values.items()}
            devices.append((prefix + inst, model, [net(n) for n in nodes], values))
        else:
            devices += flatten(subckts, model, [net(n) for n in nodes], values,
                               prefix + inst + "/")
    return devices


# shapes

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        if x0 > x1:
            x0, x1 = x1, x0
        if y0 > y1:
            y0, y1 = y1, y0
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, lower, upper, x, y, pad_shift=0.0):
        # stack of vias from lower to upper metal, pads on the inner metals
        order = ["m1", "m2", "m3", "m4", "m5"]
        a, b = order.index(lower), order.index(upper)
        for level in range(a, b):
            self.square("via%d" % (level + 1), x, y, VIA / 2)
        for level in range(a, b + 1):
            metal = order[level]
            if metal == "m1":
                self.square("m1", x, y, 0.155)
            elif metal in ("m2", "m4") and level not in (a, b):
                # upright pads, so that neighbours one grid step away keep their space
                self.box(metal, x - 0.13, y - 0.3 + pad_shift, x + 0.13, y + 0.3 + pad_shift)
            elif metal != "m3" or level not in (a, b):
                self.square(metal, x, y, 0.145)

    def text(self, layer, x, y, label):
        self.cell.shapes(self.index[layer]).insert(db.DText(label, db.DTrans(db.DVector(x, y))))


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s %s was not drawn" % (name, params))
    return cell


def shapes_of(layout, cell, layer):
    index = layout.layer(*LAYERS[layer])
    boxes = []
    for item in cell.begin_shapes_rec(index).each():
        boxes.append(item.shape().dbox.transformed(item.dtrans()))
    return boxes


def um(value):
    return "%gu" % round(value * 1e6, 4)


# parts: one drawn piece of a device with its terminals

class Part:
    def __init__(self, name, kind, width, height, bottom):
        self.name = name
        self.kind = kind            # n, p or passive
        self.width = width
        self.height = height        # above the row base
        self.bottom = bottom        # below the row base
        self.terminals = []         # (net, layer, x0, x1, y, stubs)
        self.draw = None

    def terminal(self, net, layer, x0, x1, y, stubs=1, shift=0.0):
        self.terminals.append([net, layer, x0, x1, y, stubs, shift])


def mos_parts(layout, name, model, nets, values):
    drain, gate, source, bulk = nets
    w, l = values["w"], values["l"]
    ng = int(round(values.get("ng", 1)))
    finger = w / ng
    while finger > 10e-6 + 1e-12:
        ng += 1
        finger = w / ng
    pieces = max(1, math.ceil(ng / FINGERS))
    while ng % pieces:
        pieces += 1
    parts = []
    for piece in range(pieces):
        fingers = ng // pieces
        params = {"w": um(finger * fingers), "l": um(l), "ng": str(fingers)}
        device = pcell(layout, "nmosHV" if model == "sg13_hv_nmos" else "pmosHV", params)
        activ = db.DBox()
        for b in shapes_of(layout, device, "activ"):
            activ += b
        columns = sorted({(round(b.left, 3), round(b.right, 3))
                          for b in shapes_of(layout, device, "cont")
                          if b.bottom >= activ.bottom - 1e-6 and b.top <= activ.top + 1e-6})
        columns = sorted({c for c in columns})
        xs = sorted({(a + b) / 2 for a, b in columns})
        polys = sorted({(round(b.left, 3), round(b.right, 3))
                        for b in shapes_of(layout, device, "poly")})
        height = activ.height()
        width = max(activ.width() + 0.9, 3 * GRID + 0.6)
        offset = (width - activ.width()) / 2 - activ.left
        part = Part("%s.%d" % (name, piece), "n" if model == "sg13_hv_nmos" else "p",
                    width, height + 0.85, 1.95)
        part.bulk = bulk

        def draw(canvas, x, y, device=device, xs=xs, polys=polys, height=height,
                 offset=offset, width=width):
            canvas.cell.insert(db.DCellInstArray(device.cell_index(),
                                                 db.DTrans(db.DVector(x + offset, y))))
            ym = y + height / 2
            for k, cx in enumerate(xs):
                cx += x + offset
                if k % 2 == 0:
                    canvas.box("m1", cx - 0.08, y - 0.6, cx + 0.08, y + 0.1)
                else:
                    canvas.square("via1", cx, ym, VIA / 2)
                    canvas.box("m1", cx - 0.155, ym - 0.155, cx + 0.155, ym + 0.155)
            drains = [x + offset + c for k, c in enumerate(xs) if k % 2]
            canvas.box("m2", min(drains[0] - 0.145, x + 0.15), ym - 0.15,
                       max(drains[-1] + 0.145, x + width - 0.15), ym + 0.15)
            canvas.box("m1", x + 0.15, y - 1.0, x + width - 0.15, y - 0.6)
            left = x + offset + polys[0][0]
            right = x + offset + polys[-1][1]
            for a, b in polys:
                canvas.box("poly", x + offset + a, y + height, x + offset + b, y + height + 0.61)
            canvas.box("poly", left, y + height + 0.25, right, y + height + 0.61)
            for a, b in polys:
                cx = x + offset + (a + b) / 2
                canvas.square("cont", cx, y + height + 0.43, 0.08)
            canvas.box("m1", x + 0.15, y + height + 0.25, x + width - 0.15, y + height + 0.61)

        part.draw = draw
        stubs = 3 if source in POWER and fingers >= 8 else 1
        part.terminal(source, "m1", 0.3, width - 0.3, -0.8, stubs, -0.15)
        part.terminal(gate, "m1", 0.3, width - 0.3, height + 0.43, 1, 0.15)
        part.terminal(drain, "m2", 0.3, width - 0.3, height / 2,
                      3 if drain in POWER and fingers >= 8 else 1)
        parts.append(part)
    return parts


def rppd_parts(layout, name, nets, values):
    a, b = nets[0], nets[1]
    length = values["l"]
    pieces = max(1, math.ceil(length / (RES_PIECE * 1e-6) - 1e-9))
    piece = length / pieces
    parts = []
    ends = [a] + ["%s#%d" % (name, k) for k in range(1, pieces)] + [b]
    for k in range(pieces):
        device = pcell(layout, "rppd", {"w": um(values["w"]), "l": um(piece), "b": "0"})
        pads = sorted(shapes_of(layout, device, "m1"), key=lambda box: box.bottom)
        pads = [pads[0], pads[-1]]
        body = db.DBox()
        for box in shapes_of(layout, device, "psd") + shapes_of(layout, device, "poly"):
            body += box
        width = body.width() + 2 * GRID + 0.6
        offset = GRID + 0.3 - body.left
        part = Part("%s.%d" % (name, k), "passive", width, body.top + 0.3, -body.bottom + 0.3)

        def draw(canvas, x, y, device=device, pads=pads, offset=offset, width=width):
            canvas.cell.insert(db.DCellInstArray(device.cell_index(),
                                                 db.DTrans(db.DVector(x + offset, y))))
            low, high = pads
            canvas.box("m1", x + 0.15, y + low.bottom - 0.05, x + offset + low.right, y + low.top + 0.05)
            canvas.box("m1", x + offset + high.left, y + high.bottom - 0.05, x + width - 0.15, y + high.top + 0.05)

        part.draw = draw
        low, high = pads
        part.terminal(ends[k], "m1", 0.3, offset + low.left - 0.2, (low.bottom + low.top) / 2)
        part.terminal(ends[k + 1], "m1", offset + high.right + 0.2, width - 0.3,
                      (high.bottom + high.top) / 2)
        parts.append(part)
    return parts


def rppd_across(layout, name, nets, values):
    # tap rppd laid along the row, so that it sets no row height
    a, b = nets[0], nets[1]
    device = pcell(layout, "rppd", {"w": um(values["w"]), "l": um(values["l"]), "b": "0"})
    turn = db.DTrans(db.DTrans.R270)
    pads = sorted((box.transformed(turn) for box in shapes_of(layout, device, "m1")),
                  key=lambda box: box.left)
    pads = [pads[0], pads[-1]]
    body = db.DBox()
    for box in shapes_of(layout, device, "psd") + shapes_of(layout, device, "poly"):
        body += box.transformed(turn)
    dx = GRID + 0.6 - body.left
    dy = -body.bottom
    width = body.width() + 2 * GRID + 1.2
    part = Part(name, "passive", width, body.height() + 0.3, 0.3)
    left, right = pads

    def draw(canvas, x, y):
        canvas.cell.insert(db.DCellInstArray(device.cell_index(),
                                             db.DTrans(db.DTrans.R270, db.DVector(x + dx, y + dy))))
        canvas.box("m1", x + 0.15, y + dy + left.bottom, x + dx + left.right, y + dy + left.top)
        canvas.box("m1", x + dx + right.left, y + dy + right.bottom, x + width - 0.15,
                   y + dy + right.top)

    part.draw = draw
    part.terminal(a, "m1", 0.3, dx + left.left - 0.2, dy + (left.bottom + left.top) / 2)
    part.terminal(b, "m1", dx + right.right + 0.2, width - 0.3, dy + (right.bottom + right.top) / 2)
    return [part]


def cmim_parts(layout, name, nets, values):
    top, bottom = nets
    w, l = values["w"] * 1e6, values["l"] * 1e6
    if w * l > 5000:
        # the kit allows at most 5625 um2 in one MIM, so large caps are drawn as parallel halves
        half = dict(values, l=values["l"] / 2)
        return (cmim_parts(layout, name + ".a", nets, half)
                + cmim_parts(layout, name + ".b", nets, half))
    device = pcell(layout, "cmim", {"w": um(w * 1e-6), "l": um(l * 1e-6)})
    island = 0.6 + w + 1.51
    width = island + GRID + 0.31 + 2.2
    part = Part(name, "passive", width, l + 0.9, 0.9)

    def draw(canvas, x, y, device=device):
        canvas.cell.insert(db.DCellInstArray(device.cell_index(),
                                             db.DTrans(db.DVector(x + 0.6, y))))
        xi, yi = x + island, y + l - 0.31
        canvas.square("topvia1", xi, yi, 0.21)
        canvas.box("m5", xi - 0.31, yi - 0.31, xi + GRID + 0.31, yi + 0.31)
        canvas.box("topmetal1", x + 0.6 + w / 2, yi - 0.82, xi + 0.82, yi + 0.82)

    part.draw = draw
    part.terminal(top, "m5", island, island + GRID, l - 0.31)
    part.terminal(bottom, "m5", 0.3, w + 0.9, -0.3)
    return [part]


def device_parts(layout, device):
    name, model, nets, values = device
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return mos_parts(layout, name, model, nets, values)
    if model == "rppd" and name.startswith("xtap/"):
        return rppd_across(layout, name, nets, values)
    if model == "rppd":
        return rppd_parts(layout, name, nets, values)
    return cmim_parts(layout, name, nets, values)


# block: rows of parts, a channel above each row, trunks at the left edge

class Block:
    def __init__(self, layout, name, ports, rows, probes=()):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.all_ports = list(ports)
        self.ports = [n for n in ports if n not in probes]
        self.probes = probes
        self.probe_at = {}
        self.rows = rows            # list of (kind, well net, parts)
        self.port_x = {}
        self.top = 0.0
        self.width = 0.0

    def build(self):
        canvas = self.canvas
        rows = [row if len(row) == 4 else row + (False,) for row in self.rows]

        # A row marked down routes into the channel below it, shared with the row
        # underneath, so that a CMOS stage needs no trunk.
        def channel_of(index):
            return index - 1 if rows[index][3] else index

        nets_in = {}
        for index, (kind, well, parts, down) in enumerate(rows):
            for part in parts:
                for net, *_ in part.terminals:
                    nets_in.setdefault(net, set()).add(channel_of(index))
            if kind in "np":
                nets_in.setdefault(well, set()).add(channel_of(index))
        trunk_nets = sorted(n for n, chans in nets_in.items()
                            if len(chans) > 1 or n in self.ports)
        # Tap nets get the trunks nearest the rows, each with an empty slot beside it.
        quiet = [n for n in TAP_NETS if n in trunk_nets]
        trunk_nets = [n for n in trunk_nets if n not in quiet]
        trunk_x = {n: 0.4 + GRID * k for k, n in enumerate(trunk_nets)}
        for k, n in enumerate(quiet):
            trunk_x[n] = 0.4 + GRID * (len(trunk_nets) + 1 + 2 * k)
        x_start = 0.4 + GRID * (len(trunk_nets) + 2 * len(quiet) + 1) + 1.0

        # place parts along each row and pick stub slots
        placed = []
        used = set()
        widest = x_start
        for kind, well, parts, down in rows:
            x = x_start
            stubs = []          # (net, x, y above the base, layer, pad shift)
            # rows that share a channel share its stub slots
            used = used if down else set()
            for part in parts:
                def free_slots(x):
                    taken = set(used)
                    for net, layer, a, b, ty, count, shift in part.terminals:
                        slots = [k for k in range(math.ceil((x + a) / GRID - 1e-6),
                                                  math.floor((x + b) / GRID + 1e-6) + 1)
                                 if k not in taken]
                        if not slots:
                            return False
                        taken.add(slots[0])
                    return True

                if part.name.startswith(EAST_PARTS):
                    # the tap rppd ends at the right edge, next to the chain's exit
                    x = max(x, widest - part.width)
                # slide the part along until each terminal finds a free slot
                for attempt in range(200):
                    if free_slots(x):
                        break
                    x += GRID
                else:
                    raise RuntimeError("no stub slots for %s" % part.name)
                for net, layer, a, b, ty, count, shift in part.terminals:
                    slots = [k for k in range(math.ceil((x + a) / GRID - 1e-6),
                                              math.floor((x + b) / GRID + 1e-6) + 1)
                             if k not in used]
                    count = min(count, len(slots))
                    chosen = [slots[int(i * (len(slots) - 1) / max(count - 1, 1))]
                              for i in range(count)] if count > 1 else [slots[0]]
                    for k in chosen:
                        used.add(k)
                        stubs.append((net, k * GRID, ty, layer, shift))
                part.x = x
                x += part.width + 0.3
            right = x
            if kind in "np":
                # keep free slots for the well or substrate contact
                while not [k for k in range(math.ceil((x_start + 0.4) / GRID),
                                            math.floor((right - 0.4) / GRID) + 1)
                           if k not in used]:
                    right += GRID
                free = [k for k in range(math.ceil((x_start + 0.4) / GRID),
                                         math.floor((right - 0.4) / GRID) + 1) if k not in used]
                for k in free[::12] or free[:1]:
                    used.add(k)
                    stubs.append((well, k * GRID, -1.44, "m1", 0.0))
            placed.append((stubs, right))
            widest = max(widest, right)
        for net in EAST_NETS:
            if net in trunk_x:
                trunk_x[net] = widest + 0.6

        # stack rows and channels
        y = 2.0
        bases = []
        pending = []
        for index, (kind, well, parts, down) in enumerate(rows):
            bottom = max(p.bottom for p in parts)
            height = max(p.height for p in parts)
            base = y + bottom
            bases.append(base)
            stubs, right = placed[index]
            for part in parts:
                part.draw(canvas, part.x, base)
            if kind in "np":
                canvas.box("activ", x_start, base - 1.62, right, base - 1.26)
                for cx in frange(x_start + 0.3, right - 0.3, 0.5):
                    canvas.square("cont", cx, base - 1.44, 0.08)
                canvas.box("m1", x_start + 0.1, base - 1.6, right - 0.1, base - 1.28)
                top_row = base + height
                canvas.box("tgo", x_start - 0.9, base - 2.45, right + 0.9, top_row + 0.6)
                if kind == "p":
                    canvas.box("nwell", x_start - 0.7, base - 2.3, right + 0.7, top_row + 0.5)
                    canvas.box("psd", x_start - 0.2, base - 0.45, right, top_row + 0.1)
                else:
                    canvas.box("psd", x_start - 0.1, base - 1.75, right - 0.1, base - 1.13)
            self.width = max(self.width, right + 0.5)
            absolute = [(n, sx, base + sy, layer, shift) for n, sx, sy, layer, shift in stubs]
            if down:
                # the channel below was sized with these stubs already
                self.draw_stubs(absolute, self.pending_tracks)
                y = base + height + 1.2
                continue
            y = base + height + 0.6
            channel_stubs = list(absolute)
            following = index + 1 < len(rows) and rows[index + 1][3]
            if following:
                # the next row's stubs at a provisional height, redrawn once it is placed
                channel_stubs += [(n, sx, None, layer, shift)
                                  for n, sx, sy, layer, shift in placed[index + 1][0]]
            top = self.channel(channel_stubs, trunk_x, nets_in, index, y)
            self.pending_tracks = dict(self.track_y)
            y = top + 1.2

        self.top = y
        # trunks
        for net, xt in trunk_x.items():
            ys = self.trunk_ys.get(net, [])
            if net in self.ports:
                ys = ys + [self.top]
            if len(ys) < 2 and net not in self.ports:
                continue
            canvas.box("m3", xt - WIRE / 2, min(ys) - 0.2, xt + WIRE / 2, max(ys) + 0.2)
            if net in self.ports:
                self.port_x[net] = xt
        self.cell_height = self.top

    def draw_stubs(self, stubs, track_y):
        canvas = self.canvas
        for net, x, y, layer, shift in stubs:
            if y is None:
                continue
            ty = track_y[net]
            if layer == "m1":
                canvas.via("m1", "m3", x, y, shift)
            elif layer == "m2":
                canvas.via("m2", "m3", x, y)
            elif layer == "m5":
                canvas.via("m3", "m5", x, y)
            canvas.box("m3", x - WIRE / 2, min(y, ty) - 0.2, x + WIRE / 2, max(y, ty) + 0.2)
            canvas.square("via2", x, ty, VIA / 2)

    def channel(self, stubs, trunk_x, nets_in, index, y0):
        # one interval per net, left-edge track assignment
        canvas = self.canvas
        if not hasattr(self, "trunk_ys"):
            self.trunk_ys = {}
        spans = {}
        for net, x, *_ in stubs:
            spans.setdefault(net, []).append(x)
        intervals = []
        for net, xs in spans.items():
            lo, hi = min(xs), max(xs)
            if net in trunk_x:
                lo = min(lo, trunk_x[net])
                hi = max(hi, trunk_x[net])
            hi = max(hi, lo + 0.5)
            intervals.append((lo, hi, net))
        intervals.sort()
        tracks = []         # right end per track
        assign = {}
        sparse = getattr(self, "sparse", ())
        quiet = [iv for iv in intervals if iv[2] in sparse]
        intervals = [iv for iv in intervals if iv[2] not in sparse]
        for lo, hi, net in intervals:
            for t, end in enumerate(tracks):
                if lo > end + 0.6:
                    tracks[t] = hi
                    assign[net] = t
                    break
            else:
                tracks.append(hi)
                assign[net] = len(tracks) - 1
        # Sparse nets are the stagger chain: they take the top tracks, where only their
        # own stubs cross them, with an empty track on each side.
        base = len(tracks) + 1
        quiet_tracks = []
        for lo, hi, net in quiet:
            for t, end in enumerate(quiet_tracks):
                if lo > end + 0.6:
                    quiet_tracks[t] = hi
                    assign[net] = base + 2 * t
                    break
            else:
                quiet_tracks.append(hi)
                assign[net] = base + 2 * (len(quiet_tracks) - 1)
        intervals += quiet
        if quiet_tracks:
            tracks += [0.0] * (2 * len(quiet_tracks) + 1)
        # supply and lx straps, 2.4 um wide, under the signal tracks
        straps = [net for net in getattr(self, "straps", ()) if net in assign]
        for net in straps:
            del assign[net]
        offset = 6 * len(straps)
        track_y = {net: y0 + 0.5 + TRACK * (t + offset) for net, t in assign.items()}
        for k, net in enumerate(straps):
            track_y[net] = y0 + 0.5 + TRACK * (6 * k + 2.5)
        tracks += [0.0] * offset
        for lo, hi, net in intervals:
            ty = track_y[net]
            if hi - lo < 0.5:
                hi = lo + 0.5
            half = 1.2 if net in straps else WIRE / 2
            canvas.box("m2", lo - 0.2, ty - half, hi + 0.2, ty + half)
            if net in trunk_x:
                canvas.square("via2", trunk_x[net], ty, VIA / 2)
                self.trunk_ys.setdefault(net, []).append(ty)
        self.draw_stubs(stubs, track_y)
        self.track_y = track_y
        for lo, hi, net in intervals:
            if net in getattr(self, "probes", ()):
                self.probe_at[net] = (lo + 0.25, track_y[net])
        return y0 + 0.5 + TRACK * max(len(tracks), 1)


def frange(a, b, step):
    values = []
    while a <= b + 1e-9:
        values.append(a)
        a += step
    return values


# slices and the middle block

def order_key(name):
    # tap stage first, so it lands at the slice's top left
    for rank, key in enumerate(("xtap/", "xout/", "xf", "xseg/")):
        if name.startswith(key):
            return rank
    return 4


def make_rows(parts, width):
    # tap stage on top, next to the block's upper edge where the chain leaves
    def is_tap(part):
        return part.name.startswith(("xtap/", "xout/"))

    def fill(kind, well, items):
        result = []
        current, used = [], 0.0
        for part in items:
            if current and used + part.width > width:
                result.append((kind, well, current))
                current, used = [], 0.0
            current.append(part)
            used += part.width + 0.3
        if current:
            result.append((kind, well, current))
        return result

    def mos_rows(items):
        nrows = fill("n", "vss", [p for p in items if p.kind == "n"])
        wells = {}
        for part in items:
            if part.kind == "p":
                wells.setdefault(part.bulk, []).append(part)
        prows = []
        for well, group in sorted(wells.items(), key=lambda item: item[0] != "vin"):
            prows += fill("p", well, group)
        rows = []
        while nrows or prows:
            if nrows:
                rows.append(nrows.pop(0))
            if prows:
                rows.append(prows.pop(0))
        return rows

    tap = [p for p in parts if is_tap(p)]
    rest = [p for p in parts if not is_tap(p)]
    rows = fill("passive", None, [p for p in rest if p.kind == "passive"])
    rows += mos_rows([p for p in rest if p.kind != "passive"])
    # The tap stage is two rows around one channel: its cmim and rppd sit in the
    # NMOS row, and the PMOS row above routes down into the same channel.
    rank = ("xtap/xc", "xtap/xa", "xtap/xb", "xout/", "xtap/xk1", "xtap/xk2", "xtap/xr")

    def tap_order(part):
        return next(k for k, key in enumerate(rank) if part.name.startswith(key)), part.name

    if tap:
        rows.append(("n", "vss", sorted([p for p in tap if p.kind != "p"], key=tap_order), False))
        rows.append(("p", "vin", sorted([p for p in tap if p.kind == "p"], key=tap_order), True))
    return rows


def block(layout, name, devices, ports, width, probes=()):
    parts = []
    for device in sorted(devices, key=lambda d: (order_key(d[0]), d[0])):
        parts += device_parts(layout, device)
    result = Block(layout, name, ports, make_rows(parts, width), probes)
    result.build()
    return result


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    subckts = read_subckts(SCHEMATIC)

    # draw one slice of each kind
    high_ports = subckts["high_slice"]["ports"]
    low_ports = subckts["low_slice"]["ports"]
    high = block(layout, "high_slice", flatten(subckts, "high_slice", high_ports, {}, ""),
                 high_ports, HIGH_WIDTH, probes=("hs",))
    low = block(layout, "low_slice", flatten(subckts, "low_slice", low_ports, {}, ""),
                low_ports, LOW_WIDTH, probes=("ls",))
    power = subckts["power"]
    slices = [item for item in power["items"] if item[2] in ("high_slice", "low_slice")]
    middle_devices = flatten(subckts, "power", power["ports"], {}, "",
                             skip={item[0] for item in slices})
    middle_nets = set()
    for item in slices:
        middle_nets.update(item[1])
    middle_nets.update(power["ports"])
    middle_ports = sorted({n for d in middle_devices for n in d[2]} & middle_nets)
    middle = block(layout, "middle", middle_devices, middle_ports, MIDDLE_WIDTH)
    for b in (high, low, middle):
        print("%s: %.1f x %.1f um, %d rows" % (b.cell.name, b.width, b.top, len(b.rows)))

    # place high slices, the middle block and low slices in one row
    top = layout.create_cell("power")
    canvas = Canvas(layout, top)
    by_name = {item[0]: item for item in slices}
    order = ["xhs1", "xhs2", "xhs3", "xhs4", "xhs5", "middle",
             "xls5", "xls4", "xls3", "xls2", "xls1"]
    x = 0.0
    stubs = []
    labels = {}
    row_top = max(b.top for b in (high, low, middle))
    for name in order:
        if name == "middle":
            cell, nets = middle, middle_ports
            mapping = {n: n for n in middle_ports}
        else:
            inst, nodes, model, _ = by_name[name]
            cell = high if model == "high_slice" else low
            mapping = dict(zip(cell.all_ports, nodes))
        # Low slices are mirrored, so that their chain also runs towards the middle
        # and leaves each slice next to the one it feeds.
        if cell is low:
            top.insert(db.DCellInstArray(cell.cell.cell_index(),
                                         db.DTrans(db.DTrans.M90, db.DVector(x + cell.width, 0))))

            def place(px, x=x, cell=cell):
                return x + cell.width - px
        else:
            top.insert(db.DCellInstArray(cell.cell.cell_index(), db.DTrans(db.DVector(x, 0))))

            def place(px, x=x):
                return x + px
        for port, px in cell.port_x.items():
            stubs.append((mapping[port], place(px), cell.top, "m3", 0.0))
        for port, (px, py) in cell.probe_at.items():
            labels[mapping[port]] = (place(px), py)
        x += cell.width + 1.0
    router = Block.__new__(Block)
    router.canvas = canvas
    router.sparse = {n for item in slices for n in item[1][3:5]}
    router.straps = POWER
    end = router.channel(stubs, {}, {}, 0, row_top + 0.5)
    print("power: %.1f x %.1f um" % (x, end + 1.0))

    # label every port on its track
    for net in power["ports"]:
        xs = [s[1] for s in stubs if s[0] == net]
        if xs:
            lx, ly = min(xs), router.track_y[net]
        elif net in labels:
            lx, ly = labels[net]
        else:
            raise RuntimeError("port %s has no wire" % net)
        canvas.box("m2pin", lx - 0.12, ly - WIRE / 2, lx + 0.3, ly + WIRE / 2)
        canvas.text("m2pin", lx, ly, net)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "power.gds"))

import argparse
import math
import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "cp_pair.spice"
TOP = "cp_pair"
PORTS = "up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp cpc vcp vss".split()

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "met4_label": (71, 5), "met4_pin": (71, 16),
}
CUTS = ("licon", "mcon", "via1", "via2", "via3")

# TRANSISTOR ROWS (um)
GRID = 0.005
SD_MIN = 0.5             # licon plus 0.165 to each gate
RISER_PITCH = 0.42       # m2 riser plus m2 space, from a strip centre to the next gate centre
GAP = 0.27
GAP_VT = 0.7             # LVT island beside a standard one, lvtn.3b plus the LVTN enclosure
TAP_W = 0.41             # licon plus 0.12 on both sides
TAP_SPACE = 0.45         # the diffusion and tap implants meet halfway
TOP_TAP = 0.8            # room for the gate contacts between the diffusion and the top tap
NWELL_ENC = 0.18
SWITCH_FINGER = 5.0      # unmatched switches get more fingers, so that no strip carries over 0.25 mA
ROW_TARGET = 60.0
WIDTH_STEPS = 12         # block widths tried, in steps of 5 % from the narrowest
LEGS_ROW_MAX = 160.0

# ROUTING (um)
RISER_W = 0.28
TRACK_W = 0.4
TRACK_SPACE = 0.3
TRUNK_W = 0.6
TRUNK_SPACE = 0.4
BAND_SPACE = 1.4         # over the nwell spacing of 1.27, so wells of neighbouring rows never merge
WIDE = {                 # track and trunk widths
    "vss": (2.0, 2.0), "vcp": (2.0, 2.0), "cp": (1.2, 1.2), "cpc": (1.2, 1.2),
    "xfine.nx": (1.2, 1.2), "xfine.px": (1.2, 1.2),
}

# MIM CAPACITORS (um)
CAP_SPACE = 0.84
CAP_ENC = 0.14
CAP_ROWS = 3             # rows of squares in the tallest group
CAP_SLOT = 1.4           # riser pitch in a column's lane
CAP_GROUP_SPACE = 1.6    # bottom plates of two groups stay 1.2 apart (capm.2b)
CAP_STACK_GAP = 1.6
CAP_BAND_CLEAR = 1.6     # tracks stay 1.2 from the plates (capm.2b_a)
CAP_RISER_W = 1.0

# HIGH-RESISTANCE POLY (um)
RES_W = 0.69
RES_HEAD = 2.16          # contact head, licon.1c plus li.5
RES_SPACE = 2.2


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Shapes:
    def __init__(self):
        self.boxes = []

    def add(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def cut_array(self, layer, x0, y0, x1, y1, size, space):
        nx = int((x1 - x0 + space + 1e-6) // (size + space))
        ny = int((y1 - y0 + space + 1e-6) // (size + space))
        if nx < 1 or ny < 1:
            raise SystemExit(f"no room for {layer} in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
        sx = snap(x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2)
        sy = snap(y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = sx + i * (size + space)
                cy = sy + j * (size + space)
                self.add(layer, cx, cy, cx + size, cy + size)

    def moved(self, dx, dy):
        out = Shapes()
        out.boxes = [(layer, snap(a + dx), snap(b + dy), snap(c + dx), snap(d + dy))
                     for layer, a, b, c, d in self.boxes]
        return out


# NETLIST
def read_subckts(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SystemExit(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts = {}
    current = None
    for line in lines:
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            current = {"ports": tokens[2:], "elements": []}
            subckts[tokens[1]] = current
        elif key == ".ends":
            current = None
        elif key.startswith("."):
            continue
        elif current is None:
            raise SystemExit(f"{path}: element outside a subcircuit: {line}")
        elif key.startswith("x"):
            current["elements"].append(tokens)
        else:
            raise SystemExit(f"{path}: no drawing for element {tokens[0]}, only X instances of kit devices")
    return subckts


class Device:
    def __init__(self, name, section, model, nets, params):
        self.name = name
        self.section = section
        self.nets = nets
        short = model.replace("sky130_fd_pr__", "")
        if short in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
            self.kind = short[:4]
            self.lvt = short.endswith("_lvt")
            body = "vss" if self.kind == "nfet" else "vcp"
            if len(nets) != 4 or nets[3] != body:
                raise SystemExit(f"{name}: every {self.kind} here has four nets and its body on {body}")
            if int(params.get("m", 1)) != 1:
                raise SystemExit(f"{name}: m is not drawn for transistors, use nf")
            self.nf = int(params.get("nf", 1))
            self.w = float(params["w"])
            self.l = float(params["l"])
        elif short == "res_high_po_0p69":
            self.kind = "res"
            if len(nets) != 3 or nets[2] != "vss":
                raise SystemExit(f"{name}: the resistor body must be the substrate, vss")
            self.l = float(params["l"])
        elif short == "cap_mim_m3_1":
            self.kind = "cap"
            self.w = float(params["w"])
            self.l = float(params["l"])
            self.m = int(params.get("m", 1))
        else:
            raise SystemExit(f"{name}: no drawing for model {model}")


def flatten(subckts, cell, prefix="", netmap=None, section="top"):
    devices = []
    for tokens in subckts[cell]["elements"]:
        first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        model = tokens[first_param - 1]
        nodes = tokens[1:first_param - 1]
        params = dict(t.split("=", 1) for t in tokens[first_param:])
        nets = [netmap.get(n, prefix + n) for n in nodes] if netmap else nodes
        name = prefix + tokens[0]
        if model in subckts:
            ports = subckts[model]["ports"]
            if len(ports) != len(nets):
                raise SystemExit(f"{name}: {len(nets)} nets for the {len(ports)} ports of {model}")
            devices += flatten(subckts, model, name + ".", dict(zip(ports, nets)), tokens[0].lower())
        elif model.startswith("sky130_fd_pr__"):
            devices.append(Device(name, section, model, nets, params))
        else:
            raise SystemExit(f"{name}: unknown subcircuit or model {model}")
    return devices


# PLACEMENT
# Each pump has two matched rows: the offset-leg sources in common centroid between the two
# halves of the reference XMPD, with XMPN outside them, and the DN reference XMND among the
# fingers of the DN source XMDN. Every other device goes to the plain rows of its section in
# netlist order, so a device added to a pump needs no change here.
LEGS = ["XMOSbase", "XMOS3", "XMOS2", "XMOS1", "XMOS0"]
MATCHED_SECTIONS = ["xcoarse", "xfine"]
ROW_ORDER = [
    ("xcoarse", "nfet", "dn"), ("xcoarse", "nfet", "plain"), ("xcoarse", "res", "plain"),
    ("xcoarse", "pfet", "plain"), ("xcoarse", "pfet", "legs"),
    ("top", "nfet", "plain"), ("top", "pfet", "plain"), ("top", "res", "plain"),
    ("xfine", "pfet", "legs"), ("xfine", "pfet", "plain"),
    ("xfine", "res", "plain"), ("xfine", "nfet", "plain"), ("xfine", "nfet", "dn"),
]


class Finger:
    def __init__(self, device, width):
        drain, gate, source, _ = device.nets
        self.device = device
        self.gate = gate
        self.nets = (source, drain)
        self.width = width
        self.length = device.l
        self.lvt = device.lvt


def fingers_of(device, count=None, split=False):
    nf = device.nf
    if split and device.l <= 0.35 and device.w / nf > SWITCH_FINGER:
        nf = math.ceil(device.w / SWITCH_FINGER)
    width = snap(device.w / nf)
    return [Finger(device, width) for _ in range(nf if count is None else count)]


def centroid_order(devices):
    """Mirror-symmetric finger order built from units of two fingers that share a drain."""
    units = {d.name: ["pair"] * (d.nf // 2) + ["single"] * (d.nf % 2) for d in devices}
    odd = [d.name for d in devices if d.nf % 2]
    if len(odd) > 1:
        raise SystemExit("common centroid with more than one odd finger count: " + " ".join(odd))
    centre = None
    if odd:
        centre = (odd[0], "single")
        units[odd[0]].remove("single")
    for d in devices:
        if units[d.name].count("pair") % 2:
            units[d.name].remove("pair")
            if centre is None:
                centre = (d.name, "pair")
            else:
                units[d.name] += ["single", "single"]

    # Each mirror pair of places goes to the device furthest behind its share.
    share = {name: len(u) // 2 for name, u in units.items()}
    total = sum(share.values())
    taken = dict.fromkeys(units, 0)
    side = []
    for k in range(total):
        name = max((n for n in units if taken[n] < share[n]),
                   key=lambda n: (share[n] * (k + 1) / total - taken[n], share[n]))
        kind = "pair" if units[name].count("pair") >= 2 else "single"
        units[name].remove(kind)
        units[name].remove(kind)
        taken[name] += 1
        side.append((name, kind))

    by_name = {d.name: d for d in devices}
    order = side[::-1] + ([centre] if centre else []) + side
    return [f for name, kind in order for f in fingers_of(by_name[name], 2 if kind == "pair" else 1)]


def row_width(fingers):
    return sum(f.length + max(SD_MIN, 2 * RISER_PITCH - f.length) + GAP for f in fingers)


def legs_rows(reference, beside, legs):
    """The legs between the halves of the reference XMPD, with XMPN outside them.

    A row wider than LEGS_ROW_MAX becomes three rows, stacked and centred: the legs between
    quarters of XMPD in the middle, and the rest of XMPD and XMPN in a row above and a row
    below that mirror each other."""
    if reference.nf % 2:
        raise SystemExit(f"{reference.name}: an odd finger count cannot be split around the legs")
    half = reference.nf // 2
    single = (fingers_of(beside, beside.nf // 2) + fingers_of(reference, half) + centroid_order(legs)
              + fingers_of(reference, half) + fingers_of(beside, beside.nf - beside.nf // 2))
    if row_width(single) <= LEGS_ROW_MAX:
        return [single]
    quarter = reference.nf // 4
    outer = reference.nf - 2 * quarter
    above_reference, above_beside = outer // 2, beside.nf // 2
    below_reference, below_beside = outer - above_reference, beside.nf - above_beside
    above = (fingers_of(beside, (above_beside + 1) // 2) + fingers_of(reference, above_reference)
             + fingers_of(beside, above_beside // 2))
    middle = fingers_of(reference, quarter) + centroid_order(legs) + fingers_of(reference, quarter)
    below = (fingers_of(beside, below_beside // 2) + fingers_of(reference, below_reference)
             + fingers_of(beside, (below_beside + 1) // 2))
    return [StackedRow(below), StackedRow(middle), StackedRow(above)]


class StackedRow(list):
    """A row that keeps a band of its own, centred, so that it lines up with its neighbours."""


def plan_rows(devices):
    rows = {}
    placed = set()
    for section in MATCHED_SECTIONS:
        prefix = section + "."
        part = {d.name[len(prefix):]: d for d in devices if d.name.startswith(prefix)}
        names = LEGS + ["XMPD", "XMPN", "XMND", "XMDN"]
        missing = [n for n in names if n not in part]
        if missing:
            raise SystemExit(f"{section}: matched devices missing from the netlist: {' '.join(missing)}")
        rows[(section, "pfet", "legs")] = legs_rows(part["XMPD"], part["XMPN"], [part[n] for n in LEGS])
        rows[(section, "nfet", "dn")] = [centroid_order([part["XMND"], part["XMDN"]])]
        placed |= {part[n].name for n in names}

    for device in devices:
        if device.name in placed or device.kind == "cap":
            continue
        key = (device.section, device.kind, "plain")
        if key not in ROW_ORDER:
            raise SystemExit(f"{device.name}: no row for {device.kind} devices of {device.section}")
        row_list = rows.setdefault(key, [[]])
        if device.kind == "res":
            row_list[-1].append(device)
            continue
        fingers = fingers_of(device, split=True)
        if row_list[-1] and row_width(row_list[-1] + fingers) > ROW_TARGET:
            row_list.append([])
        row_list[-1] += fingers
    return rows


# TRANSISTOR ROWS
def orient(fingers):
    """Source/drain order of each finger, chosen so that neighbours share as many strips as possible."""
    def sides(f, flip):
        return f.nets[::-1] if flip else f.nets

    def joins(a, flip_a, b, flip_b):
        return a.width == b.width and a.lvt == b.lvt and sides(a, flip_a)[1] == sides(b, flip_b)[0]

    n = len(fingers)
    score = [[0, 0] for _ in range(n)]
    back = [[0, 0] for _ in range(n)]
    for i in range(1, n):
        for flip in (0, 1):
            options = [score[i - 1][p] + joins(fingers[i - 1], p, fingers[i], flip) for p in (0, 1)]
            back[i][flip] = 0 if options[0] >= options[1] else 1
            score[i][flip] = options[back[i][flip]]
    choice = [0] * n
    choice[-1] = 0 if score[-1][0] >= score[-1][1] else 1
    for i in range(n - 1, 0, -1):
        choice[i - 1] = back[i][choice[i]]
    return [(f, sides(f, flip)) for f, flip in zip(fingers, choice)]


def islands_of(fingers):
    islands = []
    for f, (left, right) in orient(fingers):
        last = islands[-1][-1] if islands else None
        if last and last[0].width == f.width and last[0].lvt == f.lvt and last[1][1] == left:
            islands[-1].append((f, (left, right)))
        else:
            islands.append([(f, (left, right))])
    return islands


def strip(shapes, risers, xc, width, net):
    count = int((width + 0.05) // 0.34)
    if count < 1:
        raise SystemExit(f"a finger of {width} um has no room for a contact")
    y0 = snap((width - (2 * count - 1) * 0.17) / 2)
    for k in range(count):
        shapes.add("licon", xc - 0.085, y0 + k * 0.34, xc + 0.085, y0 + k * 0.34 + 0.17)
    li0, li1 = y0 - 0.08, y0 + (2 * count - 1) * 0.17 + 0.08
    shapes.add("li", xc - 0.085, li0, xc + 0.085, li1)
    mcons = int((li1 - li0 - 0.17 + 1e-6) // 0.36) + 1
    m0 = snap((li0 + li1) / 2 - (mcons * 0.17 + (mcons - 1) * 0.19) / 2)
    for k in range(mcons):
        shapes.add("mcon", xc - 0.085, m0 + k * 0.36, xc + 0.085, m0 + k * 0.36 + 0.17)
    m1a = min(m0 - 0.085, li0)
    m1b = max(m0 + mcons * 0.36 - 0.19 + 0.085, li1)
    shapes.add("met1", xc - 0.13, m1a, xc + 0.13, m1b)
    shapes.cut_array("via1", xc - 0.075, m1a + 0.085, xc + 0.075, m1b - 0.085, 0.15, 0.49)
    risers.append((xc, m1a, m1b, net))


def gate_contact(shapes, risers, xc, y, net):
    shapes.add("poly", xc - 0.135, y + 0.22, xc + 0.135, y + 0.55)
    shapes.add("licon", xc - 0.085, y + 0.30, xc + 0.085, y + 0.47)
    shapes.add("li", xc - 0.165, y + 0.22, xc + 0.165, y + 0.55)
    shapes.add("mcon", xc - 0.085, y + 0.30, xc + 0.085, y + 0.47)
    shapes.add("met1", xc - 0.13, y + 0.225, xc + 0.13, y + 0.545)
    shapes.add("via1", xc - 0.075, y + 0.31, xc + 0.075, y + 0.46)
    risers.append((xc, y + 0.225, y + 0.545, net))


def tap_ring(shapes, risers, right, top, kind):
    net = "vss" if kind == "nfet" else "vcp"
    implant = "psdm" if kind == "nfet" else "nsdm"
    outer = (-TAP_SPACE - TAP_W, -TAP_SPACE - TAP_W, right + TAP_SPACE + TAP_W, top + TAP_W)
    bottom_strip = (outer[0], outer[1], outer[2], -TAP_SPACE)
    top_strip = (outer[0], top, outer[2], outer[3])
    columns = [(outer[0], -TAP_SPACE, -TAP_SPACE, top), (right + TAP_SPACE, -TAP_SPACE, outer[2], top)]
    for layer in ("tap", "li", "met1"):
        for piece in [bottom_strip, top_strip] + columns:
            shapes.add(layer, *piece)
    for a, b, c, d in (bottom_strip, top_strip):
        for cut in ("licon", "mcon"):
            shapes.cut_array(cut, a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.33)

    # The side columns carry the risers to the supply track.
    for a, b, c, d in columns:
        for cut in ("licon", "mcon"):
            shapes.cut_array(cut, a + 0.12, b + 0.3, c - 0.12, d - 0.3, 0.17, 0.33)
        xc = (a + c) / 2
        shapes.cut_array("via1", xc - 0.075, outer[1] + 0.2, xc + 0.075, outer[3] - 0.2, 0.15, 0.49)
        risers.append((xc, outer[1], outer[3], net))

    half = TAP_SPACE / 2
    grow = 0.125
    shapes.add(implant, outer[0] - grow, outer[1] - grow, outer[2] + grow, -half)
    shapes.add(implant, outer[0] - grow, top - 0.2, outer[2] + grow, outer[3] + grow)
    shapes.add(implant, outer[0] - grow, -half, -half, top - 0.2)
    shapes.add(implant, right + half, -half, outer[2] + grow, top - 0.2)
    if kind == "pfet":
        shapes.add("nwell", outer[0] - NWELL_ENC, outer[1] - NWELL_ENC, outer[2] + NWELL_ENC, outer[3] + NWELL_ENC)
    return outer


def mos_row(fingers, kind):
    shapes, risers = Shapes(), []
    islands = islands_of(fingers)
    x = 0.0
    spans = []
    for index, island in enumerate(islands):
        width = island[0][0].width
        lvt = island[0][0].lvt
        lengths = [f.length for f, _ in island]
        strips = [max(SD_MIN, 2 * RISER_PITCH - lengths[0])]
        strips += [max(SD_MIN, 2 * RISER_PITCH - min(a, b)) for a, b in zip(lengths, lengths[1:])]
        strips.append(max(SD_MIN, 2 * RISER_PITCH - lengths[-1]))
        strips = [snap(s) for s in strips]
        nets = [island[0][1][0]] + [sides[1] for _, sides in island]
        x0 = x
        for k, (f, _) in enumerate(island):
            strip(shapes, risers, x + strips[k] / 2, width, nets[k])
            x += strips[k]
            shapes.add("poly", x, -0.13, x + f.length, width + 0.55)
            gate_contact(shapes, risers, x + f.length / 2, width, f.gate)
            x += f.length
        strip(shapes, risers, x + strips[-1] / 2, width, nets[-1])
        x += strips[-1]
        shapes.add("diff", x0, 0, x, width)
        first_gate = x0 + strips[0] + lengths[0] / 2
        last_gate = x - strips[-1] - lengths[-1] / 2
        shapes.add("npc", first_gate - 0.185, width + 0.2, last_gate + 0.185, width + 0.57)
        if lvt:
            shapes.add("lvtn", x0 - 0.18, -0.18, x + 0.18, width + 0.18)
        spans.append((x0, x, width))
        if index + 1 < len(islands):
            x += GAP if islands[index + 1][0][0].lvt == lvt else GAP_VT

    # Source/drain implant fills the gaps between islands, up to where the tap implant starts.
    implant = "nsdm" if kind == "nfet" else "psdm"
    for k, (x0, x1, width) in enumerate(spans):
        left = -TAP_SPACE / 2 if k == 0 else (spans[k - 1][1] + x0) / 2
        right = x1 + TAP_SPACE / 2 if k == len(spans) - 1 else (x1 + spans[k + 1][0]) / 2
        shapes.add(implant, left, -TAP_SPACE / 2, right, width + 0.2)
    top = max(s[2] for s in spans) + TOP_TAP
    return shapes, risers, tap_ring(shapes, risers, x, top, kind)


def res_row(resistors):
    # Each resistor sits a head further right than the one below, so no riser crosses another head.
    shapes, risers = Shapes(), []
    y = 0.0
    right = 0.0
    for index, r in enumerate(resistors):
        x = index * (RES_HEAD + 1.0)
        length = r.l + 2 * (RES_HEAD - 0.08)
        mid = y + RES_W / 2
        shapes.add("poly", x, y, x + length, y + RES_W)
        shapes.add("polyres", x + RES_HEAD - 0.08, y, x + length - RES_HEAD + 0.08, y + RES_W)
        shapes.add("npc", x - 0.095, y - 0.095, x + length + 0.095, y + RES_W + 0.095)
        shapes.add("psdm", x - 0.11, y - 0.11, x + length + 0.11, y + RES_W + 0.11)
        shapes.add("rpm", x - 0.2, mid - 0.635, x + length + 0.2, mid + 0.635)
        for end, net in ((x, r.nets[0]), (x + length - RES_HEAD, r.nets[1])):
            shapes.add("licon", end + 0.08, mid - 0.095, end + RES_HEAD - 0.08, mid + 0.095)
            shapes.add("li", end, y, end + RES_HEAD, y + RES_W)
            shapes.cut_array("mcon", end + 0.1, mid - 0.085, end + RES_HEAD - 0.1, mid + 0.085, 0.17, 0.19)
            shapes.add("met1", end, mid - 0.2, end + RES_HEAD, mid + 0.2)
            shapes.cut_array("via1", end + 0.2, mid - 0.075, end + RES_HEAD - 0.2, mid + 0.075, 0.15, 0.3)
            shapes.add("met2", end + 0.1, mid - 0.16, end + RES_HEAD - 0.1, mid + 0.16)
            risers.append((end + RES_HEAD / 2, mid - 0.16, mid + 0.16, net))
        right = max(right, x + length)
        y += RES_W + RES_SPACE
    return shapes, risers, (-1.0, -1.0, right + 1.0, y - RES_SPACE + 1.0)


# MIM CAPACITORS
def cap_region(devices):
    """Capacitor groups in columns hanging below y = 0, each column with a riser lane on its right."""
    groups = {}
    for d in devices:
        if d.kind == "cap":
            key = (d.nets[0], d.nets[1], snap(d.w), snap(d.l))
            groups[key] = groups.get(key, 0) + d.m

    # The tallest group sets the column height, and the others take as many rows as fit in it.
    def height(rows, l):
        return rows * l + (rows - 1) * CAP_SPACE

    column_height = max(height(min(CAP_ROWS, n), l) for (_, _, _, l), n in groups.items())
    shaped = []
    for (top_net, bottom_net, w, l), count in groups.items():
        if l < 7.0:
            raise SystemExit(f"capacitors of {w} x {l} um are too short for the tab and the ear beside them")
        rows = max(r for r in range(1, count + 1) if height(r, l) <= column_height + 1e-6)
        cols = math.ceil(count / rows)
        rows = math.ceil(count / cols)
        shaped.append((height(rows, l), cols * w + (cols - 1) * CAP_SPACE, rows, cols, top_net, bottom_net, w, l, count))

    # Columns, filled tallest first
    columns = []
    for group in sorted(shaped, key=lambda g: -g[0]):
        for column in columns:
            if sum(g[0] + CAP_STACK_GAP for g in column) + group[0] <= column_height + 1e-6:
                column.append(group)
                break
        else:
            columns.append([group])

    shapes = Shapes()
    risers = []
    x = 0.0
    bottom = 0.0
    for column in columns:
        lane = x + CAP_ENC + max(g[1] for g in column) + CAP_ENC + 0.6
        y = 0.0
        for index, (gh, gw, rows, cols, top_net, bottom_net, w, l, count) in enumerate(column):
            gx0, gy1 = x + CAP_ENC, y - CAP_ENC
            for k in range(count):
                cx = gx0 + (k % cols) * (w + CAP_SPACE)
                cy = gy1 - (k // cols + 1) * l - (k // cols) * CAP_SPACE
                shapes.add("capm", cx, cy, cx + w, cy + l)
                shapes.cut_array("via3", cx + 0.3, cy + 0.3, cx + w - 0.3, cy + l - 0.3, 0.2, 0.8)
            gx1, gy0 = gx0 + gw, gy1 - gh

            # The top plate reaches its riser through an m4 tab, the bottom plate through an m3 ear
            # one slot further right, so a lower group's risers pass the groups above it.
            top_x = lane + 2 * index * CAP_SLOT
            bottom_x = top_x + CAP_SLOT
            shapes.add("met4", gx0, gy0, gx1, gy1)
            shapes.add("met4", gx1, gy1 - 3.0, top_x + CAP_RISER_W / 2, gy1)
            shapes.add("met3", gx0 - CAP_ENC, gy0 - CAP_ENC, gx1 + CAP_ENC, gy1 + CAP_ENC)
            shapes.add("met3", gx1, gy1 - 6.0, bottom_x + CAP_RISER_W / 2 + 0.1, gy1 - 3.6)
            shapes.cut_array("via3", bottom_x - CAP_RISER_W / 2 + 0.065, gy1 - 5.9,
                             bottom_x + CAP_RISER_W / 2 - 0.065, gy1 - 3.7, 0.2, 0.2)
            risers.append((top_x, gy1 - 3.0, top_net))
            risers.append((bottom_x, gy1 - 6.0, bottom_net))
            y = gy0 - CAP_ENC - CAP_STACK_GAP
            bottom = min(bottom, gy0 - CAP_ENC)
        x = lane + 2 * len(column) * CAP_SLOT + CAP_GROUP_SPACE
    return shapes, risers, (0.0, bottom, x - CAP_GROUP_SPACE, CAP_ENC)


# BANDS AND TRACKS
class Band:
    """Rows side by side that share one set of horizontal m3 tracks."""

    def __init__(self, name, shapes, risers, outer, riser_layer="met2"):
        self.name = name
        self.shapes = shapes
        self.risers = risers
        self.outer = outer
        self.riser_layer = riser_layer
        self.tracks = {}
        self.spans = {}
        self.y = 0.0
        self.tracks_top = 0.0


def track_width(net):
    return WIDE.get(net, (TRACK_W, TRUNK_W))[0]


def trunk_width(net):
    return WIDE.get(net, (TRACK_W, TRUNK_W))[1]


def pack_tracks(band, trunks, lonely, start):
    """Left-edge packing: nets whose spans do not overlap share a track height."""
    reach = RISER_W / 2 + 0.1 if band.riser_layer == "met2" else CAP_RISER_W / 2 + 0.1
    spans = {}
    for r in band.risers:
        net = r[3]
        if net in lonely:
            continue
        x0, x1 = spans.get(net, (r[0] - reach, r[0] + reach))
        spans[net] = (min(x0, r[0] - reach), max(x1, r[0] + reach))
    for net, (x0, x1) in spans.items():
        if net in trunks:
            x0, x1 = min(x0, trunks[net][0] - 0.2), max(x1, trunks[net][1] + 0.2)
        if x1 - x0 < 0.8:
            x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
        band.spans[net] = (x0, x1)

    y = start
    for net in sorted(n for n in band.spans if n in WIDE):
        band.tracks[net] = y + track_width(net) / 2
        y += track_width(net) + TRACK_SPACE

    ends = []
    for net in sorted((n for n in band.spans if n not in WIDE), key=lambda n: band.spans[n]):
        x0, x1 = band.spans[net]
        slot = next((k for k, end in enumerate(ends) if end + TRACK_SPACE + 0.1 <= x0), len(ends))
        if slot == len(ends):
            ends.append(x1)
        ends[slot] = x1
        band.tracks[net] = y + slot * (TRACK_W + TRACK_SPACE) + TRACK_W / 2
    return y + len(ends) * (TRACK_W + TRACK_SPACE) - TRACK_SPACE


def shelve(built, width):
    """Rows in order, side by side, into bands no wider than the block; a stacked row stands alone."""
    shelves = [[]]
    used = 0.0
    for row in built:
        span = row[-1][2] - row[-1][0] + 2 * NWELL_ENC
        stacked = row[1]
        if shelves[-1] and (stacked or shelves[-1][-1][1] or used + BAND_SPACE + span > width):
            shelves.append([])
            used = 0.0
        used += (BAND_SPACE if shelves[-1] else 0.0) + span
        shelves[-1].append(row)
    bands = []
    for shelf in shelves:
        shapes, risers = Shapes(), []
        x = 0.0
        if shelf[0][1]:
            x = snap((width - (shelf[0][-1][2] - shelf[0][-1][0] + 2 * NWELL_ENC)) / 2)
        height = 0.0
        for name, _, row_shapes, row_risers, outer in shelf:
            dx = x + NWELL_ENC - outer[0]
            dy = NWELL_ENC - outer[1]
            shapes.boxes += row_shapes.moved(dx, dy).boxes
            risers += [(r[0] + dx, r[1] + dy, r[2] + dy, r[3]) for r in row_risers]
            x += outer[2] - outer[0] + 2 * NWELL_ENC + BAND_SPACE
            height = max(height, outer[3] - outer[1] + 2 * NWELL_ENC)
        bands.append(Band(" + ".join(r[0] for r in shelf), shapes, risers, (0.0, 0.0, x - BAND_SPACE, height)))
    return bands


def place_trunks(bands, lonely, blocked, width):
    """One vertical m4 trunk for each net that spans bands, near the mean x of its risers."""
    in_bands = {}
    xs = {}
    for band in bands:
        for r in band.risers:
            if r[3] not in lonely:
                in_bands.setdefault(r[3], set()).add(band.name)
                xs.setdefault(r[3], []).append(r[0])
    missing = [p for p in PORTS if p not in in_bands]
    if missing:
        raise SystemExit("ports that reach no device: " + " ".join(missing))
    nets = [n for n, names in in_bands.items() if len(names) > 1 or n in PORTS]
    trunks = {}
    cursor = 0.5
    for net in sorted(nets, key=lambda n: (sum(xs[n]) / len(xs[n]), n)):
        w = trunk_width(net)
        x0 = max(cursor, sum(xs[net]) / len(xs[net]) - w / 2)
        while any(x0 < b and x0 + w > a for a, b in blocked):
            x0 = max(b for a, b in blocked if x0 < b and x0 + w > a)
        trunks[net] = (snap(x0), snap(x0 + w))
        cursor = x0 + w + TRUNK_SPACE
    if cursor - TRUNK_SPACE > width:
        raise TooNarrow()
    return trunks


class TooNarrow(Exception):
    pass


def floorplan(built, cap_risers, cap_outer, width):
    cap_band = Band("caps", Shapes(), [(x, y0, y0, net) for x, y0, net in cap_risers], cap_outer, "met4")
    bands = shelve(built, width)

    # A net met by one strip alone, such as a series node inside one diffusion, needs no track.
    count = {}
    for band in [cap_band] + bands:
        for r in band.risers:
            count[r[3]] = count.get(r[3], 0) + 1
    lonely = {n for n, c in count.items() if c == 1 and n not in PORTS}

    blocked = [(x - CAP_RISER_W / 2 - TRUNK_SPACE, x + CAP_RISER_W / 2 + TRUNK_SPACE) for x, _, _ in cap_risers]
    trunks = place_trunks([cap_band] + bands, lonely, blocked, width)

    # Bands stacked upwards
    y = pack_tracks(cap_band, trunks, lonely, cap_outer[3] + CAP_BAND_CLEAR) + BAND_SPACE
    for band in bands:
        band.y = y
        band.tracks_top = pack_tracks(band, trunks, lonely, 0.8)
        y += max(band.outer[3], band.tracks_top + 0.3) + BAND_SPACE
    return cap_band, bands, lonely, trunks, y - BAND_SPACE + 1.0


# BUILD
def build(args):
    devices = flatten(read_subckts(NETLIST), TOP)
    rows = plan_rows(devices)
    drawn = {d.name for d in devices if d.kind == "cap"}
    for key, row_list in rows.items():
        for row in row_list:
            drawn |= {item.name if key[1] == "res" else item.device.name for item in row}
    lost = [d.name for d in devices if d.name not in drawn]
    if lost:
        raise SystemExit("devices with no place in the layout: " + " ".join(lost))

    built = []
    for key in ROW_ORDER:
        for k, row in enumerate(rows.get(key, [])):
            name = "_".join(key) + f"_{k}"
            drawn_row = res_row(row) if key[1] == "res" else mos_row(row, key[1])
            built.append((name, isinstance(row, StackedRow)) + drawn_row)

    # Capacitors below the rows; the block width is the one that gives the smallest square
    cap_shapes, cap_risers, cap_outer = cap_region(devices)
    narrowest = max([cap_outer[2] - cap_outer[0]] + [o[2] - o[0] + 2 * NWELL_ENC for *_, o in built])
    best = None
    for step in range(WIDTH_STEPS):
        width = narrowest * (1 + 0.05 * step)
        try:
            plan = floorplan(built, cap_risers, cap_outer, width)
        except TooNarrow:
            continue
        size = (max(width, plan[-1] - cap_outer[1]), width * (plan[-1] - cap_outer[1]))
        if best is None or size < best[0]:
            best = (size, width)
    if best is None:
        raise SystemExit(f"the trunks do not fit in any block width from {narrowest:.1f} um")
    width = best[1]
    cap_band, bands, lonely, trunks, block_top = floorplan(built, cap_risers, cap_outer, width)
    if args.verbose:
        print(f"block width {width:.1f} um, {len(trunks)} trunks, the last ending at "
              f"x = {max(x1 for _, x1 in trunks.values()):.1f} um")
        for band in bands:
            print(f"band at y {band.y:6.1f}: {band.outer[2]:6.1f} x {band.outer[3]:5.1f} um, "
                  f"{len(band.tracks)} nets on tracks up to {band.tracks_top:5.1f} um: {band.name}")

    shapes = Shapes()
    shapes.boxes += cap_shapes.boxes

    # Trunks, with the port pins at the top edge
    for net, (x0, x1) in trunks.items():
        ys = [band.y + band.tracks[net] for band in [cap_band] + bands if net in band.tracks]
        half = track_width(net) / 2
        y1 = block_top if net in PORTS else max(ys) + half + 0.3
        shapes.add("met4", x0, min(ys) - half - 0.3, x1, y1)
        for ty in ys:
            shapes.cut_array("via3", x0 + 0.1, ty - half + 0.1, x1 - 0.1, ty + half - 0.1, 0.2, 0.2)
        if net in PORTS:
            shapes.add("met4_pin", x0, y1 - 1.0, x1, y1)

    # Tracks and risers
    for band in [cap_band] + bands:
        by = band.y
        shapes.boxes += band.shapes.moved(0.0, by).boxes
        for net, ty in band.tracks.items():
            half = track_width(net) / 2
            shapes.add("met3", band.spans[net][0], by + ty - half, band.spans[net][1], by + ty + half)
        for x, y0, y1, net in band.risers:
            y0, y1 = by + y0, by + y1
            if net in lonely:
                shapes.add("met2", x - RISER_W / 2, y0, x + RISER_W / 2, y1)
                continue
            ty = by + band.tracks[net]
            half = track_width(net) / 2
            if band.riser_layer == "met2":
                reach = max(half, 0.185)
                shapes.add("met2", x - RISER_W / 2, min(y0, ty - reach), x + RISER_W / 2, max(y1, ty + reach))
                shapes.cut_array("via2", x - 0.1, ty - half + 0.1, x + 0.1, ty + half - 0.1, 0.2, 0.2)
            else:
                shapes.add("met4", x - CAP_RISER_W / 2, y0, x + CAP_RISER_W / 2, ty + half + 0.3)
                shapes.cut_array("via3", x - CAP_RISER_W / 2 + 0.1, ty - half + 0.1,
                                 x + CAP_RISER_W / 2 - 0.1, ty + half - 0.1, 0.2, 0.2)

    # WRITE
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    regions = {}
    for layer, x0, y0, x1, y1 in shapes.boxes:
        box = db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        regions.setdefault(layer, db.Region()).insert(box)
    for layer, region in regions.items():
        if layer not in CUTS:
            region.merge()
        cell.shapes(layout.layer(*LAYER[layer])).insert(region)
    labels = layout.layer(*LAYER["met4_label"])
    for net in PORTS:
        x0, x1 = trunks[net]
        cell.shapes(labels).insert(db.Text(net, db.Trans(round((x0 + x1) * 500), round((block_top - 0.5) * 1000))))

    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = cell.bbox()
    print(f"{TOP}: {len(devices)} devices in {len(bands)} bands, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() * 1e-6:.0f} um2, written to {out}")
    if args.png:
        write_png(out, Path(args.png))


def write_png(gds, png, width=800):
    import klayout.lay as lay
    slot = 12.0              # label pitch, alternating between two rows (um)
    row_low, row_step = 11.0, 7.0
    leader_width = 0.3
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    props = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not props.exists():
        raise SystemExit(f"{props}: layer properties missing, set PDK_ROOT")
    view.load_layer_props(str(props))

    # PORTS FROM THE GDS LABELS
    layout = view.cellview(0).layout()
    cell = layout.top_cell()
    outline = cell.dbbox()
    found = layout.find_layer(*LAYER["met4_label"])
    ports = [] if found is None else sorted(
        (text.dtext.x, text.text_string) for text in cell.shapes(found).each() if text.is_text())
    if sorted(name for _, name in ports) != sorted(PORTS):
        raise SystemExit(f"{gds}: port labels {[name for _, name in ports]} do not match the ports")
    top = outline.top
    first = outline.left + (outline.width() - slot * (len(ports) - 1)) / 2
    places = [(x, first + k * slot, top + row_low + (k % 2) * row_step, name) for k, (x, name) in enumerate(ports)]
    frame = db.DBox(outline.left - 4.0, outline.bottom - 4.0, outline.right + 4.0, top + row_low + 2 * row_step + 6.0)
    height = 2 * round(width * frame.height() / frame.width() / 2)

    # LEADERS
    # Neighbouring trunks sit 1 to 2 um apart, so the GDS labels are hidden and each trunk gets a
    # fanned leader to its own place in one of two rows above the cell. These shapes stay in the view.
    view.set_config("text-visible", "false")
    marks = layout.layer(1000, 0)
    for x, place, baseline, _ in places:
        leader = [db.DPoint(x, top), db.DPoint(x, top + 2.0), db.DPoint(place, top + row_low - 3.0),
                  db.DPoint(place, baseline)]
        cell.shapes(marks).insert(db.DPath(leader, leader_width))
    white = lay.LayerPropertiesNode()
    white.source = "1000/0@1"
    white.fill_color = white.frame_color = 0xffffff
    white.dither_pattern = 0
    view.insert_layer(view.end_layers(), white)
    picture = view.get_pixels_with_options(width, height, target=frame)

    # NAMES
    # KLayout's scalable font has capitals only, so the names are drawn in its bitmap font at half
    # the size and every pixel is doubled into the picture.
    names = lay.LayoutView()
    names.create_layout(True)
    name_layout = names.cellview(0).layout()
    name_cell = name_layout.create_cell(TOP)
    for _, place, baseline, name in places:
        text = db.DText(name, place, baseline)
        text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignBottom
        name_cell.shapes(name_layout.layer(1000, 0)).insert(text)
    names.select_cell(name_cell.cell_index(), 0)
    names.insert_layer(names.end_layers(), white)
    names.set_config("grid-visible", "false")
    names.set_config("background-color", "#000000")
    names.max_hier()
    small = names.get_pixels_with_options(width // 2, height // 2, target=frame)
    for y in range(height // 2):
        for x in range(width // 2):
            if small.pixel(x, y) & 0xffffff:
                for dx, dy in ((0, 0), (1, 0), (0, 1), (1, 1)):
                    picture.set_pixel(2 * x + dx, 2 * y + dy, 0xffffffff)

    png.parent.mkdir(parents=True, exist_ok=True)
    picture.write_png(str(png))
    print(f"{png}: {width} x {height} pixels, {png.stat().st_size // 1024} kB")


def main():
    parser = argparse.ArgumentParser(description="Draw the charge-pump pair cp_pair from spice/cp_pair.spice")
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--verbose", action="store_true", help="print each band and its tracks")
    build(parser.parse_args())


if __name__ == "__main__":
    main()

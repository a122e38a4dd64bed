import os
from pathlib import Path

import klayout.db as db

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "via4": (71, 44), "met5": (72, 20),
    "met3_label": (70, 5), "met4_label": (71, 5), "met5_label": (72, 5),
    "met3_pin": (70, 16), "met4_pin": (71, 16), "met5_pin": (72, 16),
}
CUTS = ("licon", "mcon", "via1", "via2", "via3", "via4")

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

# HIGH-RESISTANCE POLY (um)
RES_W = 0.69
RES_HEAD = 2.16          # contact head, licon.1c plus li.5
RES_SPACE = 2.2

# MIM CAPACITORS (um)
CAP_SPACE = 0.84
CAP_ENC = 0.14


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
    def __init__(self, name, section, model, nets, params, bodies):
        self.name = name
        self.section = section
        self.nets = nets
        short = model.replace("sky130_fd_pr__", "")
        if short in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
            self.kind = short[:4]
            self.lvt = short.endswith("_lvt")
            body = bodies[self.kind]
            if len(nets) != 4 or nets[3] != body:
                raise SystemExit(f"{name}: every {self.kind} here has four nets and its body on {body}")

            # m parallel devices are drawn as m times as many fingers of the same width.
            m = int(params.get("m", 1))
            self.nf = int(params.get("nf", 1)) * m
            self.w = float(params["w"]) * m
            self.l = float(params["l"])
        elif short in ("res_high_po_0p35", "res_high_po_0p69", "res_high_po_1p41"):
            self.kind = "res"
            if len(nets) != 3 or nets[2] != "vss":
                raise SystemExit(f"{name}: the resistor body must be the substrate, vss")
            self.w = float(short[-4:].replace("p", "."))
            self.l = float(params["l"])
        elif short == "cap_mim_m3_1":
            self.kind = "cap"
            self.w = float(params["w"])
            self.l = float(params["l"])
            self.m = int(params.get("m", 1))
        elif short == "cap_var_lvt":
            self.kind = "var"
            if len(nets) != 3 or nets[2] != "vss":
                raise SystemExit(f"{name}: the varactor body must be the substrate, vss")
            if "vm" in params:
                raise SystemExit(f"{name}: LVS does not apply vm, give the finger count as m")
            self.w = float(params["w"])
            self.l = float(params["l"])
            self.m = int(params.get("m", 1))
        else:
            raise SystemExit(f"{name}: no drawing for model {model}")


def flatten(subckts, cell, bodies, prefix="", netmap=None, section="top"):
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
            devices += flatten(subckts, model, bodies, name + ".", dict(zip(ports, nets)), tokens[0].lower())
        elif model.startswith("sky130_fd_pr__"):
            devices.append(Device(name, section, model, nets, params, bodies))
        else:
            raise SystemExit(f"{name}: unknown subcircuit or model {model}")
    return devices



class Finger:
    def __init__(self, device, width):
        drain, gate, source, _ = device.nets
        self.device = device
        self.gate = gate
        self.nets = (source, drain)
        self.width = width
        self.length = device.l
        self.lvt = device.lvt



def row_width(fingers):
    return sum(f.length + max(SD_MIN, 2 * RISER_PITCH - f.length) + GAP for f in fingers)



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


def tap_ring(shapes, risers, right, top, kind, net):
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


def mos_row(fingers, kind, islands=None):
    """A row of fingers with its tap ring; islands, when given, are lists of (finger, (left, right))."""
    shapes, risers = Shapes(), []
    islands = islands or islands_of(fingers)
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
    body = fingers[0].device.nets[3]
    return shapes, risers, tap_ring(shapes, risers, x, top, kind, body)


def resistor(shapes, risers, x, y, width, l, nets):
    """A high-resistance poly resistor along x, its heads brought up to met2 pads."""
    length = l + 2 * (RES_HEAD - 0.08)
    mid = y + width / 2
    shapes.add("poly", x, y, x + length, y + width)
    shapes.add("polyres", x + RES_HEAD - 0.08, y, x + length - RES_HEAD + 0.08, y + width)
    shapes.add("npc", x - 0.095, y - 0.095, x + length + 0.095, y + width + 0.095)
    shapes.add("psdm", x - 0.11, y - 0.11, x + length + 0.11, y + width + 0.11)
    shapes.add("rpm", x - 0.2, mid - max(0.635, width / 2 + 0.2), x + length + 0.2, mid + max(0.635, width / 2 + 0.2))
    slots = max(1, int((width + 0.19 + 1e-6) // 0.54))
    if slots == 1:
        places = [mid - 0.095]
    else:
        pitch = (width - 0.51 - 0.19) / (slots - 1)
        places = [y + 0.255 + k * pitch for k in range(slots)]
    for end, net in ((x, nets[0]), (x + length - RES_HEAD, nets[1])):
        for place in places:
            shapes.add("licon", end + 0.08, place, end + RES_HEAD - 0.08, place + 0.19)
        shapes.add("li", end, y, end + RES_HEAD, y + width)
        shapes.cut_array("mcon", end + 0.1, mid - 0.085, end + RES_HEAD - 0.1, mid + 0.085, 0.17, 0.19)
        shapes.add("met1", end, mid - 0.2, end + RES_HEAD, mid + 0.2)
        shapes.cut_array("via1", end + 0.2, mid - 0.075, end + RES_HEAD - 0.2, mid + 0.075, 0.15, 0.3)
        shapes.add("met2", end + 0.1, mid - 0.16, end + RES_HEAD - 0.1, mid + 0.16)
        risers.append((end + RES_HEAD / 2, mid - 0.16, mid + 0.16, net))
    return length


def res_row(resistors):
    # Each resistor sits a head further right than the one below, so no riser crosses another head.
    shapes, risers = Shapes(), []
    y = 0.0
    right = 0.0
    for index, r in enumerate(resistors):
        x = index * (RES_HEAD + 1.0)
        length = resistor(shapes, risers, x, y, r.w, r.l, r.nets)
        right = max(right, x + length)
        y += r.w + RES_SPACE
    return shapes, risers, (-1.0, -1.0, right + 1.0, y - RES_SPACE + 1.0)


# MIM CAPACITORS
def mim_unit(shapes, x, y, w, l):
    """The capm of one unit and its via3 to the top plate; the plates are drawn by the block."""
    shapes.add("capm", x, y, x + w, y + l)
    shapes.cut_array("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.8)


# VARACTORS
VAR_STRIP = 0.68         # licon with 0.255 to the gates on both sides (licon.10)
VAR_END = 0.485          # tap beyond the outer gates
VAR_HEAD = 0.44          # poly beyond the tap, for the gate contact
VAR_WELL = 0.18           # the nwell also keeps 0.15 beyond the gate poly (varac.5)


def varactor(shapes, risers, x, y, device):
    """cap_var_lvt: m poly gates across one n+ tap in its own nwell, contacted at both ends.

    The gate bars below and above the tap are joined on the left; every gate and every tap strip
    gets a via1 and a riser."""
    gate, well = device.nets[0], device.nets[1]
    w, l, m = device.w, device.l, device.m
    right = x + 2 * VAR_END + m * l + (m - 1) * VAR_STRIP
    shapes.add("tap", x, y, right, y + w)
    shapes.add("nsdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    shapes.add("nwell", x - VAR_WELL, y - VAR_HEAD - 0.16, right + VAR_WELL, y + w + VAR_HEAD + 0.16)
    gates = [x + VAR_END + k * (l + VAR_STRIP) for k in range(m)]

    # Gates
    ends = (y - 0.36, y + w + 0.19)
    for gx in gates:
        shapes.add("poly", gx, y - VAR_HEAD, gx + l, y + w + VAR_HEAD)
        for cy in ends:
            shapes.cut_array("licon", gx, cy, gx + l, cy + 0.17, 0.17, 0.17)
            shapes.cut_array("mcon", gx, cy, gx + l, cy + 0.17, 0.17, 0.19)
    for cy in ends:
        shapes.add("npc", gates[0] + l / 2 - 0.185, cy - 0.1, gates[-1] + l / 2 + 0.185, cy + 0.27)
        shapes.add("li", gates[0], cy - 0.08, gates[-1] + l, cy + 0.25)
        shapes.add("met1", x - 0.6, cy - 0.05, gates[-1] + l, cy + 0.25)
    shapes.add("met1", x - 0.6, ends[0] - 0.05, x - 0.3, ends[1] + 0.25)
    for gx in gates:
        xc = gx + l / 2
        shapes.add("via1", xc - 0.075, ends[1] + 0.025, xc + 0.075, ends[1] + 0.175)
        risers.append((xc, ends[1] - 0.1, ends[1] + 0.25, gate))

    # Tap strips
    strips = [x + 0.145] + [gx + l + VAR_STRIP / 2 for gx in gates[:-1]] + [right - 0.145]
    for sx in strips:
        shapes.cut_array("licon", sx - 0.085, y + 0.255, sx + 0.085, y + w - 0.255, 0.17, 0.17)
        shapes.add("li", sx - 0.085, y + 0.175, sx + 0.085, y + w - 0.175)
        shapes.cut_array("mcon", sx - 0.085, y + 0.255, sx + 0.085, y + w - 0.255, 0.17, 0.19)
        shapes.add("met1", sx - 0.145, y + 0.2, sx + 0.145, y + w - 0.2)
        shapes.cut_array("via1", sx - 0.075, y + 0.285, sx + 0.075, y + w - 0.285, 0.15, 0.49)
        risers.append((sx, y + 0.2, y + w - 0.2, well))
    return (x - 0.6, y - VAR_HEAD - 0.16, right + VAR_WELL, y + w + VAR_HEAD + 0.16)


# GDS
def write_gds(shapes, top, labels, path):
    """Merged shapes on each layer (cuts stay single) and the port labels, written to path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    regions = {}
    for layer, x0, y0, x1, y1 in shapes.boxes:
        box = db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        regions.setdefault(layer, db.Region()).insert(box)
    for layer, region in regions.items():
        if layer not in CUTS:
            region.merge()
        cell.shapes(layout.layer(*LAYER[layer])).insert(region)
    for layer, net, x, y in labels:
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.Text(net, db.Trans(round(x * 1000), round(y * 1000))))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell.bbox()


def write_png(gds, png, port_names, width=800):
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
    ports = []
    for name in ("met3_label", "met4_label", "met5_label"):
        found = layout.find_layer(*LAYER[name])
        if found is not None:
            ports += [(text.dtext.x, text.text_string) for text in cell.shapes(found).each() if text.is_text()]
    ports.sort()
    if sorted(name for _, name in ports) != sorted(port_names):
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
    name_cell = name_layout.create_cell(cell.name)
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

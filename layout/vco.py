import argparse
import math
import re
from pathlib import Path

from devices import (CAP_ENC, NWELL_ENC, RES_HEAD, Finger, Shapes, flatten, mim_unit, mos_row, read_subckts,
                     resistor, snap, varactor, write_gds, write_png)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "vco.spice"
TOP = "vco"
PORTS = "vtune_f vtune_c band3 band2 band1 band0 outp outn ct vcp vdd vss ibias preset".split()
BODIES = {"nfet": "vss", "pfet": "vdd"}
NODE = re.compile(r"(bank|fine|coarse)([pn])(\d+)$")

# FLOORPLAN (um)
ROW_GAP = 2.0
ITEM_GAP = 1.6           # over the nwell spacing of 1.27
MIM_CLEAR = 1.8          # other met3 stays 1.34 from a capm (Magic's capm.11)
CENTRE_GAP = 1.0
SPINE_W = 4.0
SPINE_INSET = 0.5
GATE_SEGMENT = 25.0      # longest straight piece of the gate resistor
SEGMENT_PITCH = 1.0
LADDER_GAP = 1.3         # rpm spacing of 0.84
TAIL_PITCH = 1.5         # finger pitch of the l = 1 um tail

# ROUTING (um)
RISER_W = 0.28
TRACK_W = 0.4
TRUNK_W = 0.6
TRACK_SPACE = 0.3
TRUNK_SPACE = 0.4
WIDE = {                 # track and trunk widths
    "outp": (2.0, 0.0), "outn": (2.0, 0.0),
    "vdd": (1.2, 2.0), "vss": (1.2, 2.0), "ct": (1.2, 2.0),
}
NODE_TRACK = 1.0         # bank, fine and coarse nodes carry tank current
CROSS_TRACK = 3.0        # fixed capacitors' bottom plates to the far side


def twin_net(net):
    """The n-side twin of a p-side tank net, and back; shared nets stay as they are."""
    if net in ("outp", "outn"):
        return "outn" if net == "outp" else "outp"
    match = NODE.match(net)
    if match:
        return match[1] + ("n" if match[2] == "p" else "p") + match[3]
    return net


def widths(net):
    if net in WIDE:
        return WIDE[net]
    return (NODE_TRACK, TRUNK_W) if NODE.match(net) else (TRACK_W, TRUNK_W)


# ITEMS
# An item is (shapes, risers, box): a device drawn at its own origin, its terminals as met2
# risers (x, y0, y1, net) and its outline.
def mos_item(fingers, kind, islands=None):
    shapes, risers, outer = mos_row(fingers, kind, islands)
    return shapes, risers, (outer[0] - NWELL_ENC, outer[1] - NWELL_ENC, outer[2] + NWELL_ENC, outer[3] + NWELL_ENC)


def res_item(device):
    shapes, risers = Shapes(), []
    length = resistor(shapes, risers, 0.0, 0.0, device.w, device.l, device.nets[:2])
    half = max(0.635, device.w / 2 + 0.2)
    return shapes, risers, (-0.3, device.w / 2 - half, length + 0.3, device.w / 2 + half)


def var_item(device):
    shapes, risers = Shapes(), []
    return shapes, risers, varactor(shapes, risers, 0.0, 0.0, device)


def mim_item(device):
    """A lone MIM with an m4 tab from its top plate and an m3 ear of its bottom plate, both up to risers."""
    if device.m != 1:
        raise SystemExit(f"{device.name}: m is not drawn for this capacitor")
    shapes, w, l = Shapes(), device.w, device.l
    mim_unit(shapes, 0.0, 0.0, w, l)
    shapes.add("met4", 0.0, 0.0, w, l)
    shapes.add("met3", -CAP_ENC, -CAP_ENC, w + CAP_ENC, l + CAP_ENC)

    # The tab's met3 landing keeps 1.34 from the capm.
    tab = w - 1.5
    shapes.add("met4", tab - 0.6, l - 0.5, tab + 0.6, l + 3.0)
    shapes.add("met3", tab - 0.5, l + 1.6, tab + 0.5, l + 2.9)
    shapes.cut_array("via3", tab - 0.4, l + 1.7, tab + 0.4, l + 2.8, 0.2, 0.2)
    shapes.add("met3", 0.5, l, 2.5, l + 2.9)
    for x0, x1 in ((tab - 0.5, tab + 0.5), (0.5, 2.5)):
        shapes.add("met2", x0, l + 1.6, x1, l + 2.9)
        shapes.cut_array("via2", x0 + 0.1, l + 1.7, x1 - 0.1, l + 2.8, 0.2, 0.2)
    risers = [(tab, l + 1.6, l + 2.9, device.nets[0]), (1.5, l + 1.6, l + 2.9, device.nets[1])]
    return shapes, risers, (-CAP_ENC, -CAP_ENC, w + CAP_ENC, l + 3.0)


def ladder_item(resistors):
    """The bias ladder in a line, from the resistor on vss along the chain of shared nets."""
    chain, net, left = [], "vss", list(resistors)
    while left:
        r = next((r for r in left if net in r.nets[:2]), None)
        if r is None:
            raise SystemExit(f"the ladder breaks at {net}: " + " ".join(r.name for r in left))
        left.remove(r)
        nets = r.nets[:2] if r.nets[0] == net else r.nets[1::-1]
        chain.append((r, nets))
        net = nets[1]
    shapes, risers = Shapes(), []
    x = 0.0
    for r, nets in chain:
        x += resistor(shapes, risers, x, 0.0, r.w, r.l, nets) + LADDER_GAP
    half = max(max(0.635, r.w / 2 + 0.2) for r in resistors)
    width = max(r.w for r in resistors)
    return shapes, risers, (-0.3, width / 2 - half, x - LADDER_GAP + 0.3, width / 2 + half)


def serpentine_item(device):
    """A long resistor as an even count of upright pieces in series, both ends at the top."""
    count = 2 * math.ceil(device.l / (2 * GATE_SEGMENT))
    piece = device.l / count
    flat, heads = Shapes(), []
    for k in range(count):
        length = resistor(flat, heads, 0.0, k * SEGMENT_PITCH, device.w, piece, ("", ""))
    shapes = Shapes()
    shapes.boxes = [(layer, b, a, d, c) for layer, a, b, c, d in flat.boxes]

    # Pieces 0 and 1 meet at the bottom, 1 and 2 at the top, and so on.
    mids = [k * SEGMENT_PITCH + device.w / 2 for k in range(count)]
    for k in range(count - 1):
        y = 0.6 if k % 2 == 0 else length - RES_HEAD + 0.6
        shapes.add("met1", mids[k] - 0.2, y, mids[k + 1] + 0.2, y + 0.96)
    top = (length - RES_HEAD + 0.1, length - 0.1)
    risers = [(mids[0], *top, device.nets[0]), (mids[-1], *top, device.nets[1])]
    half = max(0.635, device.w / 2 + 0.2)
    return shapes, risers, (device.w / 2 - half, -0.3, mids[-1] + half, length + 0.3)


# ROWS
class Row:
    """Items on one baseline with met3 tracks above them; MIMs and fixed tracks are added by the caller."""

    def __init__(self, name):
        self.name = name
        self.shapes = Shapes()
        self.risers = []
        self.top = 0.0
        self.fixed = {}          # net: (y, half) of a track at a given height
        self.reach = {}          # net: x that its track must also reach
        self.tracks = {}         # net: (y, half, x0, x1)
        self.mims = []           # (x0, x1, top net, bottom net, device)
        self.plates = []         # (x0, y0, x1, y1, top net) once placed
        self.mim_centre = None   # y of every MIM, where not the track of its bottom plate
        self.preset = False      # tracks drawn by the caller
        self.guard = None        # net whose track also runs above the tank tracks
        self.extra = []          # (net, y, half, x0, x1) of that second track
        self.even_risers = False
        self.devices = []
        self.low = 0.0
        self.high = 0.0
        self.y = 0.0

    def place(self, item, x):
        shapes, risers, box = item
        dx, dy = x - box[0], -box[1]
        self.shapes.boxes += shapes.moved(dx, dy).boxes
        self.risers += [(r[0] + dx, r[1] + dy, r[2] + dy, r[3]) for r in risers]
        self.top = max(self.top, box[3] + dy)
        return x + box[2] - box[0]

    def mirror(self):
        """Adds the n half: the mirror image in x = 0 with every tank net swapped for its twin."""
        self.shapes.boxes += [(layer, -c, b, -a, d) for layer, a, b, c, d in self.shapes.boxes]
        self.risers += [(-x, y0, y1, twin_net(net)) for x, y0, y1, net in self.risers]
        self.reach.update({twin_net(net): -x for net, x in self.reach.items()})


def width_of(item):
    return item[2][2] - item[2][0]


def check_twin(p, n):
    """The n side is drawn as the mirror image of the p side, so its devices must be the p side's twins."""
    if n.kind != p.kind or [twin_net(net) for net in p.nets] != n.nets or \
            any(getattr(p, a, None) != getattr(n, a, None) for a in ("w", "l", "m", "nf")):
        raise SystemExit(f"{n.name} is not the mirror twin of {p.name}")


def slice_row(name, mim, twin, inner, centre, x_in):
    row = Row(name)
    x = -x_in + MIM_CLEAR
    for item in inner:
        x = row.place(item, x) + ITEM_GAP
    row.reach[mim.nets[1]] = -x_in - 0.5
    row.mirror()
    row.mims = [(-x_in - mim.w, -x_in, mim.nets[0], mim.nets[1], mim),
                (x_in, x_in + twin.w, twin.nets[0], twin.nets[1], twin)]
    if centre:
        row.place(centre, -width_of(centre) / 2)
        row.guard = "vss"
        row.even_risers = True
    return row


def switch_item(device):
    """Two islands of alternating drain and source strips, the second the mirror image of the first
    with the nets swapped, so both bank nodes see the same junctions."""
    drain, _, source, _ = device.nets
    width = snap(device.w / device.nf)
    islands = []
    for first, other, count in ((drain, source, device.nf // 2), (source, drain, device.nf - device.nf // 2)):
        island, left = [], first
        for _ in range(count):
            right = other if left == first else first
            island.append((Finger(device, width), (left, right)))
            left = right
        islands.append(island)
    return mos_item([f for island in islands for f, _ in island], "nfet", islands)


def pair_row(left, right, x_in):
    """xnp and xnn in units of two fingers that share a drain. Going out from the axis, the p half
    takes the units in the order ABBA ABBA ... and the n half is its mirror image with the devices
    swapped, so both devices share one centroid."""
    check_twin(left, right)
    if left.nf % 2:
        raise SystemExit(f"{left.name}: the pair is drawn in units of two fingers")
    width = snap(left.w / left.nf)
    half = [left if d % 4 in (0, 1) else right for d in range(1, left.nf // 2 + 1)]
    order = half[::-1] + [right if d is left else left for d in half]
    island = []
    for device in order:
        drain, _, source, _ = device.nets
        island += [(Finger(device, width), (source, drain)), (Finger(device, width), (drain, source))]
    item = mos_item([f for f, _ in island], "nfet", [island])
    row = Row("pair")
    row.guard = left.nets[2]
    row.place(item, -width_of(item) / 2)
    edge = x_in + SPINE_INSET + SPINE_W
    row.reach.update({"outp": -edge, "outn": edge})
    return row


def fixed_row(left, right, x_in):
    """A fixed capacitor each side, top plates on their own side's spine. Each bottom plate runs on
    a wide met3 track to the far side, where it rises into the other top plate's met4."""
    check_twin(left, right)
    row = Row(f"fixed {left.name}")
    row.preset = True
    row.devices = [left, right]
    row.mims = [(-x_in - left.w, -x_in, left.nets[0], left.nets[1], left),
                (x_in, x_in + right.w, right.nets[0], right.nets[1], right)]
    half = CROSS_TRACK / 2
    row.tracks = {left.nets[1]: (half, half, -x_in - 0.5, x_in - 1.5),
                  right.nets[1]: (3 * half + 0.6, half, -x_in + 1.5, x_in + 0.5)}
    row.mim_centre = 2 * half + 0.3

    def finish(shapes):
        for net, side in ((left.nets[1], 1), (right.nets[1], -1)):
            ty = row.y + row.tracks[net][0]
            x0, x1 = sorted((side * (x_in - 3.0), side * x_in))
            shapes.add("met4", x0, ty - half - 0.3, x1, ty + half + 0.3)
            v0, v1 = sorted((side * (x_in - 3.0), side * (x_in - 1.5)))
            shapes.cut_array("via3", v0 + 0.1, ty - half + 0.1, v1 - 0.1, ty + half - 0.1, 0.2, 0.2)
    row.finish = finish
    return row


def filter_row(cap_gate, resistor_gate, switch, cap_tail, x_in):
    """The gate filter and the tail's MIMs, the MIMs outside the trunks."""
    row = Row("filter")
    row.devices = [cap_gate, resistor_gate, switch, cap_tail]
    middle = [serpentine_item(resistor_gate), mos_item([Finger(switch, snap(switch.w / switch.nf))], "nfet")]
    span = sum(width_of(i) for i in middle) + ITEM_GAP * (len(middle) - 1)
    x = -span / 2
    for item in middle:
        x = row.place(item, x) + ITEM_GAP
    edge = max(span / 2, x_in - 6.0) + ITEM_GAP
    gate_item = mim_item(cap_gate)
    row.place(gate_item, -edge - width_of(gate_item))
    row.place(mim_item(cap_tail), edge)
    return row


def tail_rows(tail, diode, width):
    """The tail in rows about as wide as the block, the diode's fingers in the middle of the middle row.
    Source and drain run on met3 over the diffusion and the gate along its contacts."""
    per_row = max(2, int((width - 3.0) / TAIL_PITCH))
    count = math.ceil((tail.nf + diode.nf) / per_row)
    finger = snap(tail.w / tail.nf)
    base, extra = divmod(tail.nf, count)
    rows = []
    for k in range(count):
        n = base + (1 if k < extra else 0)
        fingers = [Finger(tail, finger) for _ in range(n)]
        if k == count // 2:
            fingers[n // 2:n // 2] = [Finger(diode, snap(diode.w / diode.nf)) for _ in range(diode.nf)]
        item = mos_item(fingers, "pfet")
        row = Row(f"tail{k}")
        row.place(item, -width_of(item) / 2)
        base_y = -item[2][1]
        drain, gate, source, _ = tail.nets
        half = finger / 4 - 0.2
        row.fixed = {source: (base_y + finger / 4, half), drain: (base_y + 3 * finger / 4, half),
                     gate: (base_y + finger + 0.385, 0.2)}
        rows.append(row)
    rows[0].devices = [tail, diode]
    return rows


def pack(row, trunks):
    """Tracks above the items: one for each net with two risers or a trunk; nets whose spans do not meet share a height."""
    if row.preset:
        row.low = min(t[0] - t[1] for t in row.tracks.values())
        row.high = max(t[0] + t[1] for t in row.tracks.values())
        return
    spans = {}
    for x, _, _, net in row.risers:
        x0, x1 = spans.get(net, (x, x))
        spans[net] = (min(x0, x - 0.3), max(x1, x + 0.3))
    count = {}
    for r in row.risers:
        count[r[3]] = count.get(r[3], 0) + 1
    for net, x in list(row.reach.items()) + [(n, trunks[n][0]) for n in spans if n in trunks] + \
            [(n, trunks[n][1]) for n in spans if n in trunks]:
        x0, x1 = spans.get(net, (x, x))
        spans[net] = (min(x0, x), max(x1, x))
    for net in list(spans):
        if count.get(net, 0) < 2 and net not in trunks and net not in row.reach and net not in row.fixed:
            raise SystemExit(f"{row.name}: {net} reaches one terminal only")

    # Twin tank tracks that share a span lie between the guard's two tracks, so that each has the
    # same neighbours as its twin.
    def group(net):
        if net == row.guard:
            return 0
        return 1 if NODE.match(net) or net in ("outp", "outn") else 2

    y = row.top + 0.4
    slots = []               # [y, width, end, group]
    for net in sorted((n for n in spans if n not in row.fixed), key=lambda n: (group(n), -widths(n)[0], spans[n])):
        width = widths(net)[0]
        x0, x1 = spans[net]
        if row.guard and group(net) == 2 and not row.extra:
            guard = row.tracks[row.guard]
            row.extra.append((row.guard, y + guard[1], guard[1], guard[2], guard[3]))
            y += 2 * guard[1] + TRACK_SPACE
            slots = []
        slot = next((k for k, s in enumerate(slots) if s[1] == width and s[3] == group(net)
                     and s[2] + TRACK_SPACE + 0.1 <= x0), None)
        if slot is None:
            slots.append([y + width / 2, width, x1, group(net)])
            y += width + TRACK_SPACE
            slot = len(slots) - 1
        slots[slot][2] = x1
        row.tracks[net] = (slots[slot][0], width / 2, x0, x1)
    for net, (ty, half) in row.fixed.items():
        row.tracks[net] = (ty, half) + spans[net]
    row.low = min(0.0, min((t[0] - t[1] for t in row.tracks.values()), default=0.0))
    row.high = max([row.top] + [t[0] + t[1] for t in row.tracks.values()] + [e[1] + e[2] for e in row.extra])


def draw_row(shapes, row):
    for net, ty, half, x0, x1 in row.extra + [(n,) + t for n, t in row.tracks.items()]:
        shapes.add("met3", x0, row.y + ty - half, x1, row.y + ty + half)
    shapes.boxes += row.shapes.moved(0.0, row.y).boxes

    # In a bank row every node riser climbs to the upper node track, so both nodes get the same met2.
    # The pair's risers stay short, because outp and outn gain more from each other than they lose.
    twins = [t[0] + max(t[1], 0.185) for n, t in row.tracks.items() if row.even_risers and twin_net(n) != n]
    for x, y0, y1, net in row.risers:
        if net not in row.tracks:
            continue
        ty, half = row.tracks[net][:2]
        reach = max(half, 0.185)
        top = max(twins) if twins and twin_net(net) != net else ty + reach
        shapes.add("met2", x - RISER_W / 2, row.y + min(y0, ty - reach), x + RISER_W / 2, row.y + max(y1, top))
        shapes.cut_array("via2", x - 0.1, row.y + ty - half + 0.065, x + 0.1, row.y + ty + half - 0.065, 0.2, 0.2)


def place_mims(row, x_in):
    """Each tank MIM is centred on the track of its bottom plate, which runs into the plate.

    Magic clips a via3 that a via4 overlaps, so the via3 keep out of the spine's strip."""
    for x0, x1, top_net, bottom_net, device in row.mims:
        if device.m != 1:
            raise SystemExit(f"{device.name}: m is not drawn for tank capacitors")
        ty = row.tracks[bottom_net][0] if row.mim_centre is None else row.mim_centre
        y0 = snap(ty - device.l / 2)
        y1 = y0 + device.l
        row.shapes.add("met3", x0 - CAP_ENC, y0 - CAP_ENC, x1 + CAP_ENC, y1 + CAP_ENC)
        row.shapes.add("met4", x0, y0, x1, y1)
        row.shapes.add("capm", x0, y0, x1, y1)
        clear = x_in + SPINE_INSET + SPINE_W + 0.3
        if x0 < 0:
            row.shapes.cut_array("via3", x0 + 0.3, y0 + 0.3, -clear, y1 - 0.3, 0.2, 0.8)
        else:
            row.shapes.cut_array("via3", clear, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.8)
        row.plates.append((x0, y0, x1, y1, top_net))
        row.low = min(row.low, y0 - CAP_ENC)
        row.high = max(row.high, y0 + device.l + CAP_ENC)


# BUILD
def build(args):
    devices = flatten(read_subckts(NETLIST), TOP, BODIES)
    by_name = {d.name: d for d in devices}

    def take(name):
        if name not in by_name:
            raise SystemExit(f"{name} is missing from {NETLIST.name}")
        return by_name[name]

    def pair(name):
        p, n = take(name + "p"), take(name + "n")
        check_twin(p, n)
        return p

    def numbered(pattern):
        return sorted(int(m[1]) for m in (re.fullmatch(pattern, n) for n in by_name) if m)

    # SLICES
    # Each row holds a p-side MIM and its devices, mirrored for the n side. The bank switch
    # straddles the axis between its own capacitors.
    plans = []
    for bit in sorted(numbered(r"xsw(\d+)"), reverse=True):
        inner = [res_item(pair(f"xru{bit}")), mos_item([Finger(pair(f"xpd{bit}"), 1.0)], "nfet")]
        plans.append((f"bank{bit}", pair(f"xcb{bit}"), take(f"xcb{bit}n"), inner, switch_item(take(f"xsw{bit}")),
                      [f"xcb{bit}p", f"xcb{bit}n", f"xsw{bit}", f"xru{bit}p", f"xru{bit}n", f"xpd{bit}p", f"xpd{bit}n"]))
    for prefix, mim, var, res in (("fine", "xvf", "xvv", "xrf"), ("coarse", "xvc", "xvw", "xrc")):
        for k in numbered(mim + r"(\d+)p"):
            inner = [var_item(pair(f"{var}{k}")), res_item(pair(f"{res}{k}"))]
            plans.append((f"{prefix}{k}", pair(f"{mim}{k}"), take(f"{mim}{k}n"), inner, None,
                          [f"{n}{k}{side}" for n in (mim, var, res) for side in "pn"]))

    def half_width(inner, centre):
        return (MIM_CLEAR + sum(width_of(i) + ITEM_GAP for i in inner)
                + (width_of(centre) / 2 + CENTRE_GAP if centre else 0.0))

    x_in = snap(max(half_width(plan[3], plan[4]) for plan in plans))
    rows = [pair_row(take("xnp"), take("xnn"), x_in)]
    rows[0].devices = [take("xnp"), take("xnn")]
    for name, mim, twin, inner, centre, names in plans:
        rows.append(slice_row(name, mim, twin, inner, centre, x_in))
        rows[-1].devices = [take(n) for n in names]

    fixed = [d for d in devices if d.kind == "cap" and set(d.nets) == {"outp", "outn"}]
    left = [d for d in fixed if d.nets[0] == "outp"]
    right = [d for d in fixed if d.nets[0] == "outn"]
    if len(left) != len(right):
        raise SystemExit("the fixed capacitors must have as many top plates on outn as on outp")
    rows += [fixed_row(p, n, x_in) for p, n in zip(left, right)]

    ladder = Row("ladder")
    ladder.devices = [d for d in devices if re.fullmatch(r"xlad\d+", d.name)]
    item = ladder_item(ladder.devices)
    ladder.place(item, -width_of(item) / 2)
    rows.append(ladder)
    outer = x_in + max(plan[1].w for plan in plans) + CAP_ENC
    rows.append(filter_row(take("xcgate"), take("xrgate"), take("xnshort"), take("xcct"), x_in))
    rows += tail_rows(take("xptail"), take("xpdiode"), 2 * outer)

    used = {d.name for row in rows for d in row.devices}
    lost = [d.name for d in devices if d.name not in used]
    if lost:
        raise SystemExit("devices with no place in the layout: " + " ".join(lost))

    # TRUNKS
    # A net that reaches more than one row, and every port but the tank's, gets a met4 trunk in
    # the middle of the block.
    seen = {}
    for row in rows:
        for net in {r[3] for r in row.risers} | set(row.fixed):
            seen.setdefault(net, set()).add(row.name)
    missing = [p for p in PORTS if p not in seen]
    if missing:
        raise SystemExit("ports that reach no device: " + " ".join(missing))
    # preset runs between vcp and vdd, and ibias between vdd and vss. Side by side they coupled 32 fF.
    names = [n for n in PORTS if n not in ("outp", "outn", "ibias", "preset")]
    names[names.index("vdd"):names.index("vss")] = ["preset", "vdd", "ibias"]
    names += sorted(n for n, found in seen.items() if len(found) > 1 and n not in names and n not in ("outp", "outn"))
    total = sum(widths(n)[1] for n in names) + TRUNK_SPACE * (len(names) - 1)
    if total / 2 > x_in - 6.0:
        raise SystemExit(f"the trunks ({total:.1f} um) do not fit between the MIM columns")
    trunks = {}
    x = -total / 2
    for net in names:
        trunks[net] = (snap(x), snap(x + widths(net)[1]))
        x += widths(net)[1] + TRUNK_SPACE

    # Rows stacked downwards from the pair at the top
    for row in rows:
        pack(row, trunks)
        place_mims(row, x_in)
    y = 0.0
    for row in rows:
        row.y = snap(y - row.high)
        y = row.y + row.low - ROW_GAP
    block_top = snap(rows[0].y + rows[0].high + 1.0)

    shapes = Shapes()
    for row in rows:
        draw_row(shapes, row)
        if hasattr(row, "finish"):
            row.finish(shapes)

    labels = []
    for net, (x0, x1) in trunks.items():
        ys = [(row.y + row.tracks[net][0], row.tracks[net][1]) for row in rows if net in row.tracks]
        ys += [(row.y + e[1], e[2]) for row in rows for e in row.extra if e[0] == net]
        y0 = min(ty - half for ty, half in ys) - 0.3
        y1 = block_top if net in PORTS else max(ty + half for ty, half in ys) + 0.3
        shapes.add("met4", x0, y0, x1, y1)
        for ty, half in ys:
            shapes.cut_array("via3", x0 + 0.1, ty - half + 0.1, x1 - 0.1, ty + half - 0.1, 0.2, 0.2)
        if net in PORTS:
            shapes.add("met4_pin", x0, y1 - 1.0, x1, y1)
            labels.append(("met4_label", net, (x0 + x1) / 2, y1 - 0.5))

    # SPINES
    # outp runs on met5 over the inner edge of the left MIM column and meets every top plate
    # there; outn is its mirror image. The pair's tracks rise to them through met4.
    plates = [(x0, row.y + y0, x1, row.y + y1, net) for row in rows for x0, y0, x1, y1, net in row.plates]
    low = min(p[1] for p in plates)
    left_spine = (-x_in - SPINE_INSET - SPINE_W, -x_in - SPINE_INSET)
    for net, (x0, x1) in (("outp", left_spine), ("outn", (-left_spine[1], -left_spine[0]))):
        shapes.add("met5", x0, low, x1, block_top)
        shapes.add("met5_pin", x0, block_top - 1.0, x1, block_top)
        labels.append(("met5_label", net, (x0 + x1) / 2, block_top - 0.5))
        for px0, py0, px1, py1, top in plates:
            if top == net:
                shapes.cut_array("via4", max(px0, x0) + 0.31, py0 + 0.31, min(px1, x1) - 0.31, py1 - 0.31, 0.8, 0.8)
        for row in rows:
            if net in row.tracks and not row.mims:
                ty, half = row.tracks[net][:2]
                ty += row.y
                inner = (x1, x1 + 1.6) if net == "outp" else (x0 - 1.6, x0)
                shapes.add("met4", min(x0, inner[0]), ty - half - 0.2, max(x1, inner[1]), ty + half + 0.2)
                shapes.cut_array("via3", inner[0] + 0.2, ty - half + 0.1, inner[1] - 0.2, ty + half - 0.1, 0.2, 0.2)
                shapes.cut_array("via4", x0 + 0.31, ty - half + 0.11, x1 - 0.31, ty + half - 0.11, 0.8, 0.8)

    # WRITE
    out = Path(args.gds)
    box = write_gds(shapes, TOP, labels, out)
    print(f"{TOP}: {len(devices)} devices in {len(rows)} rows, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() * 1e-6:.0f} um2, written to {out}")
    if args.png:
        write_png(out, Path(args.png), PORTS)


def main():
    parser = argparse.ArgumentParser(description="Draw the oscillator core vco from spice/vco.spice")
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--png", help="also write a picture of the layout")
    build(parser.parse_args())


if __name__ == "__main__":
    main()

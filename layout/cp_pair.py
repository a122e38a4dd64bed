import argparse
import math
from pathlib import Path

from devices import (CAP_ENC, CAP_SPACE, NWELL_ENC, Finger, Shapes, flatten, mim_unit, mos_row,
                     read_subckts, res_row, row_width, snap, write_gds, write_png)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "cp_pair.spice"
TOP = "cp_pair"
PORTS = "up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp cpc vcp vss".split()

# BLOCK (um)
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

# MIM GROUPS (um)
CAP_ROWS = 3             # rows of squares in the tallest group
CAP_SLOT = 1.4           # riser pitch in a column's lane
CAP_GROUP_SPACE = 1.6    # bottom plates of two groups stay 1.2 apart (capm.2b)
CAP_STACK_GAP = 1.6
CAP_BAND_CLEAR = 1.6     # tracks stay 1.2 from the plates (capm.2b_a)
CAP_RISER_W = 1.0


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
                mim_unit(shapes, cx, cy, w, l)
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
    devices = flatten(read_subckts(NETLIST), TOP, {"nfet": "vss", "pfet": "vcp"})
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
    labels = [("met4_label", net, (trunks[net][0] + trunks[net][1]) / 2, block_top - 0.5) for net in PORTS]
    out = Path(args.gds)
    box = write_gds(shapes, TOP, labels, out)
    print(f"{TOP}: {len(devices)} devices in {len(bands)} bands, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() * 1e-6:.0f} um2, written to {out}")
    if args.png:
        write_png(out, Path(args.png), PORTS)


def main():
    parser = argparse.ArgumentParser(description="Draw the charge-pump pair cp_pair from spice/cp_pair.spice")
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--verbose", action="store_true", help="print each band and its tracks")
    build(parser.parse_args())


if __name__ == "__main__":
    main()


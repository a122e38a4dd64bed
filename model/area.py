import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TOP = "pll_core"
CONFIG = ROOT / "signoff" / "pll.toml"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# Allowances around a device's own size, in um: source and drain contacts of a MOSFET, the
# spacing between MIM plates, and the contact heads of a poly resistor.
MOS_CONTACT_UM = 1.0
MIM_SPACING_UM = 1.0
RESISTOR_SIDE_UM = 1.0
RESISTOR_HEADS_UM = 4.0

# Square spiral for the coil, sized by the modified Wheeler expression
# L = K1 mu0 n^2 d_avg / (1 + K2 rho) with K1 = 2.34 and K2 = 2.75 (Mohan, Hershenson, Boyd and
# Lee, "Simple accurate expressions for planar spiral inductances", IEEE JSSC, 1999). Two turns of
# 10 um top metal at 2 um spacing, with a 20 um keep-out to the guard ring on every side.
COIL_NH = 2.0
COIL_TURNS = 2
COIL_WIDTH_UM = 10.0
COIL_SPACING_UM = 2.0
COIL_KEEP_OUT_UM = 20.0
MU0 = 4e-7 * math.pi


class AreaFailed(Exception):
    pass


# NETLIST

def _lines(text):
    """Logical lines without comments, with + continuations joined."""
    joined = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise AreaFailed(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_subcircuits(texts):
    """{name: [(model, {parameter: value})]} of every subcircuit's X instances."""
    circuits, name = {}, None
    for text in texts:
        for line in _lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1]
                circuits[name] = []
            elif head == ".ends":
                name = None
            elif head.startswith("x") and name is not None:
                values = {}
                for word in words[1:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        values[key.lower()] = value
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise AreaFailed(f"instance without a model: {line!r}")
                circuits[name].append((nodes[-1], values))
    return circuits


def _number(values, key, default=None):
    if key not in values:
        if default is None:
            raise AreaFailed(f"device lacks {key}")
        return default
    try:
        return float(values[key])
    except ValueError:
        raise AreaFailed(f"{key} = {values[key]!r} is not a plain number") from None


def footprint_um2(model, values, cell_areas):
    """(MIM area, other area) of one instance's own device with its allowances, None for a subcircuit."""
    area = _device_um2(model, values, cell_areas)
    if area is None:
        return None
    return (area, 0.0) if "cap_mim" in model else (0.0, area)


def _device_um2(model, values, cell_areas):
    count = _number(values, "m", 1.0)
    if model in cell_areas:
        return cell_areas[model] * count
    if "fet" in model or "cap_var" in model:
        return _number(values, "w") * (_number(values, "l") + MOS_CONTACT_UM) * count
    if "cap_mim" in model:
        return (_number(values, "w") + MIM_SPACING_UM) * (_number(values, "l") + MIM_SPACING_UM) * count
    match = re.search(r"res_high_po_(\d+)p(\d+)$", model)
    if match:
        width = float(f"{match.group(1)}.{match.group(2)}")
        return (width + RESISTOR_SIDE_UM) * (_number(values, "l") + RESISTOR_HEADS_UM) * count
    if "res_generic_po" in model:
        return (_number(values, "w") + RESISTOR_SIDE_UM) * (_number(values, "l") + RESISTOR_SIDE_UM) * count
    return None


def block_footprints(circuits, cell_areas, top=TOP, whole=()):
    """{block: (instances under top, [MIM, other] footprint of one)} for every block with devices of its own.

    A block named in whole is one entry with its subcircuits' devices folded in.
    """
    found = {}

    def subtree(name):
        own = np.zeros(2)
        for model, values in circuits[name]:
            area = footprint_um2(model, values, cell_areas)
            if area is None and model not in circuits:
                raise AreaFailed(f"{name}: no area rule and no subcircuit for {model}")
            own += np.array(area) if area is not None else subtree(model) * _number(values, "m", 1.0)
        return own

    def walk(name, copies):
        if name in whole:
            own = subtree(name)
        else:
            own = np.zeros(2)
            for model, values in circuits[name]:
                area = footprint_um2(model, values, cell_areas)
                if area is not None:
                    own += np.array(area)
                elif model in circuits:
                    walk(model, copies * int(_number(values, "m", 1.0)))
                else:
                    raise AreaFailed(f"{name}: no area rule and no subcircuit for {model}")
        if own.any():
            count, _ = found.get(name, (0, own))
            found[name] = (count + copies, own)

    if top not in circuits:
        raise AreaFailed(f"no subcircuit {top}")
    walk(top, 1)
    return found


def liberty_areas(path, names):
    """Area of each named cell from a Liberty file, read at the cell's own nesting level."""
    text = Path(path).read_text()
    token = re.compile(r"[{}]|\barea\s*:\s*([0-9.eE+-]+)")
    areas = {}
    for name in names:
        start = re.search(r'cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if not start:
            raise AreaFailed(f"{path}: no cell {name}")
        depth, position = 1, start.end()
        while depth and name not in areas:
            match = token.search(text, position)
            if not match:
                break
            if match.group(0) == "{":
                depth += 1
            elif match.group(0) == "}":
                depth -= 1
            elif depth == 1:
                areas[name] = float(match.group(1))
            position = match.end()
        if name not in areas:
            raise AreaFailed(f"{path}: no area for {name}")
    return areas


# COIL

def spiral_nh(outer_um, turns=COIL_TURNS, width=COIL_WIDTH_UM, spacing=COIL_SPACING_UM):
    inner = outer_um - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner <= 0:
        return 0.0
    average, fill = (outer_um + inner) / 2, (outer_um - inner) / (outer_um + inner)
    return 2.34 * MU0 * turns ** 2 * average * 1e-6 / (1 + 2.75 * fill) * 1e9


def coil_outer_um(inductance_nh=COIL_NH):
    """Outer size of the square spiral that gives the inductance, by bisection."""
    low, high = 2 * COIL_TURNS * (COIL_WIDTH_UM + COIL_SPACING_UM), 5000.0
    if spiral_nh(high) < inductance_nh:
        raise AreaFailed(f"no square spiral under {high} um gives {inductance_nh} nH")
    for _ in range(80):
        middle = (low + high) / 2
        if spiral_nh(middle) < inductance_nh:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def coil_area_um2():
    return (coil_outer_um() + 2 * COIL_KEEP_OUT_UM) ** 2


# WHOLE IP

def estimate(drawn_um2, logic_um2, spice_dir=ROOT / "spice", liberty=None):
    """Area of the IP in mm2, with each block's share in um2.

    drawn_um2 maps each drawn cell to the area of one copy. A drawn cell counts at its drawn size.
    In every other block the MIM capacitors count at their plates' pitch, and the other devices at
    their footprints times the overhead of the drawn cells together (their drawn area less their MIM
    plates, over their other devices' footprints). The coil is a square spiral sized for its
    inductance, and the logic counts at its routed die area.
    """
    if not isinstance(drawn_um2, dict) or not drawn_um2:
        raise AreaFailed(f"drawn_um2 must map at least one drawn cell to its area, got {drawn_um2!r}")
    named = [(f"drawn_um2[{cell!r}]", value) for cell, value in drawn_um2.items()]
    for name, value in named + [("logic_um2", logic_um2)]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AreaFailed(f"{name} must be a positive area, got {value!r}")
    texts = [path.read_text() for path in sorted(Path(spice_dir).glob("*.spice"))]
    if not texts:
        raise AreaFailed(f"no netlists in {spice_dir}")
    circuits = read_subcircuits(texts)
    kit_cells = sorted({model for devices in circuits.values() for model, _ in devices
                        if model.startswith("sky130_fd_sc_hd__")})
    liberty = liberty or Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY)
    cell_areas = liberty_areas(liberty, kit_cells) if kit_cells else {}

    # OVERHEAD OF THE DRAWN CELLS
    # Sorted, so the sums and the result do not depend on the order the cells arrive in.
    drawn = sorted(drawn_um2)
    blocks = block_footprints(circuits, cell_areas, whole=tuple(drawn))
    outside = [cell for cell in drawn if cell not in blocks]
    if outside:
        raise AreaFailed(f"no devices of the drawn {', '.join(outside)} under {TOP}")
    devices = spare = 0.0
    for cell in drawn:
        mim, other = blocks[cell][1]
        if drawn_um2[cell] <= mim:
            raise AreaFailed(f"the drawn {cell} ({drawn_um2[cell]:.0f} um2) is no larger than its MIM plates "
                             f"({mim:.0f} um2)")
        devices += other
        spare += drawn_um2[cell] - mim
    if devices <= 0:
        raise AreaFailed(f"the drawn {', '.join(drawn)} hold no devices besides MIM plates")
    overhead = spare / devices

    # BLOCKS
    by_block = {}
    for name, (count, each) in blocks.items():
        if name in drawn_um2:
            by_block[name] = count * float(drawn_um2[name])
        else:
            by_block[name] = count * (each[0] + overhead * each[1])
    by_block["coil"] = coil_area_um2()
    by_block["pll_ctrl"] = float(logic_um2)
    return {"area_mm2": sum(by_block.values()) / 1e6, "overhead": overhead,
            "by_block_um2": dict(sorted(by_block.items(), key=lambda item: (-item[1], item[0])))}


# DRAWN CELLS

def drawn_cells(config=CONFIG, root=ROOT):
    """{cell: GDS path} of every cell that the configuration lists with a layout, in its order."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaFailed(f"{config}: {error}") from None
    cells = {}
    for entry in entries:
        if "layout" not in entry:
            continue
        name, layout = entry.get("name"), entry["layout"]
        if not isinstance(name, str) or not name or not isinstance(layout, str) or not layout:
            raise AreaFailed(f"{config}: a drawn cell needs a name and a layout path, got {entry!r}")
        if name in cells:
            raise AreaFailed(f"{config}: {name} is listed twice")
        cells[name] = Path(root) / layout
    if not cells:
        raise AreaFailed(f"{config}: no cell has a layout")
    return cells


def drawn_areas(config=CONFIG, root=ROOT):
    """{cell: drawn area in um2} of every drawn cell in the configuration."""
    return {name: drawn_area_um2(gds) for name, gds in drawn_cells(config, root).items()}


def drawn_area_um2(gds):
    """Bounding-box area of a GDS file's top cell, through the klayout module of python3 or $PYTHON_EXE."""
    gds = Path(gds)
    if not gds.exists():
        raise AreaFailed(f"{gds} is missing: make gds draws it")
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\n"
              "layout.read(sys.argv[1])\n"
              "tops = layout.top_cells()\n"
              "assert len(tops) == 1, f'{len(tops)} top cells'\n"
              "box = tops[0].dbbox()\n"
              "print(box.width() * box.height())\n")
    for python in dict.fromkeys((os.environ.get("PYTHON_EXE", ""), sys.executable)):
        if not python:
            continue
        done = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True)
        if done.returncode == 0:
            try:
                value = float(done.stdout.strip())
            except ValueError:
                raise AreaFailed(f"unreadable area from {gds}: {done.stdout!r}") from None
            if value <= 0:
                raise AreaFailed(f"{gds} has an empty top cell")
            return value
    raise AreaFailed(f"no Python with the klayout module could read {gds}")

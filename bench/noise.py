import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from measure import crossings, density_at, noise_fom  # noqa: E402
from spice import SimulationFailed, read_complex  # noqa: E402

# SWEEP
SWEEP = "dec 5 1e4 1e8"             # 10 kHz to 100 MHz, with a point at 1 MHz
COVER_HZ = (10e3, 50e6)
SUM_TOLERANCE = 1e-3                # device sum against ngspice's own total, relative
BOLTZMANN = 1.380649e-23
SOLVER = ".option sparse"           # KLU gives wrong .noise results

# LOCK
PERIOD = 10e-9
F_REF = 1 / PERIOD
LOCK_PHASE_DEG = 54                 # fb leads ref in the PFD run
FINE_LOCK_V = 0.75
COARSE_LOCK_V = 0.75
CODE = 8

# PFD RUN
EDGE = 100e-12
SOURCE_OHMS = 50
LEVEL = 1.5
PFD_START = 2e-9                    # first fb edge, after en has risen
PFD_STOP = 7e-9                     # the reset ends about 3 ns after the fb edge
PFD_STEP = 10e-12
PFD_MAX_STEP = 50e-12

# EDGES
# Receivers and PFD drivers run from vcp, the output buffer from vdd. The spine load is the
# port's (0.2 pF, 150 ohm, 0.8 pF).
EDGE_SWEEP = "dec 3 1e4 1e11"
THRESHOLD_STEP_V = 5e-3
THRESHOLD_FINE_V = 100e-6           # the kit buffers have a gain near 400 at mid-rail
OUTBUF_FINE_V = 2e-6                # four stages, a gain near 2e4
OUTBUF_EDGE = 30e-12
OUTBUF_START = 0.5e-9               # the run starts at the threshold and settles low first
OUTBUF_STAGES = ("n1", "n2", "n3")
OUTPUT_WORD = 24.6                  # top of the word range, the highest output frequency
SPINE = ("0.2p", "150", "0.8p")

# Pump states in lock, with the logic level on each switch gate ("vcp" or "0").
STATES = {
    "idle": {"up": "0", "upb": "vcp", "dn": "0", "dnb": "vcp"},
    "dn": {"up": "0", "upb": "vcp", "dn": "vcp", "dnb": "0"},
    "both": {"up": "vcp", "upb": "0", "dn": "vcp", "dnb": "0"},
}

# Instance paths, outermost first, and the group whose noise they carry.
GROUPS = {
    ("xpair",): "pump",
    ("xldo",): "regulator",
    ("xbias",): "bias",
    ("xff", "xrb1"): "divider",
    ("xff", "xrb2"): "divider",
    ("xff", "xr2"): "r2",
    ("xfc",): "coarse_filter",
    ("xreg",): "regulator",
    ("xfilter", "xr2"): "r2",
    ("xfilter",): "filter_rest",
    ("xfilter_c",): "coarse_filter",
}


# READERS

def read_raw(path):
    """Names and columns of a raw file of real vectors that ngspice's write command leaves, binary or ASCII."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name} was not written")
    data = path.read_bytes()
    binary = data.find(b"\nBinary:\n")
    values = data.find(b"\nValues:\n")
    if binary < 0 and values < 0:
        raise SimulationFailed(f"{path.name} holds no values")
    cut = binary if binary >= 0 else values
    lines = data[:cut].decode("ascii", "replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        if binary >= 0:
            numbers = np.frombuffer(data[cut + len("\nBinary:\n"):], dtype="<f8")
            table = numbers.reshape(points, count) if numbers.size == points * count else None
        else:
            numbers = np.array(data[cut + len("\nValues:\n"):].split(), dtype=float)
            table = numbers.reshape(points, count + 1) if numbers.size == points * (count + 1) else None
            if table is not None:
                if np.any(table[:, 0] != np.arange(points)):
                    raise SimulationFailed(f"{path.name}: point indices out of order")
                table = table[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationFailed(f"{path.name}: unreadable header or number ({error})") from None
    if count < 2 or points < 1 or table is None:
        raise SimulationFailed(f"{path.name}: {numbers.size} numbers for {points} points of {count} vectors")
    return names, table


def owner(name):
    """Instance names on the path of one noise vector, outermost first."""
    return tuple(token for token in name.lower().split(".")[1:] if token.startswith("x"))


def group_of(name, groups=None):
    """Group of one noise vector: the longest instance path in groups that starts its own path."""
    groups = GROUPS if groups is None else groups
    path = owner(name)
    matches = [key for key in groups if path[:len(key)] == key]
    if not matches:
        raise SimulationFailed(f"noise vector {name} belongs to no known block")
    return groups[max(matches, key=len)]


def noise_groups(path, groups=None):
    """Frequency and the output noise power of each device group, checked against the total.

    ngspice writes every density as a root (V/sqrt(Hz)). The leaves (vectors that no other vector
    extends) are single generators, whose powers add up to the total.
    """
    names, table = read_raw(path)
    columns = dict(zip(names, table.T))
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise SimulationFailed(f"{Path(path).name} lacks frequency or onoise_spectrum")
    device = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    stems = set(device)
    extended = {name[:cut] for name in device for cut in range(len(name)) if name[cut] in "._"} & stems
    leaves = [name for name in device if name not in extended]
    if not leaves:
        raise SimulationFailed(f"{Path(path).name} holds no device contributions")

    powers = {}
    for name in leaves:
        density = columns[name]
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise SimulationFailed(f"{Path(path).name}: {name} is not finite and positive")
        key = group_of(name, groups)
        powers[key] = powers.get(key, 0.0) + density ** 2

    total = columns["onoise_spectrum"] ** 2
    summed = sum(powers.values())
    if not np.all(np.isfinite(total)) or np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
        raise SimulationFailed(f"{Path(path).name}: device powers do not add up to ngspice's total")
    return columns["frequency"].real, powers


# ON-TIME

def state_fractions(dn_width_s, up_width_s, period_s=PERIOD):
    """Share of the period in each pump state: DN alone, both switches on, neither."""
    dn, up = float(dn_width_s), float(up_width_s)
    if not (0 < up <= dn < period_s):
        raise ValueError(f"pulse widths DN {dn:.4g} s and UP {up:.4g} s do not fit a period of {period_s:.4g} s")
    return {"idle": 1 - dn / period_s, "dn": (dn - up) / period_s, "both": up / period_s}


def lock_duty(idle_a, dn_a, both_a, both_share):
    """Share of the period with DN alone at which a pump's mean current is zero.

    The currents flow into the held node with neither switch, DN alone and both switches on, and
    both_share is the PFD overlap as a share of the period.
    """
    idle, dn, both, overlap = (float(value) for value in (idle_a, dn_a, both_a, both_share))
    if not (idle > 0 > dn and 0 <= overlap < 1):
        raise SimulationFailed(f"pump currents {idle:.3g}, {dn:.3g}, {both:.3g} A do not balance in lock")
    duty = ((1 - overlap) * idle + overlap * both) / (idle - dn)
    if not 0 < duty < 1 - overlap:
        raise SimulationFailed(f"the pump balances with DN alone for {duty:.3g} of the period")
    return duty


def weighted(fractions, powers):
    """Time-weighted density over the pump states."""
    return sum(fractions[state] * np.asarray(powers[state]) for state in fractions)


def folded(f_hz, density, f_ref=F_REF):
    """Density at f_ref - f, bounded by the largest density at or above that frequency."""
    f, density = np.asarray(f_hz, dtype=float), np.asarray(density, dtype=float)
    ceiling = np.maximum.accumulate(density[::-1])[::-1]
    target = np.clip(f_ref - f, f[0], f[-1])
    return np.interp(np.log(target), np.log(f), ceiling)


def gated(duty, f_hz, density, f_ref=F_REF):
    """Density at a pump node of a noise current that reaches it for a share duty of each period.

    The gate passes duty^2 of the noise near f itself, and duty - duty^2 of it from the harmonics
    of f_ref, which is bounded by the density at f_ref - f. White noise gets duty times its density,
    and slow noise such as flicker only duty^2.
    """
    duty = float(duty)
    if not 0 <= duty <= 1:
        raise ValueError(f"duty {duty!r} outside 0 to 1")
    density = np.asarray(density, dtype=float)
    return duty ** 2 * density + (duty - duty ** 2) * folded(f_hz, density, f_ref)


def pump_split(fractions, f_hz, powers):
    """Offset, DN and UP parts of one pump's density at its node, from its density in each state.

    The offset part is the idle density, on all the time. The DN part is what the DN switch adds
    while it conducts, and the UP part what the UP switch adds on top of it. A difference that
    falls below zero, where a source shares its reference with another, is set to zero.
    """
    dn_share = fractions["dn"] + fractions["both"]
    return {"offset": np.asarray(powers["idle"], dtype=float),
            "dn": gated(dn_share, f_hz, np.clip(np.asarray(powers["dn"]) - powers["idle"], 0, None)),
            "up": gated(fractions["both"], f_hz, np.clip(np.asarray(powers["both"]) - powers["dn"], 0, None))}


def timing_to_phase(sigma_s, f_hz=F_REF):
    """One-sided phase density (rad^2/Hz) of white timing jitter sigma_s on each edge at f_hz."""
    sigma, f = float(sigma_s), float(f_hz)
    if not (np.isfinite(sigma) and sigma >= 0 and f > 0):
        raise ValueError(f"timing jitter {sigma_s!r} s at {f_hz!r} Hz")
    return 2 * (2 * np.pi) ** 2 * f * sigma ** 2


# SOURCES

def source(name, block, point, f_hz, density, rule):
    f, density = np.asarray(f_hz, dtype=float), np.asarray(density, dtype=float)
    if f.shape != density.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SimulationFailed(f"source {name} has a density that is not finite and positive")
    if f.size > 1 and (f.min() > COVER_HZ[0] * 1.001 or f.max() < COVER_HZ[1]):
        raise SimulationFailed(f"source {name} covers {f.min():g} to {f.max():g} Hz only")
    return {"name": name, "block": block, "point": point, "f_hz": f.tolist(),
            "density": density.tolist(), "rule": rule}


# DECKS

def _supplies():
    return ["vsup vdd 0 {vdd}",
            "vref_bg vbg 0 {vbg} ac 1",
            "xldo vdd vbg vcp 0 ldo",
            "xbias vcp vbg iref_f iref_c iref_s iref_v 0 bias",
            "vload_s iref_s vcp 0",
            "vload_v iref_v vdd 0"]


def pump_deck(name):
    """Pumps, filters, regulator and bias in each static pump state, with each pump node held.

    The held node takes the pump's and the filter's current through a zero-volt meter, and a
    1 ohm transresistance turns that current into the voltage that .noise reads. The switch gates
    follow vcp or ground through controlled sources whose gains are altered from state to state.
    """
    lines = ["* pump noise in each state", spice.preamble(), SOLVER] + _supplies()

    # CONTROLS
    for net, level in STATES["idle"].items():
        lines += [f"elevel_{net} {net}_drive 0 vcp 0 {1 if level == 'vcp' else 0}",
                  f"vprobe_{net} {net}_drive {net} 0 ac 0"]
    lines.append("ven en vcp 0")
    lines += [f"vtrim{bit} trim{bit} {'vcp' if (CODE >> bit) & 1 else '0'} 0" for bit in (3, 2, 1, 0)]
    lines.append("vpreset preset 0 0")

    # The bias reaches each pump only as the current into its reference, so a unit current
    # injected there gives the bias noise's transfer to the pump node in each state.
    lines += ["iinject_f 0 iref_f dc 0 ac 0", "iinject_c 0 iref_c dc 0 ac 0"]

    # PUMPS AND FILTERS
    lines += ["xpair up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp cpc vcp 0 cp_pair",
              "xff cp vtune_f vcp 0 filter_fine",
              "xfc cpc vtune_c preset vcp 0 filter_coarse"]

    # HOLD
    lines += ["vmeter_f cp hold_f 0", f"vhold_f hold_f 0 {FINE_LOCK_V}",
              "vmeter_c cpc hold_c 0", f"vhold_c hold_c 0 {COARSE_LOCK_V}",
              "hsense_f sense_f 0 vmeter_f 1", "hsense_c sense_c 0 vmeter_c 1"]

    lines += [".control", "set num_threads=1", "set filetype=binary", "set wr_vecnames", "set wr_singlescale",
              "op", "print v(vcp)"]
    for state, levels in STATES.items():
        lines += [f"alter @elevel_{net}[gain]={1 if level == 'vcp' else 0}" for net, level in levels.items()]

        # The supply current leaves out the sensor's and the oscillator's shares of the bias.
        lines += ["op", f"let {state}_cp = i(vmeter_f)", f"let {state}_cpc = i(vmeter_c)",
                  f"let {state}_supply = i(vload_s) + i(vload_v) - i(vsup)",
                  f"print {state}_cp {state}_cpc {state}_supply"]
        analyses = [("cp", "v(sense_f)"), ("cpc", "v(sense_c)")] + ([("vcp", "v(vcp)")] if state == "idle" else [])
        for output, vector in analyses:
            lines += [f"noise {vector} vref_bg {SWEEP} 1", "setplot previous", f"write {name}_{state}_{output}.raw"]
        lines += ["alter @iinject_f[acmag]=1", f"ac {SWEEP}", f"wrdata {name}_{state}_inject_cp.txt i(vmeter_f)",
                  "alter @iinject_f[acmag]=0", "alter @iinject_c[acmag]=1",
                  f"ac {SWEEP}", f"wrdata {name}_{state}_inject_cpc.txt i(vmeter_c)", "alter @iinject_c[acmag]=0"]

    # The PFD drivers see the pair's switches as a load, which is measured here with up and dn
    # at mid-rail, so that the edge runs need not carry the pair.
    lines += ["alter @elevel_up[gain]=0.5", "alter @elevel_dn[gain]=0.5",
              "alter @elevel_upb[gain]=1", "alter @elevel_dnb[gain]=1"]
    for net in ("up", "dn"):
        lines += [f"alter @vprobe_{net}[acmag]=1", f"ac lin 1 {F_REF:g} {F_REF:g}",
                  f"wrdata {name}_load_{net}.txt i(vprobe_{net})", f"alter @vprobe_{net}[acmag]=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(name, params):
    """Both filters with the oscillator's port loads, the fine pump node free and the coarse one held."""
    lines = ["* filter noise at the tuning ports", spice.preamble(), SOLVER]
    lines += ["vsup vdd 0 {vdd}", "vref_bg vbg 0 {vbg} ac 1", "xreg vdd vbg vcp 0 ldo",
              "vpreset preset 0 0",
              "xfilter cp vtune_f vcp 0 filter_fine",
              f"cload_f vtune_f 0 {params['c_load_fine_f']:.4e}",
              "xfilter_c cpc vtune_c preset vcp 0 filter_coarse",
              f"cload_c vtune_c 0 {params['c_load_coarse_f']:.4e}",
              f"vhold_c cpc 0 {COARSE_LOCK_V}"]
    lines += [".control", "set num_threads=1", "set filetype=binary", "op",
              f"noise v(vtune_f) vref_bg {SWEEP} 1", "setplot previous", f"write {name}_fine.raw",
              f"noise v(vtune_c) vref_bg {SWEEP} 1", "setplot previous", f"write {name}_coarse.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_deck(name, pump_path, plan):
    """The receivers, PFD and pump pair at the lock phase, for the PFD's pulse widths and the edges' slews.

    ref and fb arrive at vdd, as from the chip's clock and the divider.
    """
    def clock(delay):
        rise = PFD_START + delay
        return f"pwl(0 0 {rise:.6e} 0 {rise + EDGE:.6e} {spice.vdd():g})"

    lines = [f"* pfd pulse widths at {LOCK_PHASE_DEG} degrees", spice.preamble()] + _supplies()
    lines += [f"ven en 0 pwl(0 0 1n 0 1.1n {LEVEL})", "vpreset preset 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 {LEVEL if (CODE >> bit) & 1 else 0}" for bit in (3, 2, 1, 0)]
    lines += [f"vfb_src fb_src 0 {clock(0.0)}",
              f"vref_src ref_src 0 {clock(LOCK_PHASE_DEG / 360 * PERIOD)}",
              f"rfb fb_src fb_pin {SOURCE_OHMS}", f"rref ref_src ref_pin {SOURCE_OHMS}"]
    lines += [f"xrx_{net} {net}_pin 0 0 vcp vcp {net} {plan[net]['cell']}" for net in ("ref", "fb")]
    lines += ["xpfd ref fb en up upb dn dnb qu qd vcp 0 pfd",
              "xpair up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp cpc vcp 0 cp_pair",
              f"vhold_f cp 0 {FINE_LOCK_V}", f"vhold_c cpc 0 {COARSE_LOCK_V}"]
    for node, edge in plan.items():
        load = wire_load(pump_path, edge["net"])
        if load > 0:
            lines.append(f"cwire_{node} {node} 0 {load:.4e}")
    probes = ["up", "upb", "dn", "dnb", "vcp"]
    for edge in plan.values():
        for _, run_node, _, _, run_input in edge["stages"]:
            probes += [probe for probe in (run_input, run_node) if probe not in probes]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran {PFD_STEP:.3e} {PFD_STOP:.6e} 0 {PFD_MAX_STEP:.3e}",
              f"wrdata {name}.dat " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# EDGE DECKS

def subckt_lines(text, name):
    """Element lines of one subcircuit in a netlist, lowercase and without comments."""
    lines, inside = [], False
    for line in text.lower().split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise SimulationFailed(f"subcircuit {name} not found")


def kit_driver(lines, net):
    """Instance, input net and cell of the one kit logic cell in lines whose output is net."""
    found = [words for words in lines if words[0].startswith("x") and words[-1].startswith("sky130_fd_sc_hd__")
             and words[-2] == net]
    if len(found) != 1:
        raise SimulationFailed(f"{len(found)} kit cells drive {net}, expected one")
    return found[0][0], found[0][1], found[0][-1]


def cell_stages(text, cell):
    """Each switching node of a kit cell, output last, with the transistors whose drain or source is on it."""
    lines = subckt_lines(text, cell)
    ports = subckt_ports(text, cell)
    devices = [words for words in lines if len(words) > 5 and "fet" in words[5]]
    inner = sorted({node for words in devices for node in (words[1], words[3]) if node not in ports})
    if len(inner) > 1:
        raise SimulationFailed(f"{cell} has {len(inner)} inner nodes, and their order is not known here")
    stages = {}
    for node in inner + [ports[-1]]:
        stages[node] = [words[0] for words in devices if node in (words[1], words[3])]
    return stages


def wire_load(lines, net):
    """Sum of the capacitors in lines from net to ground, in farads."""
    scale = {"f": 1e-15, "p": 1e-12}
    total = 0.0
    for words in lines:
        if words[0].startswith("c") and net in words[1:3] and {"vss", "0"} & set(words[1:3]):
            value = words[3]
            total += float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    return total


def subckt_ports(text, name):
    """Port names of one subcircuit in a netlist, lowercase."""
    for line in text.lower().split("\n"):
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise SimulationFailed(f"subcircuit {name} not found")


def _edge_cells(pump_path, pfd, pfd_ports=()):
    """Die net, cell, instance path in the PFD run and input node in that run of the receivers and PFD drivers."""
    cells = {}
    for node, lines, net in (("ref", pump_path, "ref_in"), ("fb", pump_path, "fb_in"),
                             ("up", pfd, "up"), ("dn", pfd, "dn")):
        instance, source_net, cell = kit_driver(lines, net)
        if lines is pump_path:
            cells[node] = (net, cell, f"xrx_{node}", f"{node}_pin")
        elif source_net in pfd_ports:
            # qu and qd are ports of the PFD for the sensor, so ngspice names them after the
            # PFD run's own nets, which pfd_deck gives the port names.
            cells[node] = (net, cell, f"xpfd.{instance}", source_net)
        else:
            cells[node] = (net, cell, f"xpfd.{instance}", f"xpfd.{source_net}")
    return cells


def edge_plan(pump_path, pfd, netlist):
    """For each edge, its cell and its stages in order.

    A stage is (node in the edges deck, node in the PFD run, its transistors, its input node in the
    edges deck, its input node in the PFD run).
    """
    plan = {}
    for node, (net, cell, path, source_node) in _edge_cells(pump_path, pfd, subckt_ports(netlist, "pfd")).items():
        stages = cell_stages(netlist, cell)
        output = list(stages)[-1]
        chain, before = [], (f"in_{node}", source_node)
        for inner, devices in stages.items():
            here = (node, node) if inner == output else (f"xedge_{node}.{inner}", f"{path}.{inner}")
            chain.append((*here, devices, *before))
            before = here
        plan[node] = {"net": net, "cell": cell, "stages": chain}
    return plan


def thresholds_deck(name, plan, vcp_v):
    """The receivers and PFD drivers alone, for the input levels where their outputs cross mid-rail.

    vcp is a source at the regulator's own level here. With the regulator in the deck every point
    of the sweeps needed gmin stepping.
    """
    lines = ["* thresholds of the receivers and PFD drivers", spice.preamble(), f"vcp vcp 0 {vcp_v:.6f}"]
    lines += [f"vin_{node} in_{node} 0 {LEVEL / 2}\nxedge_{node} in_{node} 0 0 vcp vcp {node} {edge['cell']}"
              for node, edge in plan.items()]
    lines += [".control", "set num_threads=1"]
    for node in plan:
        lines += _threshold(node, vcp_v / 2, vcp_v, THRESHOLD_FINE_V)
        lines.append(f"print fine_{node}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges_deck(name, plan, pump_path, levels, vcp_v, loads):
    """The receivers and PFD drivers as on the die, each input held at its level from thresholds_deck.

    The receivers drive the PFD inputs with the PFD held in reset, and the drivers drive the pump
    pair's switches as the capacitance in loads, each with its wire load. The noise of stage k of
    the cells is written to <name>_<k>.raw, in the order of the cells' stages. vcp is a source at
    the level that the thresholds were found at, because the buffers' gain near 400 turns a
    millivolt of regulator shift into hundreds at the output.
    """
    nodes = list(plan)
    lines = ["* edge noise of the receivers and PFD drivers", spice.preamble(), SOLVER,
             f"vcp vcp 0 {vcp_v:.6f}", "vpfd_en pfd_en 0 0",
             "xpfd ref fb pfd_en up_free upb_free dn_free dnb_free qu_free qd_free vcp 0 pfd"]
    for node in nodes:
        lines += [f"vin_{node} in_{node} 0 {levels[node]:.7f} ac 1",
                  f"xedge_{node} in_{node} 0 0 vcp vcp {node} {plan[node]['cell']}"]
        load = wire_load(pump_path, plan[node]["net"]) + loads.get(node, 0.0)
        if load > 0:
            lines.append(f"cload_{node} {node} 0 {load:.4e}")

    stages = [(node, stage) for node in nodes for stage, _, _, _, _ in plan[node]["stages"]]
    lines += [".control", "set num_threads=1", "set filetype=binary", "set wr_vecnames", "set wr_singlescale", "op",
              "print " + " ".join(f"v({stage})" for _, stage in stages)]
    for index, (node, stage) in enumerate(stages):
        lines += [f"noise v({stage}) vin_{node} {EDGE_SWEEP} 1", "setplot previous", f"write {name}_{index}.raw"]
    gains = [f"v({stage})" for _, stage in stages] + [f"v(in_{node})" for node in nodes]
    lines += [f"ac {EDGE_SWEEP}", f"wrdata {name}_gain.txt " + " ".join(gains), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _threshold(node, middle, top, fine_step):
    """Control lines that set vin_<node> where v(<node>) crosses middle, in a coarse and a fine sweep."""
    return [f"dc vin_{node} 0 {top:g} {THRESHOLD_STEP_V:g}",
            f"meas dc coarse_{node} when v({node})={middle:g} cross=1",
            f"let low_{node} = coarse_{node} - {2 * THRESHOLD_STEP_V:g}",
            f"let high_{node} = coarse_{node} + {2 * THRESHOLD_STEP_V:g}",
            f"dc vin_{node} $&low_{node} $&high_{node} {fine_step:g}",
            f"meas dc fine_{node} when v({node})={middle:g} cross=1",
            f"alter vin_{node} dc = $&fine_{node}"]


def outbuf_deck(name, supply):
    """The output buffer into the spine, held at its threshold for .noise, then one edge for the slews."""
    near, series, far = SPINE
    nodes = [f"xout.{stage}" for stage in OUTBUF_STAGES] + ["out"]
    lines = ["* edge noise of the output buffer", spice.preamble(), SOLVER,
             "vsup vdd 0 {vdd}",
             f"vin_out in 0 dc {supply / 2:g} ac 1 "
             f"pwl(0 0 {OUTBUF_START:.3e} 0 {OUTBUF_START + OUTBUF_EDGE:.3e} {supply:g})",
             "xout in out vdd 0 outbuf",
             f"cspine_near out 0 {near}", f"rspine out far {series}", f"cspine_far far 0 {far}"]
    lines += [".control", "set num_threads=1", "set filetype=binary", "set wr_vecnames", "set wr_singlescale"]
    lines += _threshold("out", supply / 2, supply, OUTBUF_FINE_V)
    lines += ["op", "print v(in) " + " ".join(f"v({node})" for node in nodes)]
    for node in nodes:
        lines += [f"noise v({node}) vin_out {EDGE_SWEEP} 1", "setplot previous",
                  f"write {name}_{node.split('.')[-1]}.raw"]
    lines += [f"ac {EDGE_SWEEP}", f"wrdata {name}_gain.txt v(in) " + " ".join(f"v({node})" for node in nodes),
              f"tran 1p {OUTBUF_START + 0.7e-9:.3e}",
              f"wrdata {name}.dat v(in) " + " ".join(f"v({node})" for node in nodes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


# MEASUREMENTS

def pulse_widths(table, level):
    """Widths of the last up-high, upb-low and dn-high pulses of the PFD run, in seconds."""
    time = table["time"]

    def last(name, rising):
        starts = crossings(time, table[name], level, rising)
        ends = crossings(time, table[name], level, not rising)
        if len(starts) == 0 or len(ends) == 0 or ends[-1] <= starts[-1]:
            raise SimulationFailed(f"pfd run: {name} has no complete pulse")
        return float(ends[-1] - starts[-1])

    return {"up": last("v(up)", True), "upb": last("v(upb)", False), "dn": last("v(dn)", True)}


def edge_phase(f_hz, f_noise, power, gain, rate, f_edge=F_REF):
    """One-sided phase density at the offsets f_hz that one logic stage adds to a clock at f_edge.

    power is the stage's own noise at its output (V^2/Hz at f_noise) with its input held at the
    threshold, gain the stage's small-signal gain there, and rate the slew of its input at the
    edge. Referred to the input, the noise moves the moment that the input crosses the threshold.
    Each edge samples it once a period, so the noise below f_edge / 2 appears at its own offset,
    and the noise from f_edge / 2 up to where the gain falls to 1 folds down as white jitter.
    """
    f, f_noise, power, gain = (np.asarray(values) for values in (f_hz, f_noise, power, gain))
    f, f_noise, power, gain = f.astype(float), f_noise.astype(float), power.astype(float), np.abs(gain)
    if not (np.isfinite(rate) and rate > 0) or not (f_noise.shape == power.shape == gain.shape) or np.any(power < 0):
        raise ValueError("stage noise needs a positive slew, and a density and a gain at each of its frequencies")
    if f.max() > f_edge / 2 * (1 + 1e-9) or f.min() < f_noise.min() or f_noise.max() < f_edge:
        raise ValueError("the stage's noise must span the offsets and reach the clock frequency")
    referred = power / np.maximum(gain, 1e-30) ** 2

    def at(frequency):
        return np.exp(np.interp(np.log(frequency), np.log(f_noise), np.log(np.maximum(referred, 1e-300))))

    follows = gain >= 1
    above = f_noise > f_edge / 2
    stop = np.flatnonzero(above & ~follows)
    top = f_noise[stop[0]] if len(stop) else np.inf
    band = above & (f_noise < top)
    high = integrated(np.concatenate([[f_edge / 2], f_noise[band]]),
                      np.concatenate([[at(f_edge / 2)], referred[band]]))
    return (2 * np.pi * f_edge) ** 2 * at(f) / rate ** 2 + timing_to_phase(np.sqrt(high) / rate, f_edge)


def integrated(f_hz, power):
    """Integral of a density over its frequencies, by trapezoids."""
    f, power = np.asarray(f_hz, dtype=float), np.asarray(power, dtype=float)
    return float(np.sum(np.diff(f) * (power[1:] + power[:-1]) / 2))


def slew(time, wave, level, after=0.0):
    """|dV/dt| at the first crossing of level after a time, either way."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    side = wave > level
    index = np.flatnonzero((side[:-1] != side[1:]) & (time[1:] > after))
    if len(index) == 0:
        raise SimulationFailed(f"no crossing of {level:g} V after {after:g} s")
    first = index[0]
    return float(abs(wave[first + 1] - wave[first]) / (time[first + 1] - time[first]))


def stage_drivers(lines, node):
    """Instance names of the transistors in lines whose drain or source is node."""
    return [words[0] for words in lines if len(words) > 5 and node in (words[1], words[3]) and "fet" in words[5]]


def bias_weighting(fractions, f_hz, transfers, powers):
    """Bias noise at a pump node, weighted by amplitude over the pump states.

    The bias moves the offset and the DN current together, and in lock their mean cancels, so
    slow bias noise is weighted by |sum f_s H_s|^2 and not by sum f_s |H_s|^2. The rest of the
    power, sum f_s |H_s|^2 - |sum f_s H_s|^2, belongs to the harmonics of the reference and
    brings in the noise near f_ref - f, which is added at that offset. transfers are the complex
    transfers from the reference current to the node in each state, powers the bias noise seen
    there in each state. Where the injected transfer does not predict the bias noise of every
    state within 10 %, some of it takes another path, and the plain on-time weighting is kept
    there. Returns the density and where the amplitude weighting was used.
    """
    idle = np.abs(transfers["idle"]) ** 2
    follows = np.ones(idle.shape, dtype=bool)
    for state in fractions:
        expected = np.abs(transfers[state]) ** 2 / idle * powers["idle"]
        follows &= np.abs(powers[state] - expected) <= 0.1 * np.maximum(powers[state], expected)
    mean = sum(fractions[state] * transfers[state] for state in fractions)
    coherent = np.abs(mean) ** 2 / idle * powers["idle"]
    spread = weighted(fractions, powers) - coherent
    density = np.where(follows, coherent + folded(f_hz, np.clip(spread, 0, None)), weighted(fractions, powers))
    return density, follows


# SOURCES OF THIS CORNER

def _batches(jobs, size=2):
    results = {}
    for start in range(0, len(jobs), size):
        results |= spice.run_many(jobs[start:start + size])
    return results


def _printed(log, name):
    values = [line.split("=")[-1] for line in log.split("\n") if line.strip().startswith(f"{name} =")]
    if len(values) != 1:
        raise SimulationFailed(f"{name} was not printed once")
    return float(values[0])


def _netlists():
    """The block netlist's text, the pump path's lines and the plan of the edges."""
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        raise SimulationFailed(f"the block netlist cannot be read ({error})") from None
    pump_path = subckt_lines((spice.ROOT / "spice" / "pump_path.spice").read_text(), "pump_path")
    return netlist, pump_path, edge_plan(pump_path, subckt_lines(netlist, "pfd"), netlist)


def lock_state(pump_log, pfd_run, vcp_v):
    """Share of the period in each pump state in lock, and those shares in words.

    The loop settles where the coarse pump's mean current is zero, which sets the time of DN alone.
    """
    widths = pulse_widths(pfd_run, vcp_v / 2)
    overlap = (widths["up"] + widths["upb"]) / 2
    currents = {state: _printed(pump_log, f"{state}_cpc") for state in STATES}
    dn_alone = lock_duty(currents["idle"], currents["dn"], currents["both"], overlap / PERIOD)
    fractions = state_fractions((dn_alone * PERIOD + overlap), overlap)
    on_time = (f"{fractions['dn']:.3f} of the period DN alone, where the coarse pump's static currents "
               f"balance, and {fractions['both']:.3f} both, the PFD overlap of {overlap * 1e9:.2f} ns")
    return fractions, on_time


def state_spectra(folder, name):
    """Frequency, the noise groups at each held node in each state, and the bias transfers there."""
    spectra, transfers = {}, {}
    for node in ("cp", "cpc"):
        for state in STATES:
            f, spectra[node, state] = noise_groups(folder / f"{name}_{state}_{node}.raw")
            injected = read_complex(folder / f"{name}_{state}_inject_{node}.txt")
            meter = "i(vmeter_f)" if node == "cp" else "i(vmeter_c)"
            if meter not in injected or not np.allclose(injected["frequency"], f, rtol=1e-6):
                raise SimulationFailed(f"the injection run of the {state} state lacks {meter} or its sweep differs")
            transfers[node, state] = injected[meter]
    return f, spectra, transfers


# FINE PUMP FIGURES
# Kucharski and Herzel's figures (section 3.2, Eq. 5) take the two-sided density, half of what
# .noise gives, of everything that feeds the pump node: the pump, its bias, the regulator and the
# output divider. The lock mean is the same weighting over the states that the budget uses.

FIGURE_HZ = 1e6
FINE_GROUPS = ("pump", "bias", "regulator", "divider")


def pump_figures(pump_log, fractions, f, spectra, transfers):
    """The fine pump's noise FOM, its parts and the pumps' DC current in lock, from the pump-state runs."""
    def part(group):
        return {state: spectra["cp", state].get(group, np.zeros_like(f)) for state in STATES}

    cp = {state: _printed(pump_log, f"{state}_cp") for state in STATES}
    supply = {state: _printed(pump_log, f"{state}_supply") for state in STATES}
    current = cp["idle"] - cp["dn"]
    duty = fractions["dn"] + fractions["both"]

    lock = sum(pump_split(fractions, f, part("pump")).values())
    lock = lock + bias_weighting(fractions, f, {state: transfers["cp", state] for state in STATES}, part("bias"))[0]
    lock = lock + weighted(fractions, part("regulator")) + weighted(fractions, part("divider"))
    on = sum(part(group)["dn"] for group in FINE_GROUPS)

    one_sided = density_at(f, lock, FIGURE_HZ)
    return {"fine_noise_a2_per_hz": one_sided / 2,
            "fine_noise_on_a2_per_hz": density_at(f, on, FIGURE_HZ) / 2,
            "fine_icp_ma": current * 1e3,
            "fine_duty": duty,
            "fine_fom_a_per_hz": noise_fom(one_sided, current, duty),
            "pump_dc_ma": weighted(fractions, supply) * 1e3}


def fine_pump_figures():
    """Runs the PFD and pump-state decks of this corner alone and returns pump_figures."""
    folder = spice.folder()
    _, pump_path, plan = _netlists()
    logs = spice.run_many([("noise_pfd", pfd_deck("noise_pfd", pump_path, plan)),
                           ("noise_pumps", pump_deck("noise_pumps"))])
    log = logs["noise_pumps"][0]
    fractions, _ = lock_state(log, spice.read_table(folder / "noise_pfd.dat"), _printed(log, "v(vcp)"))
    return pump_figures(log, fractions, *state_spectra(folder, "noise_pumps"))


def circuit_sources(params, clock=None):
    """Noise sources of the pumps, filters, regulator, bias, PFD and buffers at this corner, as the budget takes them.

    Raises SimulationFailed when a run or a read fails. Prints nothing.
    """
    lap = clock.lap if clock else (lambda name: None)
    folder = spice.folder()
    netlist, pump_path, plan = _netlists()
    outbuf = subckt_lines(netlist, "outbuf")

    # RUNS
    logs = spice.run_many([("noise_pfd", pfd_deck("noise_pfd", pump_path, plan)),
                           ("noise_pumps", pump_deck("noise_pumps"))])
    lap("noise_pumps")
    vcp_v = _printed(logs["noise_pumps"][0], "v(vcp)")

    logs |= _batches([("noise_filter", filter_deck("noise_filter", params)),
                      ("noise_thresholds", thresholds_deck("noise_thresholds", plan, vcp_v))])
    levels = {node: _printed(logs["noise_thresholds"][0], f"fine_{node}") for node in plan}
    lap("noise_filters")
    outbuf_run, outbuf_nodes = outbuf_deck("noise_outbuf", spice.vdd())
    loads = {}
    for net in ("up", "dn"):
        admittance = read_complex(folder / f"noise_pumps_load_{net}.txt")[f"i(vprobe_{net})"][0]
        loads[net] = abs(admittance.imag) / (2 * np.pi * F_REF)
    logs |= spice.run_many([("noise_edges", edges_deck("noise_edges", plan, pump_path, levels, vcp_v, loads)),
                            ("noise_outbuf", outbuf_run)])
    lap("noise_edges")

    # ON-TIME
    pfd_run = spice.read_table(folder / "noise_pfd.dat")
    fractions, on_time = lock_state(logs["noise_pumps"][0], pfd_run, vcp_v)

    # READ EACH STATE
    f, spectra, transfers = state_spectra(folder, "noise_pumps")
    band = slice(0, int(np.searchsorted(f, COVER_HZ[1] * (1 - 1e-3))) + 1)

    def part(node, group):
        return {state: spectra[node, state].get(group, np.zeros_like(f)) for state in STATES}

    # PUMPS
    sources = []
    for pump, node, point in (("fine", "cp", "current_fine"), ("coarse", "cpc", "current_coarse")):
        rules = {"offset": "ngspice .noise of the pump devices into the held node with both switches dumping, "
                           "always on",
                 "dn": "ngspice .noise with the DN switch on less the idle state, gated by the DN on-time "
                       f"{fractions['dn'] + fractions['both']:.3f} ({on_time})",
                 "up": "ngspice .noise with both switches on less the DN state, gated by the PFD overlap "
                       f"{fractions['both']:.3f}"}
        for name, density in pump_split(fractions, f, part(node, "pump")).items():
            sources.append(source(f"{pump}_pump_{name}", "pumps", point, f[band], density[band], rules[name]))

        bias, follows = bias_weighting(fractions, f, {state: transfers[node, state] for state in STATES},
                                       part(node, "bias"))
        sources.append(source(f"{pump}_pump_bias", "regulator", point, f[band], bias[band],
                              "ngspice .noise of the bias devices through the pump, weighted by the amplitude of "
                              "its transfer over the pump states because the offset and DN currents move together, "
                              f"plus the rest folded from f_ref - f, up to {f[band][follows[band]].max() / 1e6:.3g} "
                              "MHz and plain on-time weighting above"))
        regulator = weighted(fractions, part(node, "regulator"))
        path = "the pump and the filter's divider" if pump == "fine" else "the pump"
        sources.append(source(f"{pump}_pump_regulator", "regulator", point, f[band], regulator[band],
                              f"ngspice .noise of the regulator devices into the held node through {path}, "
                              f"weighted by the time in each pump state, {on_time}"))

    # FILTERS
    # The divider's thermal noise must read as 4kT/R_th of the fitted filter, or the reader is off.
    divider = weighted(fractions, part("cp", "divider"))
    thermal = 4 * BOLTZMANN * (spice.temperature() + 273.15) / params["r_thevenin_ohm"]
    check = int(np.searchsorted(f, 10e6))
    if abs(divider[check] / thermal - 1) > 0.1:
        raise SimulationFailed(f"the divider reads {divider[check]:.3g} A^2/Hz against 4kT/R_th of {thermal:.3g}")
    sources.append(source("fine_filter_divider", "resistors", "current_fine", f[band], divider[band],
                          "ngspice .noise of RB1 and RB2 into the held fine pump node"))
    leak = weighted(fractions, part("cpc", "coarse_filter"))
    sources.append(source("coarse_filter_leak", "resistors", "current_coarse", f[band], leak[band],
                          "ngspice .noise of the coarse filter's preset path, switched off, into the held "
                          "coarse node"))
    f_tune, tune = noise_groups(folder / "noise_filter_fine.raw")
    sources.append(source("fine_filter_r2", "resistors", "tune_fine", f_tune[band], tune["r2"][band],
                          "ngspice .noise of R2 at vtune_f with the fine pump node free and the port loaded"))
    f_tune, tune = noise_groups(folder / "noise_filter_coarse.raw")
    sources.append(source("coarse_filter_link", "resistors", "tune_coarse", f_tune[band], tune["coarse_filter"][band],
                          "ngspice .noise of the coarse filter's devices at vtune_c with cpc held"))

    # EDGES
    held = {}
    for name in ("noise_edges", "noise_outbuf"):
        held |= {line.split("=")[0].strip(): float(line.split("=")[1]) for line in logs[name][0].split("\n")
                 if line.startswith("v(")}

    def stage_density(raw, groups, gains, stage, stage_input, table, run_input, level, after, f_edge):
        f_noise, powers = noise_groups(raw, groups)
        if not np.allclose(gains["frequency"], f_noise, rtol=1e-6):
            raise SimulationFailed(f"the gain and noise sweeps of {stage} differ")
        gain = gains[f"v({stage})"] / gains[f"v({stage_input})"]
        rate = slew(table["time"], table[f"v({run_input})"], level, after)
        return edge_phase(offsets, f_noise, powers["own"], gain, rate, f_edge)

    edge_density, index = {}, 0
    gains = read_complex(folder / "noise_edges_gain.txt")
    offsets = np.append(gains["frequency"][gains["frequency"] < COVER_HZ[1]], COVER_HZ[1])
    for node in plan:
        output = crossings(pfd_run["time"], pfd_run[f"v({node})"], vcp_v / 2)
        if len(output) != 1:
            raise SimulationFailed(f"pfd run: {node} rose {len(output)} times, expected once")
        edge_density[node] = 0.0
        for stage, run_node, devices, stage_input, run_input in plan[node]["stages"]:
            voltage = held.get(f"v({stage})")
            if voltage is None or not 0.2 * vcp_v < voltage < 0.8 * vcp_v:
                raise SimulationFailed(f"{stage} was not held near its threshold ({voltage} V)")
            level = levels[node] if stage_input == f"in_{node}" else held[f"v({stage_input})"]
            groups = {(): "rest"} | {(f"xedge_{node}", device): "own" for device in devices}
            edge_density[node] = edge_density[node] + stage_density(
                folder / f"noise_edges_{index}.raw", groups, gains, stage, stage_input, pfd_run, run_input,
                level, output[-1] - 1e-9, F_REF)
            index += 1

    outbuf_table = spice.read_table(folder / "noise_outbuf.dat")
    gains = read_complex(folder / "noise_outbuf_gain.txt")
    f_out = OUTPUT_WORD * F_REF
    output_density, before = 0.0, "in"
    for node in outbuf_nodes:
        stage = node.split(".")[-1]
        drivers = stage_drivers(outbuf, stage)
        if not drivers:
            raise SimulationFailed(f"no transistor of the output buffer drives {stage}")
        groups = {(): "rest"} | {("xout", device): "own" for device in drivers}
        output_density = output_density + stage_density(
            folder / f"noise_outbuf_{stage}.raw", groups, gains, node, before, outbuf_table, before,
            held[f"v({before})"], OUTBUF_START, f_out)
        before = node

    edge_rule = ("ngspice .noise of each stage of the cell from its own transistors with the input held where the "
                 "output crosses mid-rail, referred to the stage input by its .ac gain and divided by that input's "
                 "slew in the PFD run, sampled at 100 MHz with the noise from 50 MHz to unity gain folded in, "
                 "summed over the stages")
    for node, name, block in (("ref", "ref_receiver", "buffers"), ("fb", "fb_receiver", "buffers"),
                              ("up", "pfd_up_driver", "pfd"), ("dn", "pfd_dn_driver", "pfd")):
        sources.append(source(name, block, "input", offsets, edge_density[node], edge_rule))
    sources.append(source("output_buffer", "buffers", "output", offsets, output_density,
                          "ngspice .noise of each stage from its own transistors with the buffer held at its "
                          "threshold, referred to the stage input by its .ac gain and divided by that input's slew "
                          f"for a 30 ps edge into the buffer, sampled at {f_out / 1e9:.3g} GHz with the noise from "
                          "half that to unity gain folded in, summed over the four stages"))
    lap("noise_sources")
    return sources

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import spice  # noqa: E402
from measure import crossings  # noqa: E402
from noise import subckt_lines, subckt_ports  # noqa: E402
from spice import SimulationFailed  # noqa: E402

FINE_MID, COARSE_MID = 0.75, 0.75
COIL_HENRY = 2e-9               # 2 (L + M) of spice/coil.spice, outp to outn

# KICK RUN
# 100 steps a cycle and not 200. At tt the run at 200 moved L by under 0.3 dB and Gamma_rms by
# 2 %, and took about 110 CPU s against 70, which the model bench cannot spare.
STEPS_PER_CYCLE = 100
START = 30e-9                   # the varactor ties and bank nodes settle within about 25 ns
KICK_SPACING = 6                # cycles from one kick to the next
PHASES = 12                     # kicks a node, and bias points a cycle
NODES = ("outp", "outn", "ct")
KICK_AMPS = 2.5e-3              # 1 ps edges and a 2 ps top carry 7.5 fC, about 0.3 % of q_max
KICK_SECONDS = 3e-12
KICK_CENTRE = 2e-12             # after the pulse's delay
CT_SCALE = 2                    # ct moves the phase about three times less than outp
PHASE_STEP = 0.117              # cycle, from one kick of a node to its next
DOUBLE_FRACTIONS = (0.0, 0.25)  # a quarter cycle apart, so one of them meets a large ISF
PRE_CYCLES = 3.0
POST_CYCLES = (2.0, 5.5)        # after the kick, once the tank's own ringing has died
LINEARITY_LIMIT = 0.05          # step at twice the charge against twice the step
KICK_LIMIT = 0.01               # largest kick as a fraction of q_max
HARMONICS = 4                   # of the fitted ISF, from 12 kicks a node
LADDER_STEP_V = 0.02
LADDER_SETTLE = 10e-9           # five time constants of the 10 kohm varactor ties
LADDER_CYCLES = 5
TAIL_STEP_A = 60e-6             # 1 % of the tail current, into ct after the ladder step

# Nodes that a capacitor couples to the tank. An operating point puts them at their DC level,
# so the noise runs hold each at its sampled voltage through an inductor instead.
COUPLED = ([f"xvco.{gate}" for gate in sorted(blocks.gate_taps())]
           + [f"xvco.bank{side}{bit}" for side in "pn" for bit in range(4)]
           + ["xvbuf.inp", "xvbuf.inn"])
HOLD_HENRY = 1e3                # 15 Gohm at 2.4 GHz and 6 Mohm at 1 kHz

# SOURCES
OFFSETS_HZ = np.logspace(4, 8, 13)
BASEBAND = "dec 5 1k 100meg"
LEFT_OUT_SHARE = 0.01
JITTER_BAND_HZ = (10e3, 50e6)

# Device groups by instance path. A group with a node carries flicker noise at baseband into that
# node alone, which the ISF's mean turns into close-in phase noise. The others count at the carrier.
# The bench groups the devices inside xvco by their nets instead (oscillator_groups), with the same
# groups and nodes.
GROUPS = (
    ("vco_pair", "vco", r"xvco\.xnp\.", "outp"),
    ("vco_pair", "vco", r"xvco\.xnn\.", "outn"),
    ("vco_tail", "vco", r"xvco\.xptail\.", "ct"),
    ("vco_tail_diode", "vco", r"xvco\.xpdiode\.", "ct"),
    ("vco_gate_filter", "vco", r"xvco\.x(rgate|nshort)\.", "ct"),
    ("vco_bias_reference", "vco", r"(xbias|xdiref_\w+)\.", "ct"),
    ("regulator_through_vco_tail", "regulator", r"xldo\.", "ct"),
    ("vco_tank_loss", "vco", r"xcoil\.", None),
    ("vco_varactor_ties", "vco", r"xvco\.x(rf|rc|lad)\d+[pn]?\.", None),
    ("vco_bank", "vco", r"xvco\.x(sw|pd|ru)\d[pn]?\.", None),
    ("vco_buffer_kickback", "vco", r"x(vbuf|div)\.", None),
)
OTHER = ("vco_other", "vco", None)

last_run = {}


# PHASE READING

def kick_phase_steps(rising, falling, kick_times, period, pre=PRE_CYCLES, post=POST_CYCLES):
    """Phase step of each kick in rad, positive when the kick advances the oscillation.

    rising and falling are the zero crossings of the tank's differential voltage. Around each kick
    the crossings from pre cycles before it and from post[0] to post[1] cycles after it are fitted
    with one time origin, one half period, a slow drift of the period, the offset of the falling
    edges and a step at the kick.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.ndim != 1 or falling.ndim != 1 or len(rising) < 4 or len(falling) < 4:
        raise ValueError("too few zero crossings to read a phase step")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise ValueError("zero crossings hold a value that is not finite")
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, got {period!r}")
    times = np.concatenate([rising, falling])
    is_falling = np.concatenate([np.zeros(len(rising)), np.ones(len(falling))])
    steps = []
    for kick in np.asarray(kick_times, dtype=float):
        before = (times > kick - pre * period) & (times < kick)
        after = (times > kick + post[0] * period) & (times < kick + post[1] * period)
        if before.sum() < 4 or after.sum() < 4:
            raise ValueError(f"kick at {kick:.6g} s: {before.sum()} crossings before and {after.sum()} after, "
                             "at least 4 each needed")
        chosen = before | after
        index = np.round((times[chosen] - kick) / (period / 2))
        columns = [np.ones(chosen.sum()), index, index ** 2, is_falling[chosen], after[chosen].astype(float)]
        fit, *_ = np.linalg.lstsq(np.column_stack(columns), times[chosen], rcond=None)
        steps.append(-np.pi * fit[4] / fit[1])
    return np.array(steps)


def kick_phases(rising, kick_times, period):
    """Phase of each kick in rad after the last rising zero crossing before it, 0 to 2 pi."""
    rising = np.sort(np.asarray(rising, dtype=float))
    kicks = np.asarray(kick_times, dtype=float)
    previous = np.searchsorted(rising, kicks) - 1
    if np.any(previous < 0):
        raise ValueError("a kick comes before the first rising zero crossing")
    return np.mod(2 * np.pi * (kicks - rising[previous]) / period, 2 * np.pi)


# ISF ARITHMETIC

def fourier_fit(theta, values, harmonics=HARMONICS):
    """Mean and (cos, sin) pairs of a periodic function fitted to samples at phases theta."""
    theta, values = np.asarray(theta, dtype=float), np.asarray(values, dtype=float)
    if theta.shape != values.shape or theta.ndim != 1 or len(theta) < 2 * harmonics + 1:
        raise ValueError(f"{len(theta)} samples cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(values))):
        raise ValueError("ISF samples hold a value that is not finite")
    gaps = np.diff(np.sort(np.mod(theta, 2 * np.pi)))
    widest = max(gaps.max(initial=0), 2 * np.pi - np.ptp(np.mod(theta, 2 * np.pi)))
    if widest > np.pi / 2:
        raise ValueError(f"the kicks leave a gap of {np.degrees(widest):.0f} degrees in the cycle")
    columns = [np.ones_like(theta)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * theta), np.sin(h * theta)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, theta):
    theta = np.asarray(theta, dtype=float)
    value = np.full_like(theta, coefficients[0])
    for h in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * h - 1] * np.cos(h * theta) + coefficients[2 * h] * np.sin(h * theta)
    return value


def isf_rms(coefficients):
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))


def phase_density(offsets_hz, q_max, white, gamma=None, sigma_rf=None, sigma_base=None, gamma_base=None):
    """One-sided S_phi in rad^2/Hz of one noise source around the cycle.

    white[j] is the density at the carrier of the current Gamma(theta_j) i_n(theta_j) into the
    tank, in A^2/Hz, at the j-th of evenly spaced phases. A source whose flicker noise enters one
    node also gives gamma[j] of that node, its amplitude density sigma_rf[j] at the carrier and
    sigma_base[j][k] at offsets_hz[k], all in A/sqrt(Hz). With one-sided densities

        S_phi(df) = (mean(white) - mean(gamma sigma_rf)^2 + mean(gamma_base sigma_base(df))^2) / (q_max 2 pi df)^2

    so white noise gives mean(Gamma^2 i_n^2) / (q_max 2 pi df)^2, which is twice L(df), and the
    baseband noise reaches the phase through the mean of the effective ISF alone. gamma_base is
    gamma unless the ISF's mean for slow noise differs from the kicks' own.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    white = np.asarray(white, dtype=float)
    if offsets.ndim != 1 or np.any(offsets <= 0) or white.ndim != 1 or len(white) == 0:
        raise ValueError("offsets must be positive and white a list of densities")
    if np.any(white < 0) or not np.all(np.isfinite(white)):
        raise ValueError("white densities must be finite and not negative")
    if not np.isfinite(q_max) or q_max <= 0:
        raise ValueError(f"q_max must be positive, got {q_max!r}")
    total = np.full(len(offsets), white.mean())
    if gamma is not None:
        gamma, sigma_rf = np.asarray(gamma, dtype=float), np.asarray(sigma_rf, dtype=float)
        sigma_base = np.asarray(sigma_base, dtype=float)
        gamma_base = gamma if gamma_base is None else np.asarray(gamma_base, dtype=float)
        if (gamma.shape != white.shape or gamma_base.shape != white.shape or sigma_rf.shape != white.shape
                or sigma_base.shape != (len(white), len(offsets))):
            raise ValueError("gamma, sigma_rf and sigma_base must match the phases and offsets")
        total += np.mean(gamma_base[:, None] * sigma_base, axis=0) ** 2 - np.mean(gamma * sigma_rf) ** 2
    return np.maximum(total, 0.0) / (q_max * 2 * np.pi * offsets) ** 2


# NGSPICE OUTPUT

def read_noise(path):
    """{"frequency": f, device path: amplitude density} from wrdata of a .noise plot with per-device summaries.

    Only the total of each device is kept, not its parts (1overf, id, thermal and so on).
    """
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise SimulationFailed(f"{path.name} holds no rows")
    if any(len(row) != len(lines[0]) for row in lines[1:]):
        raise SimulationFailed(f"{path.name}: rows of another width than its header")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationFailed(f"{path.name}: unreadable number ({error})") from None
    table = dict(zip(lines[0], data.T))
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise SimulationFailed(f"{path.name} is not a noise spectrum")
    if not np.all(np.isfinite(data)):
        raise SimulationFailed(f"{path.name} holds a value that is not finite")
    names = {name for name in table if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = [name for name in sorted(names)
              if name.rsplit(".", 1)[0] not in names and name.rsplit("_", 1)[0] not in names]
    if not totals:
        raise SimulationFailed(f"{path.name} holds no per-device noise")
    devices = {"frequency": table["frequency"]}
    for name in totals:
        if np.any(table[name] < 0):
            raise SimulationFailed(f"{path.name}: negative noise density for {name}")
        devices[re.sub(r"^onoise[._][a-z]+\.", "", name)] = table[name]
    return devices


def group_of(device, oscillator=None):
    """Group, block and baseband node of one noise source by its instance path.

    oscillator maps each instance inside xvco to its group, as oscillator_groups finds it. Without
    it the schematic's instance names decide.
    """
    if oscillator is not None and device.startswith("xvco."):
        return oscillator.get(device.split(".")[1], OTHER)
    for name, block, pattern, node in GROUPS:
        if re.match(pattern, device):
            return name, block, node
    return OTHER


# OSCILLATOR DEVICES BY NETS
# The drawn oscillator is simulated from Magic's extraction, whose devices are X0, X1, ... and
# whose long resistors may come as series segments joined by nets of Magic's own naming. Inside
# xvco the groups therefore follow each device's model and nets, which both netlists share.
TIE_NET = re.compile(r"(fine|coarse)[pn]\d+|tap\d+|vcp")
BANK_NET = re.compile(r"bank[pn]\d+")


def _device(words):
    """(model, nets) of one instance line split into words."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1], plain[:-1]


def _resistor_chains(devices, ports):
    """{instance: end nets of its chain} for every resistor.

    Segments in series share a net that no port, no other device and no third segment touches.
    """
    touches = {}
    for instance, (model, nets) in devices.items():
        resistor = "__res_" in model
        for index, net in enumerate(nets):
            kind = "end" if resistor and index < 2 else "other"
            touches.setdefault(net, []).append((instance, kind))
    inner = {net for net, found in touches.items()
             if net not in ports and len(found) == 2 and all(kind == "end" for _, kind in found)}

    chains = {}
    for instance, (model, nets) in devices.items():
        if "__res_" not in model or instance in chains:
            continue
        members, waiting = set(), [instance]
        while waiting:
            member = waiting.pop()
            if member in members:
                continue
            members.add(member)
            for net in devices[member][1][:2]:
                if net in inner:
                    waiting += [other for other, _ in touches[net] if other != member]
        ends = sorted({net for member in members for net in devices[member][1][:2] if net not in inner})
        chains.update({member: ends for member in members})
    return chains


def _group_by_nets(model, nets, ends):
    if "__res_" in model:
        if set(ends) == {"ibias", "pgate"}:
            return "vco_gate_filter", "vco", "ct"
        if any(BANK_NET.fullmatch(net) for net in ends):
            return "vco_bank", "vco", None
        if any(TIE_NET.fullmatch(net) for net in ends):
            return "vco_varactor_ties", "vco", None
        return OTHER
    fet = re.match(r"sky130_fd_pr__([np])fet_", model)
    if not fet or len(nets) < 4:
        return OTHER
    drain, gate, source = nets[:3]
    channel = {drain, source}
    if fet.group(1) == "n":
        for node, other in (("outp", "outn"), ("outn", "outp")):
            if gate == other and node in channel:
                return "vco_pair", "vco", node
        if gate == "preset":
            return "vco_gate_filter", "vco", "ct"
    else:
        if gate == "pgate" and "ct" in channel:
            return "vco_tail", "vco", "ct"
        if gate == "ibias" and "ibias" in channel:
            return "vco_tail_diode", "vco", "ct"
    if any(BANK_NET.fullmatch(net) for net in nets[:3]):
        return "vco_bank", "vco", None
    return OTHER


def oscillator_groups(text, cell="vco"):
    """{instance: (group, block, node)} of every device in the oscillator's subcircuit of a netlist.

    Pair: nfet whose drain is one tank node and whose gate is the other. Tail: pfet from ct with
    its gate on pgate. Tail diode: pfet with gate and drain on ibias. Gate filter: the resistor
    chain from ibias to pgate and the nfet switched by preset. Varactor ties: resistor chains
    ending on a varactor gate or the ladder (fine*, coarse*, tap*, vcp). Bank: transistors and
    resistor chains on bank* nets. Every other device, capacitors and varactors among them, is
    vco_other.
    """
    ports = set(subckt_ports(text, cell))
    devices = {words[0]: _device(words) for words in subckt_lines(text, cell) if words[0].startswith("x")}
    chains = _resistor_chains(devices, ports)
    return {instance: _group_by_nets(model, nets, chains.get(instance, []))
            for instance, (model, nets) in devices.items()}


def netlist_groups():
    """oscillator_groups of the netlist that the bench simulates, schematic or extraction."""
    path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise SimulationFailed(f"SIGNOFF_NETLIST {str(path)!r} is not a file, "
                               "so the oscillator's devices cannot be grouped")
    return oscillator_groups(path.read_text())


# DECKS

def _oscillator_lines(band):
    """The vco bench's oscillator with a source between vcp and the top of the varactor ladder."""
    lines = blocks.oscillator_lines(band, FINE_MID, COARSE_MID)
    found = [index for index, line in enumerate(lines) if line.startswith("xvco ")]
    if len(found) != 1 or " vcp vdd_vco " not in lines[found[0]]:
        raise SimulationFailed("the oscillator deck has no single xvco line with vcp before vdd_vco")
    lines[found[0]] = lines[found[0]].replace(" vcp vdd_vco ", " vcp_ladder vdd_vco ")
    return lines


def kick_plan(period):
    """(time, node, charge, doubled) of every kick: PHASES a node in turn, then two outp kicks at twice the charge.

    Each node's kicks step by 0.117 of a cycle. The guessed period can be 0.2 % off, which builds
    up to 0.04 cycle between two kicks of a node, and for any such error this step leaves no gap
    wider than 0.16 cycle.
    """
    plan = []
    for index in range(PHASES * len(NODES)):
        count, turn = divmod(index, len(NODES))
        fraction = (count * PHASE_STEP + turn / len(NODES)) % 1
        charge = KICK_AMPS * KICK_SECONDS * (CT_SCALE if NODES[turn] == "ct" else 1)
        plan.append((START + (KICK_SPACING * index + fraction) * period, NODES[turn], charge, False))
    for fraction in DOUBLE_FRACTIONS:
        plan.append((START + (KICK_SPACING * len(plan) + fraction) * period, "outp", 2 * KICK_AMPS * KICK_SECONDS, True))
    return plan


def kick_deck(band, period):
    plan = kick_plan(period)
    ladder_step = plan[-1][0] + KICK_SPACING * period
    tail_step = ladder_step + LADDER_SETTLE + (LADDER_CYCLES + 1) * period
    stop = tail_step + LADDER_SETTLE + (LADDER_CYCLES + 1) * period
    step = period / STEPS_PER_CYCLE
    lines = ["* vco noise: charge kicks"] + _oscillator_lines(band)
    for index, (time, node, charge, _) in enumerate(plan):
        lines.append(f"ik{index} 0 {node} pulse(0 {charge / KICK_SECONDS:.6g} {time:.6g} 1p 1p 2p 1)")
    lines.append(f"vladder vcp_ladder vcp pwl(0 0 {ladder_step:.6g} 0 {ladder_step + 100e-12:.6g} {LADDER_STEP_V})")
    lines.append(f"itail 0 ct pwl(0 0 {tail_step:.6g} 0 {tail_step + 100e-12:.6g} {TAIL_STEP_A})")
    probes = ["v(outp)", "v(outn)", "v(ct)"] + [f"v({node})" for node in COUPLED]

    # KLU for this transient only. The noise deck keeps the default solver, because KLU breaks .noise.
    lines += [".option klu", f".save {' '.join(probes)}"]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "option method=trap",
              f"tran {step:.4g} {stop:.6g} {START - 5 * period:.6g} {step:.4g}",
              f"wrdata vco_kicks.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines), plan, (ladder_step, tail_step)


def noise_deck(band, points, f0):
    """Noise runs at each bias point: weighted at the carrier, then unweighted at the carrier and at baseband.

    points holds, for each phase, the tank voltages, the coupled nodes' voltages and the ISF of
    outp, outn and ct. The sense node carries Gamma_outp i(outp) + Gamma_outn i(outn) + Gamma_ct i(ct),
    so a device that drives several tank nodes adds its currents with their correlation.
    """
    lines = ["* vco noise: bias points of the cycle"] + _oscillator_lines(band)
    lines.append("vladder vcp_ladder vcp 0")
    lines += [f"vf{node} {node} 0 dc 0" + (" ac 1" if node == NODES[0] else "") for node in NODES]
    for index, node in enumerate(COUPLED):
        lines += [f"vhold{index} hold{index} 0 dc 0", f"lhold{index} hold{index} {node} {HOLD_HENRY:g}"]
    lines += [f"vw{node} w{node} 0 dc 1" for node in NODES]
    lines.append("bsense sense 0 v = " + " + ".join(f"v(w{node})*i(vf{node})" for node in NODES))
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for j, point in enumerate(points):
        lines += [f"alter vf{node} dc = {point['tank'][node]:.6g}" for node in NODES]
        lines += [f"alter vhold{index} dc = {point['coupled'][node]:.6g}" for index, node in enumerate(COUPLED)]
        lines += [f"alter vw{node} dc = {point['gamma'][node]:.6g}" for node in NODES]
        lines += _noise_lines(f"lin 1 {f0:.6g} {f0:.6g}", f"vco_noise_weighted{j}.txt")
        lines += [f"alter vw{node} dc = 1" for node in NODES]
        lines += _noise_lines(f"lin 1 {f0:.6g} {f0:.6g}", f"vco_noise_carrier{j}.txt")
        lines += _noise_lines(BASEBAND, f"vco_noise_baseband{j}.txt")
    lines += ["noise v(vcp_ladder) vfoutp " + BASEBAND + " 1", "setplot noise1",
              "wrdata vco_noise_ladder.txt all", "destroy all", ".endc", ".end"]
    return "\n".join(lines)


def _noise_lines(sweep, name):
    # Each noise run makes its plots from noise1 again once the earlier ones are destroyed.
    return [f"noise v(sense) vfoutp {sweep} 1", "setplot noise1", f"wrdata {name} all", "destroy all"]


def _run_kicks(deck):
    """CPU seconds of the kick run, run again with the default solver if KLU stops it short.

    KLU has stopped oscillator decks at their first step with a cosh overflow in a varactor, and
    the default solver ran the same decks through. ngspice reports the overflow or the time step
    that it then gives up on, whichever the run meets first. The message leaves out ngspice's own
    words, which signoff would read as a failed run.
    """
    try:
        return spice.run("vco_kicks", deck)[1]
    except SimulationFailed as error:
        if "Timestep too small" not in str(error) and "out of range for cosh" not in str(error):
            raise
    print("vco_kicks: the run with KLU stopped short of its end; run again with the default solver", file=sys.stderr)
    return spice.run("vco_kicks", deck.replace("\n.option klu\n", "\n", 1))[1]


# MEASUREMENT

def _frequency(params):
    band = params["band"]
    return params["band_hz"][band] + params["k_vc_hz_per_v"] * (COARSE_MID - params["preset_v"])


def _fit_period(times):
    index = np.arange(len(times))
    slope, _ = np.polyfit(index, times, 1)
    return slope


def read_kicks(table, plan, steps_at):
    """ISF of each tank node, the bias points of one undisturbed cycle, and the gains of the ladder and of ct."""
    time = table["time"]
    differential = table["v(outp)"] - table["v(outn)"]
    rising = crossings(time, differential, 0.0)
    falling = crossings(time, differential, 0.0, rising=False)
    first = plan[0][0]
    settled = rising[rising < first]
    if len(settled) < 4:
        raise SimulationFailed(f"vco_kicks: {len(settled)} cycles before the first kick, 4 needed")
    period = _fit_period(settled[-4:])
    origin = settled[-2]
    amplitude = float(np.max(np.abs(differential[(time >= origin) & (time <= origin + period)])))
    f0 = 1 / period
    q_max = amplitude / ((2 * np.pi * f0) ** 2 * COIL_HENRY)

    times = np.array([kick[0] + KICK_CENTRE for kick in plan])
    steps = kick_phase_steps(rising, falling, times, period)
    theta = kick_phases(rising, times, period)
    charges = np.array([kick[2] for kick in plan])
    gamma = steps * q_max / charges

    fits, samples = {}, {}
    single = [index for index, kick in enumerate(plan) if not kick[3]]
    for node in NODES:
        mine = [index for index in single if plan[index][1] == node]
        fits[node] = fourier_fit(theta[mine], gamma[mine])
        samples[node] = (theta[mine], gamma[mine])

    # The doubled kick where the outp ISF is larger, against the fitted ISF there
    doubles = [index for index in range(len(plan)) if index not in single]
    predicted = {index: fourier_value(fits["outp"], theta[index]) for index in doubles}
    chosen = max(doubles, key=lambda index: abs(predicted[index]))
    linearity = float(gamma[chosen] / predicted[chosen])
    if abs(linearity - 1) > LINEARITY_LIMIT:
        raise SimulationFailed(f"vco_kicks: twice the charge moves the phase {2 * linearity:.3f} times as far")
    fraction = float(charges[single].max() / q_max)
    if fraction > KICK_LIMIT:
        raise SimulationFailed(f"vco_kicks: a kick carries {100 * fraction:.2f} % of q_max")

    # Bias points of the cycle before the first kick, phase 0 at the rising zero crossing
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    points = []
    for theta_j in phases:
        at = origin + theta_j / (2 * np.pi) * period
        points.append({
            "theta": float(theta_j),
            "tank": {node: float(np.interp(at, time, table[f"v({node})"])) for node in NODES},
            "coupled": {node: float(np.interp(at, time, table[f"v({node})"])) for node in COUPLED},
            "gamma": {node: float(fourier_value(fits[node], theta_j)) for node in NODES},
        })

    # Slow gains from the frequency before each step and once the varactor ties have settled
    gains = []
    for at in steps_at:
        before = rising[(rising > at - LADDER_CYCLES * period) & (rising < at)]
        after = rising[rising > at + LADDER_SETTLE][:LADDER_CYCLES + 1]
        if len(before) < LADDER_CYCLES - 1 or len(after) < LADDER_CYCLES:
            raise SimulationFailed(f"vco_kicks: too few cycles around the step at {at:.4g} s")
        gains.append(1 / _fit_period(after) - 1 / _fit_period(before))
    return {"f0_hz": f0, "amplitude_v": amplitude, "q_max_c": q_max, "fits": fits, "samples": samples,
            "points": points, "linearity": linearity, "kick_fraction": fraction,
            "k_ladder_hz_per_v": float(gains[0] / LADDER_STEP_V), "k_ct_hz_per_a": float(gains[1] / TAIL_STEP_A)}


def _integral(offsets, density):
    """Integral of a density over the jitter band, linear in log f and log density between the points."""
    grid = np.geomspace(*JITTER_BAND_HZ, 400)
    values = _interpolate(offsets, density, grid)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def _sum_by_group(devices, weighted, carrier, baseband, gamma, baseband_gamma, q_max, oscillator=None):
    """S_phi of each group of devices, and the block of each group."""
    base_f = baseband[0]["frequency"]
    densities, blocks_of = {}, {}
    for device in devices:
        name, block, node = group_of(device, oscillator)
        white = np.array([run[device][0] ** 2 for run in weighted])
        if node is None:
            density = phase_density(OFFSETS_HZ, q_max, white)
        else:
            sigma_rf = np.array([run[device][0] for run in carrier])
            sigma_base = np.array([_interpolate(base_f, run[device], OFFSETS_HZ) for run in baseband])
            density = phase_density(OFFSETS_HZ, q_max, white, gamma[node], sigma_rf, sigma_base, baseband_gamma[node])
        densities[name] = densities.get(name, 0.0) + density
        blocks_of[name] = block
    for name, density in densities.items():
        if not np.all(np.isfinite(density)):
            raise ValueError(f"{name} has a density that is not finite")
    return densities, blocks_of


def vco_sources(params, clock=None):
    """Phase noise sources of the free-running oscillator at the band in use, tuning nodes at mid-range."""
    band = int(params["band"])
    guess = 1 / _frequency(params)
    deck, plan, steps_at = kick_deck(band, guess)
    kick_cpu = _run_kicks(deck)
    table = spice.read_table(spice.folder() / "vco_kicks.dat")
    try:
        found = read_kicks(table, plan, steps_at)
    except ValueError as error:
        raise SimulationFailed(f"vco_kicks: {error}") from None
    if clock is not None:
        clock.lap("vco_kicks")

    _, noise_cpu = spice.run("vco_noise", noise_deck(band, found["points"], found["f0_hz"]))
    weighted, carrier, baseband = [], [], []
    for j in range(PHASES):
        weighted.append(read_noise(spice.folder() / f"vco_noise_weighted{j}.txt"))
        carrier.append(read_noise(spice.folder() / f"vco_noise_carrier{j}.txt"))
        baseband.append(read_noise(spice.folder() / f"vco_noise_baseband{j}.txt"))
    ladder = read_noise(spice.folder() / "vco_noise_ladder.txt")
    if clock is not None:
        clock.lap("vco_noise")

    devices = sorted(name for name in weighted[0] if name != "frequency")
    for run in weighted + carrier + baseband:
        if sorted(name for name in run if name != "frequency") != devices:
            raise SimulationFailed("vco_noise: the noise runs list different devices")
    base_f = baseband[0]["frequency"]
    if base_f.min() > OFFSETS_HZ[0] or base_f.max() < OFFSETS_HZ[-1]:
        raise SimulationFailed("vco_noise: the baseband run does not span the offsets")

    # SUM BY GROUP
    q_max = found["q_max_c"]
    gamma = {node: np.array([point["gamma"][node] for point in found["points"]]) for node in NODES}

    # The kicks are read before the varactor ties and bank nodes settle, which misses the slow
    # conversion of amplitude to phase. Baseband current into any tank node leaves through the
    # pair, so the mean ISF for baseband noise comes from the DC step into ct for every node.
    slow_mean = 2 * np.pi * found["k_ct_hz_per_a"] * q_max
    baseband_gamma = {node: gamma[node] - found["fits"][node][0] + slow_mean for node in NODES}
    try:
        densities, blocks_of = _sum_by_group(devices, weighted, carrier, baseband, gamma, baseband_gamma, q_max,
                                             netlist_groups())
    except ValueError as error:
        raise SimulationFailed(f"vco_noise: {error}") from None

    rule = ("ISF from {kicks} charge kicks in one transient at {steps} steps a cycle, times the device noise of "
            "ngspice .noise at the carrier at {points} bias points of the cycle, baseband noise through the ISF's "
            "mean, S_phi one-sided")
    rule = rule.format(kicks=len(plan), steps=STEPS_PER_CYCLE, points=PHASES)
    sources = [{"name": name, "block": blocks_of[name], "point": "vco", "f_hz": OFFSETS_HZ.tolist(),
                "density": densities[name].tolist(), "rule": rule} for name in sorted(densities)]
    total = sum(densities.values())

    # VARACTOR LADDER
    # The ladder moves every varactor gate with vcp, which the frozen tank of the noise runs cannot
    # show. Its voltage noise times the measured ladder gain is the oscillator's FM.
    ladder_v = _interpolate(ladder["frequency"], _spectrum(ladder) ** 2, OFFSETS_HZ)
    ladder_phi = found["k_ladder_hz_per_v"] ** 2 * ladder_v / OFFSETS_HZ ** 2
    ladder_share = _integral(OFFSETS_HZ, ladder_phi) / _integral(OFFSETS_HZ, total)
    # The kit's varactor puts its series resistance in a behavioural resistor, to which ngspice
    # gives no noise.
    left_out = ["thermal noise of the varactors' series resistance"]
    if ladder_share > LEFT_OUT_SHARE:
        k_vc = float(params["k_vc_hz_per_v"])
        sources.append({"name": "regulator_through_vco_ladder", "block": "regulator", "point": "tune_coarse",
                        "f_hz": OFFSETS_HZ.tolist(),
                        "density": (ladder_v * (found["k_ladder_hz_per_v"] / k_vc) ** 2).tolist(),
                        "rule": "ngspice .noise of vcp at the top of the varactor ladder, times the squared ratio "
                                "of the measured ladder gain to K_vc"})
    else:
        left_out.append(f"vcp noise through the varactor ladder, {100 * ladder_share:.2f} % of the oscillator")

    last_run.clear()
    last_run.update({
        "f0_hz": found["f0_hz"], "amplitude_v": found["amplitude_v"], "q_max_c": q_max,
        "gamma_rms": {node: isf_rms(found["fits"][node]) for node in NODES},
        "gamma_dc": {node: float(found["fits"][node][0]) for node in NODES},
        "gamma_rms_differential": isf_rms(found["fits"]["outp"] - found["fits"]["outn"]),
        "linearity": found["linearity"], "kick_fraction": found["kick_fraction"],
        "k_ladder_hz_per_v": found["k_ladder_hz_per_v"], "ladder_share": ladder_share,
        "k_ct_hz_per_a": found["k_ct_hz_per_a"], "gamma_dc_slow": float(slow_mean),
        "shares": {name: _integral(OFFSETS_HZ, density) / _integral(OFFSETS_HZ, total)
                   for name, density in densities.items()},
        "l_dbc_hz": {f: float(10 * np.log10(_interpolate(OFFSETS_HZ, total, [f])[0] / 2)) for f in (1e5, 1e6, 1e7)},
        "left_out": left_out, "kick_cpu_s": kick_cpu, "noise_cpu_s": noise_cpu,
    })
    return sources


def _interpolate(f_hz, density, at_hz):
    """Linear in log f and log density."""
    floor = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(at_hz), np.log(f_hz), np.log(floor)))


def _spectrum(devices):
    return np.sqrt(sum(values ** 2 for name, values in devices.items() if name != "frequency"))

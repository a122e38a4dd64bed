"""ngspice runs for the project's benches, inside the folder that signoff gives each bench."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationFailed(RuntimeError):
    pass


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def temperature():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


def preamble(*parents, kit_fingers=False):
    """Model header, the bench's cells, the kit's logic cells and the parent subcircuits that the deck needs.

    kit_fingers keeps every finger of the kit's logic cells, which merged_netlist merges otherwise.
    """
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SimulationFailed(f"{missing.args[0]} is not set; run the bench through signoff sim or signoff run") from None
    netlist = merged_netlist(header, netlist, kit_fingers)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lines = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{cells}"']
    lines += [f'.include "{ROOT / "spice" / (parent + ".spice")}"' for parent in parents]
    return "\n".join(lines)


# PARALLEL FINGERS
# The drawn pair's mirrors are unit fingers, which the extraction gives as 490 separate devices,
# and the model evaluation of each one is the largest cost of every run that holds the pair.
# Fingers that share model, nets and size are merged into one device of m = count, as LVS merges
# them, with their junction areas and perimeters summed. That is exact for the kit's symmetric
# devices. The merged device also gets mult = count, because every mismatch term of the families
# below is divided by sqrt(l*w*mult) and the kit's instance takes no m from mult. Under mismatch
# its single draw then has the spread of the fingers' total area, which the sum of their own draws
# also has to first order. Other families keep their fingers when mismatch is on.
FET = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)((?:\s+\w+=\S+)*)\s*$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")
MISMATCH_MERGED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
                   "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")

# The kit's varactors (c0 gate, c1 well, b substrate) are not symmetric, so only fingers on the
# same three nets merge. They take m = count and not vm = count * vm, because the two 0.15 fF
# terminal capacitors of the kit's subcircuit do not scale with vm. Their mismatch terms are
# divided by sqrt(vm), which m does not reach, so they are merged only with mismatch off.
VARACTOR = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_var_[lh]vt)((?:\s+\w+=\S+)*)\s*$", re.I)


def merge_parallel(text, kit_fingers=False, families=None):
    """Netlist text with parallel MOSFETs and varactors of equal model, nets and size as one device each.

    kit_fingers leaves the subcircuits of the kit's logic cells (sky130_fd_sc_*) as they are, and
    families, when given, names the only models whose fingers are merged.
    """
    lines, groups, kit = [], {}, False
    for line in text.split("\n"):
        tokens = line.split()
        if tokens and tokens[0].lower() in (".subckt", ".ends"):
            groups = {}
            kit = tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower().startswith("sky130_fd_sc_")
        fet = FET.match(line)
        found = fet or VARACTOR.match(line)
        if not found or (kit and kit_fingers):
            lines.append(line)
            continue
        name, *nets, model, words = found.groups()
        values = dict(word.split("=", 1) for word in words.split())
        if (families is not None and model.lower() not in families) or {key.lower() for key in values} & {"m", "mult"}:
            lines.append(line)
            continue

        # Junctions of a MOSFET, counted from its drain, the lower of its two diffusion nets
        given = bool({key.lower() for key in values} & set(JUNCTION)) if fet else False
        junction = {key: float(values.pop(key, 0)) for key in JUNCTION} if fet else {}
        if fet and nets[0] > nets[2]:
            nets[0], nets[2] = nets[2], nets[0]
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}

        key = (model.lower(), *nets, given, tuple(sorted(values.items())))
        if key in groups:
            group = groups[key]
            group["count"] += 1
            for part in junction:
                group[part] += junction[part]
            continue
        groups[key] = group = {"count": 1, "given": given, "mult": bool(fet), **junction}
        lines.append((name, nets, model, values, group))
    text = []
    for line in lines:
        if isinstance(line, str):
            text.append(line)
            continue
        name, nets, model, values, group = line
        count = group["count"]
        words = [f"{part}={group[part] / count:.6g}" for part in JUNCTION] if group["given"] else []
        words += [f"{key}={value}" for key, value in values.items()]
        if count > 1:
            words += [f"m={count}", f"mult={count}"] if group["mult"] else [f"m={count}"]
        text.append(" ".join([name, *nets, model, *words]))
    return "\n".join(text)


def merged_netlist(header, netlist, kit_fingers=False):
    """Path of the merged copy of the netlist in the bench folder, to include in its place.

    With mismatch on, only the families of MISMATCH_MERGED are merged, and no varactor. A header or
    netlist that is not there is left for ngspice's include to report.
    """
    if not (Path(header).is_file() and Path(netlist).is_file()):
        return netlist
    nominal = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", Path(header).read_text(), re.M | re.I)
    merged = folder() / ("merged_pair_cells.spice" if kit_fingers else "merged_cells.spice")
    if not merged.exists():
        merged.write_text(merge_parallel(Path(netlist).read_text(), kit_fingers, None if nominal else MISMATCH_MERGED))
    return str(merged)


# ngspice backs up over a rejected time step, which the Icarus shim of d_cosim reports as a
# time reversal and cannot follow. The loop bench checks every co-simulated count instead.
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!: time reversal \(.*\) in Icarus Shim VPI)|error:|Timestep too small|simulation\(s\) aborted|Unable to open|"
                     r"Too (few|many) parameters|no such command|Undefined parameter|mismatched XSPICE|SORRY")


def _write(name, deck):
    # Every run ends by printing ngspice's own counts, which profile() reads.
    head, control, tail = deck.rpartition(".endc")
    if control and "rusage all" not in head:
        deck = head + "rusage all\n" + control + tail
    path = folder() / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    return path


COUNTS = {"points": "Transient timepoints", "accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
          "iterations": "Transient iterations", "analysis_s": "Transient analysis time", "load_s": "Transient load time",
          "factor_s": "Transient factor time", "solve_s": "Transient solve time", "equations": "Circuit Equations"}


def profile(log):
    """ngspice's own counts of the last transient in a run's log, from rusage all; {} when it ran none."""
    found = {}
    for key, label in COUNTS.items():
        values = re.findall(rf"^{label}(?: \(seconds\))? = ([-+\d.eE]+)\s*$", log, re.M)
        if values:
            found[key] = float(values[-1])
    return found if "points" in found else {}


def record(name, log, seconds):
    """One line a run in profile.txt of the bench folder: CPU seconds and ngspice's counts."""
    counts = profile(log)
    words = [name, f"cpu_s={seconds:.2f}"] + [f"{key}={value:g}" for key, value in counts.items()]
    with open(folder() / "profile.txt", "a") as stream:
        stream.write(" ".join(words) + "\n")


def _failure(name, code, log):
    # The kit varactor's charge model overflows cosh() on wild Newton steps while the operating point is
    # searched, and ngspice then goes on to converge. Such lines count only after the transient has started.
    searched, started, rest = log.partition("Initial Transient Solution")
    if started:
        log = "\n".join(line for line in searched.split("\n") if "out of range for cosh" not in line) + rest
    bad = [line for line in log.split("\n") if FAILURE.search(line)]
    if code != 0 or bad:
        return f"{name}: ngspice exit {code}: {bad[0].strip() if bad else 'see ' + str(folder() / (name + '.log'))}"
    return None


def run(name, deck):
    """Run one deck in batch mode in the bench folder, on one thread. Returns (log text, CPU seconds)."""
    return run_many([(name, deck)])[name]


def run_many(jobs):
    """Run (name, deck) pairs one after another. Returns {name: (log, CPU seconds)}.

    signoff hands each bench one core, so a bench never runs two ngspice processes at once.
    """
    results = {}
    for name, deck in jobs:
        path = _write(name, deck)
        with open(folder() / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder(), stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        text = (folder() / f"{name}.log").read_text()
        if problem := _failure(name, process.returncode, text):
            raise SimulationFailed(problem)
        results[name] = (text, usage.ru_utime + usage.ru_stime)
        record(name, text, results[name][1])
    return results


def read_table(path):
    """Columns written by wrdata with wr_vecnames and wr_singlescale: {name: array}."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationFailed(f"{path.name}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise SimulationFailed(f"{path.name}: {len(names)} names but rows of another width, or no rows")
    return {name: data[:, index] for index, name in enumerate(names)}


def figure(name, value, digits=6):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationFailed(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def read_complex(path, least_rows=1):
    """Frequency and each complex vector that wrdata wrote as a real and an imaginary column, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < least_rows + 1:
        raise SimulationFailed(f"{path.name} holds fewer than {least_rows} rows")
    names = lines[0]
    if names[0] != "frequency" or len(names) % 2 != 1 or names[1::2] != names[2::2]:
        raise SimulationFailed(f"{path.name}: header {names} is not frequency and pairs of columns")
    try:
        rows = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise SimulationFailed(f"{path.name}: unreadable number or ragged rows ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SimulationFailed(f"{path.name}: rows of another width than its header")
    columns = {"frequency": rows[:, 0]}
    columns.update({names[index]: rows[:, index] + 1j * rows[:, index + 1] for index in range(1, len(names), 2)})
    return columns


def bench_main(main, name):
    """Run a bench's main and turn a failed simulation or measurement into a message and exit 1.

    A bench that ends well also prints its wall time and the CPU time of itself and its runs, for
    the CI budget.
    """
    began = time.monotonic()
    try:
        main()
    except (SimulationFailed, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("bench_cpu_s", own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime, 5)
    figure("bench_wall_s", time.monotonic() - began, 5)

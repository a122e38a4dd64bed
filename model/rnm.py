import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "model" / "rnm"
REF_HZ = 100e6
FRACTION = 1 << 20
WORD_LOW, WORD_HIGH = 23.4, 24.6
REGISTER = {"control": 0x00, "divide": 0x04, "band": 0x08, "trim": 0x0C, "status": 0x10}
ENABLE, DITHER, BAND_OVERRIDE, TRIM_OVERRIDE = 0x1, 0x2, 0x4, 0x8
VCP = 1.5                       # pump rail, both tuning nodes clamp here
COARSE_RANGE = (0.3, 1.2)       # usable vtune_c, as in rnm_vco.sv
LONGEST_RUN_S = 400e-6          # about 8 CPU seconds in Icarus
LOCK_MARGIN_US = 2.66           # one lock window of 256 cycles and the status flops

KEYS = ("i_cp_fine_a", "i_os_fine_a", "i_cp_coarse_a", "i_os_coarse_a", "k_vf_hz_per_v", "k_vc_hz_per_v",
        "band_hz", "preset_v", "r_thevenin_ohm", "c1_f", "r2_ohm", "c2_f", "cc_f",
        "static_phase_offset_deg", "sensor_trip_deg")
TAPS = ("search", "low", "high")


class RnmFailed(RuntimeError):
    pass


# PARAMETERS

def defaults():
    """tt figures of the blocks. Offset currents are those at trim code 8."""
    return {
        "i_cp_fine_a": 1.0e-3,
        "i_os_fine_a": 150e-6,
        "i_cp_coarse_a": 100e-6,
        "i_os_coarse_a": 15e-6,
        "k_vf_hz_per_v": 32.4e6,
        "k_vc_hz_per_v": 70e6,
        "band_hz": [2.61e9 - 26e6 * code for code in range(16)],
        "preset_v": 0.75,
        "r_thevenin_ohm": 5e3,
        "c1_f": 6e-12,
        "r2_ohm": 26.5e3,
        "c2_f": 1.4e-12,
        "cc_f": 150e-12,
        "static_phase_offset_deg": 0.0,
        "sensor_trip_deg": {"search": 54.2, "low": 48.2, "high": 60.1},
    }


def _number(name, value, positive=False):
    if isinstance(value, bool):
        raise ValueError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be {'positive and ' if positive else ''}finite, got {value!r}")
    return number


def checked(params):
    """A copy of params with every key present and every value a finite number, else ValueError."""
    if not isinstance(params, dict):
        raise ValueError("params must be a dict")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"params lack {', '.join(missing)}")
    out = {}
    for key in KEYS:
        if key == "band_hz":
            bands = params[key]
            if not isinstance(bands, (list, tuple, np.ndarray)) or len(bands) != 16:
                raise ValueError("band_hz must hold 16 frequencies")
            bands = [_number(f"band_hz[{code}]", value, True) for code, value in enumerate(bands)]
            if any(high <= low for high, low in zip(bands, bands[1:])):
                raise ValueError("band_hz must fall from band 0 to band 15")
            out[key] = bands
        elif key == "sensor_trip_deg":
            trips = params[key]
            if not isinstance(trips, dict) or set(trips) != set(TAPS):
                raise ValueError(f"sensor_trip_deg must map exactly {', '.join(TAPS)}")
            out[key] = {tap: _number(f"sensor_trip_deg[{tap}]", trips[tap], True) for tap in TAPS}
        else:
            out[key] = _number(key, params[key], positive=key not in ("static_phase_offset_deg",))
    return out


def plusargs(params):
    params = checked(params)
    args = []
    for key in KEYS:
        if key == "band_hz":
            args += [f"+band_hz_{code}={value!r}" for code, value in enumerate(params[key])]
        elif key == "sensor_trip_deg":
            args += [f"+sensor_trip_{tap}_deg={params[key][tap]!r}" for tap in TAPS]
        else:
            args.append(f"+{key}={params[key]!r}")
    return args


# LOOP FIGURES

def band_step_hz(params, band):
    bands = checked(params)["band_hz"]
    low = min(band, 14)
    return bands[low] - bands[low + 1]


def reach_hz(params, band):
    """Lowest and highest frequency of a band with both tuning nodes at their limits."""
    params = checked(params)
    centre = params["band_hz"][band]
    fine = params["k_vf_hz_per_v"] * VCP / 2
    coarse_down = params["k_vc_hz_per_v"] * (params["preset_v"] - COARSE_RANGE[0])
    coarse_up = params["k_vc_hz_per_v"] * (COARSE_RANGE[1] - params["preset_v"])
    return centre - fine - coarse_down, centre + fine + coarse_up


def static_phase_deg(params, code):
    """Static phase at a trim code, from the coarse pump's offset ratio and the die's shift."""
    params = checked(params)
    ratio = params["i_os_coarse_a"] * (0.75 + code / 32) / params["i_cp_coarse_a"]
    return 360 * ratio + params["static_phase_offset_deg"]


# SCRIPTS

def word_bits(word):
    """Divide register value of a word: nint in bits 24 to 20, frac in 19 to 0."""
    word = _number("word", word, True)
    whole = math.floor(word)
    frac = round((word - whole) * FRACTION)
    if frac == FRACTION:
        whole, frac = whole + 1, 0
    if not 16 <= whole <= 31:
        raise ValueError(f"word {word} has no 5-bit integer part")
    return (whole << 20) | frac


def write(name, value):
    return f"write {REGISTER[name]:02x} {value:08x}"


def read(name):
    return f"read {REGISTER[name]:02x}"


def start(word, band=None, trim=None, release_us=0.1):
    """Script lines that release reset and set the word (and overrides) during the start-up wait."""
    lines = [f"wait {release_us}", "reset 0", write("divide", word_bits(word))]
    # Overrides rewrite the whole control register, so enable and dither keep their reset values.
    control = ENABLE | DITHER
    if band is not None:
        lines.append(write("band", band))
        control |= BAND_OVERRIDE
    if trim is not None:
        lines.append(write("trim", trim))
        control |= TRIM_OVERRIDE
    if control != ENABLE | DITHER:
        lines.append(write("control", control))
    return lines


def make_case(name, script, **params):
    """A case: a name, its script lines (without stop) and parameters that differ from the run's."""
    return {"name": name, "script": list(script), "params": params}


# BUILD AND RUN

def sources():
    files = sorted(SOURCES.glob("*.sv"))
    package = SOURCES / "rnm_param.sv"
    if package not in files:
        raise RnmFailed(f"{package} is missing")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "pll_ctrl.sv" for path in rtl):
        raise RnmFailed("rtl/pll_ctrl.sv is missing")
    return [package] + [path for path in files if path != package] + rtl


_built = {}


def build(folder):
    """Compile the model and the logic into folder/rnm.vvp, once a process."""
    folder = Path(folder).resolve()
    if folder in _built:
        return _built[folder]
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "rnm.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "rnm_tb", "-o", str(target)] + [str(path) for path in sources()]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise RnmFailed("iverilog is not installed") from None
    if result.returncode != 0 or not target.exists():
        raise RnmFailed(f"iverilog failed: {(result.stderr or result.stdout).strip()[:2000]}")
    _built[folder] = target
    return target


class Run:
    """A parsed run log. Times are in microseconds."""

    def __init__(self, name, text):
        self.name = name
        self.events, self.samples, self.trace, self.reads, self.writes = [], [], [], [], []
        self.ratios = []
        self.end_us = None
        self.cpu_s = 0.0
        self._parse(text)

    def _bad(self, number, line, why):
        raise RnmFailed(f"{self.name}: log line {number} {why}: {line[:120]!r}")

    def _parse(self, text):
        for number, line in enumerate(text.split("\n"), 1):
            words = line.split()
            if not words:
                continue
            if self.end_us is not None:
                self._bad(number, line, "follows END")
            kind = words[0]
            try:
                if kind == "E" and len(words) == 11:
                    flags = [None if "x" in word or "z" in word else int(word) for word in words[2:]]
                    self.events.append((float(words[1]), *flags))
                elif kind == "S" and len(words) == 8:
                    self.samples.append([float(word) for word in words[1:]])
                elif kind == "P" and len(words) == 3:
                    self.trace.append((float(words[1]), float(words[2])))
                elif kind == "F" and len(words) == 6:
                    self.ratios.append((float(words[1]), int(words[2]), int(words[3]), int(words[4], 16),
                                        int(words[5])))
                elif kind == "R" and len(words) == 4:
                    self.reads.append((float(words[1]), int(words[2], 16), int(words[3], 16)))
                elif kind == "W" and len(words) == 4:
                    self.writes.append((float(words[1]), int(words[2], 16), int(words[3], 16)))
                elif kind == "END" and len(words) == 2:
                    self.end_us = float(words[1])
                else:
                    self._bad(number, line, "is not a log record")
            except ValueError:
                self._bad(number, line, "holds an unreadable field")
        if self.end_us is None:
            raise RnmFailed(f"{self.name}: log has no END line, the run stopped early")
        if not self.events or len(self.samples) < 2:
            raise RnmFailed(f"{self.name}: log holds no status or too few samples")
        values = np.array(self.samples)
        if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
            raise RnmFailed(f"{self.name}: samples hold NaN or go backwards in time")
        self.sample = {name: values[:, index] for index, name in
                       enumerate(("t", "phase", "f_hz", "vtune_f", "vtune_c", "v_cp", "sensed_deg"))}

    # STATUS
    FIELDS = ("lock", "cal_fail", "search_fail", "en", "preset", "band", "trim", "tap", "rst_n")

    def level(self, field, t_us):
        """Value of a status field just after t_us (None while unknown)."""
        index = 1 + self.FIELDS.index(field)
        value = None
        for event in self.events:
            if event[0] > t_us:
                break
            value = event[index]
        return value

    def changes(self, field, value, after_us=-1.0):
        """Times at which field becomes value, after after_us."""
        index = 1 + self.FIELDS.index(field)
        times, last = [], None
        for event in self.events:
            if last is not None and event[index] != last and event[index] == value and event[0] > after_us:
                times.append(event[0])
            last = event[index]
        return times

    def high_spans(self, field, after_us):
        """(start, end) of every span with field at 1, clipped to begin no earlier than after_us."""
        spans = []
        rises = self.changes(field, 1)
        falls = self.changes(field, 0)
        for rise in rises:
            fall = next((t for t in falls if t > rise), self.end_us)
            if fall > after_us:
                spans.append((max(rise, after_us), fall))
        return spans

    def release_us(self, after_us=-1.0):
        """Last release of reset after after_us."""
        rises = self.changes("rst_n", 1, after_us)
        if not rises:
            raise RnmFailed(f"{self.name}: reset was never released")
        return rises[0]

    def frequency_hz(self, start_us, stop_us):
        """Mean VCO frequency over a span, from the phase samples."""
        t = self.sample["t"]
        if start_us < t[0] or stop_us > t[-1] or stop_us <= start_us:
            raise RnmFailed(f"{self.name}: span {start_us} to {stop_us} us lies outside the samples")
        phase = np.interp([start_us, stop_us], t, self.sample["phase"])
        return float((phase[1] - phase[0]) / ((stop_us - start_us) * 1e-6))

    def mean(self, name, start_us, stop_us):
        t = self.sample["t"]
        inside = (t >= start_us) & (t <= stop_us)
        if not np.any(inside):
            raise RnmFailed(f"{self.name}: no {name} sample between {start_us} and {stop_us} us")
        return float(np.mean(self.sample[name][inside]))

    def written_us(self, name, nth=-1):
        times = [t for t, address, _ in self.writes if address == REGISTER[name]]
        if not times:
            raise RnmFailed(f"{self.name}: no write of {name}")
        return times[nth]

    def register(self, name, nth=-1):
        values = [data for _, address, data in self.reads if address == REGISTER[name]]
        if not values:
            raise RnmFailed(f"{self.name}: no read of {name}")
        return values[nth]


def run(case, params, folder):
    """Run one case in folder and return its Run. A failed or unparsed run raises RnmFailed."""
    folder = Path(folder)
    merged = dict(params)
    merged.update(case.get("params", {}))
    args = plusargs(merged)
    name = case["name"]
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise ValueError(f"case name {name!r} must be lower-case letters, digits and underscores")
    total = sum(float(line.split()[1]) for line in case["script"] if line.startswith("wait "))
    if total * 1e-6 > LONGEST_RUN_S:
        raise ValueError(f"{name}: script waits {total} us, more than the model's limit")
    vvp = build(folder)
    script = folder / f"{name}.script"
    log = folder / f"{name}.log"
    script.write_text("\n".join(case["script"] + ["stop"]) + "\n")
    log.unlink(missing_ok=True)
    with open(folder / f"{name}.out", "w") as out:
        try:
            process = subprocess.Popen(["vvp", "-n", str(vvp), f"+script={script}", f"+log={log}"] + args,
                                       stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise RnmFailed("vvp is not installed") from None
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    printed = (folder / f"{name}.out").read_text()
    if code != 0 or "FATAL" in printed or "ERROR" in printed:
        lines = [line for line in printed.split("\n") if line.strip()]
        raise RnmFailed(f"{name}: vvp exit {code}: {lines[0] if lines else 'no output'}")
    if not log.exists():
        raise RnmFailed(f"{name}: no log written")
    result = Run(name, log.read_text())
    result.cpu_s = usage.ru_utime + usage.ru_stime
    return result


# SPURS

def spur_dbc(phase_cycles, word, period_cycles):
    """Largest spur of the VCO phase sampled once a reference cycle, as (dBc, frequency in Hz).

    The record must hold whole periods of the modulator's sequence. Spurs are read at multiples
    of REF_HZ / period_cycles only, after a straight line is removed.
    """
    phase = np.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or len(phase) < 2 * period_cycles:
        raise ValueError("phase needs at least two periods of samples")
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase holds NaN or infinity")
    if len(phase) % period_cycles:
        raise ValueError(f"{len(phase)} samples are not whole periods of {period_cycles}")
    cycles = np.arange(len(phase))
    excess = phase - _number("word", word, True) * cycles
    excess -= np.polyval(np.polyfit(cycles, excess, 1), cycles)
    spectrum = np.fft.rfft(excess) / len(phase)
    repeats = len(phase) // period_cycles
    bins = np.arange(repeats, len(spectrum), repeats)
    if len(phase) % 2 == 0:
        bins = bins[bins < len(phase) // 2]
    if not len(bins):
        raise ValueError("no spur bin below half the reference")

    # A sideband of peak phase deviation beta (rad) lies beta / 2 below the carrier.
    beta = 2 * np.pi * 2 * np.abs(spectrum[bins])
    worst = int(np.argmax(beta))
    level = 20 * np.log10(max(beta[worst] / 2, 1e-300))
    return float(level), float(bins[worst] * REF_HZ / len(phase))


# MODEL ROWS

def _locked_at(result, after_us=-1.0):
    rises = result.changes("lock", 1, after_us)
    if not rises:
        raise RnmFailed(f"{result.name}: lock never came")
    return rises[0]


def cold_start_us(params, folder):
    """Reset release to lock at a word of 23.4, band search included."""
    word = WORD_LOW
    result = run(make_case("cold_start", start(word) + ["wait 90"]), params, folder)
    released = result.release_us()
    locked = _locked_at(result, released)
    if result.level("lock", result.end_us) != 1:
        raise RnmFailed("cold_start: lock fell again before the end of the run")
    error = result.frequency_hz(result.end_us - 10.0, result.end_us - 0.5) / (word * REF_HZ) - 1
    if abs(error) > 1e-4:
        raise RnmFailed(f"cold_start: locked {error * 1e6:.0f} ppm off the target")
    return locked - released


SPUR_WORD = 24 + 1 / 64
SPUR_PERIOD = 512          # reference cycles, a whole number of periods of the modulator's sequence
SPUR_RECORD = 8 * SPUR_PERIOD


def frac_spur_dbc(params, folder):
    """Largest fractional spur at a word of 24 + 1/64, from the VCO phase of a locked run."""
    script = start(SPUR_WORD, trim=8) + ["wait 60", "trace 1", f"wait {SPUR_RECORD / REF_HZ * 1e6 + 0.05}"]
    result = run(make_case("frac_spur", script), params, folder)
    locked = _locked_at(result)
    if locked > 60.0 or result.level("lock", result.end_us) != 1:
        raise RnmFailed("frac_spur: the loop was not locked through the record")
    trace = np.array(result.trace)
    if len(trace) < SPUR_RECORD:
        raise RnmFailed(f"frac_spur: {len(trace)} phase samples, {SPUR_RECORD} needed")
    level, _ = spur_dbc(trace[-SPUR_RECORD:, 1], SPUR_WORD, SPUR_PERIOD)
    return level


# MAKE MODEL

def _assertions(folder):
    params = defaults()
    failed = []

    def check(name, ok, detail):
        print(f"{'PASS' if ok else 'FAIL'}  {name}: {detail}")
        if not ok:
            failed.append(name)

    # COLD START, TRIM AND LOCK
    word = WORD_LOW
    result = run(make_case("model_cold", start(word) + ["wait 160"]), params, folder)
    released = result.release_us()
    locked = result.changes("lock", 1, released)
    check("cold_lock", bool(locked), f"lock {locked[0] - released:.2f} us after reset" if locked else "no lock")
    band = result.level("band", result.end_us)
    if band is None:
        check("cold_band", False, "band unknown")
    else:
        distance = abs(word * REF_HZ - params["band_hz"][band]) / band_step_hz(params, band)
        check("cold_band", distance <= 0.6, f"band {band}, target {distance:.2f} step from its centre")
    trim = result.level("trim", result.end_us)
    check("cold_trim", result.level("cal_fail", result.end_us) == 0 and trim in (7, 8, 9),
          f"code {trim}, cal_fail {result.level('cal_fail', result.end_us)}")
    still = bool(locked) and result.level("lock", result.end_us) == 1 and not result.changes("lock", 0, locked[0])
    check("cold_held", still, "lock held to the end through the trim" if still else "lock fell")

    # FRACTIONAL SPUR
    spur = frac_spur_dbc(params, folder)
    # The spur is measured here and judged against its stretch limit by the model bench.
    check("frac_spur_measured", math.isfinite(spur),
          f"{spur:.1f} dBc at a word of 24 + 1/64, {'within' if spur <= -55 else 'above'} the -55 dBc stretch limit")

    # STEADY ERROR AFTER A WORD CHANGE
    band = 9
    top = reach_hz(params, band)[1]
    first, second = params["band_hz"][band] / REF_HZ, (top + 5e6) / REF_HZ
    script = start(first, band=band, trim=8) + ["wait 45", write("divide", word_bits(second)), "wait 40"]
    result = run(make_case("model_steady", script), params, folder)
    changed = result.written_us("divide")
    limit = 2 * second / 5e6 * 1e6 + LOCK_MARGIN_US
    spans = result.high_spans("lock", changed)
    longest = max((end - begin for begin, end in spans), default=0.0)
    check("steady_error", result.level("lock", changed - 1) == 1 and longest <= limit,
          f"locked before the change: {result.level('lock', changed - 1) == 1}, "
          f"longest lock after it {longest:.2f} us against {limit:.2f}")

    # CALIBRATION THAT CANNOT SUCCEED
    shift = -18.0
    result = run(make_case("model_cal_fail", start(24.0) + ["wait 160"], static_phase_offset_deg=shift),
                 params, folder)
    check("cal_fail", result.level("cal_fail", result.end_us) == 1 and result.level("trim", result.end_us) == 15,
          f"36 deg die: code {result.level('trim', result.end_us)}, cal_fail {result.level('cal_fail', result.end_us)}")
    return failed


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "model"
    try:
        failed = _assertions(folder)
    except (RnmFailed, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"model failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print("model: every assertion passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())

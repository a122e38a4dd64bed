import re
import resource
import subprocess
import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import rnm  # noqa: E402
from rnm import REF_HZ, RnmFailed, make_case, read, start, word_bits, write  # noqa: E402
from spice import ROOT, SimulationFailed, figure, folder  # noqa: E402

BAND_LIMIT = 0.6              # target to the chosen band's centre, in band steps
PPM_LIMIT = 20                # mean frequency over the last microseconds of a locked run
LOCK_TIMEOUT_US = 100
RESET_TB = ROOT / "tests" / "pll_ctrl_reset_tb.sv"


class Checks:
    def __init__(self):
        self.failed = []
        self.passed = 0

    def __call__(self, name, ok, detail):
        if ok:
            self.passed += 1
            print(f"pass {name}: {detail}")
        else:
            self.failed.append(name)
            print(f"FAIL {name}: {detail}", file=sys.stderr)
        sys.stdout.flush()


# SHARED CHECKS

def band_near(params, result, word, name, check):
    band = result.level("band", result.end_us)
    if band is None:
        check(f"{name}.band", False, "band unknown")
        return
    distance = abs(word * REF_HZ - params["band_hz"][band]) / rnm.band_step_hz(params, band)
    check(f"{name}.band", distance <= BAND_LIMIT, f"band {band}, target {distance:.2f} step from its centre")


def frequency_right(result, word, name, check, span_us=5.0):
    measured = result.frequency_hz(result.end_us - span_us - 0.5, result.end_us - 0.5)
    error = (measured / (word * REF_HZ) - 1) * 1e6
    check(f"{name}.frequency", abs(error) <= PPM_LIMIT, f"{measured / 1e9:.6f} GHz, {error:+.1f} ppm")


def relocked(params, result, word, after_us, name, check):
    """Lock after after_us that holds to the end, at the word's frequency, in a band near it."""
    rises = result.changes("lock", 1, after_us)
    held = bool(rises) and result.level("lock", result.end_us) == 1 and not result.changes("lock", 0, rises[-1])
    check(f"{name}.lock", held,
          f"lock {rises[0] - after_us:.2f} us after {after_us:.2f} us and held" if held else "no lock held to the end")
    band_near(params, result, word, name, check)
    frequency_right(result, word, name, check)
    return rises[0] - after_us if rises else None


def expected_code(params):
    """Code that the successive approximation should reach: the last one below the search tap."""
    tap = params["sensor_trip_deg"]["search"]
    below = [code for code in range(16) if rnm.static_phase_deg(params, code) < tap]
    return max(below) if below else 0


def die(params, phase_deg):
    """Parameters of a die whose static phase at code 8 is phase_deg."""
    shift = phase_deg - rnm.static_phase_deg(params, 8) + params["static_phase_offset_deg"]
    return dict(params, static_phase_offset_deg=shift)


# CASES

def channels(params):
    """Words just inside both ends of every band that the output range touches, and the range's ends."""
    words = {rnm.WORD_LOW, rnm.WORD_HIGH}
    for band, centre in enumerate(params["band_hz"]):
        step = rnm.band_step_hz(params, band)
        for end in (-0.45, 0.45):
            word = round((centre + end * step) / REF_HZ, 4)
            if rnm.WORD_LOW <= word <= rnm.WORD_HIGH:
                words.add(word)
    return sorted(words)


def cold_start(name, params, check, where, figures, word):
    result = rnm.run(make_case(name, start(word) + ["wait 62"]), params, where)
    released = result.release_us()
    time = relocked(params, result, word, released, name, check)
    if time is not None:
        figures["cold_start_worst_us"] = max(figures.get("cold_start_worst_us", 0.0), time)
    flags = (result.level("search_fail", result.end_us), result.level("cal_fail", result.end_us))
    check(f"{name}.flags", flags == (0, 0), f"search_fail and cal_fail {flags}")


def trim(name, params, check, where, figures, phase_deg, cal_fail):
    sample = die(params, phase_deg)
    shift = sample["static_phase_offset_deg"]
    result = rnm.run(make_case(name, start(24.0) + ["wait 150"], static_phase_offset_deg=shift), params, where)
    code, flag = result.level("trim", result.end_us), result.level("cal_fail", result.end_us)
    check(f"{name}.code", code == expected_code(sample), f"code {code}, {expected_code(sample)} expected")
    check(f"{name}.cal_fail", flag == cal_fail, f"cal_fail {flag}, {cal_fail} expected")
    check(f"{name}.lock", result.level("lock", result.end_us) == 1 and len(result.changes("lock", 0)) == 0,
          "lock held through the trim")
    if not cal_fail:
        phase = result.mean("sensed_deg", result.end_us - 5, result.end_us)
        low, high = params["sensor_trip_deg"]["low"], params["sensor_trip_deg"]["high"]
        check(f"{name}.phase", low < phase < high, f"static phase {phase:.1f} deg after trim")


def trim_after_offset(name, params, check, where, figures):
    """A 62 deg die in a band whose centre lies 0.6 step below the target.

    The fine node starts about 0.5 V high and lowers the phase by about 35 deg until the coarse path
    takes over. K_vc is 41 MHz/V, the lowest mean over 0.3 to 1.2 V at any corner, so that path is slowest.
    """
    band = 8
    word = (params["band_hz"][band] + 0.6 * rnm.band_step_hz(params, band)) / REF_HZ
    sample = die(dict(params, k_vc_hz_per_v=41e6), 62.0)
    changes = {"static_phase_offset_deg": sample["static_phase_offset_deg"], "k_vc_hz_per_v": 41e6}
    result = rnm.run(make_case(name, start(word, band=band) + ["wait 150"], **changes), params, where)
    code, flag = result.level("trim", result.end_us), result.level("cal_fail", result.end_us)
    check(f"{name}.code", code in (expected_code(sample), expected_code(sample) + 1),
          f"code {code}, {expected_code(sample)} or one above expected")
    check(f"{name}.cal_fail", flag == 0, f"cal_fail {flag}")


def steady_error(name, params, check, where, figures):
    """A word 5 MHz beyond the top of an overridden band."""
    band, error_hz = 9, 5e6
    first = params["band_hz"][band] / REF_HZ
    second = (rnm.reach_hz(params, band)[1] + error_hz) / REF_HZ
    script = start(first, band=band, trim=8) + ["wait 45", write("divide", word_bits(second)), "wait 40"]
    result = rnm.run(make_case(name, script), params, where)
    changed = result.written_us("divide")
    check(f"{name}.locked_before", result.level("lock", changed - 0.5) == 1, "lock before the word change")
    measured = second * REF_HZ - result.frequency_hz(changed + 20, result.end_us - 0.5)
    check(f"{name}.error", abs(measured - error_hz) < 0.1 * error_hz, f"steady error {measured / 1e6:.2f} MHz")

    limit = 2 * second / error_hz * 1e6 + rnm.LOCK_MARGIN_US
    spans = result.high_spans("lock", changed)
    longest = max((stop - begin for begin, stop in spans), default=0.0)
    check(f"{name}.drop", longest <= limit, f"longest lock after the change {longest:.2f} us, limit {limit:.2f}")


def shifted(params, band, word, offset_hz):
    """Parameters with every band moved so that the word's target lies offset_hz from the band's centre."""
    shift = word * REF_HZ - offset_hz - params["band_hz"][band]
    return dict(params, band_hz=[frequency + shift for frequency in params["band_hz"]])


def end_band(name, params, check, where, figures, band, reachable):
    """A target just inside an end band, or beyond what that band can reach."""
    word = rnm.WORD_HIGH if band == 0 else rnm.WORD_LOW
    outward = 1 if band == 0 else -1
    if reachable:
        offset = outward * 0.45 * rnm.band_step_hz(params, band)
    else:
        limit = rnm.reach_hz(params, band)[1 if band == 0 else 0]
        offset = limit - params["band_hz"][band] + outward * 5e6
    moved = shifted(params, band, word, offset)
    result = rnm.run(make_case(name, start(word) + ["wait 62"], band_hz=moved["band_hz"]), params, where)
    released = result.release_us()
    fails = result.changes("search_fail", 1, released)
    if reachable:
        check(f"{name}.search_fail", not fails, "no search_fail" if not fails else f"search_fail at {fails[0]:.2f} us")
        relocked(moved, result, word, released, name, check)
    else:
        check(f"{name}.search_fail", bool(fails), f"search_fail at {fails[0]:.2f} us" if fails else "no search_fail")
        check(f"{name}.no_lock", not result.changes("lock", 1, released), "lock never rose")


def word_while_locked(name, params, check, where, figures):
    script = start(23.4, trim=8) + ["wait 55", write("divide", word_bits(24.0)), "wait 62", read("status")]
    result = rnm.run(make_case(name, script), params, where)
    changed = result.written_us("divide")
    check(f"{name}.locked_before", result.level("lock", changed - 0.5) == 1, "lock before the word change")
    relocked(params, result, 24.0, changed, name, check)
    check(f"{name}.word_error", not result.register("status") & 0x80, "word_error clear")


def word_in_search(name, params, check, where, figures):
    script = start(23.4) + ["wait 24", write("divide", word_bits(24.6)), "wait 65"]
    result = rnm.run(make_case(name, script), params, where)
    changed = result.written_us("divide")
    check(f"{name}.in_search", result.level("en", changed) == 0 and result.level("preset", changed) == 1,
          f"en low and preset high when the word changed at {changed:.2f} us")
    relocked(params, result, 24.6, changed, name, check)
    check(f"{name}.flags", result.level("search_fail", result.end_us) == 0, "no search_fail")


def unreachable_override(name, params, check, where, figures):
    result = rnm.run(make_case(name, start(rnm.WORD_HIGH, band=15) + ["wait 235"]), params, where)
    released = result.release_us()
    fails = result.changes("search_fail", 1, released)
    check(f"{name}.search_fail", bool(fails) and fails[0] - released >= 2 * LOCK_TIMEOUT_US,
          f"search_fail {fails[0] - released:.1f} us after reset" if fails else "search_fail never rose")
    check(f"{name}.no_lock", not result.changes("lock", 1, released), "lock never rose")


def reset_in_search(name, params, check, where, figures):
    script = start(23.4) + ["wait 20", "reset 1", "wait 1", "reset 0", write("divide", word_bits(23.4)), "wait 62"]
    result = rnm.run(make_case(name, script), params, where)
    held = result.changes("rst_n", 0, 1.0)
    if not held:
        check(f"{name}.reset", False, "reset was not asserted")
        return
    during = held[0] + 0.5
    levels = {field: result.level(field, during) for field in ("en", "preset", "lock", "search_fail", "cal_fail")}
    check(f"{name}.reset_outputs", levels == {"en": 0, "preset": 1, "lock": 0, "search_fail": 0, "cal_fail": 0},
          f"outputs in reset {levels}")
    check(f"{name}.in_search", result.level("preset", held[0] - 0.01) == 1, "reset came during the search")
    relocked(params, result, 23.4, result.release_us(held[0]), name, check)


def refused_word(name, params, check, where, figures):
    word = 24.0
    script = start(word, trim=8) + ["wait 55", write("divide", word_bits(25.0)), "wait 2",
                                    write("divide", word_bits(23.3)), "wait 15", read("status"), read("divide")]
    result = rnm.run(make_case(name, script), params, where)
    changed = result.written_us("divide", 1)
    check(f"{name}.word_error", bool(result.register("status") & 0x80), "word_error set")
    check(f"{name}.word_kept", result.register("divide") == word_bits(word),
          f"divide reads {result.register('divide'):07x}")
    moved = [event for event in result.events if event[0] > changed - 0.5]
    check(f"{name}.nothing_moves", result.level("lock", changed - 0.5) == 1 and not moved,
          f"{len(moved)} status changes after the writes")
    frequency_right(result, word, name, check, span_us=10.0)


def integer_entry(ratios, whole):
    """Index of the first fb edge whose modulator inputs read whole + 0 with dither off, and the p of later edges.

    That edge's own p still comes from the inputs before it, so the later edges are the ones to judge.
    """
    entry = next((index for index, (_, _, nint, frac, dither) in enumerate(ratios)
                  if (nint, frac, dither) == (whole, 0, 0)), None)
    if entry is None:
        return None, []
    return entry, [(t, p) for t, p, *_ in ratios[entry + 1:]]


def integer_mode(name, params, check, where, figures, dither_last):
    """Locked at a dithered 23.4, then 24.0 with dither off, in either order of the two writes."""
    word = 24.0
    whole = word_bits(word) >> 20
    dither_off = rnm.ENABLE | rnm.TRIM_OVERRIDE
    switch = [write("divide", word_bits(word)), "wait 1", write("control", dither_off)]
    if not dither_last:
        switch = switch[::-1]
    script = start(23.4, trim=8) + ["wait 55", "ratio 1", "wait 0.5"] + switch + ["wait 62"]
    result = rnm.run(make_case(name, script), params, where)
    first_write = min(result.written_us("divide"), result.written_us("control"))
    check(f"{name}.locked_before", result.level("lock", first_write - 0.5) == 1, "lock before the switch")

    entry, after = integer_entry(result.ratios, whole)
    if entry is None:
        check(f"{name}.ratio", False, f"the modulator never read {word} with dither off")
        return
    before = sorted({p for _, p, *_ in result.ratios[:entry]})
    check(f"{name}.moving_before", len(before) > 1, f"p read {before} before the switch")
    wrong = [t for t, p in after if p != whole % 16]
    began = f"fb edges after integer mode began at {result.ratios[entry][0]:.3f} us"
    if not after or after[-1][0] < result.end_us - 1.0:
        check(f"{name}.ratio", False, "the fb record stopped before the end of the run")
    elif wrong:
        check(f"{name}.ratio", False,
              f"p left {whole % 16} on {len(wrong)} of {len(after)} {began}, first at {wrong[0]:.3f} us")
    else:
        check(f"{name}.ratio", True, f"p read {whole % 16} (ratio {whole}) on all {len(after)} {began}")
    relocked(params, result, word, result.written_us("divide"), name, check)


def cases(params):
    listed = [(f"cold_{word:.4f}".replace(".", "p"), partial(cold_start, word=word)) for word in channels(params)]
    listed += [
        ("trim_42", partial(trim, phase_deg=42.0, cal_fail=0)),
        ("trim_36", partial(trim, phase_deg=36.0, cal_fail=1)),
        ("cal_76", partial(trim, phase_deg=76.0, cal_fail=1)),
        ("trim_62_offset", trim_after_offset),
        ("edge_band_0", partial(end_band, band=0, reachable=True)),
        ("edge_band_15", partial(end_band, band=15, reachable=True)),
        ("beyond_band_0", partial(end_band, band=0, reachable=False)),
        ("beyond_band_15", partial(end_band, band=15, reachable=False)),
        ("steady_5mhz", steady_error),
        ("word_locked", word_while_locked),
        ("word_mid_search", word_in_search),
        ("override_unreachable", unreachable_override),
        ("reset_mid_search", reset_in_search),
        ("refused_word", refused_word),
        ("integer_by_word", partial(integer_mode, dither_last=False)),
        ("integer_by_dither", partial(integer_mode, dither_last=True)),
    ]
    return listed


# RESET TEST

def unknowns_from(text, code):
    """The count of the reset test's single reset_unknowns line."""
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", text, re.MULTILINE)
    if code != 0 or len(found) != 1:
        raise SimulationFailed(f"reset test exit {code} with {len(found)} reset_unknowns lines")
    return int(found[0])


def reset_unknowns(where):
    if not RESET_TB.exists():
        raise SimulationFailed(f"{RESET_TB.relative_to(ROOT)} is missing")
    target = Path(where) / "pll_ctrl_reset_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(RESET_TB)]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + sources, capture_output=True, text=True)
    if built.returncode != 0:
        raise SimulationFailed(f"reset test does not compile: {built.stderr.strip()[:1000]}")
    ran = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=where)
    return unknowns_from(ran.stdout, ran.returncode)


def main():
    where = folder()
    params = rnm.defaults()
    check = Checks()
    figures = {}
    broken = []

    # A case that cannot run counts as a failure under its own name, and the others still run.
    for name, run_case in cases(params):
        try:
            run_case(name, params, check, where, figures)
        except (RnmFailed, ValueError) as error:
            check(name, False, f"did not run: {error}")
            broken.append(name)

    unknowns = reset_unknowns(where)
    figure("failures", len(check.failed))
    figure("checks", check.passed + len(check.failed))
    figure("reset_unknowns", unknowns)
    for name, value in figures.items():
        figure(name, value, 4)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", children.ru_utime + children.ru_stime, 3)
    if broken:
        raise SimulationFailed(f"model runs failed: {', '.join(broken)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, RnmFailed, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Block characterisation and the closed loop on transistors (signoff benches blocks and loop)."""

import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import measure
from spice import Context, SimulationError, vectors

FREF = 50e6
VMID = 0.85
WINDOW = (0.50, 1.20)
CODES = range(16)
RATIOS = range(5)
TEMPERATURES = (-40, 27, 125)
WIDE_STEPS_NS = (0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.7, 2.0)
PFD_SKEWS_NS = (*(-step for step in reversed(WIDE_STEPS_NS)), 0.0, *WIDE_STEPS_NS)

# corners whose settling run uses the behavioural ring and divider, because the whole transistor
# deck takes over 30 cpu minutes there; the loop bench prints settle_cpu_minutes at every corner
SPLIT_CORNERS = ()

SETTLE_PHASE_ERROR = 2e-9
LOCK_WINDOW = 0.3e-9
LOCK_TOLERANCE = 1e-3
HOLD = 1e-6
TAIL = 1.5e-6
OFFSET_SEEDS = 5
SETTLE_LENGTH = 3e-6
LOCKED_OFFSET = 0.2e-9
LOCKED_CYCLES = 10


def bits(code, width):
    return {f"{index}": (code >> index) & 1 for index in range(width)}


class Bench:
    """A corner's runs, a few at a time, each in its own deck and log."""

    def __init__(self, name, corner=None, workers=2):
        self.context = Context(corner, name)
        self.workers = workers
        self.vmid = VMID

    def run(self, template, name, **fields):
        return self.context.run(template, name, **fields)

    def many(self, jobs):
        """jobs: [(template, name, fields)]; returns their figures in order."""
        with ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(self.run, template, name, **fields) for template, name, fields in jobs]
        return [future.result() for future in futures]

    def file(self, name):
        return self.context.folder / name


# oscillator

def oscillator_job(code, vctrl, temp=None):
    """One tuning point of the whole ip with the pump idle: the mean frequency of 16 cycles after
    40 from the ring's release, by which time the starving gates have settled from their operating
    point (about 12 ns). The run is long enough for a band well below its expected low end."""
    slowest = 0.6 * 1.2e9 / (1 + 0.1 * code)
    stop = 57 / slowest
    fields = {f"b{index}": value for index, value in bits(code, 4).items()}
    fields |= {"vctrl": f"{vctrl:.4f}", "step": "16p", "stop": f"{stop:.4g}", "first": 40, "last": 56}
    name = f"osc_c{code}_v{vctrl:.3f}" + ("" if temp is None else f"_t{temp}")
    return ("benches/decks/osc_tuning.sp", name, fields | ({"temp": temp} if temp is not None else {}))


def tuning(bench, codes, points, temp=None):
    """{(code, vctrl): MHz}"""
    keys = [(code, vctrl) for code in codes for vctrl in points]
    jobs = [oscillator_job(code, vctrl, temp) for code, vctrl in keys]
    results = bench.many(jobs)
    bench.vmid = results[0]["vmid_v"]
    return {key: result["freq_mhz"] for key, result in zip(keys, results)}


def search_band(bench, target):
    """The logic's band search at vmid: MSB first, a bit stays set while the band is too fast,
    then the result and its slower neighbour are compared and the nearer wins."""
    code, seen = 0, {}
    vmid = bench.vmid

    def frequency(trial):
        if trial not in seen:
            seen[trial] = tuning(bench, [trial], [vmid])[(trial, vmid)] * 1e6
        return seen[trial]

    for bit in (8, 4, 2, 1):
        if frequency(code | bit) > target:
            code |= bit
    if code < 15 and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code, seen


def band_fit(bench, code):
    points = (WINDOW[0], VMID, WINDOW[1])
    found = tuning(bench, [code], points)
    return measure.fit_tuning(list(points), [found[(code, vctrl)] * 1e6 for vctrl in points], VMID)


def vctrl_for(fit, target):
    f0, slope, curve = fit
    a, b, c = f0 * curve, f0 * slope, f0 - target
    if abs(a) < 1e-12 * f0:
        return VMID - c / b
    root = math.sqrt(b * b - 4 * a * c)
    return VMID + min(((-b + root) / (2 * a), (-b - root) / (2 * a)), key=abs)


# blocks

def blocks(arguments):
    bench = Bench("blocks", arguments.corner, arguments.workers)
    corner = bench.context

    points = (WINDOW[0], VMID, WINDOW[1])
    curves = tuning(bench, CODES, points)
    bands = [(curves[(code, WINDOW[0])] * 1e6, curves[(code, WINDOW[1])] * 1e6) for code in CODES]
    for code, (low, high) in zip(CODES, bands):
        print(f"band{code}_low_mhz = {low / 1e6:.2f}")
        print(f"band{code}_mid_mhz = {curves[(code, VMID)]:.2f}")
        print(f"band{code}_high_mhz = {high / 1e6:.2f}")
    low, high = measure.range_low(bands), measure.range_high(bands)
    print(f"range_low_mhz = {low / 1e6:.2f}")
    print(f"range_high_mhz = {high / 1e6:.2f}")
    print(f"band_overlap_pct = {measure.band_overlap_pct(bands):.2f}")
    steps = [curves[(code, VMID)] / curves[(slower, VMID)] - 1 for code, slower in zip(CODES, CODES[1:])]
    print(f"band_step_max_pct = {100 * max(steps):.2f}")

    # gain across the window, in three bands
    inner = ((WINDOW[0] + VMID) / 2, (VMID + WINDOW[1]) / 2)
    extra = tuning(bench, (0, 8, 15), inner)
    gains = []
    fits = {code: measure.fit_tuning(list(points), [curves[(code, vctrl)] * 1e6 for vctrl in points], VMID) for code in CODES}
    for code in (0, 8, 15):
        grid = sorted([*points, *inner])
        table = {**{vctrl: curves[(code, vctrl)] for vctrl in points}, **{vctrl: extra[(code, vctrl)] for vctrl in inner}}
        for left, right in zip(grid, grid[1:]):
            middle = (table[left] + table[right]) / 2
            gains.append((table[right] - table[left]) / (right - left) / middle)
    print(f"kvco_over_f_mid_per_v = {fits[8][1]:.4f}")
    print(f"kvco_over_f_min_per_v = {min(gains):.4f}")
    print(f"kvco_over_f_max_per_v = {max(gains):.4f}")

    # drift at fixed band and vctrl
    drift = {temp: tuning(bench, [8], [VMID], temp)[(8, VMID)] for temp in TEMPERATURES}
    reference = drift[27]
    for temp in TEMPERATURES:
        print(f"drift_{'m' if temp < 0 else ''}{abs(temp)}c_pct = {100 * (drift[temp] / reference - 1):.2f}")
    print(f"drift_pct = {100 * max(abs(drift[temp] / reference - 1) for temp in TEMPERATURES):.2f}")

    # pump
    pump = bench.many([("benches/decks/cp_currents.sp", f"cp_v{vctrl:.2f}", {"vctrl": vctrl}) for vctrl in points])
    print(f"pump_up_ua = {pump[1]['iup_ua']:.3f}")
    print(f"pump_down_ua = {pump[1]['idn_ua']:.3f}")
    print(f"pump_mismatch_pct = {max(abs(result['mismatch_pct']) for result in pump):.3f}")
    print(f"pump_leak_na = {max(abs(result['leak_na']) for result in pump):.3f}")
    # the ripple at each point of the window against every band's gain there
    spurs = []
    for vctrl in points:
        ripple = bench.run("benches/decks/cp_ripple.sp", f"cp_ripple_v{vctrl:.2f}", vctrl=vctrl, pulse="0.4n")
        wave = vectors(bench.file("ripple.txt"))
        kvcos = [f0 * (slope + 2 * curve * (vctrl - VMID)) for f0, slope, curve in fits.values()]
        spurs.append(measure.worst_spur(wave["time"], wave["v(vctrl)"], FREF, kvcos))
        print(f"ripple_v{int(vctrl * 100)}_mv = {ripple['ripple_mv']:.4f}")
    print(f"ref_spur_dbc = {max(spurs):.2f}")

    # phase detector
    skews = [skew * 1e-9 for skew in PFD_SKEWS_NS]
    sweep = bench.many([("benches/decks/pfd_sweep.sp", f"pfd_{index}", {"skew": f"{skew:.4g}"}) for index, skew in enumerate(skews)])
    zero = sweep[PFD_SKEWS_NS.index(0.0)]
    print(f"reset_pulse_ps = {zero['reset_pulse_ps']:.2f}")
    flags = [result["wide"] > 0.5 for result in sweep]
    for side, sign in (("late", 1), ("early", -1)):
        side_flags = sorted((abs(skew), flag) for skew, flag in zip(skews, flags) if skew * sign > 0)
        outside = [size for size, flag in side_flags if flag]
        inside = [size for size, flag in side_flags if not flag]
        # the flag must switch once: low up to the threshold, high beyond it
        monotonic = bool(outside) and all(size < min(outside) for size in inside)
        threshold = (min(outside) + max(inside, default=0)) / 2 if monotonic else math.nan
        print(f"wide_{side}_threshold_ps = {threshold * 1e12:.1f}")
        print(f"wide_{side}_monotonic = {int(monotonic)}")
    print(f"wide_at_zero = {int(flags[PFD_SKEWS_NS.index(0.0)])}")

    # divider up to the ring's fastest frequency
    fastest = max(high for _, high in bands)
    wrong = 0
    for ratio in RATIOS:
        # a divider that stops counting fails its measures; that is a wrong count, not a broken bench
        try:
            counted = bench.run("benches/decks/div_count.sp", f"div_r{ratio}", freq=f"{fastest:.6g}", ratio=ratio)["div_ratio"]
        except SimulationError:
            counted = math.nan
        wrong += not abs(counted - (12 + ratio)) <= 0.01
    print(f"div_test_mhz = {fastest / 1e6:.1f}")
    print(f"div_wrong_ratios = {wrong}")

    # start-up and settling
    start = bench.many([("benches/decks/bias_startup.sp", "bias_startup", {}),
                        ("benches/decks/cp_preset.sp", "cp_preset", {}),
                        ("benches/decks/osc_startup.sp", "ring_startup", {f"b{index}": value for index, value in bits(8, 4).items()} | {"vctrl": VMID})])
    print(f"bias_startup_ns = {start[0]['bias_startup_ns']:.2f}")
    print(f"preset_settle_ns = {start[1]['preset_settle_ns']:.2f}")
    print(f"ring_startup_ns = {start[2]['startup_ns']:.2f}")
    print(f"ring_startup_mhz = {start[2]['freq_mhz']:.2f}")
    print(f"figures from the schematic at corner {corner.corner}")


# loop

def loop(arguments):
    bench = Bench("loop", arguments.corner, arguments.workers)
    corner = bench.context.corner
    split = corner in SPLIT_CORNERS

    # blocks that the chosen bands need, searched at the corner's own vmid
    tuning(bench, [8], [VMID])
    print(f"vmid_v = {bench.vmid:.4f}")
    low_code, _ = search_band(bench, 12 * FREF)
    high_code, _ = search_band(bench, 16 * FREF)
    low_fit, high_fit = band_fit(bench, low_code), band_fit(bench, high_code)
    v16 = vctrl_for(high_fit, 16 * FREF)
    print(f"band_n12 = {low_code}")
    print(f"band_n16 = {high_code}")
    print(f"vctrl_n16_v = {v16:.4f}")

    # settling at n = 12 from the preset band and vmid
    settled, settle = settle_run(bench, low_code, low_fit, split)
    print(f"locked_settle = {int(settled)}")
    print(f"lock_time_us = {settle['lock_time_s'] * 1e6:.3f}")
    print(f"mean_phase_error_ps = {settle['mean_phase_error_s'] * 1e12:.2f}")
    print(f"worst_phase_error_ps = {abs(settle['worst_phase_error_s']) * 1e12:.2f}")
    print(f"settled_phase_error_ps = {settle['settled_error_s'] * 1e12:.2f}")
    print(f"tail_us = {settle['tail_s'] * 1e6:.3f}")
    print(f"frequency_error_ppm = {settle['frequency_error_pct'] * 1e4:.1f}")
    print(f"slipped_cycles = {settle['slipped_cycles']}")

    # the same step with the behavioural ring and divider, as the split uses it
    if not split:
        behavioural, figures = settle_run(bench, low_code, low_fit, True, "split")
        print(f"behavioural_locked = {int(behavioural)}")
        print(f"behavioural_lock_time_us = {figures['lock_time_s'] * 1e6:.3f}")
        print(f"behavioural_settled_phase_error_ps = {figures['settled_error_s'] * 1e12:.2f}")

    # pump and pfd offset over the window, nominal and with fixed-seed mismatch
    jobs = [("benches/decks/cp_offset.sp", f"offset_v{vctrl:.2f}_s{seed}",
             {"vctrl": vctrl, "skew": "50p", "mismatch": int(seed > 0)} | ({"header": bench.context.seeded_header(seed)} if seed else {}))
            for vctrl in (WINDOW[0], VMID, WINDOW[1]) for seed in range(OFFSET_SEEDS + 1)]
    offsets = [result["offset_ps"] for result in bench.many(jobs)]
    nominal = offsets[::OFFSET_SEEDS + 1]
    print(f"pump_offset_low_ps = {nominal[0]:.2f}")
    print(f"pump_offset_mid_ps = {nominal[1]:.2f}")
    print(f"pump_offset_high_ps = {nominal[2]:.2f}")
    worst = max(map(abs, offsets))
    print(f"pump_offset_worst_ps = {worst:.2f}")
    print(f"static_phase_error_ps = {max(worst, abs(settle['settled_error_s']) * 1e12):.2f}")

    # ten cycles at n = 16 on transistors, started in lock
    locked = locked_run(bench, high_code, v16)
    counted = set(locked["counts"]) == {16}
    print(f"count_n16_min = {min(locked['counts'])}")
    print(f"count_n16_max = {max(locked['counts'])}")
    print(f"corrections_judged = {locked['judged']}")
    print(f"correction_right = {int(locked['right_sign'])}")
    print(f"power_mw = {locked['power'] * 1e3:.3f}")

    print(f"locked = {int(settled and counted and locked['right_sign'])}")
    print(f"settling_behavioural = {int(split)}")
    print(f"settle_cpu_minutes = {bench.context.cpu['settle'] / 60:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def control_fields(code, ratio):
    fields = {f"b{index}": value for index, value in bits(code, 4).items()}
    return fields | {f"r{index}": value for index, value in bits(ratio, 3).items()}


def core(split, vdd, fit=None, ratio=0):
    """The instance lines of the settling deck, and the name of its fb node. The whole ip's ring
    starts at time 0 from the snapshot that its start switches hold."""
    if not split:
        start = " ".join(f"v(xip.n{index})={0 if index < 4 else vdd}" for index in range(8))
        return ("xip vdd 0 ref en_bias en_ring rstn preset b0 b1 b2 b3 r0 r1 r2 p0 p1 p2 p3 p4 p5 p6 p7 wide vctrl laoquad\n"
                + "\n".join(f"cp{index} p{index} 0 100f" for index in range(8)) + f"\n.ic {start}"), "v(xip.fb)"
    f0, slope, curve = fit
    return (f"xip vdd 0 ref en_bias rstn preset wide vctrl fb laoquad_split f0={f0:.6g} kvco1={slope:.6g} kvco2={curve:.6g} "
            f"vcenter={VMID} n={12 + ratio} tdelay=0"), "v(fb)"


def two_pass(bench, name, fields, fb, lead, length, probes, release=None):
    """Find the first fb edge after the divider's reset with the reference off, then run again
    with the reference's first edge `lead` before it, for `length` after that edge. With a
    release time, preset holds vctrl at vmid until that long before the first reference edge."""
    held = "dc {vdd}" if release is not None else "dc 0"
    bench.run("benches/decks/loop_settle.sp", f"{name}_find", **fields, preset=held, refdelay="1", stop="60n",
              output=f"{name}_find.txt", probes=fb)
    wave = vectors(bench.file(f"{name}_find.txt"))
    edges = [edge for edge in measure.crossings(wave["time"], wave[fb], bench.context.vdd / 2) if edge > 12e-9]
    if not edges:
        raise SimulationError(f"{name}: no fb edge after the divider's reset")
    start = edges[0] - lead
    if release is not None:
        held = f"pwl 0 {{vdd}} {start - release:.6g} {{vdd}} {start - release + 50e-12:.6g} 0"
    bench.run("benches/decks/loop_settle.sp", name, **fields, preset=held, refdelay=f"{start:.6g}", stop=f"{start + length:.6g}",
              output=f"{name}.txt", probes=probes)
    return vectors(bench.file(f"{name}.txt")), start


def settle_run(bench, code, fit, split, name="settle"):
    instance, fb = core(split, bench.context.vdd, fit)
    # 50 steps a ring cycle, or 1/500 of a reference cycle for the behavioural oscillator's integrators
    step = 1 / (500 * FREF) if split else 1 / (50 * 12 * FREF)
    fields = control_fields(code, 0) | {"core": instance, "step": f"{step:.3g}", "initial": ""}
    probes = f"v(ref) {fb} v(vctrl)"
    wave, start = two_pass(bench, name, fields, fb, SETTLE_PHASE_ERROR, SETTLE_LENGTH, probes, release=1e-9)
    locked, figures = measure.settling(wave["time"], wave["v(ref)"], wave[fb], bench.context.vdd / 2, FREF,
                                       LOCK_WINDOW, LOCK_TOLERANCE, HOLD)
    edges, errors = measure.phase_errors(wave["time"], wave["v(ref)"], wave["time"], wave[fb], bench.context.vdd / 2)
    figures["settled_error_s"], figures["tail_s"] = measure.settled_error(edges, errors, edges[-1] - TAIL)
    return locked, figures


def locked_run(bench, code, vctrl):
    instance, fb = core(False, bench.context.vdd)
    fields = control_fields(code, 4) | {"core": instance, "step": f"{1 / (50 * 16 * FREF):.3g}", "initial": f".ic v(vctrl)={vctrl:.4f}"}
    probes = f"v(ref) {fb} v(p0) v(xip.up) v(xip.dn) i(vsupply)"
    wave, start = two_pass(bench, "locked", fields, fb, LOCKED_OFFSET, (LOCKED_CYCLES + 0.5) / FREF, probes)
    level = bench.context.vdd / 2
    found = measure.locked_cycles(wave["time"], wave["v(ref)"], wave[fb], wave["v(p0)"], wave["v(xip.up)"], wave["v(xip.dn)"],
                                  level, start, LOCKED_CYCLES, FREF)
    found["power"] = measure.average_power(wave["time"], wave["i(vsupply)"], bench.context.vdd, start, start + LOCKED_CYCLES / FREF)
    return found


def deck(arguments):
    name = arguments.template.rsplit("/", 1)[-1].removesuffix(".sp")
    context = Context(arguments.corner, name)
    values = dict(item.split("=", 1) for item in arguments.values)
    for key, value in context.run(arguments.template, name, **values).items():
        print(f"{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run in (("blocks", blocks), ("loop", loop)):
        one = commands.add_parser(name)
        one.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"], help="hand runs only; signoff sets the corner")
        one.add_argument("--workers", type=int, default=2)
        one.set_defaults(run=run)
    one = commands.add_parser("deck", help="run one deck of benches/decks by hand")
    one.add_argument("template")
    one.add_argument("values", nargs="*", help="NAME=VALUE for the deck's $NAME fields")
    one.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    one.set_defaults(run=deck)
    words = sys.argv[1:]
    if "--corner" in words[:-1]:
        # options may follow the deck's fields
        at = words.index("--corner")
        words = words[:1] + words[at:at + 2] + words[1:at] + words[at + 2:]
    arguments = parser.parse_args(words)
    try:
        arguments.run(arguments)
    except (SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Tuning, block characterisation, the closed loop and the offset under mismatch (signoff benches tuning, bank, blocks, loop and offset)."""

import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
from spice import ROOT, Context, SimulationError, vectors

sys.path.insert(0, str(ROOT))

FREF = 50e6
WINDOW = (0.50, 1.20)
REACH = (0.55, 1.15)
BANK_BITS = 5
CODES = range(2 ** BANK_BITS)
MIDDLE_CODE = 2 ** (BANK_BITS - 1)
RATIOS = range(5)
TEMPERATURES = (-40, 27, 125)

# every ring run holds the ring at its dc point with en_ring low and releases it at RELEASE; the
# starving gates and the ring's frequency settle within 0.1 % by about 45 ns after it
RELEASE = 2e-9

# band stepping: a step to a slower band pulls the starving gates for tens of ns (-0.25 % after one
# code, -1.3 % after eight), while a step to a faster band moves them by under 0.1 %, so the codes
# run from slow to fast and each band is read over its last 5.5 ns
SETTLE = 60e-9
START_LENGTH = 80e-9
# the start-up run's 5 ns pulse of en_ring, and its release after it
START_PULSE = 4e-9
RING_NODES = [f"n{index}" for index in range(8)]
START_RELEASE = 30e-9
# the loop decks release the divider's reset once the ring runs within 0.1 % of its frequency
DIVIDER_RESET = 50e-9
SLOT = 8e-9
SLOW_SLOT = 12e-9
SLOT_LEAD = 2.5e-9
# the supply step at fixed vctrl (finding 35 of the design review): 1.80 to 1.75 V at tt in 1 ns
SUPPLY_STEP = 0.05
# the same step while locked, outside CI: at 1.2 us of the run, its phase error judged from 2 us
# after it against 100 ps, and no 8 consecutive cycles of wide, which the logic reads as lost lock
SUPPLY_LOCKED_STEP = 1.2e-6
SUPPLY_LOCKED_LATE = 2e-6
SUPPLY_LOCKED_ERROR = 100e-12
# DROP_CYCLES of rtl/lock_detect.sv
LOCK_DROP_CYCLES = 8

WIDE_SKEWS_NS = (0.0, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 2.0)
SETTLE_PHASE_ERROR = 2e-9
LOCK_TOLERANCE = 1e-3
HOLD = 1e-6
# the settled error's fit window: the tail follows the filter zero (R·C1 near 1 µs), and a fit
# over less than about three of its time constants extrapolates it tens of ps away
TAIL = 3e-6
SETTLE_LENGTH = 5e-6
LOCKED_CYCLES = 10
# the locked runs start this close to their lock point, fb late so that the first comparison asks
# for up
LOCKED_ERROR = 10e-12
# the ring is still 0.3 % slow 30 ns after its release and 0.02 % slow 100 ns after it (tt, fixed
# vctrl), so the locked runs release their divider later than the other runs and take the ring's
# settled frequency from three windows before that; the find run's reference gives one edge
# LOCKED_REF after the divider's reset, to time the reference buffer; the first fb edge comes
# 8.9 to 9.1 ns after the reset at tt, ss and ff, about 6 ns ahead of it
LOCKED_RESET = 100e-9
LOCKED_WINDOWS = (40e-9, 60e-9, 80e-9, LOCKED_RESET)
LOCKED_REF = 15e-9
# the band search reads codes 31, 16 and 0, then the codes around each target's deciding pair in
# one more run, because the fill from those three codes was at most a code off at tt, ss and ff;
# two further runs are left for a pair that is further off
SEARCH_RUNS = 4


def bits(code, width=BANK_BITS):
    return [(code >> index) & 1 for index in range(width)]


def bank_ports():
    return " ".join(f"b{index}" for index in range(BANK_BITS))


def ring_step(context):
    """Maximum time step: a 50th of the fastest ring period that the corner reaches."""
    return {"ff": 11e-12, "ss": 18e-12}.get(context.process, 14e-12)


class Bench:
    """A corner's runs, a few at a time, each in its own deck and log."""

    def __init__(self, name, corner=None, workers=2):
        self.context = Context(corner, name)
        self.workers = workers
        self.pool = ThreadPoolExecutor(workers)
        self.first_edge = {}
        self.vmid = {}

    def run(self, template, name, **fields):
        return self.context.run(template, name, **fields)

    def start(self, jobs):
        """Queue jobs [(template, name, fields)] behind those already queued; returns their futures."""
        return [self.pool.submit(self.run, template, name, **fields) for template, name, fields in jobs]

    def wait(self, futures):
        """The figures of started jobs in order; a failed run cancels every job still queued."""
        try:
            return [future.result() for future in futures]
        except BaseException:
            self.pool.shutdown(wait=False, cancel_futures=True)
            raise

    def many(self, jobs):
        """jobs: [(template, name, fields)]; returns their figures in order."""
        return self.wait(self.start(jobs))

    def file(self, name):
        return self.context.folder / name


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


# band stepping

def slot_length(code):
    """8 ns a band, 12 ns for the slower half, which runs down to about 230 MHz at ss and needs
    two whole cycles after the lead."""
    return SLOW_SLOT if code >= len(CODES) // 2 else SLOT


def slot_starts(sequence):
    starts, moment = [], SETTLE
    for code in sequence:
        starts.append(moment)
        moment += slot_length(code)
    return starts, moment


def band_sources(sequence, vdd):
    """PWL sources that step the band code through `sequence`, one slot each after SETTLE."""
    lines = []
    starts, _ = slot_starts(sequence)
    for bit in range(BANK_BITS):
        points, level = ["0 0"], 0
        for slot, code in enumerate(sequence):
            moment = starts[slot]
            value = (code >> bit) & 1
            if slot == 0:
                level = value
                points = [f"0 {value * vdd:.4g}"]
                continue
            points += [f"{moment:.6g} {level * vdd:.4g}", f"{moment + 50e-12:.6g} {value * vdd:.4g}"]
            level = value
        lines.append(f"vb{bit} b{bit}_in 0 pwl " + " ".join(points))
        lines.append(f"rb{bit} b{bit} b{bit}_in 1k")
    return "\n".join(lines)


def stepped_job(bench, name, vctrl, sequence, temp=None):
    """A run of the ring at one forced vctrl (None: vctrl tied to vmid) through every code of sequence."""
    context = bench.context
    _, stop = slot_starts(sequence)
    fields = {
        "vctrl": "0" if vctrl is None else f"{vctrl:.4f}",
        "vctrlfrom": "vmid" if vctrl is None else "0",
        "bandsources": band_sources(sequence, context.vdd),
        "bankports": bank_ports(),
        "step": f"{ring_step(context):.3g}",
        "stop": f"{stop:.6g}",
        "settle": f"{SETTLE:.6g}",
        "output": f"{name}.txt",
        "templine": "" if temp is None else f".temp {temp}",
        "supply": "dc {vdd}",
        "powerto": f"{stop:.6g}",
    } | release_fields()
    return ("benches/decks/tuning_steps.sp", name, fields)


def supply_step_job(bench, vctrl):
    """The ring in the middle band at a fixed vctrl for two slots, its supply stepped down by
    SUPPLY_STEP in 1 ns at the end of the first: the step is far faster than the gate filters."""
    template, name, fields = stepped_job(bench, "supply_step", vctrl, [MIDDLE_CODE, MIDDLE_CODE])
    moment, vdd = slot_starts([MIDDLE_CODE])[1], bench.context.vdd
    fields["supply"] = f"pwl 0 {vdd:.4g} {moment:.6g} {vdd:.4g} {moment + 1e-9:.6g} {vdd - SUPPLY_STEP:.4g}"
    fields["powerto"] = f"{moment:.6g}"
    return template, name, fields


def step_response_pct(edges, sequence):
    """The frequency's change in percent from the first slot of a stepped run to its second,
    each read over the slot after its lead, as read_stepped reads a band."""
    begins, end = slot_starts(sequence)
    if len(begins) != 2:
        raise ValueError("a step response needs two slots")
    before, after = measure.slot_frequencies(edges, [begin + SLOT_LEAD for begin in begins], [begins[1], end])
    return 100 * (after / before - 1)


def read_supply_step(bench):
    wave = vectors(bench.file("supply_step.txt"))
    edges = measure.crossings(wave["time"], wave["v(p0)"], (bench.context.vdd - SUPPLY_STEP / 2) / 2)
    return step_response_pct(edges, [MIDDLE_CODE, MIDDLE_CODE])


def release_fields(moment=RELEASE):
    return {"release": f"{moment:.6g}", "releasedone": f"{moment + 50e-12:.6g}"}


def read_stepped(bench, name, sequence):
    """{code: Hz} of a stepped run; the run's first phase-0 edge and its vmid are kept on the bench."""
    wave = vectors(bench.file(f"{name}.txt"))
    edges = measure.crossings(wave["time"], wave["v(p0)"], bench.context.vdd / 2)
    begins, end = slot_starts(sequence)
    bench.vmid[name] = measure.settled_level(wave["time"], wave["v(vmid)"], SETTLE)
    starts = [begin + SLOT_LEAD for begin in begins]
    stops = [*begins[1:], end]
    found = measure.slot_frequencies(edges, starts, stops)
    bench.first_edge[name] = float(edges[0]) - RELEASE if len(edges) else math.inf
    return dict(zip(sequence, found))


def stepped(bench, runs):
    """runs: [(name, vctrl, sequence, temp)]; returns [{code: Hz}] in order."""
    bench.many([stepped_job(bench, name, vctrl, sequence, temp) for name, vctrl, sequence, temp in runs])
    return [read_stepped(bench, name, sequence) for name, _, sequence, _ in runs]


def steps_per_cycle(bench, fastest):
    return 1 / (fastest * ring_step(bench.context))


# tuning

def tuning(arguments):
    bench = Bench("tuning", arguments.corner, 3)
    codes = sorted(CODES, reverse=True)
    runs = [("steps_low", WINDOW[0], codes, None), ("steps_mid", None, codes, None), ("steps_high", WINDOW[1], codes, None)]
    steps = bench.start([stepped_job(bench, *run) for run in runs])

    # the pump's ripple at the window's ends waits for a free worker, and at vmid for the middle run
    def ripple_job(label, vctrl):
        return ("benches/decks/cp_ripple.sp", f"cp_ripple_{label}", {"vctrl": f"{vctrl:.4f}", "pulse": "0.4n",
                                                                     "output": f"ripple_{label}.txt"})

    ripples = bench.start([ripple_job("low", WINDOW[0]), ripple_job("high", WINDOW[1])])
    bench.wait(steps[1:2])
    middle = read_stepped(bench, "steps_mid", codes)
    vmid = bench.vmid["steps_mid"]
    points = (WINDOW[0], vmid, WINDOW[1])
    ripples = dict(zip(("low", "high", "mid"), ripples + bench.start([ripple_job("mid", vmid)])))
    bench.wait(steps)
    low, high = (read_stepped(bench, name, codes) for name in ("steps_low", "steps_high"))
    bands = [(low[code], high[code]) for code in CODES]
    print(f"vmid_v = {vmid:.4f}")
    for code in CODES:
        print(f"band{code}_low_mhz = {low[code] / 1e6:.2f}")
        print(f"band{code}_mid_mhz = {middle[code] / 1e6:.2f}")
        print(f"band{code}_high_mhz = {high[code] / 1e6:.2f}")
    print(f"range_low_mhz = {measure.range_low(bands) / 1e6:.2f}")
    print(f"range_high_mhz = {measure.range_high(bands) / 1e6:.2f}")
    print(f"band_overlap_pct = {measure.band_overlap_pct(bands):.2f}")
    print(f"band_step_max_pct = {100 * measure.largest_step(middle[code] for code in CODES):.2f}")
    reach = [min(middle[code] / low[code], high[code] / middle[code]) - 1 for code in CODES]
    print(f"window_reach_min_pct = {100 * min(reach):.2f}")
    print(f"steps_per_cycle_min = {steps_per_cycle(bench, max(high.values())):.1f}")

    # pump ripple at each point of the window against every band's gain there
    fits = {code: measure.fit_tuning(points, [low[code], middle[code], high[code]], vmid) for code in codes}
    spurs = []
    for label, vctrl in zip(("low", "mid", "high"), points):
        ripple, = bench.wait([ripples[label]])
        wave = vectors(bench.file(f"ripple_{label}.txt"))
        kvcos = [f0 * (slope + 2 * curve * (vctrl - vmid)) for f0, slope, curve in fits.values()]
        spurs.append(measure.worst_spur(wave["time"], wave["v(vctrl)"], FREF, kvcos))
        print(f"ripple_{label}_mv = {ripple['ripple_mv']:.4f}")
    print(f"ref_spur_dbc = {max(spurs):.2f}")
    print(f"figures from the schematic at corner {bench.context.corner}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


# bank

def bank(arguments):
    """Each bit's step at vmid: the codes on both sides of every carry, in one run."""
    bench = Bench("bank", arguments.corner, 1)
    sequence = [0]
    for bit in range(BANK_BITS):
        sequence += [code for code in ((1 << bit) - 1, 1 << bit) if code not in sequence]
    sequence = sorted({*sequence, max(CODES)}, reverse=True)
    found, = stepped(bench, [("bank_steps", None, sequence, None)])
    for code in sorted(sequence):
        print(f"bank_code{code}_mhz = {found[code] / 1e6:.2f}")
    figures = measure.bank_figures({code: found[code] for code in sequence}, BANK_BITS)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


# loop gain

GAIN_LEVELS = (WINDOW[0], None, WINDOW[1])
GAIN_CODES = [max(CODES), MIDDLE_CODE, 0]


def gain_jobs(bench):
    """The fastest, middle and slowest bands at the window's ends and at vmid, one run a level."""
    return [stepped_job(bench, f"gain_{index}", vctrl, GAIN_CODES) for index, vctrl in enumerate(GAIN_LEVELS)]


def read_gains(bench):
    """[{code: Hz}] at the window's low end, vmid and high end, vmid, and each band's window gains."""
    curves = [read_stepped(bench, f"gain_{index}", GAIN_CODES) for index in range(len(GAIN_LEVELS))]
    vmid = bench.vmid["gain_1"]
    points = (WINDOW[0], vmid, WINDOW[1])
    gains = {code: measure.window_gains(points, [curve[code] for curve in curves], vmid, WINDOW) for code in GAIN_CODES}
    return curves, vmid, gains


def pump_jobs(points):
    return [("benches/decks/cp_currents.sp", f"cp_v{vctrl:.2f}", {"vctrl": vctrl}) for vctrl in points]


def loop_spread(currents, lpf, gains):
    """Least and greatest bandwidth, worst peaking and least phase margin of the loop over every
    pump current, every Kvco/f and every ratio, kvco taken at lock (f = N fref)."""
    from model import loop as loop_model

    r, c1, c2 = lpf["lpf_r_kohm"] * 1e3, lpf["lpf_c1_pf"] * 1e-12, lpf["lpf_c2_pf"] * 1e-12
    cases = [loop_model.loop_figures(current, r, c1, c2, gain * (12 + ratio) * FREF, 12 + ratio)
             for current in currents for gain in gains for ratio in RATIOS]
    return {"bandwidth_min_mhz": min(case["bandwidth_mhz"] for case in cases),
            "bandwidth_max_mhz": max(case["bandwidth_mhz"] for case in cases),
            "peaking_db": max(case["peaking_db"] for case in cases),
            "phase_margin_min_deg": min(case["phase_margin_deg"] for case in cases)}


def gain(arguments):
    """The loop's bandwidth and peaking from the pump, the filter and the ring's gain alone."""
    bench = Bench("gain", arguments.corner, 3)
    waiting = bench.start(gain_jobs(bench))
    lpf = bench.start([("benches/decks/lpf_ac.sp", "lpf_ac", {})])
    bench.wait(waiting[1:2])
    read_stepped(bench, "gain_1", GAIN_CODES)
    vmid = bench.vmid["gain_1"]
    pumps = bench.start(pump_jobs((WINDOW[0], vmid, WINDOW[1])))
    bench.wait(waiting)
    curves, vmid, gains = read_gains(bench)
    pump = bench.wait(pumps)
    lpf, = bench.wait(lpf)
    print(f"vmid_v = {vmid:.4f}")
    for code in GAIN_CODES:
        print(f"band{code}_mid_mhz = {curves[1][code] / 1e6:.2f}")
        print(f"kvco_over_f_band{code}_min_per_v = {min(gains[code]):.4f}")
    currents = [(result["iup_ua"] + result["idn_ua"]) / 2 * 1e-6 for result in pump]
    for label, current in zip(("low", "mid", "high"), currents):
        print(f"pump_{label}_ua = {current * 1e6:.3f}")
    spread = loop_spread(currents, lpf, [value for values in gains.values() for value in values])
    for name, value in spread.items():
        print(f"{name} = {value:.4f}")
    print(f"figures from the model on the schematic's pump and filter and the ring at corner {bench.context.corner}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


# blocks

def blocks(arguments):
    # six workers: the gain, drift and start-up runs first, then the two ISF runs, the longest,
    # as soon as the gain curves are read
    bench = Bench("blocks", arguments.corner, 6)
    context = bench.context

    # gain across the window in the fastest, middle and slowest bands, with the ring's drift and
    # start-up at other temperatures beside it; the runs that need the gain curves are queued
    # ahead of the rest once these are read, the kicked isf runs first
    others = [temp for temp in TEMPERATURES if abs(temp - context.temp) > 1]
    start_ends = (min(TEMPERATURES), max(TEMPERATURES))
    # a start-up run ends in the middle band at vmid, so it is the drift run at its own temperature
    drift_runs = [temp for temp in others if temp not in start_ends]
    waiting = bench.start(gain_jobs(bench))
    ring_runs = [stepped_job(bench, f"drift_t{temp}", None, [MIDDLE_CODE], temp) for temp in drift_runs]
    ring_runs += [ring_start_job(bench, temp) for temp in start_ends]
    ring_results = dict(zip((name for _, name, _ in ring_runs), bench.start(ring_runs)))
    bench.wait(waiting)
    curves, vmid, slopes = read_gains(bench)
    points = (WINDOW[0], vmid, WINDOW[1])
    print(f"vmid_v = {vmid:.4f}")
    for code in GAIN_CODES:
        fit = measure.fit_tuning(points, [curve[code] for curve in curves], vmid)
        print(f"band{code}_mid_mhz = {curves[1][code] / 1e6:.2f}")
        print(f"kvco_over_f_band{code}_per_v = {fit[1]:.4f}")
    every = [slope for values in slopes.values() for slope in values]
    print(f"kvco_over_f_min_per_v = {min(every):.4f}")
    print(f"kvco_over_f_max_per_v = {max(every):.4f}")
    fastest = curves[2][0]

    # the kicked isf runs, divider and pump need the gain curves
    from model import noise_budget

    band_fields = {f"b{index}": value for index, value in enumerate(bits(MIDDLE_CODE))}
    isf_plan = noise_budget.isf_plan(context, band_fields, curves[1][MIDDLE_CODE])
    jobs = isf_plan["jobs"] + [supply_step_job(bench, vmid)]
    jobs += [("benches/decks/div_count.sp", f"div_r{ratio}", {"freq": f"{fastest:.6g}", "ratio": ratio}) for ratio in RATIOS]
    jobs += pump_jobs(points)

    # phase detector, filter, bias and preset; the phase detector and vtoi's start-up also at the
    # temperature ends that the corner does not run at
    temperature_ends = [temp for temp in (min(TEMPERATURES), max(TEMPERATURES)) if abs(temp - context.temp) > 1]
    jobs += [("benches/decks/pfd_skew_steps.sp", "pfd_skews", pfd_fields())]
    jobs += [("benches/decks/pfd_skew_steps.sp", f"pfd_skews_{temperature_label(temp)}", pfd_fields(temp)) for temp in temperature_ends]
    jobs += [("benches/decks/vtoi_startup.sp", "vtoi_startup", {"templine": ""})]
    jobs += [("benches/decks/vtoi_startup.sp", f"vtoi_startup_{temperature_label(temp)}", {"templine": f".temp {temp}"})
             for temp in temperature_ends]
    jobs += [("benches/decks/cp_preset.sp", "cp_preset", {}), ("benches/decks/bias_startup.sp", "bias_startup", {}),
             ("benches/decks/lpf_ac.sp", "lpf_ac", {})]
    results = dict(zip((name for _, name, _ in jobs), bench.many(jobs)))
    results |= dict(zip(ring_results, bench.wait(ring_results.values())))

    # drift at fixed band and vctrl over temperature; the corner's own temperature is read above
    drift = {temp: read_stepped(bench, f"drift_t{temp}", [MIDDLE_CODE])[MIDDLE_CODE] for temp in drift_runs}
    starts = {temp: read_ring_start(bench, temp, results[f"ring_start_{temperature_label(temp)}"]) for temp in start_ends}
    drift |= {temp: starts[temp]["drift_hz"] for temp in others if temp not in drift_runs}
    drift[context.temp] = curves[1][MIDDLE_CODE]
    centre = drift[min(drift, key=lambda temp: abs(temp - 27))]
    drift_pct = {temp: 100 * (drift[temp] / centre - 1) for temp in sorted(drift)}
    for temp, value in drift_pct.items():
        print(f"drift_{temperature_label(temp)}_pct = {value:.2f}")
    print(f"drift_pct = {max(map(abs, drift_pct.values())):.2f}")

    pump = [results[f"cp_v{vctrl:.2f}"] for vctrl in points]
    lpf, bias, vtoi, preset, pfd = (results[name] for name in ("lpf_ac", "bias_startup", "vtoi_startup", "cp_preset", "pfd_skews"))
    dividers = [results[f"div_r{ratio}"] for ratio in RATIOS]
    pfd_ends = [results[f"pfd_skews_{temperature_label(temp)}"] for temp in temperature_ends]
    vtoi_ends = [results[f"vtoi_startup_{temperature_label(temp)}"] for temp in temperature_ends]
    icp = (pump[1]["iup_ua"] + pump[1]["idn_ua"]) / 2 * 1e-6
    print(f"pump_up_ua = {pump[1]['iup_ua']:.3f}")
    print(f"pump_down_ua = {pump[1]['idn_ua']:.3f}")
    print(f"pump_mismatch_pct = {max(abs(result['mismatch_pct']) for result in pump):.3f}")
    print(f"pump_leak_na = {max(abs(result['leak_na']) for result in pump):.3f}")
    print(f"lpf_r_kohm = {lpf['lpf_r_kohm']:.3f}")
    print(f"lpf_c1_pf = {lpf['lpf_c1_pf']:.3f}")
    print(f"lpf_c2_pf = {lpf['lpf_c2_pf']:.3f}")
    print(f"bias_startup_ns = {bias['bias_startup_ns']:.2f}")
    print(f"vtoi_settle_ns = {vtoi['vtoi_settle_ns']:.2f}")
    print(f"vtoi_bypass_off_ns = {vtoi['bypass_off_ns']:.2f}")
    for temp, figures in zip(temperature_ends, vtoi_ends):
        print(f"vtoi_settle_{temperature_label(temp)}_ns = {figures['vtoi_settle_ns']:.2f}")
        print(f"vtoi_bypass_off_{temperature_label(temp)}_ns = {figures['bypass_off_ns']:.2f}")
    print(f"vtoi_settle_max_ns = {max(figures['vtoi_settle_ns'] for figures in [vtoi, *vtoi_ends]):.2f}")
    print(f"preset_settle_ns = {preset['preset_settle_ns']:.2f}")
    for temp, found in starts.items():
        label = temperature_label(temp)
        print(f"ring_start_{label}_ns = {found['start_s'] * 1e9:.2f}")
        print(f"ring_start_{label}_mhz = {found['final_hz'] / 1e6:.2f}")
        print(f"ring_held_{label}_ua = {found['held_a'] * 1e6:.3f}")
        print(f"held_dummy_{label}_ua = {found['dummy_a'] * 1e6:.1f}")
        print(f"fixed_gate_step_{label}_mv = {found['gate_step_mv']:.3f}")
        print(f"held_node_{label}_pct = {found['held_node_pct']:.2f}")
    print(f"fixed_gate_step_mv = {max(found['gate_step_mv'] for found in starts.values()):.3f}")
    print(f"supply_step_pct = {read_supply_step(bench):.3f}")
    # power by source in the middle band at vmid, the supply-step run's first slot
    for source in ("ring", "vtoi", "bias", "buffers"):
        print(f"{source}_power_band{MIDDLE_CODE}_mw = {results['supply_step'][f'{source}_power_mw']:.3f}")
    print(f"held_node_pct = {max(found['held_node_pct'] for found in starts.values()):.2f}")
    print(f"ring_start_ns = {max(found['start_s'] for found in starts.values()) * 1e9:.2f}")
    print(f"ring_held_ua = {max(found['held_a'] for found in starts.values()) * 1e6:.3f}")
    # the model's ring runs this long after en_ring rises
    bench.ring_startup = max(found["start_s"] for found in starts.values())
    print(f"ring_startup_ns = {bench.ring_startup * 1e9:.2f}")
    wide = pfd_thresholds(pfd)
    for name, value in wide.items():
        print(f"{name} = {value:.2f}")
    thresholds = [wide["wide_late_threshold_ps"], wide["wide_early_threshold_ps"]]
    for temp, figures in zip(temperature_ends, pfd_ends):
        other = pfd_thresholds(figures)
        label = temperature_label(temp)
        for side in ("late", "early"):
            print(f"wide_{side}_threshold_{label}_ps = {other[f'wide_{side}_threshold_ps']:.2f}")
            thresholds.append(other[f"wide_{side}_threshold_ps"])
        print(f"reset_pulse_{label}_ps = {other['reset_pulse_ps']:.2f}")
    low, high = measure.threshold_span(thresholds)
    print(f"wide_threshold_min_ps = {low:.2f}")
    print(f"wide_threshold_max_ps = {high:.2f}")
    wrong = sum(not abs(result["div_ratio"] - (12 + ratio)) <= 0.01 for ratio, result in zip(RATIOS, dividers))
    print(f"div_test_mhz = {fastest / 1e6:.1f}")
    print(f"div_wrong_ratios = {wrong}")

    # the loop over every band and ratio, each ratio with its own kvco, and the pump current
    # wherever in the window the band locks
    currents = [(result["iup_ua"] + result["idn_ua"]) / 2 * 1e-6 for result in pump]
    for name, value in loop_spread(currents, lpf, every).items():
        print(f"{name} = {value:.4f}")
    r, c1, c2 = lpf["lpf_r_kohm"] * 1e3, lpf["lpf_c1_pf"] * 1e-12, lpf["lpf_c2_pf"] * 1e-12
    # phase noise and jitter, an estimate from the ring's isf and device noise in the middle band
    middle_fit = measure.fit_tuning(points, [curve[MIDDLE_CODE] for curve in curves], vmid)
    print(f"kvco2_band{MIDDLE_CODE}_per_v2 = {middle_fit[2]:.4f}")
    nominal = {"icp": icp, "r": r, "c1": c1, "c2": c2, "kvco_hz_per_v": middle_fit[1] * 14 * FREF, "n": 14}
    noise = noise_budget.estimate(context, band_fields, nominal, ring_hz=curves[1][MIDDLE_CODE],
                                  pump_on=wide["reset_pulse_ps"] * 1e-12, isf=noise_budget.read_isf(context, isf_plan))
    for name, value in noise.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.4g}")

    # cold start with the band search, from this run's figures; the bank is 1/f linear in the code
    table = measure.bank_table({code: curves[1][code] for code in GAIN_CODES}, max(CODES))
    settling = start_up(bench.ring_startup * 1e9, bias["bias_startup_ns"], vtoi["vtoi_settle_ns"], preset["preset_settle_ns"])
    drift_per_c = drift_slope(drift_pct)
    parameters = model_parameters(context, vmid, table, middle_fit, pump[1], lpf, wide, settling, drift_per_c)
    cold = cold_starts(bench, parameters)
    for name, value in cold.items():
        print(f"{name} = {value:.4g}")
    for name, value in temperature_reach(table, middle_fit, vmid, drift_per_c, context.temp).items():
        print(f"{name} = {value:.4g}")
    print(f"figures from the schematic at corner {context.corner}; bandwidth, peaking, lock time and reach from the model")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def ring_start_job(bench, temp):
    """The ring released from its dc hold at the middle band and vmid, at one temperature."""
    name = f"ring_start_{temperature_label(temp)}"
    stop = START_RELEASE + START_LENGTH
    held = [f"meas tran held_{node} find v({node}) at={START_PULSE / 2:.6g}" for node in RING_NODES]
    held.append("print " + " ".join(f"held_{node}" for node in RING_NODES))
    fields = {"step": f"{ring_step(bench.context):.3g}", "stop": f"{stop:.6g}", "tail": f"{stop - 20e-9:.6g}",
              "heldat": f"{START_PULSE / 2:.6g}", "output": f"{name}.txt", "templine": f".temp {temp}",
              "pulse": f"{START_PULSE:.6g}", "pulseup": f"{START_PULSE + 50e-12:.6g}",
              "pulseend": f"{START_PULSE + 5e-9:.6g}", "pulsedown": f"{START_PULSE + 5.05e-9:.6g}",
              "heldnodes": "\n".join(held)}
    return ("benches/decks/ring_start.sp", name, fields | release_fields(START_RELEASE))


def drift_window(release, stop):
    """(start, stop) in a run released at `release` of the window in which a drift run, released
    at RELEASE, reads the middle band; the run must last until its end."""
    lead = SETTLE - RELEASE
    window = (release + lead + SLOT_LEAD, release + lead + slot_length(MIDDLE_CODE))
    if window[1] > stop:
        raise ValueError(f"the run stops at {stop * 1e9:.1f} ns, before the drift window ends at {window[1] * 1e9:.1f} ns")
    return window


def start_run_frequency(wave, vdd):
    """The middle band's frequency in a ring_start run's waves, read on p0 as a drift run reads
    it, over the same window after the release. After its en_ring pulse this run reads up to 70 ppm
    faster than a drift run of its own."""
    edges = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2)
    start, stop = drift_window(START_RELEASE, START_RELEASE + START_LENGTH)
    return measure.slot_frequencies(edges, [start], [stop])[0]


def read_ring_start(bench, temp, figures):
    """Start time after release, final frequency, the middle band's frequency in a drift run's
    window and held ring current of one ring_start run."""
    wave = vectors(bench.file(f"ring_start_{temperature_label(temp)}.txt"))
    for name in ("ring_held_ua", "dummy_ua", "vpg_held", "vng_held", "fixed_gate_step_mv", *(f"held_{node}" for node in RING_NODES)):
        if name not in figures:
            raise SimulationError(f"ring_start at {temp} C printed no {name}")
    vdd = bench.context.vdd
    # while held the starving gates must sit at the rails, or the ring is not really held
    if figures["vpg_held"] < vdd - 0.01 or figures["vng_held"] > 0.01:
        raise SimulationError(f"ring_start at {temp} C: vpg {figures['vpg_held']:.3f} V and vng "
                              f"{figures['vng_held']:.3f} V while held, not at the rails")
    start, final = measure.ring_start(wave["time"], wave["v(n0)"], wave["v(n4)"], vdd / 2, START_RELEASE)
    return {"start_s": start, "final_hz": final, "drift_hz": start_run_frequency(wave, vdd), "held_a": figures["ring_held_ua"] * 1e-6,
            "gate_step_mv": figures["fixed_gate_step_mv"], "held_node_pct": held_node_pct(figures, vdd),
            "dummy_a": figures["dummy_ua"] * 1e-6}


def held_node_pct(figures, vdd):
    """The held ring node farthest from its rail, as a share of the supply: n0 to n3 are held
    low and n4 to n7 high."""
    return 100 * max(figures[f"held_{node}"] if index < 4 else vdd - figures[f"held_{node}"]
                     for index, node in enumerate(RING_NODES)) / vdd


def cold_starts(bench, parameters):
    """Enable to lock with the band search at every ratio; the worst ratio's time is the row's."""
    from model import run as model_run

    folder = bench.context.folder / "model"
    compiled = model_run.compile_model(folder)
    found = {}
    with ThreadPoolExecutor(bench.workers) as pool:
        futures = [pool.submit(model_run.run_model, folder / f"cold_n{12 + ratio}",
                               parameters | {"ratio_code": ratio, "auto_relock": 1}, "cold_start", compiled) for ratio in RATIOS]
    for ratio, future in zip(RATIOS, futures):
        result = future.result()
        found[f"cold_n{12 + ratio}_band"] = result["band"]
        found[f"cold_n{12 + ratio}_us"] = result["lock_time_us"] if result["locked"] else math.inf
    found["lock_time_us"] = max(value for name, value in found.items() if name.endswith("_us"))
    return found


def temperature_reach(table, fit, vmid, drift_per_c, temp):
    """For N = 12 and 16, the vctrl at which the band searched at one temperature end reaches N fref
    at the other end, with the measured drift; each must lie inside REACH."""
    found = {}
    for ratio in (12, 16):
        for searched, used in ((-40, 125), (125, -40)):
            scale = {moment: 1 + drift_per_c * (moment - temp) for moment in (searched, used)}
            code = measure.search_band({code: value * scale[searched] for code, value in table.items()}, ratio * FREF)
            shifted = (table[code] * scale[used], fit[1], fit[2])
            vctrl = measure.vctrl_for(shifted, vmid, ratio * FREF)
            found[f"reach_n{ratio}_{'hot' if used > 0 else 'cold'}_v"] = vctrl
    found["reach_ok"] = int(all(REACH[0] <= value <= REACH[1] for value in found.values()))
    return found


def start_up(ring_ns, bias_ns, vtoi_ns, preset_ns):
    """The model's start-up times in s from the blocks' figures in ns; the ring's current is
    ready once vtoi has settled behind the bias block."""
    return {"ring_startup_s": ring_ns * 1e-9, "bias_startup_s": max(bias_ns, vtoi_ns) * 1e-9,
            "preset_settle_s": preset_ns * 1e-9}


def drift_slope(drift_pct):
    """Fractional frequency drift per degree between the temperature ends, from {temp: percent}."""
    low, high = min(drift_pct), max(drift_pct)
    if high - low < 1:
        raise ValueError("drift needs two temperatures at least 1 degree apart")
    return (drift_pct[high] - drift_pct[low]) / 100 / (high - low)


def temperature_label(temp):
    return f"{'m' if temp < 0 else ''}{abs(round(temp))}c"


def pfd_skews():
    return [*WIDE_SKEWS_NS, *(-skew for skew in WIDE_SKEWS_NS if skew)]


def pfd_fields(temp=None):
    """The feedback source of the stepped pfd run: each skew for two reference cycles."""
    start, period, points = 5e-9, 1 / FREF, ["0 0"]
    skews = pfd_skews()
    for index, skew in enumerate(skews):
        for cycle in (2 * index, 2 * index + 1):
            edge = start + cycle * period + skew * 1e-9
            points += [f"{edge - 50e-12:.6g} 0", f"{edge + 50e-12:.6g} {{vdd}}",
                       f"{edge + period / 2 - 50e-12:.6g} {{vdd}}", f"{edge + period / 2 + 50e-12:.6g} 0"]
    stop = start + (2 * len(skews) + 1.5) * period
    return {"fbsource": "vfb fbsrc 0 pwl " + " ".join(points), "count": len(skews), "stop": f"{stop:.6g}",
            "templine": "" if temp is None else f".temp {temp}"}


def pfd_thresholds(figures):
    """Reset pulse at zero skew and the wide flag's threshold on each side, from one stepped run."""
    skews = pfd_skews()
    flags = [figures[f"wide{index}"] > 0.5 for index in range(len(skews))]
    found = {"reset_pulse_ps": figures["reset_pulse_ps"], "wide_at_zero": int(flags[0])}
    for side, sign in (("late", 1), ("early", -1)):
        pairs = [(abs(skew) * 1e-9, flag) for skew, flag in zip(skews, flags) if skew * sign > 0]
        threshold, monotonic = measure.flag_threshold(pairs)
        found[f"wide_{side}_threshold_ps"] = threshold * 1e12
        found[f"wide_{side}_monotonic"] = int(monotonic)
    return found


# loop

def search_wanted(measured, targets):
    """Codes still to read at vmid before the band search decides on each target, slowest first:
    where the pair that decides a target over the bank filled in from the measured codes is not
    measured yet, that pair and a code on either side, because the fill can be a code off."""
    table = measure.bank_filled(measured, max(CODES))
    wanted = set()
    for target in targets:
        pair = measure.deciding_codes(table, target)
        if not set(pair) <= set(measured):
            wanted |= {code for code in range(pair[0] - 1, pair[-1] + 2) if code in CODES}
    return sorted(wanted - set(measured), reverse=True)


def searched_bands(bench):
    """The bands for N = 12 and 16 at vmid, as the logic searches them, and their tuning fits from
    the window's ends. A short stepped run through codes 31, 16 and 0 fills in the bank on 1/f,
    and a second reads the codes around each target's deciding pair; the search then runs over
    the filled bank, whose measured codes decide it (search_wanted)."""
    top = max(CODES)
    targets = (12 * FREF, 16 * FREF)
    measured, = stepped(bench, [("search_0", None, [top, MIDDLE_CODE, 0], None)])
    vmid = bench.vmid["search_0"]
    for index in range(1, SEARCH_RUNS):
        sequence = search_wanted(measured, targets)
        if not sequence:
            break
        found, = stepped(bench, [(f"search_{index}", None, sequence, None)])
        measured |= found
    missing = search_wanted(measured, targets)
    if missing:
        raise SimulationError(f"the band search still needs codes {missing} after {SEARCH_RUNS} runs")
    centre = measure.bank_filled(measured, top)
    low_code = measure.search_band(centre, 12 * FREF)
    high_code = measure.search_band(centre, 16 * FREF)
    pair = sorted({low_code, high_code}, reverse=True)
    ends = stepped(bench, [("fit_low", WINDOW[0], pair, None), ("fit_high", WINDOW[1], pair, None)])
    fits = {code: measure.fit_tuning([WINDOW[0], vmid, WINDOW[1]], [ends[0][code], centre[code], ends[1][code]], vmid)
            for code in (low_code, high_code)}
    return centre, vmid, low_code, high_code, fits


def loop(arguments):
    # two workers for the window's two fits; the settling and locked chains then take two threads
    # of their own beside the short runs of the pump, filter and PFD
    bench = Bench("loop", arguments.corner, 2)
    context = bench.context
    started = cpu_minutes()

    # band search at vmid
    centre, vmid, low_code, high_code, fits = searched_bands(bench)
    v16 = measure.vctrl_for(fits[high_code], vmid, 16 * FREF)
    print(f"vmid_v = {vmid:.4f}")
    print(f"band_n12 = {low_code}")
    print(f"band_n16 = {high_code}")
    print(f"vctrl_n12_v = {measure.vctrl_for(fits[low_code], vmid, 12 * FREF):.4f}")
    print(f"vctrl_n16_v = {v16:.4f}")
    print(f"search_cpu_minutes = {cpu_minutes() - started:.2f}")

    # the nominal offsets and the model's pump, filter and phase detector are short, and run beside
    # the two chains below rather than after them
    offsets = [("benches/decks/cp_offset.sp", f"offset_v{vctrl:.2f}", {"vctrl": vctrl, "skew": "50p"})
               for vctrl in (WINDOW[0], vmid, WINDOW[1])]
    side = bench.start(offsets + [("benches/decks/cp_currents.sp", "cp_vmid", {"vctrl": f"{vmid:.4f}"}),
                                  ("benches/decks/lpf_ac.sp", "lpf_ac", {}),
                                  ("benches/decks/pfd_skew_steps.sp", "pfd_skews", pfd_fields())])

    # settling at n = 12 from the preset band and vmid (behavioural ring and divider, the lock
    # detector of the logic through d_cosim) beside ten cycles at n = 16 on transistors, started in
    # lock; the two chains are independent, and side by side they halve the bench's wall time
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settle_run, bench, fits[low_code], vmid)
        locking = pool.submit(locked_run, bench, high_code, v16)
    settle, locked = settling.result(), locking.result()
    for name, value in settle.items():
        print(f"{name} = {value:.6g}")

    counted = set(locked["counts"]) == {16}
    print(f"count_n16_min = {min(locked['counts'])}")
    print(f"count_n16_max = {max(locked['counts'])}")
    print(f"locked_reference_mhz = {locked['fref'] / 1e6:.4f}")
    for cycle, error in enumerate(locked["errors"]):
        print(f"locked_error_{cycle}_ps = {error * 1e12:.2f}")
    print(f"corrections_judged = {locked['judged']}")
    if locked["slope"] is not None:
        print(f"correction_slope = {locked['slope']:.3f}")
    print(f"correction_right = {int(locked['right_sign'])}")
    print(f"power_mw = {locked['power'] * 1e3:.3f}")
    print(f"locked_run_cpu_minutes = {run_minutes(bench, 'locked_find', 'locked'):.2f}")

    # pump and pfd offset over the window, nominal; the offset bench takes the mismatch samples
    *nominal, pump, lpf, pfd = bench.wait(side)
    nominal = [result["offset_ps"] for result in nominal]
    print(f"pump_offset_low_ps = {nominal[0]:.2f}")
    print(f"pump_offset_mid_ps = {nominal[1]:.2f}")
    print(f"pump_offset_high_ps = {nominal[2]:.2f}")
    print(f"pump_offset_nominal_ps = {max(map(abs, nominal)):.2f}")
    print(f"static_phase_error_ps = {max(max(map(abs, nominal)), abs(settle['settled_phase_error_ps'])):.2f}")

    # the model on the same step, from this run's own pump, filter and phase detector
    parameters = model_parameters(context, vmid, centre, fits[low_code], pump, lpf, pfd_thresholds(pfd))
    model = model_step(bench, parameters, low_code)
    for name, value in model.items():
        print(f"{name} = {value:.4g}")

    print(f"locked = {int(settle['detector_locked'] > 0 and counted and locked['right_sign'])}")
    print("settling from the behavioural ring and divider with transistor pump, filter, pfd, vtoi and bias; "
          "ten cycles and power from the whole transistor ip")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def quick_lock(arguments):
    """The split settling run alone, N = 12 from the searched band at vmid, with its lock
    transient drawn (make lock)."""
    bench = Bench("lock", arguments.corner, 2)
    _, vmid, low_code, _, fits = searched_bands(bench)
    settle = settle_run(bench, fits[low_code], vmid)
    print(f"band_n12 = {low_code}")
    for name, value in settle.items():
        print(f"{name} = {value:.6g}")
    print(f"settling from the behavioural ring and divider with transistor pump, filter, pfd, vtoi and bias, "
          f"corner {bench.context.corner}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    sys.path.insert(0, str(ROOT / "doc"))
    import plots
    drawn = plots.lock(bench.context.folder, bench.context.folder / "lock.png")
    print(f"lock transient drawn in {drawn}")


# static phase offset under mismatch

HOLDS = ("low", "mid", "high")


def offset(arguments):
    """PFD and pump offset with vctrl held at the window's ends and at vmid, in one run so that
    one mismatch sample serves all three; signoff draws the sample, a hand run takes --seed."""
    bench = Bench("offset", arguments.corner, 1)
    seed = arguments.seed
    fields = {"skew": "50p", "low": WINDOW[0], "high": WINDOW[1]}
    if seed:
        fields["header"] = bench.context.seeded_header(seed)
    found = bench.run("benches/decks/offset.sp", f"offset_s{seed}" if seed else "offset", **fields)

    offsets = []
    for hold in HOLDS:
        points = [found[f"{name}_{hold}"] for name in ("early_skew_ps", "early_charge_fc", "late_skew_ps", "late_charge_fc")]
        offset_ps, gain = measure.pump_offset(*points)
        offsets.append(offset_ps)
        print(f"hold_{hold}_v = {found[f'hold_v_{hold}']:.4f}")
        print(f"offset_{hold}_ps = {offset_ps:.2f}")
        print(f"pump_gain_{hold}_ua = {gain * 1e3:.3f}")
    print(f"static_phase_error_ps = {abs(measure.worst_offset(offsets)):.2f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")


def transistor_settle(arguments):
    """The settling run on the whole transistor ip (make loop, outside CI): N = 12 from the searched
    band at vmid with a 2 ns phase step, the lock detector of the logic acting, until it has
    asserted and held lock for 1 us."""
    bench = Bench("settle", arguments.corner, 2)
    vdd = bench.context.vdd
    centre, = stepped(bench, [("search", None, sorted(CODES, reverse=True), None)])
    code = measure.search_band(centre, 12 * FREF)
    fields = control_fields(code, 0, vdd) | {"step": f"{1 / (50 * 12 * FREF):.3g}", "initial": "",
                                             "detectorlines": detector_lines(vdd)}
    probes = "v(ref) v(xip.fb) v(vctrl) v(lock)"
    wave, start, _ = two_pass(bench, "benches/decks/loop_settle.sp", "settle", fields, "v(xip.fb)", SETTLE_PHASE_ERROR,
                              arguments.length * 1e-6, probes, release=1e-9)
    level = vdd / 2
    found = measure.detector_lock(wave["time"], wave["v(ref)"], wave["v(xip.fb)"], wave["v(lock)"], level, FREF,
                                  LOCK_TOLERANCE, HOLD)
    print(f"band_n12 = {code}")
    print(f"locked = {int(found['locked'])}")
    print(f"lock_assert_us = {(found['assert_s'] - start) * 1e6:.3f}")
    print(f"frequency_error_ppm = {found['frequency_error'] * 1e6:.1f}")
    print(f"figures from the whole transistor ip at corner {bench.context.corner}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def locked_supply_step(arguments):
    """N = 16 on the whole transistor ip, started in lock, its supply stepped down by 50 mV in 1 ns
    (make supply, outside CI): the phase error before, at its peak and from 2 us after the step,
    and the longest run of reference cycles with wide high."""
    bench = Bench("supply", arguments.corner, 4)
    vdd = bench.context.vdd
    _, vmid, _, high_code, fits = searched_bands(bench)
    v16 = measure.vctrl_for(fits[high_code], vmid, 16 * FREF)
    step = SUPPLY_LOCKED_STEP
    fields = locked_fields(high_code, v16, vdd) | {
        "supply": f"pwl 0 {{vdd}} {step:.6g} {{vdd}} {step + 1e-9:.6g} {{vdd-{SUPPLY_STEP}}}"}
    probes = "v(ref) v(xip.fb) v(wide) v(vctrl)"
    wave, _, planned = locked_pass(bench, "supply", fields, v16, step + SUPPLY_LOCKED_LATE + 0.2e-6, probes)
    found = measure.supply_step_response(wave["time"], wave["v(ref)"], wave["v(xip.fb)"], wave["v(wide)"], vdd / 2,
                                         step, SUPPLY_LOCKED_LATE, planned["fref"])
    vctrl = [float(np.interp(moment, wave["time"], wave["v(vctrl)"])) for moment in (step, float(wave["time"][-1]))]
    print(f"band_n16 = {high_code}")
    print(f"vctrl_n16_v = {v16:.4f}")
    print(f"locked_reference_mhz = {planned['fref'] / 1e6:.4f}")
    print(f"phase_error_before_ps = {found['before_s'] * 1e12:.1f}")
    print(f"phase_error_peak_ps = {found['peak_s'] * 1e12:.1f}")
    print(f"phase_error_late_ps = {found['late_s'] * 1e12:.1f}")
    print(f"wide_cycles_max = {found['wide_cycles']}")
    print(f"vctrl_step_mv = {(vctrl[1] - vctrl[0]) * 1e3:.1f}")
    print(f"held_lock = {int(found['wide_cycles'] < LOCK_DROP_CYCLES and found['late_s'] <= SUPPLY_LOCKED_ERROR)}")
    print(f"figures from the whole transistor ip at corner {bench.context.corner}, "
          f"supply {vdd} to {vdd - SUPPLY_STEP:.2f} V in 1 ns {step * 1e6:.2f} us into the run")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def control_fields(code, ratio, vdd):
    sources = [f"vb{bit} b{bit}_in 0 {value * vdd:.4g}\nrb{bit} b{bit} b{bit}_in 1k" for bit, value in enumerate(bits(code))]
    fields = {"bandsources": "\n".join(sources), "bankports": bank_ports(), "supply": "dc {vdd}",
              "refperiod": f"{1 / FREF:.9g}"}
    return fields | {f"r{index}": value for index, value in enumerate(bits(ratio, 3))}


def two_pass(bench, template, name, fields, fb, lead, length, probes, release=None, reset=DIVIDER_RESET):
    """Find the first fb edge after the divider's reset with the reference off, then run again
    with the reference's first edge `lead` before it, for `length` after that edge. With a
    release time, preset holds vctrl at vmid until that long before the first reference edge.
    The ring is released from its hold at RELEASE and the divider's reset at `reset`."""
    held = "dc {vdd}" if release is not None else "dc 0"
    fields = fields | release_fields() | reset_fields(reset)
    bench.run(template, f"{name}_find", **fields, preset=held, refdelay="1", stop=f"{reset + 35e-9:.6g}",
              output=f"{name}_find.txt", probes=fb)
    wave = vectors(bench.file(f"{name}_find.txt"))
    edges = [edge for edge in measure.crossings(wave["time"], wave[fb], bench.context.vdd / 2) if edge > reset + 2e-9]
    if not edges:
        raise SimulationError(f"{name}: no fb edge after the divider's reset")
    start = edges[0] - lead
    if release is not None:
        held = f"pwl 0 {{vdd}} {start - release:.6g} {{vdd}} {start - release + 50e-12:.6g} 0"
    figures = bench.run(template, name, **fields, preset=held, refdelay=f"{start:.6g}", stop=f"{start + length:.6g}",
                        output=f"{name}.txt", probes=probes)
    return vectors(bench.file(f"{name}.txt")), start, figures


def detector_lines(vdd):
    """The logic's lock detector through d_cosim, clocked by the reference; the bridges sample
    at the logic threshold. XSPICE bridges cut the time step about 2.5 times, so only the
    settling runs carry them."""
    return "\n".join([
        f".model todigital adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f".model toanalog dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=50p t_fall=50p)",
        f'.model detector d_cosim simulation="ivlng" sim_args=["{lock_detector()}"]',
        "abridge [ref rstn wide] [dref drstn dwide] todigital",
        "adetect [dref drstn dwide] [dlock] detector",
        "aback [dlock] [lock] toanalog",
        "rlock lock 0 100k",
    ])


def lock_detector():
    compiled = ROOT / "build" / "rtl" / "lock_detect.vvp"
    if not compiled.exists():
        raise SimulationError(f"{compiled} is missing: run make")
    return compiled


def run_minutes(bench, *names):
    return sum(bench.context.cpu[name] for name in names) / 60


def settle_fields(fit, vmid):
    """The settling deck's behavioural ring at N = 12, from a band's tuning fit (f0, kvco1, kvco2)
    about vmid."""
    values = (*fit, vmid) if isinstance(fit, (tuple, list)) and len(fit) == 3 else ()
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("the tuning fit needs f0, kvco1 and kvco2, and vmid, as finite numbers")
    f0, slope, curve = fit
    # a 200 ps step at most: the phase integrator is exact at any step and every edge cuts it;
    # against 100 ps, hand runs of this deck at ss and ff on commit 5e0e69b moved the settled
    # error by 0.3 ps at most and the model's difference by 0.02 points, left the lock assert at
    # ss and put it two reference cycles (0.04 us) later at ff, in 0.82 of the CPU
    return {"f0": f"{f0:.6g}", "kvco1": f"{slope:.6g}", "kvco2": f"{curve:.6g}", "vcenter": f"{vmid:.4f}", "ratio": 12,
            "step": f"{1 / (100 * FREF):.3g}"}


def settle_run(bench, fit, vmid):
    fields = settle_fields(fit, vmid) | {"detector": lock_detector()}
    probes = "v(ref) v(fb) v(vctrl) v(lock)"
    # the behavioural ring needs no settling, so the divider's reset is released at 10 ns
    wave, start, figures = two_pass(bench, "benches/decks/loop_split.sp", "settle", fields, "v(fb)", SETTLE_PHASE_ERROR,
                                    SETTLE_LENGTH, probes, release=1e-9, reset=10e-9)
    level = bench.context.vdd / 2
    found = measure.detector_lock(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(lock)"], level, FREF,
                                  LOCK_TOLERANCE, HOLD)
    edges, errors = measure.fb_phase_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], level)
    settled, tail = measure.settled_error(edges, errors, edges[-1] - TAIL)
    bench.settle_start = start
    bench.settle_errors = (edges - start, errors)
    return {
        "detector_locked": float(found["locked"]),
        "lock_assert_us": (found["assert_s"] - start) * 1e6,
        "frequency_error_ppm": found["frequency_error"] * 1e6,
        "settled_phase_error_ps": settled * 1e12,
        "tail_us": tail * 1e6,
        "settle_cpu_minutes": run_minutes(bench, "settle_find", "settle"),
    }


def locked_fields(code, vctrl, vdd):
    """The whole transistor ip at N = 16 in a band, vctrl starting at its lock value on the filter,
    with the pump idle until the first fb edge."""
    # a 25 ps step at most: against it, hand runs of the find and locked runs at 35 and 50 ps on
    # commit 2f58bed moved the first cycle's error by up to 2.6 ps and the slope by up to 0.3 at ff,
    # moved the ring's reading by up to 0.13 % at ss, and saved at most 5 % of the two runs' CPU
    return control_fields(code, 4, vdd) | locked_fields_at(vctrl) | {"step": f"{1 / (50 * 16 * FREF):.3g}",
                                                                     "detectorlines": ""}


def locked_plan(edge, ring_hz, buffer_s, ratio=16, error=LOCKED_ERROR):
    """The locked run's reference from its find run: a period of `ratio` ring periods at the
    measured frequency, and a first edge placed so that fb, which comes at the find run's first
    fb edge, is `error` late at the detector after a buffer of buffer_s."""
    values = (edge, ring_hz, buffer_s, ratio, error)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("the find run's edge, frequency and buffer delay must be finite numbers")
    if ring_hz <= 0 or ratio <= 0:
        raise ValueError("the ring's frequency and the ratio must be positive")
    return {"period": ratio / ring_hz, "refdelay": edge - error - buffer_s}


def locked_pass(bench, name, fields, vctrl, length, probes):
    """N = 16 on the whole transistor ip from lock, in two runs at the same vctrl and divider
    reset. The find run gives the reference one late edge, and reads the ring's settled frequency,
    the first fb edge and the reference buffer's delay. The locked run runs `length` from its first
    reference edge, with the reference at the ring's own rate over 16 and fb `LOCKED_ERROR` late
    (locked_plan). Up to that edge the two runs are the same circuit, so fb comes where the find
    run saw it, but for the pull of the reference edge that now comes just ahead of it."""
    vdd = bench.context.vdd
    level = vdd / 2
    template = "benches/decks/loop_settle.sp"
    common = fields | locked_fields_at(vctrl) | release_fields() | reset_fields(LOCKED_RESET)

    # settled frequency, first fb edge and reference buffer
    reference = LOCKED_RESET + LOCKED_REF
    bench.run(template, f"{name}_find", **common, preset="dc 0", refdelay=f"{reference:.6g}",
              stop=f"{reference + 5e-9:.6g}", output=f"{name}_find.txt", probes="v(xip.fb) v(p0) v(ref)")
    wave = vectors(bench.file(f"{name}_find.txt"))
    time = np.asarray(wave["time"])
    edges = [edge for edge in measure.crossings(time, wave["v(xip.fb)"], level) if LOCKED_RESET + 2e-9 < edge < reference]
    if not edges:
        raise SimulationError(f"{name}_find: no fb edge between the divider's reset and the reference edge")
    ring_hz = measure.settled_frequency(time, wave["v(p0)"], level, LOCKED_WINDOWS)
    arrived = [edge for edge in measure.crossings(time, wave["v(ref)"], level) if edge > reference]
    if not arrived:
        raise SimulationError(f"{name}_find: the reference edge never reached the detector")

    # the source takes the period and delay as written, so the run is judged on those
    planned = locked_plan(edges[0], ring_hz, arrived[0] - reference)
    period, start = (float(f"{planned[key]:.9g}") for key in ("period", "refdelay"))
    run = common | {"refperiod": f"{period:.9g}"}
    figures = bench.run(template, name, **run, preset="dc 0", refdelay=f"{start:.9g}", stop=f"{start + length:.6g}",
                        output=f"{name}.txt", probes=probes)
    found = {"ring_hz": ring_hz, "fref": 1 / period, "figures": figures}
    return vectors(bench.file(f"{name}.txt")), start, found


def reset_fields(reset):
    return {"reset": f"{reset:.6g}", "resetdone": f"{reset + 50e-12:.6g}"}


def locked_fields_at(vctrl):
    return {"initial": f".ic v(vctrl)={vctrl:.6f}"}


def locked_run(bench, code, vctrl):
    vdd = bench.context.vdd
    fields = locked_fields(code, vctrl, vdd)
    probes = "v(ref) v(xip.fb) v(p0) v(xip.up) v(xip.dn) i(vsupply)"
    wave, start, planned = locked_pass(bench, "locked", fields, vctrl, (LOCKED_CYCLES + 0.5) / FREF, probes)
    level = vdd / 2
    fref = planned["fref"]
    found = measure.locked_cycles(wave["time"], wave["v(ref)"], wave["v(xip.fb)"], wave["v(p0)"], wave["v(xip.up)"],
                                  wave["v(xip.dn)"], level, start, LOCKED_CYCLES, fref)
    found["power"] = measure.average_power(wave["time"], wave["i(vsupply)"], vdd, start, start + LOCKED_CYCLES / fref)
    return found | {"fref": fref}


def model_parameters(context, vmid, bands, fit, pump, lpf, pfd, settling=None, drift_per_c=0.0):
    """The real-number model's parameters, every one measured by the calling bench at its corner.
    bands: {code: Hz} at vmid; fit: (f0, kvco1, kvco2) of the band that the tuning curve stands for;
    settling: start-up times in s, or None for a run that starts from settled references."""
    settling = settling or {"ring_startup_s": 0.0, "bias_startup_s": 0.0, "preset_settle_s": 0.0}
    parameters = {
        "fref_hz": FREF, "pclk_hz": 100e6, "reset_s": 50e-9, "limit_s": 40e-6, "hold_s": 1.5e-6, "monitor_share": 0.5,
        "vdd_v": context.vdd, "vmid_v": vmid, "temp_c": context.temp, "band_temp_c": context.temp, "drift_per_c": drift_per_c,
        "kvco1_per_v": fit[1], "kvco2_per_v2": fit[2],
        "icp_up_a": pump["iup_ua"] * 1e-6, "icp_dn_a": pump["idn_ua"] * 1e-6,
        "pump_vmin_v": WINDOW[0], "pump_vmax_v": WINDOW[1],
        "r_ohm": lpf["lpf_r_kohm"] * 1e3, "c1_f": lpf["lpf_c1_pf"] * 1e-12, "c2_f": lpf["lpf_c2_pf"] * 1e-12,
        "reset_pulse_s": pfd["reset_pulse_ps"] * 1e-12,
        "wide_late_s": pfd["wide_late_threshold_ps"] * 1e-12, "wide_early_s": pfd["wide_early_threshold_ps"] * 1e-12,
    }
    parameters |= {f"band{code}_hz": value for code, value in bands.items()}
    parameters |= {f"band{code}_hz": parameters[f"band{max(bands)}_hz"] for code in range(max(bands) + 1, 32)}
    return parameters | settling


def model_step(bench, parameters, code):
    """The real-number model on the settling run's step, against the run's phase-error response."""
    from model import run as model_run

    edges, errors = bench.settle_errors
    # each run's response is keyed by its reference edges, counted from the first
    edges = edges - errors
    parameters = parameters | {"band": code, "ratio_code": 0, "vctrl_start_v": parameters["vmid_v"], "phase_error_s": SETTLE_PHASE_ERROR,
                               "stop_s": SETTLE_LENGTH}
    folder = bench.context.folder / "model_step"
    found = model_run.run_model(folder, parameters, "phase_step")
    rows = model_run.phase_errors(folder / "phase_error.txt")
    model_edges = [time - rows[0][0] for time, _ in rows]
    model_errors = [error for _, error in rows]
    difference = measure.response_difference_pct(edges - edges[0], errors, model_edges, model_errors, SETTLE_PHASE_ERROR)
    return {"model_error_pct": difference, "model_lock_assert_us": found["detector_time_us"],
            "model_detector_locked": found["detector_locked"]}


def deck(arguments):
    name = arguments.template.rsplit("/", 1)[-1].removesuffix(".sp")
    context = Context(arguments.corner, name)
    values = dict(item.split("=", 1) for item in arguments.values)
    for key, value in context.run(arguments.template, name, **values).items():
        print(f"{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run in (("tuning", tuning), ("bank", bank), ("gain", gain), ("blocks", blocks), ("loop", loop)):
        one = commands.add_parser(name)
        one.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"], help="hand runs only; signoff sets the corner")
        one.set_defaults(run=run)
    one = commands.add_parser("lock", help="the split settling run alone, with its lock transient drawn")
    one.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    one.set_defaults(run=quick_lock)
    one = commands.add_parser("offset")
    one.add_argument("--corner", default="ss", choices=["tt", "ss", "ff"], help="hand runs only; signoff sets the corner")
    one.add_argument("--seed", type=int, default=0, help="hand runs only: draw this mismatch sample (0 is nominal)")
    one.set_defaults(run=offset)
    one = commands.add_parser("settle", help="the settling run on the whole transistor ip, outside CI")
    one.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    one.add_argument("--length", type=float, default=5.0, help="run length after the step, in us")
    one.set_defaults(run=transistor_settle)
    one = commands.add_parser("supply", help="a 50 mV supply step while locked on the whole transistor ip, outside CI")
    one.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    one.set_defaults(run=locked_supply_step)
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

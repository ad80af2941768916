#!/usr/bin/env python3
"""Phase noise and integrated jitter of the loop, an estimate (doc/phase_noise.rst).

    python3 model/noise_budget.py --corner tt --ring-mhz 545 --plot build/phase_noise.png
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop as loop_model  # noqa: E402
import measure  # noqa: E402
from spice import Context, SimulationError, vectors  # noqa: E402

BOLTZMANN = 1.380649e-23
FREF = 50e6
BAND = (10e3, 25e6)
REFERENCE_AT_10K_DBC = -140.0
REFERENCE_FLOOR_DBC = -150.0
GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal", "flicker"}
RAILS = ("rp0", "rp1", "rp2", "rp3", "rn0", "rn1", "rn2", "rn3")
NODES = tuple(f"n{index}" for index in range(8))
# the input of each stage's first inverter, stage 0 to 3
STAGE_INPUTS = ("n0", "n5", "n2", "n7")

# kicks
KICK_CHARGE = 2e-15
KICK_RISE = 5e-12
KICK_FLAT = 10e-12
KICKS = {"n0": 20, "rp0": 10, "rn0": 10}
# a rail feeds both sides of its stage, so its ISF repeats every half cycle
FOLD = {"n0": 1.0, "rp0": 0.5, "rn0": 0.5}
SLOT_CYCLES = 2.0
SETTLE_CYCLES = 0.6
SETTLE = 35e-9
SEED = 7
# steps a cycle for jitter, and for a frequency alone. Hand runs on commit 711b2d9 at 100 steps
# took 0.66 of the CPU and, with the kicks at the same ring phases, gave ISF samples within
# 0.04e12 rad/C rms of these. The ring's phase at the kicks moves with the step, though, and the
# jitter at tt with it (11.26 to 10.48 ps), as it does with the seed at 200 steps (10.97 and
# 10.56 ps for seeds 8 and 9), so the step stays where the figures were taken.
STEPS_PER_CYCLE = 200
FREQUENCY_STEPS_PER_CYCLE = 50
BIAS_POINTS = 16

DECKS = ("isf_ring_free", "isf_ring_plus", "isf_ring_minus", "noise_ring", "noise_pump")
SOURCES = ("ring inverters", "ring starving devices", "ring fixed pair", "ring steering switches", "ring bank", "vtoi", "bias",
           "pump", "filter", "reference")
OSCILLATOR = SOURCES[:7]
RING_CORE = SOURCES[:5]
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")


# deck fields

def band_fields_lines(band_fields, vdd):
    """Sources and ring ports for the band bits, each static bit driven through 1 kΩ."""
    names = sorted(band_fields, key=lambda name: int(name[1:]) if re.fullmatch(r"b\d+", name) else -1)
    lines = []
    for name in names:
        if not re.fullmatch(r"b\d+", name) or band_fields[name] not in (0, 1):
            raise ValueError(f"band field {name}={band_fields[name]!r}: expected b<index> = 0 or 1")
        lines.append(f"v{name} {name}_in 0 dc {band_fields[name] * vdd}")
        lines.append(f"r{name} {name}_in {name} 1k")
    return "\n".join(lines), " ".join(names)


def ring_with_rails(netlist):
    """The ring's subcircuit again as ring_rails, with the rails of its four stages as ports, and
    the ring's band ports."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+ring\s(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise SimulationError(f"no ring subcircuit in {netlist}")
    head, _, body = match[1].partition("\n")
    while body.startswith("+"):
        more, _, body = body.partition("\n")
        head += " " + more[1:]
    ports = head.split()
    for rail in RAILS:
        if not re.search(rf"\s{rail}\s", body):
            raise SimulationError(f"the ring in {netlist} has no rail node {rail}")
    bands = [port for port in ports if re.fullmatch(r"b\d+", port)]
    subcircuit = f".subckt ring_rails {' '.join(ports)} {' '.join(RAILS)}\n{body}.ends ring_rails\n"
    return subcircuit, bands


def devices(subcircuit):
    """{name: (drain, gate, source)} of the kit transistors in a subcircuit's text, found by their
    model whatever their instance names (xschem's XM1, an extraction's X0), all in lower case."""
    found = {}
    for line in re.sub(r"\n[ \t]*\+", " ", subcircuit).split("\n"):
        words = line.lower().split()
        if len(words) > 5 and words[0][0] not in "*." and TRANSISTOR.fullmatch(words[5]):
            found[words[0]] = tuple(words[1:4])
    return found


def ring_class(terminals):
    """The noise source of one ring transistor from its (drain, gate, source) nets."""
    drain, gate, source = terminals
    if gate in ("vpg", "vng"):
        return "ring starving devices"
    if gate in ("vpf", "vnf"):
        return "ring fixed pair"
    # an extraction may swap drain and source, so either diffusion may sit on the fixed pair
    if gate in ("en", "enb") and any(re.fullmatch(r"h[pn]\d", node) for node in (drain, source)):
        return "ring steering switches"
    if re.fullmatch(r"b\d+", gate):
        return "ring bank"
    return "ring inverters"


def ring_classes(subcircuit):
    """{device: source} of the ring's transistors. A class left without a device fails, because
    its devices would otherwise be counted silently among the inverters."""
    classes = {name: ring_class(terminals) for name, terminals in devices(subcircuit).items()}
    empty = [source for source in RING_CORE if source not in classes.values()]
    if empty:
        raise SimulationError(f"the ring has no {' and no '.join(empty)} among its transistors, whose models or nets no longer match")
    return classes


# kicks

def kick_schedule(ring_hz, seed=SEED):
    """[(node, time, sign)]: one kick in each slot of SLOT_CYCLES guessed periods, in a random order
    of nodes, with one kick in each share of the node's ISF period, and with signs in balanced
    random order so that the two runs' phases stay close. The shares hold only while ring_hz is
    within about 1 % of the ring's frequency."""
    generator = np.random.default_rng(seed)
    period = 1 / ring_hz
    order = [node for node, count in KICKS.items() for _ in range(count)]
    order = [order[index] for index in generator.permutation(len(order))]
    phases = {}
    for node, count in KICKS.items():
        shares = (generator.permutation(count) + 0.5) / count * FOLD[node]
        phases[node] = list(shares + FOLD[node] * generator.integers(0, round(1 / FOLD[node]), count))
    signs = {node: list(generator.permutation([1, -1] * (count // 2) + [1] * (count % 2))) for node, count in KICKS.items()}
    return [(node, SETTLE + (slot * SLOT_CYCLES + phases[node].pop()) * period, int(signs[node].pop())) for slot, node in enumerate(order)]


def pwl(schedule, node, sign):
    """Current pulses of the kicks into one node, each of its scheduled sign times sign."""
    size = KICK_CHARGE / (KICK_RISE + KICK_FLAT)
    points = ["0 0"]
    for name, time, own in schedule:
        if name == node:
            current = sign * own * size
            points += [f"{time:.6e} 0", f"{time + KICK_RISE:.6e} {current:.6e}",
                       f"{time + KICK_RISE + KICK_FLAT:.6e} {current:.6e}", f"{time + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
    return " ".join(points)


def isf_value(isf, phase):
    """The ISF (rad/C) at a phase in cycles, scalar or array, interpolated linearly and
    periodically between the kicks' samples."""
    return np.interp(np.asarray(phase, dtype=float) % isf["fold"], isf["phase"], isf["value"], period=isf["fold"])


def isf_mean(isf):
    """Cycle mean of the ISF, which is the node's dφ/dt per ampere of steady current."""
    return float(np.mean(isf_value(isf, np.linspace(0, isf["fold"], 2000, endpoint=False))))


def widest_gap(isf):
    """Widest phase interval without a sample, as a share of the ISF's period."""
    phases = np.sort(np.asarray(isf["phase"]) % isf["fold"])
    gaps = np.diff(np.concatenate((phases, [phases[0] + isf["fold"]])))
    return float(np.max(gaps) / isf["fold"])


def _matched(plus, minus, period):
    """Pairs (time, difference) of the same event in the two runs, matched to the nearest edge."""
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    if minus.size < 2:
        return np.empty(0), np.empty(0)
    index = np.clip(np.searchsorted(minus, plus), 1, minus.size - 1)
    nearest = np.where(np.abs(minus[index - 1] - plus) < np.abs(minus[index] - plus), index - 1, index)
    difference = plus - minus[nearest]
    keep = np.abs(difference) < period / 8
    return plus[keep], difference[keep]


def fit_isf(plus, minus, schedule, settle_cycles=SETTLE_CYCLES):
    """ISF of each kicked node from the edges of two runs with kicks of opposite sign.

    plus, minus: {event name: crossing times}, including "n0_rise". The runs share their settling
    drift, so the difference of their edge times is twice the summed delay of the kicks before
    each edge, and even orders of the kick cancel. Edges less than settle_cycles periods after a
    kick are left out. Each kick's phase shift, divided by its charge, is one sample of its node's
    ISF, which is interpolated between the samples.
    Returns {"period", "isf": {node: {"phase", "value" (rad/C), "fold"}}, "samples": {node:
    [(phase, rad/C)]}, "offset", "scatter"}.
    """
    rises = np.asarray(plus["n0_rise"], dtype=float)
    if rises.size < 10 or len(minus.get("n0_rise", [])) < 10:
        raise SimulationError("too few rising edges of n0")
    times = np.array([time for _, time, _ in schedule])
    before = rises[rises < times[0]]
    if before.size < 4:
        raise SimulationError("no whole cycle of the ring before the first kick")
    period = float(np.median(np.diff(rises[rises >= before[-2]])))
    if times[-1] > rises[-1] - 2 * period:
        raise SimulationError("the transient ends too soon after the last kick")

    events = [_matched(plus[name], minus.get(name, []), period) for name in sorted(plus)]
    when = np.concatenate([time for time, _ in events])
    difference = np.concatenate([value for _, value in events])
    bounds = [*times, math.inf]
    levels, scatter = [], []
    for index in range(len(times) + 1):
        opened = (bounds[index - 1] + settle_cycles * period) if index else before[0]
        closed = bounds[index] if index < len(times) else when.max() + 1
        inside = difference[(when >= opened) & (when < closed)]
        if inside.size < 4:
            raise SimulationError(f"fewer than 4 settled edges after kick {index}")
        levels.append(float(np.mean(inside)))
        scatter.append(float(np.std(inside)))

    samples = {node: [] for node in KICKS}
    for index, (node, time, sign) in enumerate(schedule):
        centre = time + KICK_RISE + KICK_FLAT / 2
        # the kick's phase in each run from the last n0 edges before it, which it has not moved
        phases = []
        for edges in (rises, np.asarray(minus["n0_rise"], dtype=float)):
            last = np.searchsorted(edges, centre) - 1
            if last < 1:
                raise SimulationError(f"kick at {time:.4g} s has no n0 edges before it")
            phases.append((centre - edges[last]) / (edges[last] - edges[last - 1]))
        delay = (levels[index + 1] - levels[index]) / 2
        samples[node].append((float(np.mean(phases)), float(-2 * np.pi * delay / (period * sign * KICK_CHARGE))))

    isf = {}
    for node, points in samples.items():
        phases, values = np.array(points).T
        phases = phases % FOLD[node]
        order = np.argsort(phases)
        isf[node] = {"phase": phases[order], "value": values[order], "fold": FOLD[node]}
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"the ISF of {node} has a nan")
    return {"period": period, "isf": isf, "samples": samples, "offset": levels[0],
            "scatter": float(np.sqrt(np.mean(np.square(scatter))))}


def ring_edges(wave, vdd):
    edges = {}
    for node in NODES:
        for rising, direction in ((True, "rise"), (False, "fall")):
            edges[f"{node}_{direction}"] = list(measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, rising=rising, hysteresis=0.2 * vdd))
    return edges


def node_delays(edges, period):
    """Delay of each ring node's rising edge after n0's, and of each stage after stage 0, in cycles."""
    rises = np.asarray(edges["n0_rise"])
    delays = {}
    for node in NODES:
        own = np.asarray(edges[f"{node}_rise"])
        own = own[own > rises[len(rises) // 2]][:8]
        before = rises[np.searchsorted(rises, own, side="right") - 1]
        # a circular mean, because delays near a whole cycle wrap to zero
        angle = np.angle(np.mean(np.exp(2j * np.pi * (own - before) / period)))
        delays[node] = float((angle / (2 * np.pi)) % 1.0)
    stages = [float((delays[node] - delays[STAGE_INPUTS[0]]) % 1.0) for node in STAGE_INPUTS]
    return delays, stages


def node_isf_weights(isf, delays, stages, phase):
    """ISF (rad/C) of every held node at a phase of n0's cycle."""
    weights = {node: float(isf_value(isf["n0"], phase - delays[node])) for node in NODES}
    for stage, shift in enumerate(stages):
        weights[f"rp{stage}"] = float(isf_value(isf["rp0"], phase - shift))
        weights[f"rn{stage}"] = float(isf_value(isf["rn0"], phase - shift))
    return weights


def bias_points(wave, rises, count=BIAS_POINTS):
    """[(phase, {held node: volts})] at evenly spaced phases of the last whole cycle before time
    rises[-1], read from the transient's waveforms."""
    start, stop = rises[-2], rises[-1]
    points = []
    for index in range(count):
        phase = (index + 0.5) / count
        time = start + phase * (stop - start)
        values = {node: float(np.interp(time, wave["time"], wave[f"v({node})"])) for node in (*NODES, *RAILS)}
        points.append((phase, values))
    return points


# ngspice output

def read_raw(path):
    """{name: array} of an ngspice ASCII raw file with one plot."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array([float(word) for index, word in enumerate(words) if index % (count + 1)], dtype=float)
        values = values.reshape(points, count)
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path.name} is garbled: {error}") from error
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path.name} holds a nan or an infinite value")
    return {name: values[:, index] for index, name in enumerate(names)}


def device_spectra(raw):
    """Frequencies, and {device path: (total PSD, flicker PSD)} at the output from a noise1 plot.
    ngspice gives densities (per root hertz), squared here. Devices read
    onoise.<type>.<instance path>.<device>[.<generator>], resistors
    onoise_r.<instance path>.<element>[_1overf or _thermal], summed over their elements."""
    totals, flickers = {}, {}

    def add(table, path, density):
        table[path] = table.get(path, 0) + density ** 2

    for name, density in raw.items():
        if name.startswith("onoise_r."):
            rest = name[len("onoise_r."):]
            if rest.endswith("_thermal"):
                continue
            flicker = rest.endswith("_1overf")
            path = ".".join(rest.removesuffix("_1overf").split(".")[:-1])
            add(flickers if flicker else totals, path, density)
        elif name.startswith("onoise."):
            parts = name.split(".")[1:]
            if parts[-1] == "1overf":
                add(flickers, ".".join(parts[1:-2]), density)
            elif parts[-1] not in GENERATORS and len(parts) > 2:
                add(totals, ".".join(parts[1:-1]), density)
    if not totals or "onoise_spectrum" not in raw:
        raise SimulationError("the noise plot has no device contributions")
    # the devices must add up to the whole, or some were misread
    whole = raw["onoise_spectrum"] ** 2
    if not np.allclose(sum(totals.values()), whole, rtol=0.02, atol=1e-300):
        raise SimulationError("the device contributions do not add up to the output noise")
    return raw["frequency"], {path: (total, flickers.get(path, np.zeros_like(total))) for path, total in totals.items()}


# runs

def measure_ring_hz(context, band_fields, guess_hz=700e6):
    """The ring's frequency in the band, from the kicked deck run without kicks, for a caller that
    has no tuning figure. The run goes on to 1.6 times the settling time, so that its last cycles
    are well past the ring's start from its release at every corner."""
    subcircuit, _ = ring_with_rails(context.netlist)
    ring = context.folder / "ring_rails.spice"
    ring.write_text(subcircuit)
    sources, nodes = band_fields_lines(band_fields, context.vdd)
    output = context.folder / "isf_ring_free.txt"
    output.unlink(missing_ok=True)
    context.run("benches/decks/isf_ring.sp", "isf_ring_free", bands=sources, band_nodes=nodes, ring=ring, rails=" ".join(RAILS),
                kicks_n0="0 0", kicks_rp="0 0", kicks_rn="0 0", step=f"{1 / (FREQUENCY_STEPS_PER_CYCLE * guess_hz):.4g}",
                stop=f"{1.6 * SETTLE:.4g}", output=output.name, rail_vectors="")
    wave = vectors(output)
    rises = np.asarray(measure.crossings(wave["time"], wave["v(n0)"], context.vdd / 2, hysteresis=0.2 * context.vdd))
    if rises.size < 20:
        raise SimulationError(f"the ring made only {rises.size} cycles in {1.6 * SETTLE * 1e9:.0f} ns")
    return float(1 / np.median(np.diff(rises[-8:])))


def isf_plan(context, band_fields, ring_hz):
    """The kicked transient's two runs, one with each sign of kick, as deck jobs (template, name,
    fields) that a caller may run beside others, and what read_isf needs from them."""
    subcircuit, bands = ring_with_rails(context.netlist)
    if sorted(bands) != sorted(band_fields):
        raise ValueError(f"the ring's band ports are {bands}, the band fields {sorted(band_fields)}")
    ring = context.folder / "ring_rails.spice"
    ring.write_text(subcircuit)
    sources, nodes = band_fields_lines(band_fields, context.vdd)
    schedule = kick_schedule(ring_hz)
    stop = schedule[-1][1] + 3 / ring_hz
    jobs = []
    for name, sign in (("plus", 1), ("minus", -1)):
        output = context.folder / f"isf_ring_{name}.txt"
        output.unlink(missing_ok=True)
        fields = {"bands": sources, "band_nodes": nodes, "ring": ring, "rails": " ".join(RAILS),
                  "kicks_n0": pwl(schedule, "n0", sign), "kicks_rp": pwl(schedule, "rp0", sign), "kicks_rn": pwl(schedule, "rn0", sign),
                  "step": f"{1 / (STEPS_PER_CYCLE * ring_hz):.4g}", "stop": f"{stop:.4g}", "output": output.name,
                  "rail_vectors": " ".join(f"v({rail})" for rail in RAILS)}
        jobs.append(("benches/decks/isf_ring.sp", f"isf_ring_{name}", fields))
    return {"jobs": jobs, "schedule": schedule, "subcircuit": subcircuit, "sources": sources, "nodes": nodes, "ring": ring}


def read_isf(context, plan):
    """The ISF fit of the two kicked runs of a plan once both have run; returns the plus run's
    waveforms, the kick schedule, the fit, the node delays and the bias points."""
    schedule = plan["schedule"]
    waves, edges = {}, {}
    for name in ("plus", "minus"):
        output = context.folder / f"isf_ring_{name}.txt"
        waves[name] = {key: np.asarray(values) for key, values in vectors(output).items()}
        edges[name] = ring_edges(waves[name], context.vdd)
    fit = fit_isf(edges["plus"], edges["minus"], schedule)
    delays, stages = node_delays(edges["plus"], fit["period"])
    wave = waves["plus"]
    rises = np.asarray(edges["plus"]["n0_rise"])
    before = rises[rises < schedule[0][1]]
    return {"wave": wave, "schedule": schedule, "fit": fit, "delays": delays, "stages": stages,
            "points": bias_points(wave, before), "vmid": float(np.interp(before[-1], wave["time"], wave["v(vmid)"])),
            "subcircuit": plan["subcircuit"], "sources": plan["sources"], "nodes": plan["nodes"], "ring": plan["ring"]}


def run_isf(context, band_fields, ring_hz):
    """The kicked transient, once with each sign of kick, one run after the other."""
    plan = isf_plan(context, band_fields, ring_hz)
    for template, name, fields in plan["jobs"]:
        context.run(template, name, **fields)
    return read_isf(context, plan)


def run_ring_noise(context, isf):
    """Phase-rate PSD ((rad/s)²/Hz) of every device in the ring, vtoi and bias, split into white
    and flicker, from .noise at each bias point with the held nodes weighted by their ISF."""
    ring_classes(isf["subcircuit"])
    terminals = devices(isf["subcircuit"])
    held = (*NODES, *RAILS)
    holds = "\n".join(f"vh_{node} {node} 0 dc 0" for node in held)
    holds += "\n" + "\n".join(f"vw_{node} w_{node} 0 dc 0" for node in held)
    weighted = " + ".join(f"v(w_{node})*i(vh_{node})" for node in held)
    weights, commands = [], []
    for index, (phase, values) in enumerate(isf["points"]):
        weight = node_isf_weights(isf["fit"]["isf"], isf["delays"], isf["stages"], phase)
        weights.append(weight)
        commands += [f"alter vh_{node} dc={values[node]:.6f}" for node in held]
        commands += [f"alter vw_{node} dc={weight[node] * 1e-15:.6e}" for node in held]
        commands += ["noise v(out) vctrl dec 4 100 10g 1", f"setplot noise{2 * index + 1}", f"write noise_ring_{index}.raw"]
    for index in range(len(isf["points"])):
        (context.folder / f"noise_ring_{index}.raw").unlink(missing_ok=True)
    context.run("benches/decks/noise_ring.sp", "noise_ring", bands=isf["sources"], band_nodes=isf["nodes"], ring=isf["ring"],
                rails=" ".join(RAILS), vctrl=f"{isf['vmid']:.6f}", holds=holds, weighted=weighted, points="\n".join(commands))

    white, flicker, frequency, gains = {}, {}, None, []
    for index, weight in enumerate(weights):
        raw = read_raw(context.folder / f"noise_ring_{index}.raw")
        frequency, spectra = device_spectra(raw)
        # vctrl is the noise input, so output over input noise is the ISF-weighted tuning gain
        low = np.searchsorted(frequency, 1e3)
        gains.append(raw["onoise_spectrum"][low] / raw["inoise_spectrum"][low] * 1e15 / (2 * np.pi))
        for path, (total, low) in spectra.items():
            top = path.split(".")[0]
            if top not in ("xring", "xvtoi", "xbias"):
                continue
            sign = 1.0
            if top == "xring" and path.split(".")[1] in terminals:
                drain, _, source = terminals[path.split(".")[1]]
                sign = math.copysign(1.0, weight.get(source, 0.0) - weight.get(drain, 0.0))
            # output volts are rad/s scaled by 1e-15
            white[path] = white.get(path, 0) + np.clip(total - low, 0, None) * 1e30 / len(weights)
            flicker[path] = flicker.get(path, 0) + sign * np.sqrt(low) * 1e15 / len(weights)

    # every class must turn up again under ngspice's device names
    found = {ring_class(terminals[name]) for name in (path.split(".")[1] for path in white if path.startswith("xring.")) if name in terminals}
    lost = [source for source in RING_CORE if source not in found]
    if lost:
        raise SimulationError(f"the ring's noise has no {' and no '.join(lost)}, so its device names no longer match the netlist")
    return frequency, {path: (white[path], flicker[path] ** 2) for path in white}, terminals, float(np.mean(gains))


def ring_source(path, terminals):
    top, *rest = path.split(".")
    if top == "xvtoi":
        return "vtoi"
    if top == "xbias":
        return "bias"
    return ring_class(terminals.get(rest[0], ("", "", "")))


def run_pump_noise(context, vctrl):
    """Current noise PSD (A²/Hz) into vctrl with both pump switches on, white and flicker."""
    output = context.folder / "noise_pump.raw"
    output.unlink(missing_ok=True)
    context.run("benches/decks/noise_pump.sp", "noise_pump", vctrl=f"{vctrl:.6f}", output=output.name)
    frequency, spectra = device_spectra(read_raw(output))
    white = sum(np.clip(total - low, 0, None) for path, (total, low) in spectra.items() if path.split(".")[0] in ("xcp", "xbias")) * 1e-12
    flicker = sum(low for path, (total, low) in spectra.items() if path.split(".")[0] in ("xcp", "xbias")) * 1e-12
    return frequency, white, flicker


# loop shaping

def reference_dbc(f):
    """The reference's L(f): -140 dBc/Hz at 10 kHz falling 10 dB a decade to a -150 dBc/Hz floor."""
    floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
    return 10 * np.log10(floor + (10 ** (REFERENCE_AT_10K_DBC / 10) - floor) * 10e3 / np.asarray(f))


def _on_grid(frequency, spectrum, grid):
    spectrum = np.maximum(np.asarray(spectrum, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(spectrum)))


def output_spectra(oscillator, pump, loop, f0, fref=FREF, temperature=27.0, pump_on=0.5e-9, grid=None):
    """Output phase PSD (rad²/Hz, one-sided) of each source in closed loop at output frequency f0.

    oscillator: {source: (frequency, phase-rate PSD in (rad/s)²/Hz at f0)}; pump: (frequency,
    white PSD, flicker PSD) of the pump current with both switches on; loop: icp, r, c1, c2,
    kvco_hz_per_v, n as in loop.loop_figures."""
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 400) if grid is None else grid
    parameters = (loop["icp"], loop["r"], loop["c1"], loop["c2"], loop["kvco_hz_per_v"], loop["n"])
    n = loop["n"]
    error = np.abs(loop_model.error_transfer(grid, *parameters)) ** 2
    closed = np.abs(loop_model.closed_loop(grid, *parameters)) ** 2
    out = {}
    for source, (frequency, rate) in oscillator.items():
        out[source] = _on_grid(frequency, rate, grid) / (2 * np.pi * grid) ** 2 * error

    # the pump's sources conduct only for the reset pulse: white noise by the duty, flicker by its square
    duty = pump_on * fref
    frequency, white, flicker = pump
    current = _on_grid(frequency, white, grid) * duty + _on_grid(frequency, flicker, grid) * duty ** 2
    out["pump"] = current * (2 * np.pi / loop["icp"]) ** 2 * n ** 2 * closed

    # filter resistor: its voltage reaches vctrl through C2 and then the oscillator
    r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
    s = 2j * np.pi * grid
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * r
    divider = np.abs(c1 / (c1 + c2) / (1 + s * r * c1 * c2 / (c1 + c2))) ** 2
    out["filter"] = thermal * divider * (loop["kvco_hz_per_v"] / grid) ** 2 * error

    out["reference"] = 2 * 10 ** (reference_dbc(grid) / 10) * n ** 2 * closed
    return grid, out


def jitter_s(grid, spectrum, f0):
    """RMS jitter (s) of a one-sided phase PSD integrated over the grid."""
    return math.sqrt(max(np.trapezoid(spectrum, grid), 0.0)) / (2 * np.pi * f0)


def flicker_corner(frequency, white, flicker):
    """Offset where the flicker part of a phase-rate PSD equals the white part."""
    above = np.nonzero(flicker > white)[0]
    if not above.size:
        return float(frequency[0])
    index = above[-1]
    if index + 1 >= frequency.size:
        return float(frequency[-1])
    ratio = np.log(flicker / white)
    share = ratio[index] / (ratio[index] - ratio[index + 1])
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


# the budget

def estimate(context, band_fields, loop, ring_hz=None, ratios=range(12, 17), gain_end=0.65, low_end_hz=600e6, pump_on=0.5e-9,
             isf=None):
    """Phase noise by source and integrated jitter at the context's corner, an estimate.

    band_fields: {"b0": 0 or 1, ...}, the middle band's bits for every band port of the ring.
    loop: icp, r, c1, c2, kvco_hz_per_v and n of the measured loop (as loop.loop_figures returns
    them), with the corner's R and C. ring_hz: the ring's frequency in that band at vmid, within
    about 1 %, which spaces the kicks (measured in a short run of its own when not given).
    pump_on: the pump's on-time in lock (the PFD's reset pulse). isf: read_isf's result for a
    caller that ran the kicked runs itself, beside its other runs.
    Writes phase_noise.txt and noise_devices.txt into the run folder and returns the figures."""
    for key in ("icp", "r", "c1", "c2", "kvco_hz_per_v", "n"):
        if key not in loop or not math.isfinite(float(loop[key])) or float(loop[key]) <= 0:
            raise ValueError(f"loop figure {key} is missing or not a positive number")
    if isf is None:
        if ring_hz is None:
            ring_hz = measure_ring_hz(context, band_fields)
        isf = run_isf(context, band_fields, ring_hz)
    ring = 1 / isf["fit"]["period"]
    frequency, spectra, terminals, kvco = run_ring_noise(context, isf)
    pump = run_pump_noise(context, isf["vmid"])

    white = {source: np.zeros_like(frequency) for source in OSCILLATOR}
    flicker = {source: np.zeros_like(frequency) for source in OSCILLATOR}
    for path, (device_white, device_flicker) in spectra.items():
        source = ring_source(path, terminals)
        white[source] = white[source] + device_white
        flicker[source] = flicker[source] + device_flicker
    total_white, total_flicker = sum(white.values()), sum(flicker.values())

    def oscillator_at(f0):
        scale = (f0 / ring) ** 2
        return {source: (frequency, (white[source] + flicker[source]) * scale) for source in OSCILLATOR}

    fref = loop.get("fref", FREF)
    kvco_over_f = loop["kvco_hz_per_v"] / (loop["n"] * fref)
    cases = {}
    for n in ratios:
        f0 = n * fref
        cases[f"n{n}"] = (f0, dict(loop, n=n, kvco_hz_per_v=kvco_over_f * f0))
    low_n = low_end_hz / fref
    cases["gain_end"] = (low_end_hz, dict(loop, n=low_n, kvco_hz_per_v=kvco_over_f * low_end_hz, icp=loop["icp"] * gain_end))

    jitters, shares, curves = {}, {}, {}
    for name, (f0, case) in cases.items():
        grid, out = output_spectra(oscillator_at(f0), pump, case, f0, fref, context.temp, pump_on)
        shares[name] = {source: jitter_s(grid, spectrum, f0) for source, spectrum in out.items()}
        jitters[name] = jitter_s(grid, sum(out.values()), f0)
        curves[name] = (grid, out)
    worst = worst_case(jitters)

    def l_dbc(spectrum, f0, offset):
        return float(10 * np.log10(_on_grid(frequency, spectrum * (f0 / ring) ** 2, np.array([offset]))[0] / (2 * np.pi * offset) ** 2 / 2))

    figures = {
        "jitter_ps": jitters[worst] * 1e12,
        "jitter_case": worst,
        "jitter_gain_end_ps": jitters["gain_end"] * 1e12,
        **{f"jitter_{name}_ps": value * 1e12 for name, value in jitters.items() if name != "gain_end"},
        **{f"share_{source.replace(' ', '_')}_ps": value * 1e12 for source, value in shares[worst].items()},
        "ring_l1mhz_dbc": l_dbc(total_white + total_flicker, low_end_hz, 1e6),
        "ring_core_l1mhz_dbc": l_dbc(sum(white[source] + flicker[source] for source in RING_CORE), low_end_hz, 1e6),
        "flicker_corner_khz": flicker_corner(frequency, total_white, total_flicker) / 1e3,
        "ring_mhz": ring / 1e6,
        "isf_rms_per_fc": float(np.sqrt(np.mean(isf_value(isf["fit"]["isf"]["n0"], np.linspace(0, 1, 400, endpoint=False)) ** 2)) * 1e-15),
        "dfdi_header_mhz_per_ua": isf_mean(isf["fit"]["isf"]["rp0"]) / (2 * np.pi) * 1e-12,
        "dfdi_footer_mhz_per_ua": isf_mean(isf["fit"]["isf"]["rn0"]) / (2 * np.pi) * 1e-12,
        "kvco_from_isf_mhz_per_v": kvco / 1e6,
        "isf_scatter_ps": isf["fit"]["scatter"] * 1e12,
        "isf_widest_gap": max(widest_gap(value) for value in isf["fit"]["isf"].values()),
        "noise_cpu_s": sum(context.cpu.get(name, 0.0) for name in DECKS),
        **{f"cpu_{name}_s": context.cpu[name] for name in DECKS if name in context.cpu},
    }
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise SimulationError(f"noise figure {name} is {value}")
    write_devices(context.folder / "noise_devices.txt", frequency, spectra, terminals)
    write_table(context.folder / "phase_noise.txt", curves[worst], cases[worst][0], frequency,
                {source: (white[source] + flicker[source]) for source in OSCILLATOR}, ring, f"{worst} at {context.corner}")
    return figures


def worst_case(jitters):
    """The case with the most jitter; a nan fails."""
    if not jitters or not all(math.isfinite(value) for value in jitters.values()):
        raise SimulationError(f"jitter is missing or nan in {jitters}")
    return max(jitters, key=jitters.get)


def write_devices(path, frequency, spectra, terminals):
    """Each oscillator device's phase-rate PSD at 1 MHz (white) and 10 kHz (flicker), largest first."""
    rows = []
    for device, (white, flicker) in spectra.items():
        at = {offset: float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(np.maximum(spectrum, 1e-300)))))
              for offset, spectrum in ((1e6, white), (1e4, flicker))}
        rows.append((at[1e6] + float(np.interp(1e6, frequency, flicker)), device, ring_source(device, terminals), at[1e6], at[1e4]))
    rows.sort(reverse=True)
    lines = ["# phase-rate PSD, (rad/s)^2/Hz: white at 1 MHz, flicker at 10 kHz", "device source white_1mhz flicker_10khz"]
    lines += [f"{device} {source.replace(' ', '_')} {white:.4e} {flicker if flicker > 1e-200 else 0:.4e}" for _, device, source, white, flicker in rows]
    path.write_text("\n".join(lines) + "\n")


def write_table(path, curve, f0, frequency, free_running, ring, case):
    """Phase noise by source (dBc/Hz) at each offset, closed loop in the worst case, and the
    free-running oscillator referred to the same output frequency."""
    grid, out = curve
    offsets = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 36)
    lines = [f"# estimate: closed loop, case {case}, output {f0 / 1e6:.1f} MHz; free-running oscillator measured at {ring / 1e6:.1f} MHz and referred to it",
             "offset_hz " + " ".join(source.replace(" ", "_") for source in out) + " total free_running"]
    for offset in offsets:
        values = [_on_grid(grid, spectrum, np.array([offset]))[0] / 2 for spectrum in out.values()]
        total = sum(values)
        rate = sum(_on_grid(frequency, spectrum, np.array([offset]))[0] for spectrum in free_running.values())
        free = rate * (f0 / ring) ** 2 / (2 * np.pi * offset) ** 2 / 2
        lines.append(f"{offset:.4e} " + " ".join(f"{10 * np.log10(value):.2f}" for value in (*values, total, free)))
    path.write_text("\n".join(lines) + "\n")


def plot(table, png):
    """Draw the phase noise by source from a phase_noise.txt table into a small PNG."""
    lines = Path(table).read_text().split("\n")
    try:
        title, header = lines[0].lstrip("# "), lines[1].split()
        rows = np.array([[float(word) for word in line.split()] for line in lines[2:] if line.strip()])
    except (IndexError, ValueError) as error:
        raise SimulationError(f"{table} is garbled: {error}") from error
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != len(header):
        raise SimulationError(f"{table} is empty or garbled")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    colours = iter(plt.cm.tab20.colors)
    for index, name in enumerate(header[1:], start=1):
        if name == "ring_bank":
            continue
        style = {"total": dict(color="black", linewidth=2), "free_running": dict(color="0.5", linestyle="--")}.get(name, dict(color=next(colours), linewidth=1))
        axes.semilogx(rows[:, 0], rows[:, index], label=name.replace("_", " "), **style)
    axes.set_xlim(rows[0, 0], rows[-1, 0])
    axes.set_ylim(-160, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title.split(";")[0].replace("estimate: ", "estimate, "), fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description="phase noise and jitter estimate at one corner")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--band", type=int, default=16, help="band code of the ISF run")
    parser.add_argument("--bits", type=int, default=5, help="band bits of the ring")
    parser.add_argument("--ring-mhz", type=float, help="the ring's frequency in the band at vmid, if known; it spaces the kicks")
    parser.add_argument("--icp", type=float, default=20e-6)
    parser.add_argument("--kvco", type=float, default=400e6, help="Hz/V at the ratio given")
    parser.add_argument("--n", type=int, default=14)
    parser.add_argument("--r", type=float, default=11e3)
    parser.add_argument("--c1", type=float, default=86e-12)
    parser.add_argument("--c2", type=float, default=2.4e-12)
    parser.add_argument("--pump-on", type=float, default=0.5e-9, help="pump on-time in lock (s)")
    parser.add_argument("--plot", help="also draw the table into this PNG")
    arguments = parser.parse_args()
    context = Context(arguments.corner, "noise")
    bands = {f"b{index}": (arguments.band >> index) & 1 for index in range(arguments.bits)}
    loop = loop_model.loop_figures(arguments.icp, arguments.r, arguments.c1, arguments.c2, arguments.kvco, arguments.n)
    try:
        ring_hz = arguments.ring_mhz * 1e6 if arguments.ring_mhz else None
        figures = estimate(context, bands, loop, ring_hz=ring_hz, pump_on=arguments.pump_on)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"estimate at corner {context.corner}, table in {context.folder / 'phase_noise.txt'}")
    if arguments.plot:
        plot(context.folder / "phase_noise.txt", arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the self-checking cases around the model (signoff bench logic)."""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from run import ModelAssertion, ModelError, compile_model, run_model  # noqa: E402

import measure  # noqa: E402
from characterise import TEMPERATURES, drift_slope, model_parameters, start_up, temperature_label  # noqa: E402

CORNERS_FILE = ROOT / "tests" / "cases" / "model_corners.json"
# the older ff table on which the band search once ended two bands off, kept as a fixed case
REVIEW_FILE = ROOT / "tests" / "cases" / "review_corners.json"
FREF = 50e6
TARGET_COUNT = 32
COUNT_LIMITS = (26, 38)
COLD_START_LIMIT_US = 15.0
COLD_START_BUDGET_SS_US = 13.5
LOCK_TOLERANCE_PPM = 1000.0
REF_CLEAR_LIMIT_NS = 200.0
STATES = {"OFF": 0, "BIAS": 1, "PRESET": 2, "SEARCH": 3, "ACQUIRE": 4, "LOCK": 5, "FAIL": 6}


def corner_parameters(corner, path=CORNERS_FILE):
    """The model's parameters at a corner, built from that corner's blocks figures as the blocks
    bench builds them: the bank from bands 0, 16 and 31 at vmid, the tuning curve of band 16."""
    figures = json.loads(Path(path).read_text())["corners"][corner]
    context = SimpleNamespace(vdd=figures["vdd_v"], temp=figures["temp_c"])
    middle = figures["band16_mid_mhz"] * 1e6
    table = measure.bank_table({0: figures["band0_mid_mhz"] * 1e6, 16: middle, 31: figures["band31_mid_mhz"] * 1e6}, 31)
    fit = (middle, figures["kvco_over_f_band16_per_v"], figures["kvco2_band16_per_v2"])
    pump = {"iup_ua": figures["pump_up_ua"], "idn_ua": figures["pump_down_ua"]}
    lpf = {name: figures[name] for name in ("lpf_r_kohm", "lpf_c1_pf", "lpf_c2_pf")}
    pfd = {name: figures[name] for name in ("reset_pulse_ps", "wide_late_threshold_ps", "wide_early_threshold_ps")}
    settling = start_up(figures["ring_startup_ns"], figures["bias_startup_ns"], figures["vtoi_settle_ns"],
                        figures["preset_settle_ns"])
    ends = (min(TEMPERATURES), max(TEMPERATURES))
    drift = drift_slope({temp: figures[f"drift_{temperature_label(temp)}_pct"] for temp in ends})
    return model_parameters(context, figures["vmid_v"], table, fit, pump, lpf, pfd, settling, drift)


def bands(parameters):
    return [parameters[f"band{code}_hz"] for code in range(32)]


def band_misses(parameters, ratio_code, chosen):
    """The chosen band must be as near the target as the best band, give or take one count."""
    target = (12 + ratio_code) * FREF
    errors = [abs(frequency / target - 1) for frequency in bands(parameters)]
    best = min(range(32), key=errors.__getitem__)
    chosen = int(chosen)
    if not 0 <= chosen < 32:
        return [f"band {chosen} out of range"]
    misses = []
    if errors[chosen] > errors[best] + 1.5 / TARGET_COUNT:
        misses.append(f"band {chosen} ({100 * errors[chosen]:.1f} % off), best {best} ({100 * errors[best]:.1f} %)")
    count = TARGET_COUNT * bands(parameters)[chosen] / target
    if not COUNT_LIMITS[0] <= count <= COUNT_LIMITS[1]:
        misses.append(f"band {chosen} counts {count:.1f}, outside {COUNT_LIMITS}")
    return misses


def best_band(parameters, ratio_code):
    target = (12 + ratio_code) * FREF
    return min(range(32), key=lambda code: abs(bands(parameters)[code] / target - 1))


def band_distance_misses(parameters, ratio_code, chosen):
    best = best_band(parameters, ratio_code)
    if abs(int(chosen) - best) > 1:
        return [f"band {int(chosen)}, more than one band from the best {best}"]
    return []


def expect(found, **wanted):
    """Misses of figures that must equal the given values."""
    return [f"{name} = {found[name]:g}, expected {value}" for name, value in wanted.items()
            if found[name] != value]


def locked_misses(found, parameters, ratio_code):
    misses = expect(found, locked=1, status_locked=1, state=STATES["LOCK"], ratio=ratio_code,
                    calibration_failed=0, checks_failed=0)
    if abs(found["frequency_error_ppm"]) > LOCK_TOLERANCE_PPM:
        misses.append(f"fb {found['frequency_error_ppm']:g} ppm from the reference in lock")
    if found["band_register"] != found["band"]:
        misses.append(f"BAND reads {found['band_register']:g}, band is {found['band']:g}")
    return misses


# cases: (name, corner, model case, settings, judge)

def cold(corner, ratio_code):
    def judge(found, parameters):
        misses = locked_misses(found, parameters, ratio_code)
        misses += band_misses(parameters, ratio_code, found["band"])
        misses += expect(found, search_done=1, preset_entries=1, loss_of_lock=0, reference_lost=0)
        limit = COLD_START_BUDGET_SS_US if corner == "ss" else COLD_START_LIMIT_US
        if found["lock_time_us"] > limit:
            misses.append(f"lock took {found['lock_time_us']:g} us, over {limit:g} us")
        return misses
    return (f"cold_{corner}_n{12 + ratio_code}", corner, "cold_start",
            {"ratio_code": ratio_code, "auto_relock": 0}, judge)


def out_of_reach():
    def settings(parameters):
        return {f"band{code}_hz": 0.55 * parameters[f"band{code}_hz"] for code in range(32)}

    # band 0 counts about 23.5, so the search itself must refuse the part
    def judge(found, parameters):
        return expect(found, state=STATES["FAIL"], calibration_failed=1, locked=0, status_locked=0,
                      search_done=1, acquire_runs=0, band=0, checks_failed=0)
    return ("fail_out_of_reach_n16", "tt", "cold_start", {"ratio_code": 4, "auto_relock": 0, "scale": settings},
            judge)


def ratio_write(state, delay, old, new, corner="tt"):
    def judge(found, parameters):
        misses = locked_misses(found, parameters, new)
        misses += band_misses(parameters, new, found["band"])
        misses += band_distance_misses(parameters, new, found["band"])
        misses += expect(found, loss_of_lock=0, write_state_seen=STATES[state],
                         preset_entries=1 if state in ("BIAS", "PRESET") else 2)
        return misses
    suffix = "_early" if state == "BIAS" and delay == 0 else ""
    if corner != "tt":
        suffix += f"_{corner}_n{12 + old}_to_n{12 + new}"
    return (f"ratio_in_{state.lower()}{suffix}", corner, "ratio_write",
            {"ratio_code": old, "new_ratio_code": new, "write_state": STATES[state],
             "write_delay_cycles": delay}, judge)


def ratio_outside(state, old, new):
    def judge(found, parameters):
        misses = locked_misses(found, parameters, new)
        misses += band_misses(parameters, new, found["band"])
        misses += expect(found, write_state_seen=STATES[state], preset_entries=2 if state == "FAIL" else 1)
        return misses
    return (f"ratio_in_{state.lower()}", "tt", "ratio_outside",
            {"ratio_code": old, "new_ratio_code": new, "write_state": STATES[state]}, judge)


def acquire(disturbed):
    def judge(found, parameters):
        if disturbed == 1:
            misses = locked_misses(found, parameters, 2)
            return misses + expect(found, preset_entries=2, search_runs=2, acquire_runs=2)
        return expect(found, state=STATES["FAIL"], calibration_failed=1, locked=0, acquire_runs=2,
                      checks_failed=0)
    name = "acquire_timeout_retry" if disturbed == 1 else "acquire_timeout_twice"
    return (name, "tt", "acquire_timeout", {"ratio_code": 2, "disturbed_acquires": disturbed}, judge)


def lose_lock(relock):
    def judge(found, parameters):
        misses = locked_misses(found, parameters, 2)
        misses += expect(found, loss_of_lock_cleared=1, preset_entries=2 if relock else 1,
                         search_runs=2 if relock else 1)
        return misses
    return (f"loss_of_lock_{'auto' if relock else 'manual'}", "tt", "lose_lock",
            {"ratio_code": 2, "auto_relock": relock, "kick_v": 0.2}, judge)


def stop_reference():
    def judge(found, parameters):
        misses = locked_misses(found, parameters, 3)
        misses += expect(found, stopped_status_locked=0, stopped_reference_lost=1, stopped_loss_of_lock=1,
                         reference_lost=1, loss_of_lock=1)
        if found["lock_clear_ns"] > REF_CLEAR_LIMIT_NS:
            misses.append(f"lock cleared {found['lock_clear_ns']:g} ns after the last reference edge")
        return misses
    return ("reference_stopped_2us", "tt", "stop_reference",
            {"ratio_code": 3, "auto_relock": 1, "stop_s": 2e-6}, judge)


def refuse_ratio(code):
    def judge(found, parameters):
        misses = locked_misses(found, parameters, 2)
        return misses + expect(found, bad_ratio=1, preset_entries=1, loss_of_lock=0)
    return (f"bad_ratio_code_{code}", "tt", "refuse_ratio", {"ratio_code": 2, "bad_code": code}, judge)


def force_band():
    def settings(parameters):
        return {"forced_band": best_band(parameters, 2) + 1}

    def judge(found, parameters):
        forced = best_band(parameters, 2) + 1
        misses = locked_misses(found, parameters, 2)
        return misses + expect(found, band=forced, band_register=forced, search_runs=0, search_done=0)
    return ("band_forced", "tt", "force_band", {"ratio_code": 2, "scale": settings}, judge)


def latched(presets):
    def judge(found, parameters):
        if presets == 1:
            misses = locked_misses(found, parameters, 1)
            return misses + expect(found, ring_restarts=1, preset_entries=1)
        return expect(found, state=STATES["FAIL"], calibration_failed=1, ring_restarts=1, search_runs=0,
                      checks_failed=0)
    name = "zero_fb_count_restart" if presets == 1 else "zero_fb_count_twice"
    return (name, "ss", "latched_ring", {"ratio_code": 1, "latched_presets": presets}, judge)


def monitor():
    share = 0.37

    def judge(found, parameters):
        misses = expect(found, checks_failed=0, monitor_phases=5 * 8 + 2)
        wanted = math.floor(share * 256)
        if abs(found["monitor_result"] - wanted) > 1:
            misses.append(f"monitor_result = {found['monitor_result']:g}, expected {wanted}")
        return misses
    return ("monitor_sequence", "ff", "monitor", {"ratio_code": 0, "monitor_share": share}, judge)


def temperature(start, end):
    window = (0.55, 1.15)

    def judge(found, parameters):
        misses = locked_misses(found, parameters, 0)
        misses += expect(found, loss_of_lock=0, temperature_c=end)
        if found["vctrl_lowest_v"] < window[0] or found["vctrl_highest_v"] > window[1]:
            misses.append(f"vctrl {found['vctrl_lowest_v']:g} to {found['vctrl_highest_v']:g} V, outside {window}")
        return misses
    # slow enough that the loop tracks; 0.5 degC a step moves f by 0.03 % at ff
    return (f"temperature_ff_n12_{'up' if end > start else 'down'}", "ff", "temperature_ramp",
            {"ratio_code": 0, "auto_relock": 0, "temp_c": start, "temp_end_c": end, "ramp_s": 200e-6,
             "ramp_steps": 330, "limit_s": 300e-6}, judge)


def phase_step():
    def settings(parameters):
        return {"band": best_band(parameters, 0)}

    def judge(found, parameters):
        misses = expect(found, detector_locked=1)
        if abs(found["final_phase_error_ps"]) > 300:
            misses.append(f"phase error {found['final_phase_error_ps']:g} ps after the step")
        return misses
    return ("phase_step_2ns", "tt", "phase_step",
            {"ratio_code": 0, "vctrl_start_v": 0.85, "phase_error_s": 2e-9, "stop_s": 4e-6, "scale": settings},
            judge)


def absent_reference(case):
    # the part cannot leave OFF without a reference, so STATUS must say why
    def judge(found, parameters):
        misses = locked_misses(found, parameters, 2)
        misses += expect(found, absent_state=STATES["OFF"], absent_reference_present=0, absent_reference_lost=1,
                         reference_present=1, preset_entries=2 if case == "reset_after_stop" else 1)
        return misses
    name = "reference_absent_at_enable" if case == "absent_reference" else "reference_stopped_then_reset"
    return (name, "tt", case, {"ratio_code": 2, "absent_s": 2e-6}, judge)


def band_write():
    forced = 31

    # band 31 cannot reach N = 14, so both acquisitions must time out into FAIL
    def judge(found, parameters):
        return expect(found, write_state_seen=STATES["LOCK"], band_changes_outside_preset=0, band=forced,
                      band_register=forced, state=STATES["FAIL"], calibration_failed=1, locked=0,
                      status_locked=0, loss_of_lock=0, preset_entries=3, search_runs=1, acquire_runs=3,
                      checks_failed=0)
    return ("band_31_forced_in_lock", "tt", "band_write",
            {"ratio_code": 2, "forced_band": forced, "limit_s": 60e-6}, judge)


def reference_gap(gap):
    def judge(found, parameters):
        misses = locked_misses(found, parameters, 2)
        misses += band_misses(parameters, 2, found["band"])
        misses += band_distance_misses(parameters, 2, found["band"])
        misses += expect(found, gap_state_seen=STATES["SEARCH"], preset_entries=2, search_runs=2,
                         reference_lost=1, loss_of_lock=0)
        return misses
    return (f"reference_gap_{gap * 1e6:g}us_in_search", "tt", "reference_gap",
            {"ratio_code": 2, "gap_s": gap, "gap_delay_cycles": 20}, judge)


def cases():
    # every N at ss, where the cold start has its own budget
    listed = [cold(corner, code) for corner in ("tt", "ss", "ff") for code in (range(5) if corner == "ss" else (0, 2, 4))]
    listed.append(out_of_reach())
    listed += [ratio_write("BIAS", 0, 0, 4), ratio_write("BIAS", 40, 4, 0), ratio_write("PRESET", 10, 0, 4),
               ratio_write("SEARCH", 100, 4, 1), ratio_write("ACQUIRE", 20, 1, 3), ratio_write("LOCK", 10, 3, 0),
               ratio_write("LOCK", 10, 4, 0, "ff"),
               ratio_write("LOCK", 10, 4, 0, "review_ff"), ratio_outside("OFF", 0, 3), ratio_outside("FAIL", 1, 4)]
    listed += [acquire(1), acquire(2), lose_lock(1), lose_lock(0), stop_reference(), refuse_ratio(6),
               force_band(), latched(1), latched(2), monitor(), temperature(-40, 125), temperature(125, -40),
               phase_step(), absent_reference("absent_reference"), absent_reference("reset_after_stop"), band_write(),
               reference_gap(1e-6), reference_gap(6e-6)]
    return listed


def compile_testbench(folder, name, label):
    """Icarus build of tests/logic/NAME.sv around the rtl, into folder."""
    target = folder / f"{name}.vvp"
    sources = [ROOT / "tests" / "logic" / f"{name}.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"{label} did not compile: {(built.stdout + built.stderr)[:2000]}")
    return target


# band search alone, with adversarial counts

def search_tables(path=CORNERS_FILE):
    """(name, parameters, ratio code) of every corner in the corner file at every N."""
    corners = json.loads(Path(path).read_text())["corners"]
    return [(f"search_{corner}_n{12 + code}", corner_parameters(corner, path), code)
            for corner in corners for code in range(5)]


def search_sweep(folder, tables):
    """Runs the sequencer alone on each table's band counts with every pattern of counts read one
    low and one high, and returns the misses of each table."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for _, parameters, code in tables:
        counts = [TARGET_COUNT * frequency / ((12 + code) * FREF) for frequency in bands(parameters)]
        lines.append(" ".join(f"{count:.6f}" for count in counts))
    (folder / "tables.txt").write_text("\n".join(lines) + "\n")
    target = compile_testbench(folder, "search_tb", "search sweep")
    done = subprocess.run(["vvp", "-n", str(target), f"+tables={folder / 'tables.txt'}"],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "search.log").write_text(text)
    if done.returncode != 0 or f"tables = {len(tables)}" not in text:
        raise ModelError(f"search sweep failed (exit {done.returncode}): {text[-2000:]}")
    runs = [tuple(int(word) for word in line.split()[1:]) for line in text.splitlines() if line.startswith("search ")]
    results = {}
    for index, (name, parameters, code) in enumerate(tables):
        best = best_band(parameters, code)
        count = TARGET_COUNT * bands(parameters)[best] / ((12 + code) * FREF)
        reachable = COUNT_LIMITS[0] + 1 <= count <= COUNT_LIMITS[1] - 1
        wrong = []
        patterns = 0
        for table, pattern, chosen, failed, cycles in runs:
            if table != index:
                continue
            patterns += 1
            if abs(chosen - best) > 1 or (failed and reachable):
                wrong.append(f"pattern {pattern:07b} gave band {chosen}{' and FAIL' if failed else ''}")
        if patterns == 0:
            raise ModelError(f"search sweep printed no run of {name}")
        misses = []
        if wrong:
            misses.append(f"{len(wrong)} of {patterns} patterns more than one band from the best {best} "
                          f"or failed: {'; '.join(wrong[:3])}")
        results[name] = (misses, patterns)
    return results


# lock output, lock detector and fb domain resets, from the synthesised netlist

def flop_driven(folder):
    """Misses where the lock output, or the asynchronous reset of a lock detector or fb reset
    synchroniser flop, is driven by anything but a flop output."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.json"
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {sources}; synth -flatten -top laoquad_ctrl; write_json {netlist}"
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script],
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"yosys not found: {error}") from None
    if done.returncode != 0 or not netlist.exists():
        raise ModelError(f"yosys failed: {(done.stdout + done.stderr)[-2000:]}")
    top = json.loads(netlist.read_text())["modules"]["laoquad_ctrl"]
    names, drivers = {}, {}
    for name, net in top["netnames"].items():
        for bit in net["bits"]:
            names.setdefault(bit, []).append(name)
    for name, cell in top["cells"].items():
        for port, bits in cell["connections"].items():
            if cell["port_directions"].get(port) == "output":
                drivers.update({bit: (cell["type"], port) for bit in bits})

    def from_flop(bit):
        kind, port = drivers.get(bit, ("input", ""))
        return "DFF" in kind and port == "Q", kind

    misses = []
    flop, kind = from_flop(top["ports"]["locked"]["bits"][0])
    if not flop:
        misses.append(f"locked is driven by {kind}, not by a flop")
    for prefix, label in (("control.detector.", "lock detector"), ("fb_reset.", "fb reset synchroniser")):
        group = [cell for cell in top["cells"].values() if "DFF" in cell["type"]
                 and any(name.startswith(prefix) for name in names.get(cell["connections"]["Q"][0], []))]
        if not group:
            misses.append(f"no {label} flop found in the netlist")
        for cell in group:
            flop, kind = from_flop(cell["connections"].get("R", [None])[0])
            if not flop:
                misses.append(f"a {label} flop has its reset driven by {kind}, not by a flop")
                break
    return misses


# reset test

def reset_test(folder, plusargs=()):
    """Count output bits of laoquad_ctrl left unknown by the reset."""
    folder.mkdir(parents=True, exist_ok=True)
    target = compile_testbench(folder, "reset_tb", "reset test")
    done = subprocess.run(["vvp", "-n", str(target), *plusargs], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "reset.log").write_text(text)
    found = [line.split("=")[1] for line in text.splitlines() if line.startswith("unknown_outputs =")]
    if done.returncode != 0 or len(found) != 1:
        raise ModelError(f"reset test failed (exit {done.returncode}): {text[-2000:]}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    parser.add_argument("--only", help="run the cases whose names contain this")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    unknown = reset_test(folder / "reset")
    print(f"unknown_outputs = {unknown}")

    failures, count, misses = 0, 0, []
    tables = [table for table in search_tables() if not arguments.only or arguments.only in table[0]]
    if tables:
        for name, (problems, patterns) in search_sweep(folder / "search", tables).items():
            count += 1
            failures += len(problems)
            print(f"case {name}: {'pass' if not problems else 'MISS'} ({patterns} patterns)", file=sys.stderr)
            misses += [f"{name}: {problem}" for problem in problems]

    name = "single_flop_lock_and_resets"
    if not arguments.only or arguments.only in name:
        problems = flop_driven(folder / "flops")
        count += 1
        failures += len(problems)
        print(f"case {name}: {'pass' if not problems else 'MISS'}", file=sys.stderr)
        misses += [f"{name}: {problem}" for problem in problems]

    compiled = compile_model(folder / "model")
    corners = {corner: corner_parameters(corner) for corner in ("tt", "ss", "ff")}
    corners["review_ff"] = corner_parameters("ff", REVIEW_FILE)
    for name, corner, case, settings, judge in cases():
        if arguments.only and arguments.only not in name:
            continue
        parameters = dict(corners[corner])
        settings = dict(settings)
        scale = settings.pop("scale", None)
        parameters |= settings
        if scale:
            parameters |= scale(parameters)
        count += 1
        try:
            found = run_model(folder / name, parameters, case, compiled)
            problems = judge(found, parameters)
        except ModelAssertion as error:
            problems = [f"assertion: {error}"]
            found = {}
        failures += len(problems)
        shown = ", ".join(f"{key} {found[key]:g}" for key in ("band", "lock_time_us", "preset_entries") if key in found)
        print(f"case {name}: {'pass' if not problems else 'MISS'} ({shown})", file=sys.stderr)
        for problem in problems:
            misses.append(f"{name}: {problem}")

    for miss in misses:
        print(f"miss {miss}", file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {count}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(1)

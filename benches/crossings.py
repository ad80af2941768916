#!/usr/bin/env python3
"""Each block's shortest bench at the crossings that the specification's ranges allow (make crossings)."""

import sys

import characterise
from characterise import WINDOW, Bench, pfd_fields, pfd_thresholds, stepped
from spice import CORNERS, SimulationError

CROSSINGS = ("ss_cold", "ff_hot_low_supply", "ff_passives_high", "ss_passives_low")


def crossing(corner):
    bench = Bench("crossing", corner, 2)
    top = max(characterise.CODES)
    fast_first, slow_first = stepped(bench, [("start_fast", None, [0], None), ("start_slow", None, [top], None)])
    print(f"{corner}: ring_start_band0_ns = {bench.first_edge['start_fast'] * 1e9:.2f}")
    print(f"{corner}: ring_start_band{top}_ns = {bench.first_edge['start_slow'] * 1e9:.2f}")
    print(f"{corner}: band0_mhz = {fast_first[0] / 1e6:.1f}")
    print(f"{corner}: band{top}_mhz = {slow_first[top] / 1e6:.1f}")
    vmid = bench.vmid["start_fast"]
    print(f"{corner}: vmid_v = {vmid:.4f}")
    jobs = [("benches/decks/cp_currents.sp", f"cp_v{vctrl:.2f}", {"vctrl": f"{vctrl:.4f}"}) for vctrl in (WINDOW[0], vmid, WINDOW[1])]
    jobs += [("benches/decks/bias_startup.sp", "bias_startup", {}), ("benches/decks/vtoi_startup.sp", "vtoi_startup", {"templine": ""}),
             ("benches/decks/cp_preset.sp", "cp_preset", {}),
             ("benches/decks/pfd_skew_steps.sp", "pfd_skews", pfd_fields()), ("benches/decks/lpf_ac.sp", "lpf_ac", {})]
    jobs += [("benches/decks/div_count.sp", f"div_r{ratio}", {"freq": f"{fast_first[0]:.6g}", "ratio": ratio}) for ratio in (0, 4)]
    results = bench.many(jobs)
    pump, (bias, vtoi, preset, pfd, lpf), dividers = results[:3], results[3:8], results[8:]
    print(f"{corner}: pump_ua = {pump[1]['iup_ua']:.2f} {pump[1]['idn_ua']:.2f}")
    print(f"{corner}: pump_mismatch_pct = {max(abs(result['mismatch_pct']) for result in pump):.2f}")
    print(f"{corner}: bias_startup_ns = {bias['bias_startup_ns']:.1f}")
    print(f"{corner}: vtoi_settle_ns = {vtoi['vtoi_settle_ns']:.1f}")
    print(f"{corner}: vtoi_bypass_off_ns = {vtoi['bypass_off_ns']:.1f}")
    print(f"{corner}: preset_settle_ns = {preset['preset_settle_ns']:.1f}")
    for name, value in pfd_thresholds(pfd).items():
        print(f"{corner}: {name} = {value:.1f}")
    print(f"{corner}: lpf_r_kohm = {lpf['lpf_r_kohm']:.2f}")
    for ratio, result in zip((0, 4), dividers):
        print(f"{corner}: div_n{12 + ratio} = {result['div_ratio']:.3f} at {fast_first[0] / 1e6:.0f} MHz")


def main():
    corners = sys.argv[1:] or CROSSINGS
    failed = 0
    for corner in corners:
        if corner not in CORNERS:
            print(f"error: unknown corner {corner}", file=sys.stderr)
            return 1
        try:
            crossing(corner)
        except (SimulationError, ValueError, KeyError) as error:
            print(f"{corner}: error: {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

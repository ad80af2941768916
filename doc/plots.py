#!/usr/bin/env python3
"""Draws doc/tuning.png and doc/lock.png from the run folders of a signoff run or sim.

    python3 doc/plots.py build/signoff/laoquad/spec/tuning/tt build/signoff/laoquad/spec/loop/tt
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402
from characterise import CODES, SETTLE, SLOT_LEAD, WINDOW, slot_starts  # noqa: E402

HERE = Path(__file__).resolve().parent


def stepped(folder, name):
    """{code: MHz} of a stepped tuning run, codes from slow to fast as the bench runs them."""
    wave = spice.vectors(Path(folder) / f"{name}.txt")
    edges = measure.crossings(wave["time"], wave["v(p0)"], max(wave["v(p0)"]) / 2)
    sequence = sorted(CODES, reverse=True)
    begins, end = slot_starts(sequence)
    starts = [begin + SLOT_LEAD for begin in begins]
    stops = [*begins[1:], end]
    return {code: value / 1e6 for code, value in zip(sequence, measure.slot_frequencies(edges, starts, stops))}


def tuning(folder):
    runs = [stepped(folder, name) for name in ("steps_low", "steps_mid", "steps_high")]
    middle = spice.vectors(Path(folder) / "steps_mid.txt")
    levels = (WINDOW[0], measure.settled_level(middle["time"], middle["v(vmid)"], SETTLE), WINDOW[1])
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for code in CODES:
        axes.plot(levels, [run[code] for run in runs], marker="o", markersize=2, linewidth=0.8,
                  color=plt.cm.viridis(code / max(CODES)))
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"ring tuning, bands 0 (top) to {max(CODES)}, extracted ring, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


def lock(folder, path=HERE / "lock.png"):
    wave = spice.vectors(Path(folder) / "settle.txt")
    time, fb = wave["time"], wave["v(fb)"]
    level = max(fb) / 2
    edges, errors = measure.fb_phase_errors(time, wave["v(ref)"], fb, level)
    start = edges[0] - errors[0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot([(t - start) * 1e6 for t in time], wave["v(vctrl)"], linewidth=0.6, label="vctrl")
    top.plot([(t - start) * 1e6 for t in time], [0.5 + 0.2 * v / max(wave["v(lock)"]) for v in wave["v(lock)"]],
             linewidth=0.6, label="lock detector")
    top.set_ylabel("vctrl (V)")
    top.legend(fontsize=7)
    top.set_title(f"N = 12 from preset, split settling run, {Path(folder).name}", fontsize=9)
    bottom.plot([(t - start) * 1e6 for t in edges], [e * 1e9 for e in errors], marker=".", markersize=2, linewidth=0.6)
    bottom.axhspan(-0.3, 0.3, color="0.9", zorder=0)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time from the step (µs)")
    figure.tight_layout()
    figure.savefig(path)
    return path


if __name__ == "__main__":
    tuning(sys.argv[1])
    lock(sys.argv[2])

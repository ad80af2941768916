#!/usr/bin/env python3
"""Draws doc/tuning.png and doc/lock.png from the run folders of a signoff run or sim.

    python3 doc/plots.py build/signoff/laoquad.sim.blocks/spec/blocks/tt build/signoff/laoquad/spec/loop/tt
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent


def tuning(folder):
    curves = {}
    for log in Path(folder).glob("osc_c*_v*.log"):
        match = re.fullmatch(r"osc_c(\d+)_v([\d.]+)", log.stem)
        if not match:
            continue
        figures = spice.figures(log.read_text())
        curves.setdefault(int(match[1]), []).append((float(match[2]), figures["freq_mhz"]))
    if not curves:
        raise SystemExit(f"no tuning runs in {folder}")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for code, points in sorted(curves.items()):
        points.sort()
        axes.plot(*zip(*points), marker="o", markersize=2, linewidth=0.8, color=plt.cm.viridis(code / 15))
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"ring tuning, bands 0 (top) to 15, schematic, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


def lock(folder):
    wave = spice.vectors(Path(folder) / "settle.txt")
    time, fb = wave["time"], wave["v(xip.fb)"]
    edges, errors = measure.phase_errors(time, wave["v(ref)"], time, fb, max(fb) / 2)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot([t * 1e6 for t in time], wave["v(vctrl)"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"closed loop at N = 12 from preset, transistors, {Path(folder).name}", fontsize=9)
    bottom.plot([t * 1e6 for t in edges], [e * 1e9 for e in errors], marker=".", markersize=2, linewidth=0.6)
    bottom.axhspan(-0.3, 0.3, color="0.9", zorder=0)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (µs)")
    figure.tight_layout()
    figure.savefig(HERE / "lock.png")


if __name__ == "__main__":
    tuning(sys.argv[1])
    lock(sys.argv[2])

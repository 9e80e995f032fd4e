#!/usr/bin/env python3
"""Datasheet plots from a loop bench run folder: VCO tuning curves and the transistor lock transient."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

T_REF = 7.5e-9


def tuning_curves(run, out):
    points = np.loadtxt(run / "vco_points.txt", comments="#")
    corner_temp = points[0, 1]
    points = points[points[:, 1] == corner_temp]

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in range(16):
        rows = points[points[:, 0] == band]
        rows = rows[np.argsort(rows[:, 2])]
        axes.plot(rows[:, 2], rows[:, 3], marker="o", markersize=2.5, linewidth=1, color=plt.cm.viridis(band / 15),
                  label=f"{band}" if band in (0, 7, 15) else None)
    axes.axhspan(3.14, 3.26, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO bands at {corner_temp:.0f} C, schematic (vco bench)", fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(run, out):
    columns = ["v(ref)", "v(fdiv)", "v(vt)"]
    waves = {kind: measure.read_wrdata(run / f"closed_{kind}.txt", columns) for kind in ("none", "phase")}
    errors = {}
    for kind, wave in waves.items():
        reference = measure.crossings(wave["time"], wave["v(ref)"], 0.6)
        divider = measure.crossings(wave["time"], wave["v(fdiv)"], 0.6)
        start = reference[2] - T_REF / 2
        errors[kind] = measure.phase_errors(reference, divider, start, len(reference[reference >= start]) - 1)
    count = min(len(errors["none"]), len(errors["phase"]))
    step = (errors["phase"][:count] - errors["none"][:count]) * 1e12

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=False)
    top.plot(np.arange(count), step, marker="o", markersize=2.5)
    top.set_ylabel("phase error (ps)")
    top.set_xlabel("reference cycle after the 200 ps step")
    top.set_title("Transistor loop at tt, phase-step run less the no-step run", fontsize=9)
    for kind, wave in waves.items():
        bottom.plot(wave["time"] * 1e9, wave["v(vt)"] * 1e3, linewidth=0.8, label={"none": "no step", "phase": "200 ps step"}[kind])
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("VTUNE (mV)")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the loop bench's folder at one corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    tuning_curves(args.run, args.out / "vco_tuning_tt.png")
    lock_transient(args.run, args.out / "lock_tt.png")


if __name__ == "__main__":
    main()

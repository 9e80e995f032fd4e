#!/usr/bin/env python3
"""Spread profile at tt: the RTL profile and MASH in Icarus, through the loop model."""

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ssc  # noqa: E402
from model.loop import Loop  # noqa: E402

# typical loop values, not read from a run: the pump bench's current and filter and a KVCO
# within the fit's 240 to 260 MHz/V at tt
LOOP = {"icp": 101.9e-6, "r1": 9.42e3, "c1": 67.1e-12, "c2": 7.1e-12, "kvco": 250e6}
VTUNE = 0.6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "ssc_tt.png"))
    arguments = parser.parse_args()

    loop = Loop(**LOOP, n=24, tref=7.5e-9)
    with tempfile.TemporaryDirectory() as folder:
        figures = ssc.spread({"folder": folder}, {"vtune": VTUNE}, loop, {"count_errors": 0})
        trace = np.loadtxt(Path(folder) / "ssc" / "ssc_frequency.txt")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(trace[:, 0] * 1e6, trace[:, 1] / 1e9, linewidth=0.4, color="0.6", label="each reference cycle")
    length = 64
    smooth = np.convolve(trace[:, 1], np.ones(length) / length, mode="valid")
    axes.plot(trace[length // 2: length // 2 + len(smooth), 0] * 1e6, smooth / 1e9, linewidth=1.2,
              label=f"mean of {length} cycles")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.set_title(f"Spread at tt (model): depth {figures['ssc_depth_pct']:.3f} %, "
                   f"rate {figures['ssc_rate_khz']:.2f} kHz", fontsize=9)
    caption = (f"ICP {LOOP['icp'] * 1e6:.1f} uA, R1 {LOOP['r1'] / 1e3:.2f} kohm, C1 {LOOP['c1'] * 1e12:.1f} pF, "
               f"C2 {LOOP['c2'] * 1e12:.1f} pF, KVCO {LOOP['kvco'] / 1e6:.0f} MHz/V (typical values, not from a run)")
    figure.text(0.5, 0.01, caption, ha="center", fontsize=6)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()

import math
import re
import subprocess
from pathlib import Path

import pytest

from model import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "vco_start.sp"
F_FINAL = 3.2e9
EDGE = 20e-9
# measures before the clock runs are expected to fail
MEASURE_MISS = re.compile(r"^\s*(error: measure\s+t[ab]\s|meas tran t[ab] when .* failed!)", re.IGNORECASE)


def clock(onset, depth=0.0, tau=50e-9, rise=0.0, drift=0.0):
    """A clock from onset at F_FINAL * (1 + depth * (exp(-s/tau) - exp(-s/rise)) + drift * s)."""
    s = f"(time - {onset:g})"
    phase = f"{s} + {depth * tau:g}*(1 - exp(-{s}/{tau:g})) + {drift / 2:g}*{s}*{s}"
    if rise:
        phase += f" - {depth * rise:g}*(1 - exp(-{s}/{rise:g}))"
    return f"(time > {onset:g} ? 0.6 + 0.6*sin({2 * math.pi * F_FINAL:g}*({phase})) : 0)"


def figures(folder, cold, hot, tstop=None):
    control = BENCH.read_text().split(".control", 1)[1]
    if tstop is not None:
        assert control.count("let tstop = 1.5e-6\n") == 1
        control = control.replace("let tstop = 1.5e-6\n", f"let tstop = {tstop:g}\n")
    deck = "\n".join([
        "vco start bench rule on made-up clocks",
        "vdd vdd 0 1.2",
        f"bclk clk 0 v = temper < 0 ? {cold} : {hot}",
        ".control" + control,
    ]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rule.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "rule.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment(folder))
    text = result.stdout + result.stderr
    errors = [line for line in text.splitlines() if spice.FAILED.match(line) and not MEASURE_MISS.match(line)]
    assert result.returncode == 0 and not errors, errors
    return spice.read_figures(text)


# The reading lies within a few ns of the 0.1 % point, moved by the window's length and by what is
# left of the approach in the final frequency.
def settles_ns(onset, depth, tau):
    return (onset - EDGE + tau * math.log(abs(depth) / 1e-3)) * 1e9


def test_overshoot_and_slow_hot_start(tmp_path):
    cold = dict(onset=120e-9, depth=0.01, tau=40e-9, rise=5e-9)
    hot = dict(onset=80e-9, depth=0.03, tau=80e-9)
    result = figures(tmp_path, clock(**cold), clock(**hot))
    assert result["start_cold_ns"] == pytest.approx(settles_ns(120e-9, 0.01, 40e-9), abs=3)
    assert result["start_hot_ns"] == pytest.approx(settles_ns(80e-9, 0.03, 80e-9), abs=3)
    assert result["vco_start_ns"] == result["start_hot_ns"]
    assert result["fstart_cold_ghz"] == pytest.approx(F_FINAL / 1e9, rel=1e-4)
    assert result["fstart_hot_ghz"] == pytest.approx(F_FINAL / 1e9, rel=1e-4)
    # no stop near the overshoot's peak at 132 ns
    assert result["run_cold_ns"] > 300


def test_slow_cold_start_from_below(tmp_path):
    cold = dict(onset=80e-9, depth=-0.03, tau=80e-9)
    hot = dict(onset=120e-9, depth=0.01, tau=40e-9)
    result = figures(tmp_path, clock(**cold), clock(**hot))
    assert result["start_cold_ns"] == pytest.approx(settles_ns(80e-9, -0.03, 80e-9), abs=3)
    assert result["start_hot_ns"] == pytest.approx(settles_ns(120e-9, 0.01, 40e-9), abs=3)
    assert result["vco_start_ns"] == result["start_cold_ns"]


def test_clock_that_never_starts_reads_no_start(tmp_path):
    result = figures(tmp_path, clock(onset=80e-9, depth=0.01, tau=30e-9), "0", tstop=0.5e-6)
    assert result["start_cold_ns"] < 300
    assert result["start_hot_ns"] == 1e6 and result["vco_start_ns"] == 1e6


# a steady drift of 0.005 % every 10 ns never settles to 0.01 % over the span
def test_drifting_clock_reads_no_start(tmp_path):
    drifting = clock(onset=80e-9, drift=5e-6 / 1e-9)
    result = figures(tmp_path, drifting, drifting, tstop=0.5e-6)
    assert result["vco_start_ns"] == 1e6
    assert result["run_cold_ns"] == pytest.approx(500, abs=1)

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
MEASURE_MISS = re.compile(r"^\s*(error: measure\s+(t[abw]|trel)\s|meas tran (t[abw]|trel) (when|trig) .* failed!)", re.IGNORECASE)
RELEASE = 800e-9


def clock(onset, depth=0.0, tau=50e-9, rise=0.0, drift=0.0, release=RELEASE, step=0.0):
    """A clock from onset at F_FINAL * (1 + depth * (exp(-s/tau) - exp(-s/rise)) + drift * s), moved by step at release."""
    s = f"(time - {onset:g})"
    phase = f"{s} + {depth * tau:g}*(1 - exp(-{s}/{tau:g})) + {drift / 2:g}*{s}*{s}"
    if rise:
        phase += f" - {depth * rise:g}*(1 - exp(-{s}/{rise:g}))"
    if step:
        phase += f" + (time > {release:g} ? {step:g}*(time - {release:g}) : 0)"
    return f"(time > {onset:g} ? 0.6 + 0.6*sin({2 * math.pi * F_FINAL:g}*({phase})) : 0)"


def bypass(release):
    return f"(time > {release:g} ? 1.2 : 0)"


def gate(release, offset):
    """VG less TD: 20 mV until 100 ns before the release, then offset, and 5 mV after it."""
    return f"(time < {release - 100e-9:g} ? 20e-3 : time < {release:g} ? {offset:g} : 5e-3)"


def figures(folder, cold, hot, tstop=None, release_cold=RELEASE, release_hot=RELEASE, offsets=(0.0, 0.0), gate_node=True):
    control = BENCH.read_text().split(".control", 1)[1]
    if tstop is not None:
        assert control.count("let tstop = 2e-6\n") == 1
        control = control.replace("let tstop = 2e-6\n", f"let tstop = {tstop:g}\n")
    deck = "\n".join([
        "vco start bench rule on made-up clocks",
        "vdd vdd 0 1.2",
        f"bclk clk 0 v = temper < 0 ? {cold} : {hot}",
        f"bbyp xvco.bypb 0 v = temper < 0 ? {bypass(release_cold)} : {bypass(release_hot)}",
        "vtd xvco.td 0 0.6",
        (f"bvg xvco.vg 0 v = 0.6 + (temper < 0 ? {gate(release_cold, offsets[0])} : {gate(release_hot, offsets[1])})"
         if gate_node else ""),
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
    result = figures(tmp_path, clock(onset=80e-9, depth=0.01, tau=30e-9), "0", tstop=1e-6)
    assert result["start_cold_ns"] < 300
    assert result["start_hot_ns"] == 1e6 and result["vco_start_ns"] == 1e6


# a steady drift of 0.005 % every 10 ns never settles to 0.01 % over the span
def test_drifting_clock_reads_no_start(tmp_path):
    drifting = clock(onset=80e-9, drift=5e-6 / 1e-9)
    result = figures(tmp_path, drifting, drifting, tstop=0.5e-6)
    assert result["vco_start_ns"] == 1e6
    assert result["run_cold_ns"] == pytest.approx(500, abs=1)


# the final frequency is read after the release, so a step beyond 0.1 % moves the start there
def test_release_step_larger_when_hot(tmp_path):
    cold = clock(onset=120e-9, depth=0.01, tau=40e-9, release=900e-9, step=4e-4)
    hot = clock(onset=120e-9, depth=0.01, tau=40e-9, release=1000e-9, step=-3e-3)
    result = figures(tmp_path, cold, hot, release_cold=900e-9, release_hot=1000e-9)
    assert result["release_cold_ns"] == pytest.approx(880, abs=0.1)
    assert result["release_hot_ns"] == pytest.approx(980, abs=0.1)
    assert result["release_ns"] == result["release_hot_ns"]
    assert result["release_step_cold_mhz"] == pytest.approx(4e-4 * F_FINAL / 1e6, abs=0.2)
    assert result["release_step_hot_mhz"] == pytest.approx(-3e-3 * F_FINAL / 1e6, abs=0.2)
    assert result["release_step_mhz"] == result["release_step_hot_mhz"]
    assert result["fstart_hot_ghz"] == pytest.approx(F_FINAL * (1 - 3e-3) / 1e9, rel=2e-5)
    # the cold approach ends 0.1 % from the final frequency, which lies 0.04 % above it
    assert result["start_cold_ns"] == pytest.approx(settles_ns(120e-9, 0.01 / 1.4, 40e-9), abs=3)
    assert result["start_hot_ns"] == pytest.approx(980, abs=5)


def test_release_step_larger_when_cold(tmp_path):
    cold = clock(onset=120e-9, depth=0.01, tau=40e-9, release=1000e-9, step=8e-4)
    hot = clock(onset=120e-9, depth=0.01, tau=40e-9, release=900e-9, step=-4e-4)
    result = figures(tmp_path, cold, hot, release_cold=1000e-9, release_hot=900e-9)
    assert result["release_ns"] == pytest.approx(980, abs=0.1)
    assert result["release_step_mhz"] == pytest.approx(8e-4 * F_FINAL / 1e6, abs=0.2)
    assert result["release_step_hot_mhz"] == pytest.approx(-4e-4 * F_FINAL / 1e6, abs=0.2)
    assert result["fstart_cold_ghz"] == pytest.approx(F_FINAL * (1 + 8e-4) / 1e9, rel=2e-5)


# the bypass still closed at the end of the run leaves no final frequency
def test_missing_release_reads_no_start(tmp_path):
    settling = clock(onset=120e-9, depth=0.01, tau=40e-9)
    result = figures(tmp_path, settling, settling, tstop=1e-6, release_hot=1.5e-6)
    assert result["start_cold_ns"] < 300
    assert result["release_cold_ns"] == pytest.approx(780, abs=0.1)
    assert result["release_hot_ns"] == 1e6 and result["release_ns"] == 1e6
    assert result["release_step_mhz"] == 1e6
    assert result["start_hot_ns"] == 1e6 and result["vco_start_ns"] == 1e6


# no clock before the release leaves no step
def test_clock_missing_before_release_reads_no_step(tmp_path):
    settling = clock(onset=120e-9, depth=0.01, tau=40e-9)
    late = clock(onset=795e-9)
    result = figures(tmp_path, settling, late, tstop=1.2e-6)
    assert result["release_step_hot_mhz"] == 1e6 and result["release_step_mhz"] == 1e6
    assert result["release_step_cold_mhz"] == pytest.approx(0, abs=0.2)


# the offset is read before the release, and the larger end keeps its sign
@pytest.mark.parametrize("offsets, largest", [((0.4e-3, -1.1e-3), -1.1), ((-0.9e-3, 0.3e-3), -0.9),
                                              ((1.5e-3, 0.2e-3), 1.5)])
def test_bypass_offset_before_the_release_at_both_ends(tmp_path, offsets, largest):
    settling = clock(onset=120e-9, depth=0.01, tau=40e-9, release=900e-9)
    result = figures(tmp_path, settling, settling, tstop=1.2e-6, release_cold=900e-9, release_hot=1000e-9,
                     offsets=offsets)
    assert result["bypass_offset_cold_mv"] == pytest.approx(offsets[0] * 1e3, abs=1e-3)
    assert result["bypass_offset_hot_mv"] == pytest.approx(offsets[1] * 1e3, abs=1e-3)
    assert result["bypass_offset_mv"] == pytest.approx(largest, abs=1e-3)


def test_missing_release_reads_no_offset(tmp_path):
    settling = clock(onset=120e-9, depth=0.01, tau=40e-9)
    result = figures(tmp_path, settling, settling, tstop=1e-6, release_hot=1.5e-6, offsets=(0.5e-3, 0.5e-3))
    assert result["bypass_offset_cold_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result["bypass_offset_hot_mv"] == 1e6 and result["bypass_offset_mv"] == 1e6


def test_missing_gate_node_fails(tmp_path):
    settling = clock(onset=120e-9, depth=0.01, tau=40e-9)
    with pytest.raises(AssertionError):
        figures(tmp_path, settling, settling, tstop=1e-6, gate_node=False)

from pathlib import Path

import pytest

from model import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "lockdet.sp"
PERIOD = 7.5e-9
VDD = 1.2
EDGE = 20e-12
RESET = 0.4e-9


def bench_offsets():
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith("compose offset values"))
    return [float(word.strip("()")) * 1e-9 for word in line.split()[3:]]


def pwl(intervals, high=VDD, low=0.0):
    points = [(0.0, low)]
    for start, stop in intervals:
        points += [(start, low), (start + EDGE, high), (stop, high), (stop + EDGE, low)]
    text = " ".join(f"{time:.6g} {value:g}" for time, value in points)
    return f"pwl({text})"


def waveforms(threshold_up=1.8e-9, threshold_dn=1.8e-9, hold=14e-9, extra_flag=None, missed=None):
    """UP, DN, set node and WIDE as a right detector would drive them, with chosen faults."""
    up, dn, setting, wide = [], [], [], []
    for cycle, offset in enumerate(bench_offsets()):
        ref = 1e-9 + cycle * PERIOD
        div = ref + offset
        end = max(ref, div) + RESET
        up.append((ref, end))
        dn.append((div, end))
        lead = min(ref, div)
        if abs(offset) > 2e-9 and cycle != missed:
            threshold = threshold_up if offset > 0 else threshold_dn
            setting.append((lead + threshold, end))
            wide.append((lead + threshold + 0.1e-9, end + hold))
        if cycle == extra_flag:
            wide.append((end, end + 1e-9))
    return up, dn, setting, wide


def deck(up, dn, setting, wide, instance=True):
    control = BENCH.read_text().split(".control", 1)[1]
    lines = [
        "lockdet bench decisions on made-up waveforms",
        f".csparam period={PERIOD}",
        f".csparam vsupply={VDD}",
        f"vup up 0 {pwl(up)}",
        f"vdn dn 0 {pwl(dn)}",
        ".subckt made WIDE",
        f"vwide WIDE 0 {pwl(wide)}",
        f"vset setb 0 {pwl(setting, high=0.0, low=VDD)}",
        ".ends",
        "xdut wide made" if instance else "rwide wide 0 1k",
        ".control" + control,
    ]
    return "\n".join(lines) + "\n"


def figures(tmp_path, **faults):
    return spice.read_figures(spice.run(deck(*waveforms(**faults)), tmp_path, "decisions"))


def test_right_detector_makes_no_wrong_decision(tmp_path):
    result = figures(tmp_path)
    assert result["lockdet_errors"] == 0
    assert result["threshold_ns"] == pytest.approx(1.8, abs=0.03)
    assert result["hold_ns"] == pytest.approx(14.0, abs=0.1)


def test_hold_shorter_than_a_reference_cycle_fails_every_flag(tmp_path):
    result = figures(tmp_path, hold=5e-9)
    assert result["lockdet_errors"] == 4
    assert result["hold_ns"] == pytest.approx(5.0, abs=0.1)


def test_flag_on_a_mash_step_is_one_error(tmp_path):
    assert figures(tmp_path, extra_flag=2)["lockdet_errors"] == 1


def cycle_of(offset):
    return [round(value * 1e9, 2) for value in bench_offsets()].index(offset)


@pytest.mark.parametrize("offset", [1.35, -1.35])
def test_flag_at_the_spread_swing_is_one_error(tmp_path, offset):
    assert figures(tmp_path, extra_flag=cycle_of(offset))["lockdet_errors"] == 1


def test_missed_flag_is_one_error(tmp_path):
    assert figures(tmp_path, missed=cycle_of(-2.5))["lockdet_errors"] == 1


@pytest.mark.parametrize("up, dn", [(1.6e-9, 2.0e-9), (2.0e-9, 1.6e-9)])
def test_threshold_reports_both_signs_in_either_order(tmp_path, up, dn):
    result = figures(tmp_path, threshold_up=up, threshold_dn=dn)
    assert result["threshold_ns"] == pytest.approx(1.6, abs=0.03)
    assert result["threshold_max_ns"] == pytest.approx(2.0, abs=0.03)


def test_missing_detector_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(deck(*waveforms(), instance=False), tmp_path, "missing")


def test_offsets_hold_both_kinds_of_case():
    offsets = [round(offset * 1e9, 2) for offset in bench_offsets()]
    for value in (0, 1.25, -1.25, 1.35, -1.35, 2.5, -2.5, 3, -3):
        assert value in offsets

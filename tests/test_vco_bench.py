import importlib.util
import math
from pathlib import Path

import pytest

from model import fit, spice

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "vco.py"
spec = importlib.util.spec_from_file_location("vco_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("values, largest", [([2.5, -1.0], 2.5), ([-1.0, 2.5], 2.5),
                                             ([-2.5, 1.0], -2.5), ([1.0, -2.5], -2.5),
                                             ([0.3, -0.7, 0.5], -0.7), ([-1.2], -1.2)])
def test_largest_magnitude_keeps_its_sign_in_either_order(values, largest):
    assert bench.largest_magnitude(values) == largest


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_largest_magnitude_refuses_no_or_bad_values(values):
    with pytest.raises(ValueError):
        bench.largest_magnitude(values)


def test_pushing_is_the_steeper_neighbour_slope_with_its_sign():
    points = [(1.26, 3.2e9 - 2.4e6), (1.14, 3.2e9), (1.20, 3.2e9 - 0.6e6)]
    assert bench.neighbour_slope(points) == pytest.approx(-30e6)
    rising = [(1.14, 3.2e9), (1.20, 3.2e9 + 1.2e6), (1.26, 3.2e9 + 1.5e6)]
    assert bench.neighbour_slope(rising) == pytest.approx(20e6)
    assert bench.neighbour_slope([(1.14, 3.2e9), (1.20, 3.2e9 + 1.2e6), (1.26, 3.2e9 - 0.6e6)]) == pytest.approx(-30e6)


@pytest.mark.parametrize("points", [[(1.2, 3.2e9)], [(1.2, 3.2e9), (1.2, 3.3e9)], [(1.14, 3.2e9), (1.2, math.nan)]])
def test_pushing_refuses_too_few_or_bad_points(points):
    with pytest.raises(ValueError):
        bench.neighbour_slope(points)


RULE = bench.StopRule(least=200e-9, chunk=25e-9, most=800e-9, tolerance=50e3, quiet=2)


def trace(frequencies, start=200e-9):
    return [(start + 25e-9 * index, frequency) for index, frequency in enumerate(frequencies)]


def test_stop_rule_waits_for_the_frequency_to_hold_still():
    # 40 MHz still to come at 85 ns: the span of two chunks first falls under 50 kHz from 500 ns
    rising = [3.24e9 - 40e6 * math.exp(-(200e-9 + 25e-9 * k) / 85e-9) for k in range(20)]
    stops = [length for length in range(1, 21) if bench.settled(trace(rising[:length]), RULE)]
    assert stops[0] == 15
    assert 3.24e9 - rising[14] < 0.1e6
    assert bench.settled(trace([3.2e9, 3.2e9 + 30e3, 3.2e9 - 30e3]), RULE)
    assert not bench.settled(trace([3.2e9, 3.2e9 + 30e3, 3.2e9 + 60e3]), RULE)


def test_stop_rule_does_not_stop_on_a_start_up_overshoot():
    peak = trace([3.2e9 + 1e6, 3.2e9 + 1.02e6, 3.2e9 + 1.0e6], start=75e-9)
    assert not bench.settled(peak, RULE)
    assert not bench.settled(trace([3.2e9, 3.2e9]), RULE)
    assert not bench.settled([], RULE)


def test_trace_and_state_are_read_from_the_log():
    text = ("ta                  =  2.003e-07\ntrace_time = 2.0e-07\ntrace_hz = 3.2296e+09\n"
            "trace_time = 2.25e-07\ntrace_hz = 3.22965e+09\namplitude = 7.79e-01\n"
            "s_0                 =  9.448e-01\ns_0 = 9.448123e-01\ns_1 = 7.614e-01\n")
    assert bench.read_trace(text) == [(2.0e-7, 3.2296e9), (2.25e-7, 3.22965e9)]
    assert bench.read_state(text, ["xvco.vb", "xvco.vg"]) == {"xvco.vb": 0.9448123, "xvco.vg": 0.7614, "amplitude": 0.779}


def test_a_garbled_trace_or_a_short_state_fails():
    with pytest.raises(spice.SimulationError):
        bench.read_trace((CASES / "vco_trace_garbled.log").read_text())
    with pytest.raises(spice.SimulationError):
        bench.read_trace("")
    with pytest.raises(spice.SimulationError):
        bench.read_state((CASES / "vco_state_short.log").read_text(), ["xvco.vb", "xvco.vg"])


def bank(step=36e6, kvco=200e6, top=3.5e9):
    low = {band: top - step * band - kvco * 0.3 for band in range(16)}
    high = {band: top - step * band + kvco * 0.3 for band in range(16)}
    return low, high


def test_centre_band_bands_edges_and_candidates():
    low, high = bank()
    assert bench.choose_centre(low, high, 3.192e9) == 9
    assert bench.choose_centre(low, high, 3.6e9) == 1
    assert bench.band_edges(low, high) == pytest.approx((3.5e9 - 36e6 * 15 - 60e6, 3.5e9 + 60e6, 120e6 - 36e6))
    mids = {8: 3.5e9 - 36e6 * 8, 9: 3.5e9 - 36e6 * 9, 10: 3.5e9 - 36e6 * 10}
    candidates, step = bench.candidate_bands(mids, 9, 3.192e9)
    assert step == pytest.approx(36e6)
    assert candidates == [8, 9]
    assert bench.candidate_bands({8: mids[10], 9: mids[9], 10: mids[8]}, 9, 3.192e9)[0] == []
    with pytest.raises(ValueError):
        bench.candidate_bands({8: math.nan, 9: mids[9], 10: mids[8]}, 9, 3.192e9)
    del low[4]
    with pytest.raises(ValueError):
        bench.choose_centre(low, high)


def test_tune_margin_takes_the_worst_temperature_end_less_the_supply_drift():
    low, high = {9: 3.150e9}, {9: 3.260e9}
    assert bench.tune_margin([9], low, high, [], []) == pytest.approx((34e6, 0.0))
    cold = ({9: 3.170e9}, {9: 3.280e9})
    hot = ({9: 3.140e9}, {9: 3.235e9})
    assert bench.tune_margin([9], low, high, [cold, hot], [])[0] == pytest.approx(14e6)
    supply = [({9: 3.153e9}, {9: 3.258e9}), ({9: 3.149e9}, {9: 3.255e9})]
    margin, drift = bench.tune_margin([9], low, high, [cold, hot], supply)
    assert drift == pytest.approx(5e6)
    assert margin == pytest.approx(14e6 - 3e6)
    assert bench.tune_margin([], low, high, [], [])[0] < -1e6


def test_lock_point_from_the_parabola():
    vtune, gain = bench.lock_point(0.3, 0.6, 0.9, 3.1e9, 3.18e9, 3.24e9, 3.2e9)
    slope, curve = (3.24e9 - 3.1e9) / 0.6, (3.24e9 - 2 * 3.18e9 + 3.1e9) / 0.18
    assert 3.18e9 + slope * (vtune - 0.6) + curve * (vtune - 0.6) ** 2 == pytest.approx(3.2e9)
    assert gain == pytest.approx(slope + 2 * curve * (vtune - 0.6))
    assert bench.lock_point(0.3, 0.6, 0.9, 3.14e9, 3.2e9, 3.26e9, 3.23e9) == pytest.approx((0.75, 200e6))
    with pytest.raises(ValueError):
        bench.lock_point(0.3, 0.5, 0.9, 3.1e9, 3.18e9, 3.24e9)


def test_tail_fm_is_per_ua_into_the_pair():
    assert bench.tail_fm(3.2e9, 3.2e9 + 1.04e6) == pytest.approx(-52.0)
    assert bench.tail_fm(3.2e9, 3.2e9 - 0.5e6, 10e-6) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        bench.tail_fm(3.2e9, 3.2e9, -20e-6)


def test_a_timer_in_the_vco_holds_the_bypass_and_is_not_started():
    setup = {"netlist": CASES / "vco_timer.sp", "folder": "/nonexistent", "vdd": 1.2, "temp": 27.0, "header": "h"}
    timed = bench.Bench(setup)
    assert timed.hold
    assert "xvco.tmr" in timed.nodes and "xvco.tmr" not in timed.started
    assert {"xvco.p0", "xvco.n0"} & set(timed.started) == set()
    assert "xvco.vg" in timed.started and "xbias.nb" in timed.started
    assert f"rhold xvco.tmr 0 {bench.running.HOLD_OHMS}" in bench.fixture(1.2, 10, 0.6, True)
    assert "rhold" not in bench.fixture(1.2, 10, 0.6, False)


def test_the_cell_without_a_timer_holds_nothing():
    setup = {"netlist": CASES / "bank_nodes.sp", "folder": "/nonexistent", "vdd": 1.2, "temp": 27.0, "header": "h"}
    with pytest.raises(spice.SimulationError):
        bench.Bench(setup)


def test_fixture_sets_the_band_bits_and_the_settle_keeps_the_step():
    text = bench.fixture(1.14, 10, 0.57, False)
    assert "vb3 b3 0 1.14" in text and "vb2 b2 0 0.0" in text and "vb1 b1 0 1.14" in text and "vb0 b0 0 0.0" in text
    control = bench.settle_control(bench.State(1.2, 27.0), RULE, ["xvco.vb"])
    assert "tran 6.2500e-12 8.0000e-07 0 6.2500e-12" in control
    assert "stop when time > $&stopat" in control and "let stopat = stopat + 2.5e-08" in control
    assert "find v(xvco.vb) at=$&crossing" in control


def test_points_file_reads_back_for_the_fit(tmp_path):
    path = tmp_path / "vco_points.txt"
    bench.write_points(path, 27.0, {(10, 0.3): 3.1537e9, (10, 0.9): 3.29798e9}, [(-40.0, 10, 0.3, 3.18e9)])
    assert fit.read_points(path) == [(10, 27.0, 0.3, 3.1537e9), (10, 27.0, 0.9, 3.29798e9), (10, -40.0, 0.3, 3.18e9)]


def test_states_cover_the_three_supplies_and_both_temperature_ends():
    supplies, temperatures = bench.drift_states(bench.State(1.14, 125.0))
    assert [state.vdd for state in supplies] == [1.14, 1.20, 1.26]
    assert {state.temp for state in supplies} == {125.0}
    assert [(state.vdd, state.temp) for state in temperatures] == [(1.14, -40.0), (1.14, 125.0)]


def falling_bank(step=35e6):
    low = {band: 3.5e9 - step * band for band in range(16)}
    high = {band: low[band] + 80e6 for band in range(16)}
    return low, high


def test_bank_order_counts_each_band_that_fails_to_fall():
    low, high = falling_bank()
    assert bench.bank_order_errors(low, high) == 0
    low[8], low[1] = low[1], low[8]
    assert bench.bank_order_errors(low, high) == 2
    high[15] = high[14]
    assert bench.bank_order_errors(low, high) == 3


def test_bank_order_of_a_bank_that_rises_is_every_pair():
    low, high = falling_bank(-35e6)
    assert bench.bank_order_errors(low, high) == 30


@pytest.mark.parametrize("drop", ["band", "nan"])
def test_bank_order_refuses_a_missing_or_bad_band(drop):
    low, high = falling_bank()
    if drop == "band":
        del high[7]
    else:
        low[3] = math.nan
    with pytest.raises(ValueError):
        bench.bank_order_errors(low, high)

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


APPROACH = bench.ApproachRule(least=350e-9, chunk=25e-9, most=1000e-9, tolerance=50e3, quiet=2, group=3,
                              floor=20e3, ratio=0.85, reach=2e6, cycles=64, window=22e-9)


def approach(final, step, tau=100e-9, chunks=40):
    return [(25e-9 * k, final - step * math.exp(-25e-9 * k / tau)) for k in range(1, chunks + 1)]


@pytest.mark.parametrize("step", [6e6, -6e6])
def test_approach_estimate_finds_the_end_of_a_rise_or_a_fall(step):
    means = [frequency for _, frequency in approach(3.24e9, step, chunks=10)]
    assert bench.approach_estimate(means, APPROACH) == pytest.approx(3.24e9, abs=1e3)
    assert abs(3.24e9 - means[-1]) > 0.4e6


def test_approach_estimate_needs_nine_chunks_and_a_geometric_approach():
    means = [frequency for _, frequency in approach(3.24e9, 6e6, chunks=10)]
    assert bench.approach_estimate(means[:8], APPROACH) is None
    assert bench.approach_estimate(means[:9], APPROACH) == pytest.approx(3.24e9, abs=1e3)
    ramp = [3.2e9 + 1e6 * k for k in range(10)]
    assert bench.approach_estimate(ramp, APPROACH) is None
    assert bench.approach_estimate(list(reversed(means)), APPROACH) is None
    assert bench.approach_estimate(means[:-1] + [math.nan], APPROACH) is None
    far_off = [frequency for _, frequency in approach(3.24e9, 60e6, chunks=10)]
    assert bench.approach_estimate(far_off, APPROACH) is None
    assert bench.approach_estimate([frequency for _, frequency in approach(3.24e9, 60e6, chunks=30)], APPROACH) \
        == pytest.approx(3.24e9, abs=1e3)
    still = [3.24e9 + 5e3 * (-1) ** k for k in range(9)]
    assert bench.approach_estimate(still, APPROACH) == pytest.approx(3.24e9 + 5e3 / 3)


def test_approach_stops_once_the_estimate_holds_past_the_least_length():
    trace = approach(3.24e9, 6e6)
    stops = [length for length in range(1, 41) if bench.approach_settled(trace[:length], APPROACH) is not None]
    # steady from the ninth chunk on, so the first stop is at the least length of 350 ns
    assert stops[0] == 14
    assert bench.approach_settled(trace[:14], APPROACH) == pytest.approx(3.24e9, abs=1e3)
    ramp = [(25e-9 * k, 3.2e9 + 1e6 * k) for k in range(1, 41)]
    assert bench.approach_settled(ramp, APPROACH) is None
    assert bench.approach_settled([], APPROACH) is None
    jump = trace[:13] + [(350e-9, trace[12][1] + 2e6)]
    assert bench.approach_settled(jump, APPROACH) is None


def test_reference_deck_follows_the_rule():
    control = bench.reference_control(bench.State(1.2, 27.0), APPROACH)
    assert "tran 6.2500e-12 1.0000e-06 0 6.2500e-12" in control
    assert "rise=65 td=$&window_start" in control and "let trace_hz = 64/span" in control
    assert "let late = (mean_0 + mean_1 + mean_2)/3" in control
    assert "let early = (mean_6 + mean_7 + mean_8)/3" in control
    assert "if ratio < 0.85" in control and "if abs(near) < 20000.0" in control
    assert "if abs(rest) <= 2000000.0" in control and "let estimate = late + rest" in control
    assert "if stopat >= 3.5e-07" in control and "if quiet >= 2" in control


def lead_in_records(ratio=0.75):
    return [{"xvco.tail": 0.742 - 0.060 * ratio ** k, "xvco.vg": 0.8705 + 0.006 * ratio ** k,
             "xvco.gn": 0.927 + 0.004 * 0.1 ** k, "xvco.vb": 0.8871 + 0.0002 * ratio ** k,
             "outp": 0.4 + 0.01 * k, "amplitude": 0.77 + k} for k in range(3)]


def test_carried_on_takes_each_geometric_node_to_its_end_from_either_side():
    records = lead_in_records()
    state = bench.carried_on(records, ["xvco.tail", "xvco.vg", "xvco.gn", "xvco.vb"])
    assert state["xvco.tail"] == pytest.approx(0.742, abs=1e-9)
    assert state["xvco.vg"] == pytest.approx(0.8705, abs=1e-9)
    # a node that settled faster than the chunks, or moved less than 1 mV, keeps its last record
    assert state["xvco.gn"] == records[-1]["xvco.gn"]
    assert state["xvco.vb"] == records[-1]["xvco.vb"]
    assert state["outp"] == records[-1]["outp"] and state["amplitude"] == records[-1]["amplitude"]
    assert bench.carried_on(records, ["xvco.vg"])["xvco.tail"] == records[-1]["xvco.tail"]


def test_carried_on_keeps_a_ramp_and_refuses_bad_records():
    ramp = [{"xvco.tail": 0.70 + 0.01 * k, "amplitude": 0.77} for k in range(3)]
    assert bench.carried_on(ramp, ["xvco.tail"]) == ramp[-1]
    with pytest.raises(ValueError):
        bench.carried_on(lead_in_records()[:2], ["xvco.tail"])
    records = lead_in_records()
    records[-1]["xvco.tail"] = math.nan
    with pytest.raises(ValueError):
        bench.carried_on(records, ["xvco.tail"])


def test_lead_in_records_are_read_in_order_and_must_be_three():
    text = "".join(f"lead_amplitude = {0.7 + k / 100}\ns_0 = 9.4e-01\nlead_0 = {0.94 + k / 1000}\n" for k in range(3))
    records = bench.read_records(text, ["xvco.vb"])
    assert [record["xvco.vb"] for record in records] == pytest.approx([0.94, 0.941, 0.942])
    assert records[2]["amplitude"] == pytest.approx(0.72)
    with pytest.raises(spice.SimulationError):
        bench.read_records(text.rsplit("lead_amplitude", 1)[0], ["xvco.vb"])
    with pytest.raises(spice.SimulationError):
        bench.read_records(text, ["xvco.vb", "xvco.tail"])
    control = bench.lead_in_control(bench.State(1.2, 27.0), 75e-9, ["xvco.vb"])
    assert "let stopat = 2.5000e-08" in control and "tran 6.2500e-12 7.5000e-08 0 6.2500e-12" in control
    assert "let lead_0 = s_0" in control and "print lead_amplitude" in control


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


@pytest.mark.parametrize("margins, least", [({"xm2": 0.12, "xm63": 0.06}, ("xm63", 0.06)),
                                              ({"xm63": 0.06, "xm2": 0.12}, ("xm63", 0.06)),
                                              ({"xm2": 0.05, "xm39": 0.11, "xm61": 0.3}, ("xm2", 0.05)),
                                              ({"xm61": 0.3, "xm39": -0.02, "xm2": 0.05}, ("xm39", -0.02))])
def test_tail_margin_is_the_least_of_the_stack_in_either_order(margins, least):
    assert bench.least_margin(margins) == least


@pytest.mark.parametrize("margins", [{}, {"xm2": 0.1, "xm39": math.nan}, {"xm63": math.inf}])
def test_tail_margin_refuses_a_missing_or_bad_margin(margins):
    with pytest.raises(ValueError):
        bench.least_margin(margins)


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


MOVED = bench.ApproachRule(least=250e-9, chunk=25e-9, most=1000e-9, tolerance=50e3, quiet=2, group=3,
                           floor=20e3, ratio=0.85, reach=2e6, cycles=64, window=22e-9)


@pytest.mark.parametrize("step", [0.4e6, -0.4e6])
def test_a_moved_reference_stops_once_nine_chunks_and_two_more_agree(step):
    assert bench.REFERENCE_MOVED == MOVED
    trace = approach(3.24e9, step)
    stops = [length for length in range(1, 41) if bench.approach_settled(trace[:length], MOVED) is not None]
    assert stops[0] == 11
    assert bench.approach_settled(trace[:11], MOVED) == pytest.approx(3.24e9, abs=2e3)
    assert abs(3.24e9 - trace[10][1]) > 0.02e6


def test_a_reference_deck_records_its_state_only_when_asked():
    state = bench.State(1.2, 27.0)
    assert "find v(xvco.vb) at=$&crossing" in bench.reference_control(state, APPROACH, ["xvco.vb"])
    assert "find v(" not in bench.reference_control(state, APPROACH)


def timer_bench(tmp_path, text=None):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(text if text is not None else (CASES / "vco_timer.sp").read_text())
    setup = {"netlist": netlist, "folder": tmp_path, "vdd": 1.2, "temp": 27.0, "header": tmp_path / "header.sp"}
    return bench.Bench(setup)


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


@pytest.mark.parametrize("state, lead_in", [(bench.State(1.14, 27.0), False), (bench.State(1.2, -40.0), True)])
def test_a_moved_reference_starts_from_the_own_reference_and_not_from_a_reading_state(tmp_path, monkeypatch,
                                                                                      state, lead_in):
    timed = timer_bench(tmp_path)
    root = {"xvco.vg": 0.8, "outp": 0.4, "outn": 0.4, "amplitude": 0.77, "frequency": 3.11e9}
    calls = []
    monkeypatch.setattr(timed, "predicted", lambda name, start, moved, band, vtune:
                        calls.append(("predicted", start, moved, band, vtune)) or {"xvco.vg": 0.81})
    monkeypatch.setattr(timed, "approach", lambda *args: calls.append(("approach", *args)) or "done")
    assert bench.moved_reference(timed, "supply", state, 11, 0.3, Done(root)) == "done"
    assert calls[0] == ("predicted", root, state, 11, 0.3)
    assert calls[1] == ("approach", "vco_ref_supply", state, 11, 0.3, {"xvco.vg": 0.81}, bench.REFERENCE_MOVED, lead_in)


def test_the_own_operating_point_is_run_once_for_every_moved_state(tmp_path, monkeypatch):
    timed = timer_bench(tmp_path)
    runs = []

    def operating_point(name, state, band, vtune):
        runs.append((name, state))
        return {"xvco.vg": 0.80 if state == timed.own else 0.79}

    monkeypatch.setattr(timed, "operating_point", operating_point)
    start = {"xvco.vg": 0.805, "amplitude": 0.77}
    for vdd in (1.14, 1.26):
        moved = timed.predicted(f"vco_{vdd}", start, bench.State(vdd, 27.0), 11, 0.6)
        assert moved == {"xvco.vg": pytest.approx(0.795), "amplitude": 0.77}
    assert [name for name, state in runs if state == timed.own] == ["vco_1.14_op_own"]


@pytest.mark.parametrize("gate, diode, offset", [(0.80642, 0.80452, 1.9), (0.80452, 0.80642, -1.9)])
def test_gate_offset_is_gate_less_diode_in_mv(gate, diode, offset):
    text = f"gate = {gate}\ndiode = {diode}\n"
    assert bench.gate_offset_mv(bench.printed(text)) == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("text", ["gate = 0.80642\n", "diode = 0.80452\n", "gate = nan\ndiode = 0.8\n", ""])
def test_gate_offset_refuses_a_missing_or_garbled_voltage(text):
    with pytest.raises(spice.SimulationError):
        bench.gate_offset_mv(bench.printed(text))


def test_gate_point_runs_with_the_bypass_open_at_the_state(tmp_path, monkeypatch):
    timed = timer_bench(tmp_path)
    decks = []
    log = "gate = 0.8066\ndiode = 0.8047\ntail_gm = 0.0131\n"
    monkeypatch.setattr(timed, "run", lambda name, text: decks.append(text) or log)
    offset, gm = timed.gate_point("vco_gate", bench.State(1.14, 125.0), 11, 0.6)
    assert offset == pytest.approx(1.9, abs=1e-9) and gm == pytest.approx(0.0131)
    assert "rhold" not in decks[0] and "vtune vtune 0 0.600000" in decks[0] and "vdd vdd 0 1.14" in decks[0]
    assert "option temp = 125.0" in decks[0] and "\nop\n" in decks[0]
    assert "let gate = v(xvco.vg)" in decks[0] and "let diode = v(xvco.td)" in decks[0]
    assert "let tail_gm = @n.xvco.xm2.nsg13_lv_pmos[gm]" in decks[0]


def test_gate_point_fails_without_the_tail_gm(tmp_path, monkeypatch):
    timed = timer_bench(tmp_path)
    monkeypatch.setattr(timed, "run", lambda name, text: "gate = 0.8066\ndiode = 0.8047\n")
    with pytest.raises(spice.SimulationError, match="tail_gm"):
        timed.gate_point("vco_gate", timed.own, 11, 0.6)


@pytest.mark.parametrize("node", ["TD", "VG"])
def test_gate_point_fails_on_a_cell_without_its_nodes(tmp_path, monkeypatch, node):
    text = (CASES / "vco_timer.sp").read_text().replace(f" {node} ", " TAIL ")
    timed = timer_bench(tmp_path, text)
    monkeypatch.setattr(timed, "run", lambda name, text: pytest.fail("no deck should run"))
    with pytest.raises(spice.SimulationError, match=node.lower()):
        timed.gate_point("vco_gate", timed.own, 11, 0.6)
    with pytest.raises(spice.SimulationError):
        timed.check_gate_nodes()


def test_gate_above_the_diode_raises_the_frequency_through_a_negative_tail_fm():
    # 0.3 mV on 20 mS takes 6 uA from the tail, which at -100 kHz/uA is 600 kHz up
    assert bench.gate_shift(0.3, 0.02, -100.0) == pytest.approx(600e3, rel=1e-9)
    assert bench.gate_shift(-0.3, 0.02, -100.0) == pytest.approx(-600e3, rel=1e-9)
    assert bench.gate_shift(0.3, 0.02, 50.0) == pytest.approx(-300e3, rel=1e-9)
    assert bench.gate_shift(0.0, 0.02, -100.0) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_gate_drift_is_the_largest_shift_with_its_sign_in_either_order(order):
    points = [(bench.State(1.2, -40.0), (0.09, 0.016)), (bench.State(1.2, 125.0), (0.85, 0.013)),
              (bench.State(1.14, -40.0), (-0.2, 0.015))]
    shifts, largest = bench.gate_shifts(dict(points[::order]), -106.8)
    assert largest == pytest.approx(106.8 * 0.013 * 0.85e3 * 1e3)
    assert shifts[bench.State(1.14, -40.0)] == pytest.approx(-106.8 * 0.015 * 0.2e3 * 1e3)
    falling = [(bench.State(1.2, -40.0), (0.3, 0.01)), (bench.State(1.2, 125.0), (-0.5, 0.01))]
    assert bench.gate_shifts(dict(falling[::order]), -100.0)[1] == pytest.approx(-500e3)


def test_a_shift_moves_every_reading_of_the_state_before_the_margin():
    readings = {(9, 0.3): 3.150e9, (9, 0.9): 3.260e9}
    moved = bench.shifted(readings, 0.6e6)
    assert moved == {(9, 0.3): pytest.approx(3.1506e9), (9, 0.9): pytest.approx(3.2606e9)}
    low, high = {9: moved[(9, 0.3)]}, {9: moved[(9, 0.9)]}
    assert bench.tune_margin([9], low, high, [], [])[0] == pytest.approx(33.4e6)


@pytest.mark.parametrize("offset, gm, fm", [(math.nan, 0.02, -100.0), (0.3, math.nan, -100.0), (0.3, 0.02, math.inf),
                                            (0.3, 0.0, -100.0), (0.3, -0.02, -100.0)])
def test_gate_shift_refuses_a_bad_offset_gm_or_tail_fm(offset, gm, fm):
    with pytest.raises(ValueError):
        bench.gate_shift(offset, gm, fm)
    with pytest.raises(ValueError):
        bench.gate_shifts({bench.State(1.2, 27.0): (offset, gm)}, fm)


def test_gate_drift_needs_a_state():
    with pytest.raises(ValueError):
        bench.gate_shifts({}, -100.0)

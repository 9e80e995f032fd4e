import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import measure

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

T_REF = bench.T_REF


def test_reference_ramps_cross_half_the_supply_at_their_edges():
    edges = [10e-9, 17.5e-9]
    points = bench.clock_points(edges, 1.2, 30e-9)
    time = np.linspace(0, 30e-9, 300001)
    wave = np.interp(time, [t for t, _ in points], [v for _, v in points])
    assert np.allclose(measure.crossings(time, wave, 0.6, "rise"), edges, atol=0.2e-12)
    assert np.allclose(measure.crossings(time, wave, 0.6, "fall"), np.array(edges) + T_REF / 2, atol=0.2e-12)


def test_reference_plan_places_the_steps_after_the_preroll():
    plan = bench.reference_plan(first_edge=12e-9, offset=20e-12)
    count = bench.PREROLL_CYCLES + bench.CLOSED_CYCLES
    assert all(len(edges) == count for edges in plan.values())
    plain = plan["none"]
    assert plain[0] == pytest.approx(12e-9 - 20e-12)
    assert np.allclose(np.diff(plain), T_REF, rtol=0, atol=1e-15)
    shift = plan["phase"] - plain
    assert np.allclose(shift[: bench.PREROLL_CYCLES], 0, rtol=0, atol=1e-15)
    assert np.allclose(shift[bench.PREROLL_CYCLES:], bench.PHASE_STEP, rtol=0, atol=1e-15)
    faster = np.diff(plan["frequency"][bench.PREROLL_CYCLES - 1:])
    assert np.allclose(faster, T_REF / (1 + bench.FREQ_STEP), rtol=0, atol=1e-15)
    assert np.allclose(plan["frequency"][: bench.PREROLL_CYCLES], plain[: bench.PREROLL_CYCLES], rtol=0, atol=1e-15)


def pump_figures(low, mid, high, up=250.0, down=280.0):
    return {"spur_offset_ps_low": low, "spur_offset_ps_mid": mid, "spur_offset_ps_high": high,
            "reset_ps": up, "reset_dn_ps": down}


def test_static_offset_is_interpolated_to_the_locked_vtune():
    pump = pump_figures(-15.0, 0.0, 10.0, up=280.0, down=280.0)
    assert bench.static_offset(pump, 0.6, 1.2, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert bench.static_offset(pump, 0.45, 1.2, 0.0) == pytest.approx(-7.5e-12, abs=1e-15)
    assert bench.static_offset(pump, 0.75, 1.2, 0.0) == pytest.approx(5e-12, abs=1e-15)
    assert bench.static_offset(pump_figures(10.0, 0.0, -15.0, 280.0, 280.0), 0.75, 1.2, 0.0) == pytest.approx(-7.5e-12, abs=1e-15)


def test_static_offset_moves_by_the_detector_skew_against_the_bench():
    pump = pump_figures(0.0, 0.0, 0.0, up=246.0, down=282.0)
    assert bench.static_offset(pump, 0.6, 1.2, -22e-12) == pytest.approx(-14e-12, abs=1e-15)
    assert bench.static_offset(pump, 0.6, 1.2, -50e-12) == pytest.approx(14e-12, abs=1e-15)
    with pytest.raises(RuntimeError):
        bench.static_offset({"spur_offset_ps_mid": 0.0}, 0.6, 1.2, 0.0)
    del pump["reset_dn_ps"]
    with pytest.raises(RuntimeError):
        bench.static_offset(pump, 0.6, 1.2, 0.0)


def open_run(reference, divider_delay, up_width, down_width):
    reference = np.asarray(reference)
    return {"ref": reference, "fdiv": reference + divider_delay,
            "up": (reference + 0.35e-9, np.full(len(reference), up_width)),
            "dn": (reference + divider_delay + 0.35e-9, np.full(len(reference), down_width))}


def test_detector_skew_is_the_width_difference_less_the_divider_delay():
    edges = 12e-9 + np.arange(3) * T_REF
    assert bench.detector_skew(open_run(edges, 2e-12, 255e-12, 277e-12)) == pytest.approx(-24e-12, abs=1e-15)
    assert bench.detector_skew(open_run(edges, -3e-12, 277e-12, 255e-12)) == pytest.approx(25e-12, abs=1e-15)


def test_detector_skew_leaves_out_cut_pulses_and_refuses_a_run_without_pairs():
    edges = 12e-9 + np.arange(3) * T_REF
    run = open_run(edges, 0.0, 255e-12, 277e-12)
    run["dn"] = (np.array([4e-9, edges[1] + 0.35e-9, edges[2] + 0.35e-9]), np.array([8.2e-9, 277e-12, 277e-12]))
    assert bench.detector_skew(run) == pytest.approx(-22e-12, abs=1e-15)
    run["up"] = (np.array([]), np.array([]))
    with pytest.raises(measure.MeasureError):
        bench.detector_skew(run)


def test_loop_model_takes_the_detector_gain_the_filter_and_the_fit():
    fitted = {"fits": {"off": {"cvtune": 0.75e-12, "kvco": 250e6}}}
    pump = {"icp_ua": 100.0, "r1_kohm": 9.4, "c1_pf": 67.0, "c2_pf": 6.1}
    loop = bench.loop_model(pump, fitted, 122e-6)
    assert loop.icp == pytest.approx(122e-6)
    assert loop.r1 == pytest.approx(9.4e3)
    assert loop.c1 == pytest.approx(67e-12, rel=1e-9, abs=0)
    assert loop.c2 == pytest.approx(6.85e-12, rel=1e-9, abs=0)
    assert (loop.kvco, loop.n, loop.tref) == (250e6, 24, T_REF)
    with pytest.raises(RuntimeError):
        bench.loop_model(pump, fitted, -122e-6)
    del pump["c1_pf"]
    with pytest.raises(RuntimeError):
        bench.loop_model(pump, fitted, 122e-6)


def test_detector_gain_is_interpolated_to_the_locked_vtune():
    spur = SimpleNamespace(charge_slopes=lambda pump: {"low": 100e-6, "mid": 120e-6, "high": 130e-6})
    assert bench.detector_gain(spur, {}, 0.6, 1.2) == pytest.approx(120e-6)
    assert bench.detector_gain(spur, {}, 0.45, 1.2) == pytest.approx(110e-6)
    assert bench.detector_gain(spur, {}, 0.75, 1.2) == pytest.approx(125e-6)


def test_a_missing_part_of_the_model_stops_the_bench():
    with pytest.raises(ModuleNotFoundError):
        bench.project_module("no_such_part")


def test_report_prints_numbers_only(capsys):
    bench.report({"tx_locked": 1, "gain": np.float64(1.02), "flag": True, "note": "text", "points": [1, 2]})
    assert capsys.readouterr().out.splitlines() == ["tx_locked = 1", "gain = 1.02", "flag = 1"]


def model_parts(calls, fail=None):
    def part(name, result):
        def call(*args):
            calls[name] = args
            if name == fail:
                raise RuntimeError(f"{name} failed")
            return result
        return call

    parts = {
        "spur": SimpleNamespace(measure=part("spur", {"icp_ua": 100.0, "r1_kohm": 9.4, "c1_pf": 67.0,
                                                      "c2_pf": 6.1, "spur_dbc": -70.0}),
                                charge_slopes=lambda pump: {"low": 120e-6, "mid": 122e-6, "high": 124e-6}),
        "noise": SimpleNamespace(budget=part("noise", {"jitter_ps": 0.8})),
        "ssc": SimpleNamespace(spread=part("ssc", {"ssc_depth_pct": 0.5, "ssc_rate_khz": 32.0})),
        "lock": SimpleNamespace(lock_time=part("lock", {"lock_us": 25.0})),
    }
    return parts.__getitem__


def push_bench(pushing):
    def load(path):
        assert path == bench.ROOT / bench.PUSH_BENCH
        return SimpleNamespace(fast_pushing=lambda setup: pushing)
    return load


def fitted_corner():
    return {"fits": {"off": {"cvtune": 0.75e-12, "kvco": 250e6}}, "vtune": 0.6,
            "benches": {"vco": {}, "div4": {}, "div47": {"count_errors": 0.0}}}


def test_model_mode_calls_each_part_once_and_prints_its_figures(monkeypatch, capsys):
    calls = {}
    monkeypatch.setattr(bench, "project_module", model_parts(calls))
    monkeypatch.setattr(bench, "script", push_bench(-94e6))
    setup, fitted = {"vdd": 1.2}, fitted_corner()
    bench.run_model(setup, fitted)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("bw_mhz", "pm_deg", "spur_dbc", "jitter_ps", "ssc_depth_pct", "ssc_rate_khz", "lock_us"):
        assert name in printed
    assert calls["spur"] == (setup, fitted["fits"]["off"])
    assert calls["ssc"][3] is fitted["benches"]["div47"]
    assert calls["lock"][3] == 2000.0
    assert calls["noise"][2].icp == pytest.approx(122e-6)
    assert calls["noise"][3] == -94e6


@pytest.mark.parametrize("fail", ["spur", "noise", "ssc", "lock"])
def test_model_mode_stops_on_a_failing_part(monkeypatch, fail):
    monkeypatch.setattr(bench, "project_module", model_parts({}, fail))
    monkeypatch.setattr(bench, "script", push_bench(-94e6))
    with pytest.raises(RuntimeError):
        bench.run_model({"vdd": 1.2}, fitted_corner())


def test_model_mode_fails_without_the_supply_pushing_bench(monkeypatch, tmp_path):
    calls = {}
    monkeypatch.setattr(bench, "project_module", model_parts(calls))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        bench.run_model({"vdd": 1.2}, fitted_corner())
    assert "noise" not in calls


def test_model_mode_runs_no_second_bench(monkeypatch):
    def refuse(*args):
        raise AssertionError("the model mode ran a bench deck of its own")

    monkeypatch.setattr(bench, "project_module", model_parts({}))
    monkeypatch.setattr(bench, "script", push_bench(-94e6))
    monkeypatch.setattr(bench.spice, "run_bench", refuse)
    monkeypatch.setattr(bench.spice, "run", refuse)
    bench.run_model({"vdd": 1.2}, fitted_corner())


def test_slow_nodes_are_the_internal_nodes_of_the_settle_cells():
    cells = bench.netlist_cells([Path(__file__).parent / "cases" / "slow_nodes.sp"])
    assert cells["vco"]["ports"] == {"vdd", "vss", "en", "out"}
    assert bench.slow_nodes(cells) == {"xtop.xvco.tail", "xtop.xvco.vb", "xtop.xdcc.xdet.mid"}


def test_calibration_chains_the_slow_nodes_and_hands_the_last_start_on(monkeypatch):
    starts = []

    def open_run(setup, name, nodes, vtune, jump, band, reference_edges, close_at, stop, start):
        starts.append(dict(start))
        attempt = len(starts)
        period = T_REF + (2e-12 if attempt == 1 else 0.1e-12)
        edges = 10.5e-9 + np.arange(4) * period
        time = np.linspace(0, stop, 3001)
        return {"time": time, "vt": np.full(time.size, vtune), "vz": np.full(time.size, vtune),
                "fdiv": edges, "ref": edges, "up": (edges + 0.3e-9, np.full(4, 250e-12)),
                "dn": (edges + 0.3e-9, np.full(4, 270e-12)), "running": {"xtop.xvco.vb": 0.90 + attempt / 100, "xtop.xcp.dump": 0.6}}

    monkeypatch.setattr(bench, "transistor_run", open_run)
    result = bench.calibrate({}, 10, 0.6, 250e6, {"xtop.xvco.vb": 0.85}, ["xtop.xvco.vb"])
    assert [start["xtop.xvco.vb"] for start in starts] == pytest.approx([0.85, 0.91])
    assert result[4] == 2
    assert result[5] == starts[-1]
    assert result[6] == pytest.approx(0.01)


def test_secant_gain_takes_the_last_two_runs_within_reason():
    assert bench.secant_gain(None, (0.6, 3.2e9), 250e6) == 250e6
    assert bench.secant_gain((0.60, 3.19e9), (0.64, 3.202e9), 250e6) == pytest.approx(300e6)
    assert bench.secant_gain((0.64, 3.202e9), (0.60, 3.19e9), 250e6) == pytest.approx(300e6)
    assert bench.secant_gain((0.6000, 3.19e9), (0.6005, 3.2e9), 250e6) == 250e6
    assert bench.secant_gain((0.60, 3.2e9), (0.64, 3.19e9), 250e6) == 250e6


def test_the_vco_block_runs_the_vco_bench_script_on_its_own_state(monkeypatch):
    calls = []
    fake = SimpleNamespace(measure_corner=lambda setup, complete=True: calls.append(complete) or {"fmin_ghz": 3.0})
    monkeypatch.setattr(bench, "script", lambda path: fake if path.name == "vco.py" else None)
    assert bench.BLOCK_BENCHES["vco"] == "benches/vco.py"
    assert bench.block_bench({}, "vco") == {"fmin_ghz": 3.0}
    assert calls == [False]


def test_block_cpu_counts_a_bench_and_its_own_runs_only():
    select = bench.is_block_run("div4")
    assert select(Path("/run/div4")) and select(Path("/run/div4_extra"))
    assert not select(Path("/run/div47"))


# probe: the pump's charge into the held VTUNE at two offsets, and WIDE

def test_probe_plan_brackets_the_estimate_then_moves_ref_for_wide():
    plan = bench.probe_plan(12e-9, 10e-12)
    fdiv = 12e-9 + np.arange(len(plan)) * T_REF
    offsets = fdiv - plan
    assert offsets[list(bench.PROBE_CYCLES)] == pytest.approx([-30e-12, 50e-12], abs=1e-15)
    assert offsets[bench.WIDE_CYCLE] == pytest.approx(2.51e-9)
    assert offsets[-1] == pytest.approx(10e-12, abs=1e-15)


def test_the_clear_is_released_a_quarter_period_before_the_first_reference_edge():
    points = bench.clear_points([12e-9, 19.5e-9], 1.2, 40e-9)
    time = np.linspace(0, 40e-9, 40001)
    wave = np.interp(time, [t for t, _ in points], [v for _, v in points])
    assert wave[0] == 1.2
    assert measure.crossings(time, wave, 0.6, "fall") == pytest.approx([12e-9 - T_REF / 4 + bench.EDGE / 2], abs=2e-12)
    assert bench.clear_points([], 1.2, 40e-9) == [(0.0, 0.0), (40e-9, 0.0)]


def probe_run(null=17e-12, gain=122e-6, stuck=False, drop_fdiv=False, wide_at=1.9e-9, wide_for=17e-9):
    """A probe as a right pump and detector would give it, with a 1 mA tank ripple on VTUNE."""
    plan = bench.probe_plan(12e-9, 10e-12)
    fdiv = 12e-9 + np.arange(len(plan)) * T_REF
    vco = 12e-9 - T_REF + np.arange(5 * bench.N_TOTAL) * T_REF / bench.N_TOTAL
    time = np.arange(0, plan[-1] + 1e-9, 0.5e-12)
    hold = 1e-3 * np.sin(2 * np.pi * (time - vco[0]) * bench.N_TOTAL / T_REF)
    up_width = np.full(len(plan), 0.3e-9)
    dn_width = np.full(len(plan), 0.3e-9)
    for cycle in bench.PROBE_CYCLES:
        width = fdiv[cycle] - plan[cycle] - null
        begin = plan[cycle] + 0.4e-9
        hold += np.where((time >= begin) & (time < begin + abs(width)), np.sign(width) * gain, 0.0)
    if stuck:
        dn_width[bench.PROBE_CYCLES[1]] = T_REF - 0.5e-9
    if drop_fdiv:
        fdiv = np.delete(fdiv, bench.PROBE_CYCLES[0])
    rise = plan[bench.WIDE_CYCLE] + wide_at
    wide = np.where((time >= rise) & (time < rise + wide_for), 1.2, 0.0)
    return {"time": time, "ref": plan, "fdiv": fdiv, "vco": vco, "hold": hold, "wide": wide,
            "up": (plan, up_width), "dn": (12e-9 + np.arange(len(plan)) * T_REF, dn_width)}, plan


@pytest.mark.parametrize("null", [17e-12, -25e-12])
def test_static_phase_is_the_null_of_the_pump_charge(null):
    run, plan = probe_run(null=null)
    phase, slope, offsets = bench.static_phase(run, plan)
    assert phase == pytest.approx(null, abs=0.3e-12)
    assert slope == pytest.approx(122e-6, rel=0.02)
    assert offsets == pytest.approx([-30e-12, 50e-12], abs=1e-15)


@pytest.mark.parametrize("fault", [{"stuck": True}, {"drop_fdiv": True}, {"gain": -122e-6}])
def test_static_phase_refuses_a_stuck_detector_a_missing_edge_or_a_falling_charge(fault):
    run, plan = probe_run(**fault)
    with pytest.raises(measure.MeasureError):
        bench.static_phase(run, plan)


def test_wide_is_seen_when_it_spans_the_next_reference_edge():
    run, plan = probe_run()
    figures = bench.wide_figures(run, plan, 1.2)
    assert figures["tx_wide_seen"] == 1 and figures["tx_wide_before"] == 0
    assert figures["tx_wide_rise_ns"] == pytest.approx(1.9, abs=0.01)
    assert figures["tx_wide_ns"] == pytest.approx((plan[-1] + 1e-9 - plan[bench.WIDE_CYCLE] - 1.9e-9) * 1e9, abs=0.01)


@pytest.mark.parametrize("fault", [{"wide_for": 4e-9}, {"wide_at": -3e-9}, {"wide_at": 9.9e-9}])
def test_wide_that_falls_early_rises_early_or_misses_setup_is_not_seen(fault):
    run, plan = probe_run(**fault)
    assert bench.wide_figures(run, plan, 1.2)["tx_wide_seen"] == 0


def test_the_loop_runs_the_divide_by_four_deck_for_its_delay_alone(monkeypatch):
    text = bench.delay_deck()
    assert ".param delay_only=1" in text.splitlines()
    assert ".param delay_only=0" not in text.splitlines()
    runs = []
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name: runs.append((deck, name)) or "q_delay_ps = 21.5\n")
    assert bench.block_bench({"header": "h.spice", "netlist": "n.spice", "folder": Path("/alone")}, "div4") == {"q_delay_ps": 21.5}
    assert runs[0][1] == "div4_delay" and ".param delay_only=1" in runs[0][0]


def test_a_divide_by_four_deck_without_the_switch_fails(monkeypatch, tmp_path):
    deck = tmp_path / "div4.sp"
    deck.write_text("div4 bench\n.param fin=3.2g\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setitem(bench.BLOCK_BENCHES, "div4", "div4.sp")
    with pytest.raises(RuntimeError):
        bench.delay_deck()


def test_the_warm_start_is_the_vco_benchs_state_under_the_top_instance(tmp_path):
    bench.running.write_state(tmp_path / bench.running.STATE_FILE, {
        "outp": 0.41, "outn": 0.41, "amplitude": 0.77, "xvco.vb": 0.859, "xvco.tmr": 1.2,
        "xbias.pz": 0.364, "xvco.gone": 0.5})
    nodes = ["xtop.xvco.vb", "xtop.xvco.tmr", "xtop.xbias.pz", "xtop.xcp.dump", "outp", "outn"]
    start = bench.warm_start({"folder": tmp_path}, nodes)
    assert start == {"outp": 0.41, "outn": 0.41, "amplitude": 0.77, "xtop.xvco.vb": 0.859, "xtop.xbias.pz": 0.364}


def test_the_warm_start_fails_without_the_vco_benchs_state(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.warm_start({"folder": tmp_path}, ["xtop.xvco.vb"])
    bench.running.write_state(tmp_path / bench.running.STATE_FILE, {"outp": 0.41, "outn": 0.41, "amplitude": 0.77,
                                                                   "xbias.pz": 0.364})
    with pytest.raises(RuntimeError):
        bench.warm_start({"folder": tmp_path}, ["xtop.xvco.vb", "xtop.xbias.pz"])

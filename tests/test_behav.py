from pathlib import Path

import numpy as np
import pytest

from model import behav, closes, measure

CASES = Path(__file__).parent / "cases"
T_REF = behav.T_REF


def divider_edges(counts, mean_p, vco_phase):
    """FDIV edges for a sequence of divide counts, with a VCO phase error added at each edge."""
    period = T_REF / mean_p
    edges = np.concatenate(([0.0], np.cumsum(counts) * period))
    return edges + vco_phase


def mash_counts(code, length):
    """Divide counts of a MASH 1-1 of the fraction code / 2**24: 5 + c1 + c2 - c2 delayed."""
    modulus = 2 ** behav.FRAC_BITS
    first = second = previous = 0
    counts = []
    for _ in range(length):
        first += code
        c1, first = divmod(first, modulus)
        second += first
        c2, second = divmod(second, modulus)
        counts.append(5 + c1 + c2 - previous)
        previous = c2
    return np.array(counts)


def test_phase_errors_pair_each_edge_with_its_reference_and_keep_the_sign():
    edges = np.arange(10) * T_REF + 25e-12
    ref_edges, errors = behav.phase_errors(edges, 0.0)
    assert np.allclose(ref_edges, np.arange(10) * T_REF, rtol=0, atol=1e-15)
    assert np.allclose(errors, 25e-12, rtol=0, atol=1e-15)
    _, early = behav.phase_errors(np.arange(10) * T_REF - 25e-12, 0.0)
    assert np.allclose(early, -25e-12, rtol=0, atol=1e-15)


def test_divider_steps_remove_the_mash_and_leave_the_vco_phase():
    mode = behav.MODES["ssc"]
    mean_p = behav.mean_division(mode) / 4
    counts = mash_counts(behav.frac_code(mode["frac"]), 200)
    vco_phase = 3e-12 * np.arange(201) / 200
    edges = divider_edges(counts, mean_p, vco_phase)
    ref_edges, errors = behav.phase_errors(edges, 0.0)
    found, steps = behav.divider_steps(ref_edges, errors, mode)
    assert list(found) == list(counts)
    assert np.allclose(errors - steps, vco_phase, atol=1e-15)


def test_divider_steps_are_zero_in_integer_mode():
    mode = behav.MODES["off"]
    edges = np.arange(50) * T_REF + 10e-12
    ref_edges, errors = behav.phase_errors(edges, 0.0)
    counts, steps = behav.divider_steps(ref_edges, errors, mode)
    assert set(counts) == {6}
    assert np.allclose(steps, 0, rtol=0, atol=1e-15)


def test_cycle_means_average_each_reference_cycle():
    times = np.linspace(0, 4 * T_REF, 4001)[:-1]
    values = np.floor(times / T_REF)
    means = behav.cycle_means(times, values, np.arange(5) * T_REF)
    assert np.allclose(means, [0, 1, 2, 3])


def settled_sequence(drift_per_cycle, vtune_slope):
    cycles = int(4e-6 / T_REF)
    ref_edges = np.arange(cycles) * T_REF
    phase = 1e-9 * np.exp(-ref_edges / 0.3e-6) + drift_per_cycle * np.arange(cycles)
    vtune = 0.6 + vtune_slope * np.arange(cycles - 1)
    return ref_edges, phase, vtune


def test_judge_passes_a_settled_loop_and_fails_a_drifting_one():
    assert behav.judge(*settled_sequence(0.0, 0.0))["settled"] == 1
    assert behav.judge(*settled_sequence(0.1e-12, 0.0))["settled"] == 0
    assert behav.judge(*settled_sequence(-0.1e-12, 0.0))["settled"] == 0
    assert behav.judge(*settled_sequence(0.0, 2 * behav.SLOPE_BOUND))["settled"] == 0
    assert behav.judge(*settled_sequence(0.0, -2 * behav.SLOPE_BOUND))["settled"] == 0


def test_judge_reports_the_settling_time_near_the_known_answer():
    result = behav.judge(*settled_sequence(0.0, 0.0))
    expected = 0.3 * np.log(1e-9 / behav.SETTLE_BAND)
    assert abs(result["settle_us"] - expected) < 0.25


@pytest.mark.parametrize("name", ["samples_garbled.txt", "samples_three_columns.txt", "missing.txt"])
def test_read_samples_refuses_bad_files(name):
    with pytest.raises(measure.MeasureError):
        behav.read_samples(CASES / name)


def test_read_samples_reads_two_columns(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    times, values = behav.read_samples(path)
    assert list(values) == [0.1, 0.2, 0.3]


def test_read_samples_keeps_the_last_of_a_repeated_time_and_refuses_a_falling_one(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("0 0.1\n1e-9 0.2\n1e-9 0.25\n2e-9 0.3\n")
    times, values = behav.read_samples(path)
    assert list(times) == [0.0, 1e-9, 2e-9] and list(values) == [0.1, 0.25, 0.3]
    path.write_text("0 0.1\n2e-9 0.2\n1e-9 0.25\n3e-9 0.3\n")
    with pytest.raises(measure.MeasureError):
        behav.read_samples(path)
    path.write_text("1e-9 0.1\n1e-9 0.2\n")
    with pytest.raises(measure.MeasureError):
        behav.read_samples(path)


# start of the settle

TUNING = {"band": 8, "f0": 3.19e9, "vcentre": 0.6, "k1": 250e6, "k2": 0.0, "k3": 0.0, "cvtune": 0.8e-12}
REF_START = behav.FIRST_EDGE - behav.PHASE_PRESET + T_REF


def test_phase_errors_skip_the_divider_edge_before_the_release():
    edges = np.concatenate(([behav.FIRST_EDGE], REF_START + np.arange(10) * T_REF + 1e-9))
    ref_edges, errors = behav.phase_errors(edges, REF_START)
    assert len(errors) == 10 and ref_edges[0] == REF_START
    assert np.allclose(errors, 1e-9, rtol=0, atol=1e-15)


def test_reference_starts_on_the_closing_edge_a_period_before_the_first_compared_one():
    assert REF_START == pytest.approx(behav.reference_start(behav.PHASE_PRESET))
    times, values = (np.array(column) for column in zip(*behav.reference_points(REF_START, 1.2)))
    rising = measure.crossings(times, values, 0.6)
    falling = measure.crossings(times, values, 0.6, "fall")
    assert abs(rising[0] - (REF_START - T_REF)) < 1e-15 and abs(rising[1] - REF_START) < 1e-15
    assert np.allclose(np.diff(rising), T_REF, rtol=0, atol=1e-15)
    assert np.allclose(falling - rising[:len(falling)], T_REF / 2, rtol=0, atol=1e-15)


def test_close_times_follow_the_logic_edges():
    enable, release = behav.close_times(REF_START)
    assert enable == pytest.approx(REF_START - T_REF + behav.OUTPUT_DELAY)
    assert release == pytest.approx(REF_START - T_REF / 2 + behav.OUTPUT_DELAY)


PUMP_BENCH = {"icp_ua": 100.0, "r1_kohm": 9.4, "c1_pf": 67.0, "c2_pf": 6.1, "reset_ps": 250.0,
              "dz_qp10_fc": 1.3, "dz_qm10_fc": -1.1,
              "q0_fc_low": 2.0, "q0_fc_mid": 0.1, "q0_fc_high": -2.0,
              "icp_up_ua_0v3": 104.0, "icp_dn_ua_0v3": 96.0,
              "icp_up_ua_0v6": 100.0, "icp_dn_ua_0v6": 100.0,
              "icp_up_ua_top": 96.0, "icp_dn_ua_top": 84.0}
PUMP = behav.pump_fit(PUMP_BENCH, 1.2)


def at(coefficients, vtune):
    return sum(value * vtune**power for power, value in enumerate(coefficients))


def test_pump_fit_scales_the_currents_to_the_charge_slope_and_keeps_their_sides():
    # 2.4 fC over 20 ps of DIV delay is 1.2 times the 100 uA of static current
    assert at(PUMP["up"], 0.3) == pytest.approx(124.8e-6)
    assert at(PUMP["dn"], 0.3) == pytest.approx(115.2e-6)
    assert at(PUMP["up"], 0.6) == pytest.approx(120e-6)
    assert at(PUMP["dn"], 0.9) == pytest.approx(100.8e-6)
    assert at(PUMP["up"], 0.9) == pytest.approx(115.2e-6)
    assert PUMP["reset"] == pytest.approx(250e-12)


def test_pump_fit_gives_the_bench_charge_with_div_on_ref():
    # (2 fC - 9.6 uA * 250 ps) over the overlap of two 30 ps edges, 240 ps
    assert at(PUMP["both"], 0.3) == pytest.approx(-1.6667e-6, rel=1e-4)
    assert at(PUMP["both"], 0.6) == pytest.approx(0.1e-15 / 240e-12, rel=1e-4)
    reset, overlap = 250e-12, 240e-12
    for vtune, charge in ((0.3, 2e-15), (0.6, 0.1e-15), (0.9, -2e-15)):
        net = (at(PUMP["up"], vtune) - at(PUMP["dn"], vtune)) * reset + at(PUMP["both"], vtune) * overlap
        assert net == pytest.approx(charge, abs=1e-20)


@pytest.mark.parametrize("change", [{"reset_ps": None}, {"reset_ps": float("nan")}, {"reset_ps": -250.0},
                                    {"reset_ps": 5000.0}, {"q0_fc_mid": None}, {"dz_qp10_fc": -1.3}])
def test_pump_fit_refuses_a_missing_or_garbled_bench(change):
    figures = {**PUMP_BENCH, **change}
    figures = {name: value for name, value in figures.items() if value is not None}
    with pytest.raises(ValueError):
        behav.pump_fit(figures, 1.2)


def test_settle_deck_holds_the_fitted_pump_and_no_transistor():
    deck = behav.settle_deck("header", "netlist", {"vdd": 1.2}, TUNING, PUMP, 0.5e-9, behav.MODES["ssc"], 0.55, REF_START)
    names = {line.split()[0] for line in deck.splitlines() if line.strip() and not line.startswith("+")}
    assert {"aup", "adn", "aclear", "areset", "vclr", "bpump", "bpreset", "xlf"} <= names
    assert "aup one refd zero reset up null flop" in deck and "areset [clear clrd] reset either" in deck
    assert "d_dff clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12" in deck
    assert not names & {"xpfd", "xcp", "xbias"}
    assert "rise_delay=2.490000e-10" in deck
    assert "bpump 0 vtune i=v(cpen)/1.2*(v(upa)*" in deck
    assert "sharpness=1000" in deck and "cdiv fdivsrc 0 1e-14" in deck


def test_settle_deck_enables_the_pump_then_releases_the_clear_half_a_period_before_the_first_edge():
    deck = behav.settle_deck("header", "netlist", {"vdd": 1.2}, TUNING, PUMP, 0.5e-9, behav.MODES["ssc"], 0.55, REF_START)
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.strip()}
    enable = [float(word) for word in lines["vcpen"][4:]]
    preset = [float(word) for word in lines["vpreset"][4:]]
    clear = [float(word) for word in lines["vclr"][4:]]
    start, release = behav.close_times(REF_START)
    assert enable[3] == 0 and enable[5] == 1.2 and enable[2] == pytest.approx(start)
    assert preset[3] == 1.2 and preset[5] == 0 and preset[2] == pytest.approx(start)
    assert clear[1] == 1.2 and clear[3] == 1.2 and clear[5] == 0 and clear[2] == pytest.approx(release)
    assert enable[4] < clear[2] and clear[4] < REF_START - T_REF / 4
    assert lines["rcpen"][1:3] == ["cpensrc", "cpen"] and lines["rclr"][1:3] == ["clrsrc", "clr"]


def test_settle_refuses_a_missing_counter(monkeypatch, tmp_path):
    monkeypatch.setattr(behav, "COUNTER", tmp_path / "absent.vvp")
    setup = {"folder": tmp_path, "header": "header", "netlist": "netlist"}
    with pytest.raises(RuntimeError, match="no behavioural counter"):
        behav.settle_run(setup, {"vdd": 1.2}, TUNING, PUMP, 0.5e-9, "ssc")


def test_settle_refuses_a_counter_that_did_not_load(monkeypatch, tmp_path):
    counter = tmp_path / "counter.vvp"
    counter.write_text("")
    monkeypatch.setattr(behav, "COUNTER", counter)
    monkeypatch.setattr(behav.spice, "run", lambda deck, folder, name:
                        "Instance: adiv   Message: Warning: mismatched XSPICE/co-simulator input counts: 27/0.\n")
    setup = {"folder": tmp_path, "header": "header", "netlist": "netlist"}
    with pytest.raises(RuntimeError, match="did not load"):
        behav.settle_run(setup, {"vdd": 1.2}, TUNING, PUMP, 0.5e-9, "off")


# verdicts of a close

RELEASE = behav.close_times(REF_START)[1]


def test_matched_errors_pair_from_the_release_and_keep_the_sign():
    late = REF_START + np.arange(12) * T_REF + 1e-9
    ref_edges, errors = closes.matched_errors(np.concatenate(([RELEASE - 0.1e-9], late)), REF_START, RELEASE)
    assert np.allclose(ref_edges, REF_START + np.arange(12) * T_REF, rtol=0, atol=1e-15)
    assert np.allclose(errors, 1e-9, rtol=0, atol=1e-15)
    _, early = closes.matched_errors(REF_START + np.arange(12) * T_REF - 3e-9, REF_START, RELEASE)
    assert np.allclose(early, -3e-9, rtol=0, atol=1e-15)


def test_matched_errors_keep_the_pairing_through_a_slip():
    # FDIV 0.6 ns a cycle slow: the error passes a period, where nearest pairing would wrap it
    edges = REF_START + np.arange(20) * (T_REF + 0.6e-9) + 1e-9
    _, errors = closes.matched_errors(edges, REF_START, RELEASE)
    assert errors[-1] == pytest.approx(1e-9 + 19 * 0.6e-9)


@pytest.mark.parametrize("edges", [[], [REF_START + 1e-9], [REF_START + 8e-9, REF_START + 15e-9],
                                   [REF_START + 1e-9, REF_START + 1e-9], [REF_START, float("nan")]])
def test_matched_errors_refuse_too_few_or_garbled_edges(edges):
    with pytest.raises(measure.MeasureError):
        closes.matched_errors(edges, REF_START, RELEASE)


def pulse_train(times, starts, ends):
    wave = np.zeros_like(times)
    for start, end in zip(starts, ends):
        wave[(times >= start + 2e-12) & (times < end)] = 1.0
    return wave


GRID = np.arange(0, 8 * T_REF, 5e-12)
REF_EDGES = np.arange(1, 7) * T_REF


def test_swallowed_edges_count_nothing_in_a_clean_lag():
    up = pulse_train(GRID, REF_EDGES, REF_EDGES + 1.3e-9)
    down = pulse_train(GRID, REF_EDGES + 1e-9, REF_EDGES + 1.3e-9)
    assert closes.swallowed_edges(GRID, up, down, REF_EDGES, REF_EDGES + 1e-9, 0.5) == 0


def test_swallowed_edges_count_each_dropped_edge_on_either_side():
    # UP held across the third reference edge, then DN held across two divider edges
    up = pulse_train(GRID, [REF_EDGES[1]], [REF_EDGES[2] + 2e-9])
    fdiv = np.array([REF_EDGES[2] + 1.8e-9, REF_EDGES[3] + 7e-9, REF_EDGES[4] + 6.5e-9, REF_EDGES[5] + 6e-9])
    down = pulse_train(GRID, [fdiv[1]], [fdiv[3] + 0.5e-9])
    assert closes.swallowed_edges(GRID, up, np.zeros_like(GRID), REF_EDGES, fdiv, 0.5) == 1
    assert closes.swallowed_edges(GRID, np.zeros_like(GRID), down, REF_EDGES, fdiv, 0.5) == 2
    assert closes.swallowed_edges(GRID, up, down, REF_EDGES, fdiv, 0.5) == 3


@pytest.mark.parametrize("bad", ["nan", "short", "no_edges", "time_back"])
def test_swallowed_edges_refuse_garbled_waveforms(bad):
    times, up, down, edges = GRID.copy(), np.zeros_like(GRID), np.zeros_like(GRID), REF_EDGES
    if bad == "nan":
        up[10] = np.nan
    elif bad == "short":
        down = down[:-1]
    elif bad == "no_edges":
        edges = np.array([9 * T_REF])
    else:
        times[5] = times[3]
    with pytest.raises(measure.MeasureError):
        closes.swallowed_edges(times, up, down, edges, edges, 0.5)


def test_window_excursion_reads_the_extremes_after_the_start():
    times = np.linspace(0, 1e-6, 1001)
    vtune = 0.6 + 0.2 * np.sin(2 * np.pi * times / 0.5e-6)
    vtune[:10] = 0.1
    lowest, highest, inside = closes.window_excursion(times, vtune, 20e-9, 0.3, 0.84)
    assert lowest == pytest.approx(0.4, abs=1e-3) and highest == pytest.approx(0.8, abs=1e-3) and inside == 1
    assert closes.window_excursion(times, vtune, 0.0, 0.3, 0.84)[2] == 0
    assert closes.window_excursion(times, vtune, 20e-9, 0.3, 0.79)[2] == 0
    assert closes.window_excursion(times, vtune, 20e-9, 0.41, 0.84)[2] == 0


@pytest.mark.parametrize("bad", ["nan", "short", "late"])
def test_window_excursion_refuses_garbled_or_missing_samples(bad):
    times, vtune, start = np.linspace(0, 1e-6, 101), np.full(101, 0.6), 0.0
    if bad == "nan":
        vtune[50] = np.nan
    elif bad == "short":
        vtune = vtune[:-1]
    else:
        start = 2e-6
    with pytest.raises(measure.MeasureError):
        closes.window_excursion(times, vtune, start, 0.3, 0.84)


def test_close_settle_finds_the_known_settling_edge():
    ref_edges = np.arange(300) * T_REF
    errors = 3e-9 * np.exp(-ref_edges / 0.2e-6) + 5e-12
    settled_at, settled = closes.close_settle(ref_edges, errors)
    expected = 0.2e-6 * np.log(3e-9 / closes.CLOSE_BAND)
    assert settled == 1 and abs(settled_at - expected) <= T_REF
    # the same settling from below and twice as slow, its tail still 30 ps from the end value
    shorter = np.arange(200) * T_REF
    slow = -3e-9 * np.exp(-shorter / 0.4e-6) + 5e-12
    assert abs(slow[-1] - 5e-12) > closes.CLOSE_BAND
    settled_at, settled = closes.close_settle(shorter, slow)
    assert settled == 0 and settled_at == shorter[-1]
    longer = np.arange(600) * T_REF
    settled_at, settled = closes.close_settle(longer, -3e-9 * np.exp(-longer / 0.4e-6) + 5e-12)
    assert settled == 1 and abs(settled_at - 2 * expected) <= T_REF


def test_final_value_extrapolates_an_exponential_tail():
    errors = 40e-12 * np.exp(-np.arange(100) / 60) - 3e-12
    assert closes.final_value(errors, 16) == pytest.approx(-3e-12, abs=1e-16)
    assert closes.final_value(np.full(60, 7e-12), 16) == pytest.approx(7e-12, abs=1e-16)


def test_final_value_caps_a_ratio_slower_than_the_loop():
    # means of -32, -22 and -13 ps shrink by 0.9 a tail, slower than the 0.5 us pole allows (0.787)
    errors = np.repeat([-32e-12, -22e-12, -13e-12], 16)
    ratio = np.exp(-16 * T_REF / closes.SLOWEST_POLE)
    assert closes.final_value(errors, 16) == pytest.approx(-13e-12 + 9e-12 * ratio / (1 - ratio), abs=1e-16)
    assert closes.final_value(-errors, 16) == pytest.approx(13e-12 - 9e-12 * ratio / (1 - ratio), abs=1e-16)
    # uncapped, Aitken's step would put the end value at +68 ps
    assert abs(closes.final_value(errors, 16) + 13e-12) < closes.CLOSE_BAND


def test_close_settle_reports_a_run_that_has_not_settled():
    ref_edges = np.arange(100) * T_REF
    ringing = 0.2e-9 * np.cos(np.pi * np.arange(100))
    assert closes.close_settle(ref_edges, ringing)[1] == 0
    assert closes.close_settle(ref_edges, 1e-9 * np.exp(-ref_edges / 0.3e-6))[1] == 0
    assert closes.close_settle(ref_edges, 1e-9 * np.exp(ref_edges / 0.3e-6))[1] == 0


@pytest.mark.parametrize("errors", [np.zeros(40), np.full(100, np.nan)])
def test_close_settle_refuses_short_or_garbled_errors(errors):
    with pytest.raises(measure.MeasureError):
        closes.close_settle(np.arange(len(errors)) * T_REF, errors)


def test_updn_differences_keep_sign_and_size_in_both_orders():
    reset = 0.3e-9
    starts = np.arange(1, 5) * T_REF
    lag = np.array([1.0e-9, 0.0, -1.5e-9, 0.2e-9])      # UP start before DN start, each cycle
    up_start = starts + np.minimum(-lag, 0)
    down_start = starts + np.minimum(lag, 0)
    end = starts + np.abs(lag) + reset
    up, down = pulse_train(GRID, up_start, end), pulse_train(GRID, down_start, end)
    found, differences = behav.updn_differences(GRID, up, down, 0.5)
    assert np.allclose(differences, lag, atol=10e-12)
    assert np.max(np.abs(differences)) == pytest.approx(1.5e-9, abs=10e-12)
    _, later = behav.updn_differences(GRID, up, down, 0.5, start=2.5 * T_REF)
    assert len(later) == 2 and np.allclose(later, [-1.5e-9, 0.2e-9], atol=10e-12)


def test_updn_differences_refuse_a_missing_pulse():
    up = pulse_train(GRID, REF_EDGES, REF_EDGES + 1e-9)
    with pytest.raises(measure.MeasureError):
        behav.updn_differences(GRID, up, np.zeros_like(GRID), 0.5)
    with pytest.raises(measure.MeasureError):
        behav.updn_differences(GRID, up, pulse_train(GRID, REF_EDGES + 3e-9, REF_EDGES + 3.5e-9), 0.5)


def test_close_phases_cover_the_period_and_both_sides_of_the_falling_reference_edge():
    phases = closes.close_phases(10)
    assert len(phases) == 10
    even = np.sort(phases[:8])
    assert np.allclose(np.diff(even), T_REF / 8, rtol=0, atol=1e-15) and even[0] == pytest.approx(-T_REF / 2 + T_REF / 16)
    assert sorted(phases[8:]) == pytest.approx([-T_REF / 2 + 20e-12, T_REF / 2 - 20e-12])


Q = T_REF / 6


@pytest.mark.parametrize("lag, aligned", [(3.0e-9, 3.0e-9 - 3 * Q), (-3.0e-9, -3.0e-9 + 3 * Q),
                                          (0.6e-9, 0.6e-9 - Q), (-0.6e-9, -0.6e-9 + Q),
                                          (3.7e-9, 3.7e-9 - 3 * Q), (-3.7e-9, -3.7e-9 + 3 * Q)])
def test_aligned_lag_steps_a_q_period_until_fdiv_crosses_the_rising_reference_edge(lag, aligned):
    assert closes.aligned_lag(lag, Q, 0.0) == pytest.approx(aligned)


def test_aligned_lag_carries_the_drift_of_every_period():
    drift = 20e-12
    looked = 0.5e-9 + closes.ALIGN_LOOK * drift
    stepped = looked - Q + (closes.ALIGN_WAIT + 1) * drift
    assert stepped < 0
    assert closes.aligned_lag(0.5e-9, Q, drift) == pytest.approx(stepped + closes.ALIGN_RELEASE * drift)
    # a lag that the drift keeps on its side after one step takes a second
    twice = 1.0e-9 + closes.ALIGN_LOOK * drift - 2 * (Q - (closes.ALIGN_WAIT + 1) * drift)
    assert closes.aligned_lag(1.0e-9, Q, drift) == pytest.approx(twice + closes.ALIGN_RELEASE * drift)
    # 0.15 ns a period: 2.5 ns at the first look, 0.35 ns after one step, -1.8 ns after the second
    assert closes.aligned_lag(3.7e-9, Q, -0.15e-9) == pytest.approx(-1.8e-9 - closes.ALIGN_RELEASE * 0.15e-9)


def test_detector_start_skips_an_edge_that_the_release_swallowed():
    release = 5e-9
    up = pulse_train(GRID, [9.5e-9], [10.3e-9])
    down = pulse_train(GRID, [10e-9], [10.3e-9])
    assert closes.detector_start(GRID, up, down, release, 0.5) == pytest.approx(9.5e-9 + 2e-12 - T_REF / 4, abs=5e-12)
    late = pulse_train(GRID, [6e-9], [6.3e-9])
    assert closes.detector_start(GRID, late, late, release, 0.5) == release
    down_first = pulse_train(GRID, [8e-9], [10.3e-9])
    assert closes.detector_start(GRID, up, down_first, release, 0.5) == pytest.approx(8e-9 + 2e-12 - T_REF / 4, abs=5e-12)
    with pytest.raises(measure.MeasureError):
        closes.detector_start(GRID, np.zeros_like(GRID), np.zeros_like(GRID), release, 0.5)


def test_close_sweep_counts_every_kind_of_failure(monkeypatch, tmp_path):
    verdicts = iter([(0, 1, 1), (1, 1, 1), (0, 0, 1), (0, 1, 0)] + [(0, 1, 1)] * 16)

    def close_run(setup, corner, tuning, pump, delay, phase, offset, name):
        slipped, inside, settled = next(verdicts)
        return {"phase_ns": phase * 1e9, "offset_mv": offset * 1e3, "aligned_ns": 0.5, "initial_err_ns": 1.0,
                "largest_err_ns": 2.0,
                "slipped": slipped, "vtune_min_v": 0.5 - 0.01 * int(name), "vtune_max_v": 0.7, "inside": inside,
                "settle_us": 1.0 + 0.1 * int(name), "settled": settled}

    monkeypatch.setattr(closes, "close_run", close_run)
    setup = {"folder": tmp_path, "vdd": 1.2, "name": "ss"}
    figures = closes.close_sweep(setup, {"temp": 27.0, "fits": {"off": TUNING}}, PUMP_BENCH, 0.5e-9)
    assert figures["close_count"] == 20 and figures["close_failures"] == 3
    assert figures["close_slips"] == 1 and figures["close_outside"] == 1 and figures["close_unsettled"] == 1
    assert figures["close_settle_us_max"] == pytest.approx(2.9)
    assert figures["close_vtune_min_v"] == pytest.approx(0.31)
    assert len((tmp_path / "closes.txt").read_text().splitlines()) == 20


def test_band_offsets_take_the_corner_band_error_or_the_preset_offset():
    # 3.19 GHz at 0.6 V and 250 MHz/V lock 3.2 GHz at 0.64 V, 40 mV above the mid-supply preset
    assert closes.band_offsets(TUNING, 1.2) == pytest.approx((0.040, -0.040))
    assert closes.band_offsets({**TUNING, "f0": 3.21e9}, 1.2) == pytest.approx((0.040, -0.040))
    assert closes.band_offsets({**TUNING, "f0": 3.2e9}, 1.2) == pytest.approx((behav.PRESET_OFFSET, -behav.PRESET_OFFSET))

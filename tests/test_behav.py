from pathlib import Path

import numpy as np
import pytest

from model import behav, measure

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
    assert np.allclose(ref_edges, np.arange(10) * T_REF)
    assert np.allclose(errors, 25e-12)
    _, early = behav.phase_errors(np.arange(10) * T_REF - 25e-12, 0.0)
    assert np.allclose(early, -25e-12)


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
    assert np.allclose(steps, 0)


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


def test_phase_errors_skip_the_clearing_edge():
    edges = np.concatenate(([behav.FIRST_EDGE], REF_START + np.arange(10) * T_REF + 1e-9))
    ref_edges, errors = behav.phase_errors(edges, REF_START)
    assert len(errors) == 10 and ref_edges[0] == REF_START
    assert np.allclose(errors, 1e-9)


def test_reference_clears_the_detector_before_the_first_measured_edge():
    times, values = (np.array(column) for column in zip(*behav.reference_points(REF_START, 1.2)))
    rising = measure.crossings(times, values, 0.6)
    falling = measure.crossings(times, values, 0.6, "fall")
    assert behav.FIRST_EDGE < rising[0] < falling[0] < REF_START - 1e-9
    assert abs(rising[1] - REF_START) < 1e-15
    assert np.allclose(np.diff(rising[1:]), T_REF)
    assert np.allclose(falling[1:] - rising[1:len(falling)], T_REF / 2)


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
    assert {"aup", "adn", "aclear", "bpump", "bpreset", "xlf"} <= names
    assert not names & {"xpfd", "xcp", "xbias"}
    assert "rise_delay=2.490000e-10" in deck
    assert "bpump 0 vtune i=v(cpen)/1.2*(v(upa)*" in deck
    assert "sharpness=1000" in deck and "cdiv fdivsrc 0 1e-14" in deck


def test_settle_deck_closes_the_loop_just_before_the_first_measured_edge():
    deck = behav.settle_deck("header", "netlist", {"vdd": 1.2}, TUNING, PUMP, 0.5e-9, behav.MODES["ssc"], 0.55, REF_START)
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.strip()}
    enable = [float(word) for word in lines["vcpen"][4:]]
    preset = [float(word) for word in lines["vpreset"][4:]]
    assert enable[3] == 0 and enable[5] == 1.2 and REF_START - 0.3e-9 < enable[2] < enable[4] < REF_START
    assert preset[3] == 1.2 and preset[5] == 0 and preset[4] < enable[2]
    assert lines["rcpen"][1:3] == ["cpensrc", "cpen"]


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

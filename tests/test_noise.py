import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import edges, isf, measure, netlist, noise, sources, spectra
from model.loop import Loop

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 3.2e9


def loop():
    return Loop(icp=100e-6, r1=9.5e3, c1=67e-12, c2=6.4e-12, kvco=250e6, n=24, tref=7.5e-9)


# impulse sensitivity

def kicked_oscillator(isf, charge, kicks, stop, settle=0.0):
    """Crossings of sin(phase) for an oscillator whose kicks shift its phase by isf(phase) * charge.

    A kick may also leave a passing disturbance that dies away within a cycle, as the tank's
    amplitude does, which the line fits must leave out.
    """
    time = np.arange(0, stop, PERIOD / 200)
    phase = 2 * math.pi * time / PERIOD
    for kick in kicks:
        theta = np.interp(kick, time, phase) % (2 * math.pi)
        after = time >= kick
        phase[after] += isf(theta) * charge + settle * np.exp(-(time[after] - kick) / (0.4 * PERIOD))
    value = np.sin(phase)
    return measure.crossings(time, value, 0.0, "rise"), measure.crossings(time, value, 0.0, "fall")


def true_isf(theta):
    return 2e12 * np.sin(theta + 0.3) + 0.4e12 * np.cos(2 * theta) + 0.1e12


def test_kicks_recover_a_known_isf_within_a_few_percent():
    kicks = isf.kick_times(20 * PERIOD, 24, 6, PERIOD)
    rises, falls = kicked_oscillator(true_isf, 10e-15, kicks, kicks[-1] + 8 * PERIOD, settle=0.02)
    theta, shift = isf.kick_shifts(rises, falls, kicks, PERIOD)
    recovered = isf.Isf.fit(theta, shift / 10e-15, 4)
    grid = np.linspace(0, 2 * math.pi, 50)
    error = np.max(np.abs(recovered(grid) - true_isf(grid))) / 2e12
    assert error < 0.03
    assert abs(recovered.mean - 0.1e12) < 0.05e12
    assert abs(recovered.rms - math.sqrt(0.1e12 ** 2 + (2e12 ** 2 + 0.4e12 ** 2) / 2)) < 0.03 * 2e12


def test_swapped_edges_move_the_isf_by_half_a_cycle():
    kicks = isf.kick_times(20 * PERIOD, 24, 6, PERIOD)
    rises, falls = kicked_oscillator(true_isf, 10e-15, kicks, kicks[-1] + 8 * PERIOD)
    theta, shift = isf.kick_shifts(falls, rises, kicks, PERIOD)
    swapped = isf.Isf.fit(theta, shift / 10e-15, 4)
    grid = np.linspace(0, 2 * math.pi, 50)
    assert np.max(np.abs(swapped(grid) - true_isf(grid - math.pi))) < 0.03 * 2e12
    assert np.max(np.abs(swapped(grid) - true_isf(grid))) > 2e12


def test_a_kick_that_delays_the_crossings_is_a_negative_shift():
    kicks = isf.kick_times(20 * PERIOD, 20, 6, PERIOD)
    rises, falls = kicked_oscillator(lambda theta: -1e12 * np.ones_like(theta), 10e-15, kicks, kicks[-1] + 8 * PERIOD)
    _, shift = isf.kick_shifts(rises, falls, kicks, PERIOD)
    assert np.allclose(shift, -0.01, rtol=0.01)


def test_isf_fit_refuses_too_few_kicks_and_garbage():
    with pytest.raises(spectra.NoiseError):
        isf.Isf.fit([0.1, 0.2, 0.3], [1, 2, 3], 2)
    with pytest.raises(spectra.NoiseError):
        isf.Isf.fit(np.linspace(0, 6, 10), [1, 2, 3, 4, float("nan"), 6, 7, 8, 9, 10], 2)


def test_kick_shifts_refuse_a_run_without_a_settled_start():
    kicks = isf.kick_times(20 * PERIOD, 20, 6, PERIOD)
    rises, falls = kicked_oscillator(true_isf, 10e-15, kicks, kicks[-1] + 8 * PERIOD)
    with pytest.raises(spectra.NoiseError):
        isf.kick_shifts(rises[rises > kicks[0]], falls[falls > kicks[0]], kicks, PERIOD)
    with pytest.raises(spectra.NoiseError):
        isf.kick_shifts(rises, falls, kicks[::-1], PERIOD)
    with pytest.raises(spectra.NoiseError):
        isf.kick_shifts(rises, falls, np.append(kicks, kicks[-1] + 100 * PERIOD), PERIOD)


# phase noise to jitter

def test_flat_minus_100_dbc_gives_its_known_jitter_at_ck():
    f = np.logspace(4, math.log10(50e6), 50)
    jitter = noise.jitter_from_ssb(f, np.full_like(f, -100.0), 800e6)
    expected = math.sqrt(2 * 1e-10 * (50e6 - 1e4)) / (2 * math.pi * 800e6)
    assert abs(jitter - expected) / expected < 1e-3
    assert abs(expected - 19.89e-12) < 0.01e-12


def test_falling_20_db_a_decade_gives_its_known_jitter():
    f = np.logspace(3, 9, 300)
    dbc = -80 - 20 * np.log10(f / 1e4)
    jitter = noise.jitter_from_ssb(f, dbc, 3.2e9)
    expected = math.sqrt(2 * 1e-8 * 1e8 * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * 3.2e9)
    assert abs(jitter - expected) / expected < 1e-3


def test_jitter_refuses_a_short_or_garbled_density():
    f = np.logspace(5, 7, 20)
    with pytest.raises(spectra.NoiseError):
        noise.integrated_jitter(f, np.ones_like(f))
    f = np.logspace(3, 9, 20)
    with pytest.raises(spectra.NoiseError):
        noise.integrated_jitter(f, -np.ones_like(f))
    with pytest.raises(spectra.NoiseError):
        noise.integrated_jitter(f[::-1], np.ones_like(f))
    with pytest.raises(spectra.NoiseError):
        noise.integrated_jitter(f, np.ones(19))


def test_shares_add_as_root_sum_of_squares_in_either_order():
    assert noise.total([0.3, 0.4]) == pytest.approx(0.5)
    assert noise.total([0.4, 0.3]) == pytest.approx(0.5)
    assert noise.total([1.2, 0.5, 0.0]) == noise.total([0.0, 0.5, 1.2])
    with pytest.raises(spectra.NoiseError):
        noise.total([])
    with pytest.raises(spectra.NoiseError):
        noise.total([0.3, float("nan")])
    with pytest.raises(spectra.NoiseError):
        noise.total([0.3, -0.1])


def test_reference_is_the_assumed_crystal_oscillator():
    ssb = 10 * np.log10(noise.reference_phase_noise([1e4, 1e8]) / 2)
    assert abs(ssb[0] + 140) < 0.2
    assert abs(ssb[1] + 155) < 0.01


# loop shaping

def test_vco_noise_is_high_passed_and_reference_noise_low_passed():
    model = loop()
    assert abs(noise.vco_transfer(model, 1e3)) < 1e-3
    assert abs(abs(noise.vco_transfer(model, 200e6)) - 1) < 0.02
    low = noise.reference_transfer(model, 1e3)
    assert abs(low - 24) < 0.05
    assert abs(noise.reference_transfer(model, 200e6)) < 0.1


def test_the_two_paths_add_to_one():
    model = loop()
    f = np.logspace(3, 8, 30)
    assert np.allclose(noise.vco_transfer(model, f) + noise.reference_transfer(model, f) / model.n, 1)


def test_r1_noise_is_band_pass_around_the_loop_bandwidth():
    model = loop()
    peak = abs(noise.r1_transfer(model, model.bandwidth()))
    assert abs(noise.r1_transfer(model, 1e3)) < 0.05 * peak
    assert abs(noise.r1_transfer(model, 200e6)) < 0.05 * peak
    # near the crossover the filter voltage reaches the VCO as kvco / f with R1 against C1 and C2
    assert 0.1 * model.kvco / model.bandwidth() < peak < 10 * model.kvco / model.bandwidth()


def test_pump_noise_refers_to_the_output_through_two_pi_over_icp():
    model = loop()
    flat = np.full_like(spectra.GRID, 1e-24)
    zero = np.zeros_like(spectra.GRID)
    parts = {"vco": {"core": zero}, "pump": flat, "pfd": zero, "r1": zero, "div": zero, "out": zero}
    density = noise.at_ck(parts, model)["pump"]
    low = density[0] * (2 * math.pi * 3.2e9) ** 2
    assert low == pytest.approx(1e-24 * (2 * math.pi / 100e-6) ** 2 * 24 ** 2, rel=0.02, abs=0)


def test_edge_noise_outside_the_loop_adds_at_ck():
    model = loop()
    zero = np.zeros_like(spectra.GRID)
    sigma = 1e-12
    parts = {"vco": {"core": zero}, "pump": zero, "pfd": zero, "r1": zero, "div": zero,
             "out": np.full_like(spectra.GRID, 2 * sigma ** 2 / 800e6)}
    jitter = noise.integrated_jitter(spectra.GRID, noise.at_ck(parts, model)["out"])
    assert jitter == pytest.approx(sigma * math.sqrt(2 * (50e6 - 1e4) / 800e6), rel=1e-3, abs=0)


# supply noise through the pushing

def first_order_loop(corner):
    """A loop whose VCO path is f^2 / (f^2 + corner^2)."""
    return SimpleNamespace(open_loop_gain=lambda f: corner / (1j * np.asarray(f, dtype=float)))


def test_supply_noise_at_1mhz_is_the_sideband_of_its_frequency_noise():
    # 94 MHz/V of 100 nV/sqrt(Hz) is 9.4 Hz/sqrt(Hz), so L(1 MHz) = 9.4^2 / (2 * 1e12)
    phase = noise.supply_phase_noise(-94e6, 1e6, 100e-9)
    assert 10 * math.log10(phase / 2) == pytest.approx(-103.55, abs=0.02)


def test_supply_jitter_through_a_first_order_high_pass_has_its_known_answer():
    corner, pushing, density = 1e6, -94e6, 100e-9
    timing = noise.supply_at_ck(pushing, first_order_loop(corner), density)
    jitter = noise.integrated_jitter(spectra.GRID, timing) * 1e12
    arc = math.atan(50e6 / corner) - math.atan(1e4 / corner)
    expected = abs(pushing) * density * math.sqrt(arc / corner) / (2 * math.pi * spectra.F_VCO) * 1e12
    assert expected == pytest.approx(0.580, abs=0.001)
    assert jitter == pytest.approx(expected, rel=0.01, abs=0)


def test_supply_jitter_follows_the_pushing_linearly_and_not_its_sign():
    model = loop()
    jitter = [noise.integrated_jitter(spectra.GRID, noise.supply_at_ck(pushing, model)) * 1e12
              for pushing in (-94e6, 94e6, -188e6)]
    assert jitter[0] == pytest.approx(jitter[1], rel=1e-12, abs=0)
    assert jitter[2] == pytest.approx(2 * jitter[0], rel=1e-9, abs=0)
    assert jitter[0] > 0


@pytest.mark.parametrize("pushing", [None, float("nan"), float("inf"), -float("inf"), "-94e6", True])
def test_supply_jitter_refuses_a_missing_or_garbled_pushing(pushing):
    with pytest.raises(spectra.NoiseError):
        noise.supply_at_ck(pushing, loop())


def test_supply_share_is_reported_and_left_out_of_the_total(monkeypatch, tmp_path):
    grid = spectra.GRID
    isf_parts = {"means": {"amplitude": 0.8, "outp": 0.6}, "tank": SimpleNamespace(rms=1e12, mean=0.1e12),
                 "kicked_mean": 0.1e12, "tails": {}, "pairs": {}}
    monkeypatch.setattr(noise, "vco_phase_noise", lambda setup, fitted: ({"core": 1e-11 * (1e6 / grid) ** 2}, isf_parts))
    monkeypatch.setattr(noise, "forward_noise", lambda setup, amplitude, common:
                        (np.full_like(grid, 1e-34), np.full_like(grid, 1e-36), {}))
    monkeypatch.setattr(noise, "pump_noise", lambda setup, vtune, cvtune:
                        (np.full_like(grid, 1e-24), np.full_like(grid, 1e-36), 250e-12))
    fitted = {"temp": 27.0, "vtune": 0.6, "fits": {"off": {"cvtune": 0.8e-12}}}
    figures = [noise.budget({"folder": tmp_path}, fitted, loop(), pushing) for pushing in (-94e6, -940e6)]
    assert figures[1]["jitter_supply_ps"] == pytest.approx(10 * figures[0]["jitter_supply_ps"], rel=1e-9, abs=0)
    assert figures[1]["jitter_ps"] == figures[0]["jitter_ps"]
    shares = [value for name, value in figures[0].items()
              if name.startswith("jitter_") and name not in ("jitter_ps", "jitter_vco_ps", "jitter_supply_ps")]
    assert figures[0]["jitter_ps"] == pytest.approx(noise.total(shares), rel=1e-12, abs=0)
    table = noise.read_budget(tmp_path / "noise_budget.txt")
    saved = noise.jitter_from_ssb(table["frequency"], table["supply"], spectra.F_CK) * 1e12
    assert saved == pytest.approx(figures[1]["jitter_supply_ps"], rel=1e-3, abs=0)


# netlists

NETLIST = """* two levels
.subckt pair A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; a comment
XM2 B A
+ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
.subckt top VDD VSS OUTP OUTN
XP OUTP OUTN TAIL VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ inline
XR TAIL VDD VSS rppd w=1u l=2u
XPAIR OUTP OUTN VSS pair
.ends top
"""


def test_flatten_names_nets_as_ngspice_does():
    cells = netlist.subcircuits(NETLIST)
    devices = netlist.flatten(cells, "top", ["vdd", "0", "outp", "outn"], "xtop.")
    names = {d.name: d.nodes for d in devices}
    assert names == {"xtop.xp": ["outp", "outn", "xtop.tail", "vdd"],
                     "xtop.xpair.xm1": ["outp", "outn", "0", "0"],
                     "xtop.xpair.xm2": ["outn", "outp", "0", "0"]}
    assert all(d.params.startswith("w=") for d in devices)


def test_flatten_refuses_a_missing_cell_or_a_wrong_port_count():
    cells = netlist.subcircuits(NETLIST)
    with pytest.raises(spectra.NoiseError):
        netlist.flatten(cells, "vco", ["a"], "x.")
    with pytest.raises(spectra.NoiseError):
        netlist.flatten(cells, "top", ["vdd", "0", "outp"], "x.")
    with pytest.raises(spectra.NoiseError):
        netlist.instance("x1 a b w=1u c")


def test_edge_crossings_skip_small_swings_and_give_the_slew():
    time = np.linspace(0, 1e-9, 1001)
    ramp = np.clip((time - 0.4e-9) / 100e-12, 0, 1) * 1.2
    small = 0.6 + 0.2 * np.sin(2 * math.pi * 3e9 * time)
    found = edges.edge_crossings(time, {"a": ramp, "b": small}, (0, 1e-9), 1.2, ["a", "b"])
    assert len(found) == 1
    net, t, slew = found[0]
    assert net == "a" and abs(t - 0.45e-9) < 1e-13 and abs(slew - 1.2e10) < 1e7


def test_echoed_rows_refuse_garbage():
    rows = spectra.read_rows('"spectrum 3 1e-12 2e-12"\nspectrum low 5e-12\n', "spectrum")
    assert np.allclose(rows["3"], [1e-12, 2e-12], atol=0) and np.allclose(rows["low"], [5e-12], atol=0)
    with pytest.raises(spectra.NoiseError):
        spectra.read_rows("spectrum 3 1e-12 nan-ish\n", "spectrum")


def test_saved_budget_reads_back_and_refuses_garbage(tmp_path):
    densities = {"pump": np.full_like(spectra.GRID, 1e-30), "ref": np.full_like(spectra.GRID, 4e-30)}
    noise.save(tmp_path / "budget.txt", densities, np.full_like(spectra.GRID, 1e-10))
    table = noise.read_budget(tmp_path / "budget.txt")
    assert np.allclose(table["frequency"], spectra.GRID)
    assert table["ref"][0] - table["pump"][0] == pytest.approx(10 * math.log10(4), abs=1e-4)
    with pytest.raises(spectra.NoiseError):
        noise.read_budget(tmp_path / "missing.txt")
    with pytest.raises(spectra.NoiseError):
        noise.read_budget(CASES / "budget_garbled.txt")
    with pytest.raises(spectra.NoiseError):
        noise.read_budget(CASES / "budget_short_row.txt")


def test_interleaved_kicks_spread_each_node_over_the_run():
    labels = isf.interleave([("outp", 12), ("tail", 8)])
    assert labels.count("outp") == 12 and labels.count("tail") == 8
    tail = [k for k, label in enumerate(labels) if label == "tail"]
    assert tail[0] < 4 and tail[-1] > 15


def test_pump_white_noise_scales_with_the_share_and_flicker_with_its_square():
    f = np.logspace(3, 9, 61)
    spectrum = 1e-24 + 1e-20 * 1e3 / f
    density = sources.gated(f, spectrum, 0.05)
    white = 1e-24 + 1e-20 * 1e3 / 1e9
    assert density[0] == pytest.approx(white * 0.05 + (1e-20 * 1e3 / 1e4 - 1e-20 * 1e3 / 1e9) * 0.05 ** 2, rel=1e-3, abs=0)
    assert density[-1] == pytest.approx(white * 0.05 + (1e-20 * 1e3 / 50e6 - 1e-20 * 1e3 / 1e9) * 0.05 ** 2, rel=1e-3, abs=0)
    with pytest.raises(spectra.NoiseError):
        sources.gated(f, spectrum, 1.2)


def test_detector_is_read_over_its_second_reference_cycle_and_the_run_stops_just_after():
    window, stop = sources.detector_window(7.5e-9)
    assert window == pytest.approx((6.625e-9, 14.125e-9), abs=1e-15)
    assert stop == pytest.approx(14.5e-9, abs=1e-15)
    with pytest.raises(spectra.NoiseError):
        sources.detector_window(0.0)
    with pytest.raises(spectra.NoiseError):
        sources.detector_window(float("nan"))


def test_spectra_from_a_log_are_squared_and_a_missing_or_bad_one_fails():
    log = '"spectrum low 1e-9 1e-10"\n"frequency low 1000 10000"\n'
    frequency, density = spectra.read_spectra(log, ["low"], "case")["low"]
    assert np.allclose(frequency, [1e3, 1e4]) and np.allclose(density, [1e-18, 1e-20], atol=0)
    with pytest.raises(spectra.NoiseError):
        spectra.read_spectra(log, ["low", "high0"], "case")
    with pytest.raises(spectra.NoiseError):
        spectra.read_spectra('"spectrum low 1e-9"\n"frequency low 1000 10000"\n', ["low"], "case")
    with pytest.raises(spectra.NoiseError):
        spectra.read_spectra('"spectrum low 1e-9 -1e-10"\n"frequency low 1000 10000"\n', ["low"], "case")


def test_vco_noise_far_outside_the_loop_reaches_ck_as_timing_unchanged():
    model = loop()
    zero = np.zeros_like(spectra.GRID)
    parts = {"vco": {"core": np.full_like(spectra.GRID, 1e-14)}, "pump": zero, "pfd": zero, "r1": zero,
             "div": zero, "out": zero}
    density = noise.at_ck(parts, model)["vco_core"]
    assert density[-1] == pytest.approx(1e-14 / (2 * math.pi * 3.2e9) ** 2, rel=0.01, abs=0)
    assert density[0] < 1e-3 * density[-1]


def test_frequency_between_reads_a_step_in_frequency():
    first = np.arange(0, 40) * PERIOD
    second = first[-1] + np.arange(1, 41) / 3.21e9
    crossings = np.concatenate([first, second])
    rises, falls = crossings, crossings + 0.5 / 3.2e9
    falls[40:] = crossings[40:] + 0.5 / 3.21e9
    assert isf.frequency_between(rises, falls, 0, first[-1]) == pytest.approx(3.2e9, rel=1e-9)
    assert isf.frequency_between(rises, falls, first[-1] + 0.2e-9, second[-1]) == pytest.approx(3.21e9, rel=1e-9)
    with pytest.raises(spectra.NoiseError):
        isf.frequency_between(rises, falls, 1.0, 2.0)


def isf_oscillator(with_timer):
    devices = [netlist.Device("xvco.xm6", ["outp", "outn", "0", "0"], "sg13_lv_nmos", "")]
    if with_timer:
        devices.append(netlist.Device("xvco.xm50", ["xvco.tmr", "xvco.enb", "0", "0"], "sg13_lv_nmos", ""))
    return isf.Oscillator("xvco vdd 0 en vtune b3 b2 b1 b0 ivco outp outn vco", devices, devices[:1], [], [])


def test_the_isf_deck_starts_from_the_running_state_with_the_bypass_held():
    setup = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    start = {"xvco.vb": 0.8593, "xbias.n1": 0.5, "outp": 0.43, "outn": 0.39, "amplitude": 0.77}
    deck = isf.isf_deck(setup, isf_oscillator(True), {"outp": np.array([7e-9])}, 20e-9, ["outp", "outn"], [], start)
    assert "v(xvco.vb)=0.859300" in deck and "v(xbias.n1)=0.500000" in deck
    assert "v(outp)=0.4485 v(outn)=0.3715" in deck
    assert "rhold xvco.tmr 0 5" in deck
    # no start of its own from a fixed tank voltage
    assert "v(outp)=0.840" not in deck
    plain = isf.isf_deck(setup, isf_oscillator(False), {"outp": np.array([7e-9])}, 20e-9, ["outp", "outn"], [], start)
    assert "rhold" not in plain


def test_the_vco_noise_needs_the_running_state_in_its_folder(tmp_path):
    setup = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "folder": tmp_path, "vdd": 1.2}
    (tmp_path / "cells.spice").write_text(".subckt vco VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN\n"
                                          "XM6 OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends vco\n")
    with pytest.raises(FileNotFoundError):
        sources.vco_phase_noise(setup, {"band": 11, "vtune": 0.6, "kvco": 2.5e8})


def test_kicks_spread_over_the_cycle_pass_and_kicks_bunched_by_a_frequency_error_fail():
    even = 2 * math.pi * (np.arange(12) + 0.5) / 12
    assert isf.largest_gap(even) == pytest.approx(2 * math.pi / 12)
    isf.check_cover(even, "outp")
    # the same twelve kicks with the vco 1 % slow cover about 1.3 rad
    bunched = np.linspace(1.59, 0.29, 12)
    assert isf.largest_gap(bunched) == pytest.approx(2 * math.pi - 1.30)
    with pytest.raises(spectra.NoiseError):
        isf.check_cover(bunched, "outp")
    # order does not matter
    with pytest.raises(spectra.NoiseError):
        isf.check_cover(bunched[::-1], "outp")
    isf.check_cover(even[::-1], "outp")


# mean sensitivity from current pulses

def pulsed_oscillator(steps, gains, drift=0.15e6 / 1e-9):
    """Crossings of an oscillator that a pulse's current moves by gain * current / 2 pi, with a steady drift."""
    stop = steps[-1].start + 2 * (isf.STEP_SETTLE + isf.STEP_WINDOW)
    time = np.arange(0, stop, PERIOD / 100)
    frequency = 3.2e9 + drift * time
    for step, gain in zip(steps, gains):
        on = (time >= step.start) & (time < step.start + isf.STEP_SETTLE + isf.STEP_WINDOW)
        frequency[on] += gain * step.current / (2 * math.pi)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    value = np.sin(phase)
    return measure.crossings(time, value, 0.0, "rise"), measure.crossings(time, value, 0.0, "fall")


def test_pulses_follow_the_kicks_tail_then_tank_then_pair_with_both_signs():
    steps = isf.step_plan(["xvco.tail"], 40e-9)
    assert [step.label for step in steps] == ["xvco.tail", "tank+", "tank-", "xvco.tail>outp+", "xvco.tail>outp-"]
    assert [(step.source, step.node) for step in steps] == [("0", "xvco.tail"), ("0", "outp"), ("0", "outp"),
                                                          ("xvco.tail", "outp"), ("xvco.tail", "outp")]
    assert [step.current for step in steps] == [20e-6, 20e-6, -20e-6, 20e-6, -20e-6]
    assert np.allclose(np.diff([step.start for step in steps]), 12e-9, rtol=0, atol=1e-15) and steps[0].start == 40e-9
    # the current leaves the first node and enters the second
    line = isf.step_source("istep3", steps[3])
    assert line.startswith("istep3 xvco.tail outp pwl(0 0 7.600000e-08 0 7.610000e-08 2.000e-05 ")


def test_a_pulse_gives_a_known_mean_of_either_sign_through_a_drift():
    steps = isf.step_plan(["xvco.tail"], 10e-9)
    gains = [-1.1e11, -1.7e11, -1.7e11, -0.6e11, -0.6e11]
    rises, falls = pulsed_oscillator(steps, gains)
    readings = [isf.step_mean(rises, falls, step) for step in steps]
    assert np.allclose(readings, gains, rtol=0.01)
    # a sensitivity of the other sign reads as such
    rises, falls = pulsed_oscillator(steps, [1.7e11] * 5)
    assert isf.step_mean(rises, falls, steps[2]) == pytest.approx(1.7e11, rel=0.01)


def test_a_pulse_without_crossings_around_it_fails():
    steps = isf.step_plan(["xvco.tail"], 10e-9)
    rises, falls = pulsed_oscillator(steps, [-1e11] * 5)
    late = steps[2].start + isf.STEP_SETTLE
    with pytest.raises(spectra.NoiseError):
        isf.step_mean(rises[rises > late], falls[falls > late], steps[2])


def test_the_pair_check_compares_each_sign_with_the_modelled_difference():
    figures = isf.pair_figures({"xvco.tail": {"model": -0.5e11, "up": -0.45e11, "down": -0.6e11}})
    assert figures["isf_pair0_model_rad_fc"] == pytest.approx(-0.5e-4)
    assert figures["isf_pair0_err_pct"] == pytest.approx(5.0)
    assert figures["isf_pair0_worst_err_pct"] == pytest.approx(20.0)
    swapped = isf.pair_figures({"xvco.tail": {"model": -0.5e11, "up": -0.6e11, "down": -0.45e11}})
    assert swapped["isf_pair0_worst_err_pct"] == pytest.approx(20.0)
    low = isf.pair_figures({"xvco.tail": {"model": -0.5e11, "up": -0.25e11, "down": -0.55e11}})
    assert low["isf_pair0_worst_err_pct"] == pytest.approx(-50.0)
    with pytest.raises(spectra.NoiseError):
        isf.pair_figures({"xvco.tail": {"model": 0.0, "up": -0.45e11, "down": -0.6e11}})
    with pytest.raises(spectra.NoiseError):
        isf.pair_figures({"xvco.tail": {"model": -0.5e11, "up": float("nan"), "down": -0.6e11}})


# edges on the path to one output edge

def inverter(name, output, gate):
    return [netlist.Device(f"{name}n", [output, gate, "0", "0"], "sg13_lv_nmos", ""),
            netlist.Device(f"{name}p", [output, gate, "vdd", "vdd"], "sg13_lv_pmos", "")]


def ramp_net(time, edges, first, vdd=1.2, rise=40e-12):
    """A rail-to-rail net that starts at first (0 or 1) and toggles with a linear ramp centred on each edge."""
    value = np.full_like(time, float(first))
    for t in edges:
        target = 1.0 - value[np.searchsorted(time, t)]
        shape = np.clip((time - t) / rise + 0.5, 0, 1)
        value = np.where(time >= t - rise / 2, value * (1 - shape) + target * shape, value)
    return vdd * value


def chain():
    """A clock (driven from outside) through two inverters into a toggle stage and two more inverters.

    Per clock period of 400 ps each inverter on the clock side toggles twice, the toggle stage and
    the output once, so one output period holds 16 crossings, and the path to its rising edge five.
    """
    devices = inverter("xa", "a", "clk") + inverter("xb", "b", "a")
    devices += [netlist.Device("xqn", ["q", "b", "s", "0"], "sg13_lv_nmos", ""),
                netlist.Device("xqs", ["s", "d", "0", "0"], "sg13_lv_nmos", ""),
                netlist.Device("xqp", ["q", "d", "vdd", "vdd"], "sg13_lv_pmos", "")]
    devices += inverter("xd", "d", "q") + inverter("xy", "y", "q") + inverter("xz", "z", "y")
    half, delay = 200e-12, 30e-12
    time = np.arange(0, 4e-9, 1e-12)
    clock = np.arange(1, 20) * half
    rising_b = clock[1::2] + 2 * delay
    q = rising_b + delay
    edges = {"clk": clock, "a": clock + delay, "b": clock + 2 * delay, "q": q, "d": q + delay,
             "y": q + delay, "z": q + 2 * delay}
    first = {"clk": 0, "a": 1, "b": 0, "q": 0, "d": 1, "y": 1, "z": 0}
    volts = {net: ramp_net(time, edges[net], first[net]) for net in edges}
    return devices, time, volts, edges


NETS = ["a", "b", "q", "d", "y", "z"]


def test_a_stack_node_passes_its_gate_to_the_output_it_feeds():
    devices, *_ = chain()
    inputs = edges.edge_inputs(devices, NETS)
    assert inputs["q"] == {"b": "gate", "d": "gate"}
    assert inputs["a"] == {"clk": "gate"} and inputs["z"] == {"y": "gate"}


def test_the_path_to_a_rising_edge_holds_one_crossing_a_stage():
    devices, time, volts, known = chain()
    rising = known["z"][known["z"] > 1.5e-9][1]
    path = edges.edge_path(devices, NETS, "z", time, volts, rising, 1.2)
    assert [net for net, *_ in path] == ["z", "y", "q", "b", "a"]
    assert np.allclose([t for _, t, _ in path], rising - np.array([0, 30, 60, 90, 120]) * 1e-12, atol=1e-12)
    # one output period holds more than three times as many
    assert len(edges.edge_crossings(time, volts, (rising - 0.8e-9 + 1e-12, rising + 1e-12), 1.2, NETS)) == 16
    # the order of the crossings does not matter
    found = edges.edge_crossings(time, volts, (0, 4e-9), 1.2, NETS + ["clk"])
    inputs = edges.edge_inputs(devices, NETS)
    assert edges.timing_path(found[::-1], inputs, "z", rising) == edges.timing_path(found, inputs, "z", rising) == path
    with pytest.raises(spectra.NoiseError):
        edges.edge_path(devices, NETS, "z", time, volts, rising - 5e-12, 1.2)
    with pytest.raises(spectra.NoiseError):
        edges.edge_path(devices, NETS, "clk", time, volts, rising, 1.2)


def test_a_pass_gate_times_its_output_ahead_of_a_faster_latch_partner():
    # a drives c through a pass gate and b through an inverter, b and c hold each other weakly
    devices = [netlist.Device("xtn", ["a", "vdd", "c", "0"], "sg13_lv_nmos", ""),
               netlist.Device("xtp", ["a", "0", "c", "vdd"], "sg13_lv_pmos", "")]
    devices += inverter("xa", "a", "in") + inverter("xb", "b", "a") + inverter("xc", "c", "b")
    devices += inverter("xl", "b", "c") + inverter("xo", "out", "c")
    time = np.arange(0, 3e-9, 1e-12)
    clock = np.arange(1, 12) * 250e-12
    known = {"in": clock, "a": clock + 30e-12, "b": clock + 55e-12, "c": clock + 70e-12, "out": clock + 100e-12}
    first = {"in": 0, "a": 1, "b": 0, "c": 1, "out": 0}
    volts = {net: ramp_net(time, known[net], first[net]) for net in known}
    nets = ["a", "b", "c", "out"]
    inputs = edges.edge_inputs(devices, nets)
    assert inputs["c"] == {"a": "pass", "b": "gate"}
    path = edges.edge_path(devices, nets, "out", time, volts, known["out"][7], 1.2)
    assert [net for net, *_ in path] == ["out", "c", "a"]


def test_the_chain_gives_its_known_edge_jitter():
    devices, time, volts, known = chain()
    rising = known["z"][known["z"] > 1.5e-9][1]
    path = edges.edge_path(devices, NETS, "z", time, volts, rising, 1.2)
    # 1e-24 A^2/Hz of white current on each net, 100 uA of drive, 40 ps ramps: sigma^2 = S * 20 ps / 2 / I^2 an edge
    variance = sum(1e-24 * edges.edge_weights(slew, 100e-6, 1.2)[0] ** 2 for _, _, slew in path)
    assert variance == pytest.approx(5 * 1e-24 * 20e-12 / 2 / 100e-6 ** 2, rel=0.01, abs=0)
    # five edges of 1e-24 * 20e-12 / 2 / 1e-8 = 1e-27 s^2 each, so sqrt(5e-27) s = 70.7 fs
    assert math.sqrt(variance) == pytest.approx(70.71e-15, rel=0.01, abs=0)
    # a slow current of 1 uA moves each edge by 20 ps * 1 uA / 100 uA
    assert edges.edge_weights(path[0][2], 100e-6, 1.2)[1] * 1e-6 == pytest.approx(0.2e-12, rel=0.01, abs=0)
    with pytest.raises(spectra.NoiseError):
        edges.edge_weights(0.0, 100e-6, 1.2)

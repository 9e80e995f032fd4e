from dataclasses import replace

import numpy as np
import pytest

from model.loop import Loop, fit_gain, gain_error_pct, lock_checks, scaled, simulate, step_response

T_REF = 7.5e-9
CYCLES = 20
STEPS = {"phase": 200e-12, "frequency": 1e-3}


def nominal_loop():
    return Loop(icp=100e-6, r1=8.87e3, c1=72e-12, c2=7.2e-12, kvco=170e6, n=24, tref=T_REF)


# time-domain model

def test_model_in_lock_has_no_error():
    errors, vtune = simulate(nominal_loop(), "none", 0, 40)
    assert np.max(np.abs(errors)) < 1e-15
    assert abs(vtune) < 1e-9


def test_model_phase_step_shrinks_and_frequency_step_is_caught():
    phase = step_response(nominal_loop(), "phase", 200e-12, 40)
    assert abs(phase[0] + 200e-12) < 1e-12
    assert abs(phase[-1]) < 0.5 * 200e-12
    frequency = step_response(nominal_loop(), "frequency", 1e-3, 40)
    ramp = 40 * T_REF * 1e-3
    assert frequency[0] > 0
    assert frequency[-1] < 0.5 * ramp


def test_frequency_step_settles_at_the_gain_of_the_vco():
    # 0.1 % of 3.2 GHz over 170 MHz/V
    _, vtune = simulate(nominal_loop(), "frequency", 1e-3, 300)
    assert abs(vtune - 3.2e6 / 170e6) < 0.02 * 3.2e6 / 170e6
    _, down = simulate(nominal_loop(), "frequency", -1e-3, 300)
    assert abs(down + 3.2e6 / 170e6) < 0.02 * 3.2e6 / 170e6


def test_model_bandwidth_and_margin_near_the_hand_calculation():
    loop = nominal_loop()
    assert 0.8e6 < loop.bandwidth() < 1.0e6
    assert 50 < loop.phase_margin() < 62


def test_scaled_moves_the_gain_alone():
    loop = scaled(nominal_loop(), 2.0)
    assert loop.icp == pytest.approx(200e-6)
    assert (loop.r1, loop.c1, loop.c2, loop.kvco) == (8.87e3, 72e-12, 7.2e-12, 170e6)


def test_unknown_step_kind_is_refused():
    with pytest.raises(ValueError):
        simulate(nominal_loop(), "ramp", 1e-3, 4)


# fitted gain

def test_fit_recovers_a_known_gain():
    loop = nominal_loop()
    for kind, size in STEPS.items():
        for gain in (1.3, 0.6):
            sequence = step_response(scaled(loop, gain), kind, size, CYCLES)
            fitted = fit_gain(loop, kind, size, sequence)
            assert fitted["gain"] == pytest.approx(gain, rel=0.002)
            assert fitted["rms"] < 0.05e-12


@pytest.mark.parametrize("kind", STEPS)
@pytest.mark.parametrize("gain,above", [(1.25, True), (0.75, True), (1.1, False), (0.92, False)])
def test_gain_error_reads_against_the_row(kind, gain, above):
    loop = nominal_loop()
    sequence = step_response(scaled(loop, gain), kind, STEPS[kind], CYCLES)
    error = gain_error_pct(fit_gain(loop, kind, STEPS[kind], sequence))
    assert (error > 20) == above
    assert error == pytest.approx(100 * abs(gain - 1), abs=0.5)


def test_a_filter_error_reads_as_a_gain_error():
    loop = nominal_loop()
    for kind, size in STEPS.items():
        sequence = step_response(replace(loop, r1=loop.r1 / 2), kind, size, CYCLES)
        assert gain_error_pct(fit_gain(loop, kind, size, sequence)) > 20


def test_fit_refuses_a_swapped_sign_and_garbled_sequences():
    loop = nominal_loop()
    sequence = step_response(loop, "phase", 200e-12, CYCLES)
    with pytest.raises(ValueError):
        fit_gain(loop, "phase", 200e-12, -sequence)
    with pytest.raises(ValueError):
        fit_gain(loop, "phase", 200e-12, np.where(np.arange(CYCLES) == 5, np.nan, sequence))
    with pytest.raises(ValueError):
        fit_gain(loop, "phase", 200e-12, sequence[:4])
    with pytest.raises(ValueError):
        fit_gain(loop, "phase", 200e-12, np.vstack([sequence, sequence]))


def test_a_sequence_with_no_step_in_it_never_passes():
    loop = nominal_loop()
    try:
        error = gain_error_pct(fit_gain(loop, "phase", 200e-12, np.zeros(CYCLES)))
    except ValueError:
        error = float("inf")
    assert error > 100
    with pytest.raises(ValueError):
        fit_gain(loop, "frequency", 1e-3, np.zeros(CYCLES))


# lock on transistors

def checks_for(transistors, quiet=None, counts=None, drift=0.0):
    model = nominal_loop()
    phase_model, _ = simulate(model, "phase", 200e-12, CYCLES)
    _, vtune_model = simulate(model, "frequency", 1e-3, CYCLES)
    phase, _ = simulate(transistors, "phase", 200e-12, CYCLES)
    _, vtune = simulate(transistors, "frequency", 1e-3, CYCLES)
    quiet = np.full(CYCLES, 20e-12) if quiet is None else quiet
    counts = np.full(3 * CYCLES, 24) if counts is None else counts
    return lock_checks(counts, quiet, phase, phase_model, 200e-12, vtune, vtune_model, drift, 24)


def test_a_loop_like_its_model_holds_lock():
    assert checks_for(nominal_loop())["locked"]
    assert checks_for(scaled(nominal_loop(), 1.1))["locked"]


@pytest.mark.parametrize("broken", [
    lambda loop: replace(loop, icp=loop.icp / 20),
    lambda loop: replace(loop, r1=loop.r1 / 10),
    lambda loop: replace(loop, c1=loop.c1 / 20),
], ids=["icp/20", "r1/10", "c1/20"])
def test_broken_loops_do_not_hold_lock(broken):
    checks = checks_for(broken(nominal_loop()))
    assert not checks["locked"]
    assert not (checks["phase_end"] and checks["vtune"])


def test_a_moving_quiet_run_a_wrong_count_or_a_drift_breaks_lock():
    moving = 20e-12 + np.linspace(0, 12e-12, CYCLES)
    assert not checks_for(nominal_loop(), quiet=moving)["quiet"]
    assert not checks_for(nominal_loop(), quiet=moving[::-1])["quiet"]
    assert checks_for(nominal_loop(), quiet=20e-12 + np.linspace(0, 8e-12, CYCLES))["quiet"]
    counts = np.full(3 * CYCLES, 24)
    counts[40] = 25
    assert not checks_for(nominal_loop(), counts=counts)["counts"]
    assert not checks_for(nominal_loop(), drift=-1.5e-12)["drift"]
    assert checks_for(nominal_loop(), drift=0.6e-12)["drift"]


def test_a_vtune_shift_of_the_wrong_sign_breaks_lock():
    model = nominal_loop()
    phase, _ = simulate(model, "phase", 200e-12, CYCLES)
    _, vtune = simulate(model, "frequency", 1e-3, CYCLES)
    checks = lock_checks([24] * 10, [0.0, 1e-12], phase, phase, 200e-12, -vtune, vtune, 0.0, 24)
    assert not checks["vtune"] and not checks["locked"]


def test_lock_checks_refuse_missing_or_garbled_input():
    phase = np.full(CYCLES, -1e-10)
    with pytest.raises(ValueError):
        lock_checks([], [0.0, 0.0], phase, phase, 200e-12, 0.01, 0.01, 0.0, 24)
    with pytest.raises(ValueError):
        lock_checks([24], [0.0, 0.0], phase, phase[:-1], 200e-12, 0.01, 0.01, 0.0, 24)
    with pytest.raises(ValueError):
        lock_checks([24], [0.0, np.nan], phase, phase, 200e-12, 0.01, 0.01, 0.0, 24)
    with pytest.raises(ValueError):
        lock_checks([24], [0.0, 0.0], phase, phase, 200e-12, 0.01, 0.0, 0.0, 24)

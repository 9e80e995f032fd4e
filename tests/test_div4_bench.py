from pathlib import Path

import pytest

from model import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "div4.sp"
VDD = 1.2
EDGE = 40e-12


def q_shape(duty, shift="0"):
    """Q as a trapezoid of chosen duty, dividing by four inside [flow, fhigh] but at hole, by five elsewhere.

    flow and fhigh hold at the deck's own temperature, flow_other and fhigh_other at any other.
    """
    corner = "(abs(temper - {tcorner}) < 1)"
    low = f"({corner} ? {{flow}} : {{flow_other}})"
    high = f"({corner} ? {{fhigh}} : {{fhigh_other}})"
    ratio = f"({{fin}} < {low} ? 5 : ({{fin}} > {high} ? 5 : (abs({{fin}} - {{hole}}) < 50e6 ? 5 : 4)))"
    period = f"({ratio}/{{fin}})"
    phase = f"(time/{period} + (2*{{start315}} + {{start45}})/4 + {shift})"
    fraction = f"({phase} - floor({phase}))"
    centred = f"({fraction} > {(1 + duty) / 2} ? {fraction} - 1 : {fraction})"
    return f"{{vdd}}*min(1, max(0, 0.5 + min({centred}, {duty} - {centred})*{period}/{EDGE}))"


def deck(flow=2.5e9, fhigh=4.0e9, duty=0.52, divider=True, hole=1e9, flow_other=None, fhigh_other=None,
         temp=27, other_q=True, delay_only=0):
    control = BENCH.read_text().split(".control", 1)[1]
    flow_other = flow if flow_other is None else flow_other
    fhigh_other = fhigh if fhigh_other is None else fhigh_other
    present = "1" if other_q else f"(abs(temper - {temp}) < 1)"
    lines = [
        "div4 bench decisions on made-up waveforms",
        f".temp {temp}",
        f".param vdd={VDD} fin=3.2g start315=0 start45=0 flow={flow} fhigh={fhigh} hole={hole}",
        f".param flow_other={flow_other} fhigh_other={fhigh_other} tcorner={temp}",
        ".csparam vsupply={vdd}",
        f".param delay_only={delay_only}",
        ".csparam delays={delay_only}",
        "btemp temp 0 v={temper}",
        "vdiv vdd_div 0 {vdd}",
        "rdiv vdd_div 0 4.8k",
        "vskew vdd_skew 0 {vdd}",
        "rskew vdd_skew 0 12k",
        "vinp inp 0 sin({vdd/2} 0.5 {fin})",
        "bclk clk 0 v = {vdd}*min(1, max(0, 0.5 + 4*sin(2*pi*{fin}*time)))",
        "bclkb clkb 0 v = {vdd}*min(1, max(0, 0.5 - 4*sin(2*pi*{fin}*(time - 3p))))",
        ".subckt made Q",
        f"bstore p180 0 v = {{vdd}} - {q_shape(duty, '0.02')}",
        f"bq Q 0 v = {present}*{q_shape(duty)}",
        ".ends",
        "xdiv q made" if divider else "",
        ".control" + control,
    ]
    return "\n".join(lines) + "\n"


def figures(tmp_path, **case):
    return spice.read_figures(spice.run(deck(**case), tmp_path, "decisions"))


@pytest.mark.parametrize("duty", [0.52, 0.47])
def test_whole_range_and_duty_either_edge_first(tmp_path, duty):
    result = figures(tmp_path, duty=duty)
    assert result["fmin_ghz"] == pytest.approx(2.8)
    assert result["fmax_ghz"] == pytest.approx(3.8)
    assert result["duty_pct"] == pytest.approx(100 * duty, abs=0.2)
    assert result["start_phases"] == 4
    assert result["skew_ps"] == pytest.approx(3.0, abs=0.5)
    assert result["div4_power_mw"] == pytest.approx(0.3, rel=0.01)
    assert result["fmin_other_ghz"] == pytest.approx(2.8)
    assert result["fmax_other_ghz"] == pytest.approx(3.8)
    assert result["duty_other_pct"] == pytest.approx(100 * duty, abs=0.2)


def test_failing_ends_step_back_toward_the_centre(tmp_path):
    result = figures(tmp_path, flow=2.9e9, fhigh=3.7e9)
    assert result["fmin_ghz"] == pytest.approx(3.0)
    assert result["fmax_ghz"] == pytest.approx(3.6)


def test_failing_centre_gives_no_range(tmp_path):
    result = figures(tmp_path, flow=3.3e9)
    assert result["fmin_ghz"] == pytest.approx(3.2)
    assert result["fmax_ghz"] == pytest.approx(3.2)


def test_duty_outside_the_window_fails_the_centre(tmp_path):
    result = figures(tmp_path, duty=0.57)
    assert result["fmax_ghz"] == pytest.approx(3.2)
    assert result["duty_pct"] == 0


def test_missing_divider_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(deck(divider=False), tmp_path, "missing")


@pytest.mark.parametrize("hole, fmin, fmax", [(3.0e9, 3.2, 3.8), (3.4e9, 2.8, 3.2)])
def test_a_failing_limit_inside_passing_ends_pulls_its_end_to_the_centre(tmp_path, hole, fmin, fmax):
    result = figures(tmp_path, hole=hole)
    assert result["fmin_ghz"] == pytest.approx(fmin)
    assert result["fmax_ghz"] == pytest.approx(fmax)


@pytest.mark.parametrize("temp, other", [(27, 125), (-40, 125), (125, -40)])
def test_the_other_end_of_the_temperature_range(tmp_path, temp, other):
    result = figures(tmp_path, temp=temp, fhigh_other=3.5e9)
    assert result["other_temp_c"] == other
    assert result["fmax_corner_ghz"] == pytest.approx(3.8)
    assert result["fmax_other_ghz"] == pytest.approx(3.4)


@pytest.mark.parametrize("own, other", [((2.5e9, 4.0e9), (2.9e9, 3.5e9)), ((2.9e9, 3.5e9), (2.5e9, 4.0e9))])
def test_worse_end_gives_the_range_in_either_order(tmp_path, own, other):
    result = figures(tmp_path, flow=own[0], fhigh=own[1], flow_other=other[0], fhigh_other=other[1])
    assert result["fmin_ghz"] == pytest.approx(3.0)
    assert result["fmax_ghz"] == pytest.approx(3.4)
    corner = (2.8, 3.8) if own[0] < 2.8e9 else (3.0, 3.4)
    other = (3.0, 3.4) if own[0] < 2.8e9 else (2.8, 3.8)
    assert (result["fmin_corner_ghz"], result["fmax_corner_ghz"]) == pytest.approx(corner)
    assert (result["fmin_other_ghz"], result["fmax_other_ghz"]) == pytest.approx(other)


def test_each_end_worse_on_one_side(tmp_path):
    result = figures(tmp_path, flow=2.9e9, fhigh=4.0e9, flow_other=2.5e9, fhigh_other=3.5e9)
    assert result["fmin_ghz"] == pytest.approx(3.0)
    assert result["fmax_ghz"] == pytest.approx(3.4)
    assert result["fmax_corner_ghz"] == pytest.approx(3.8)
    assert result["fmin_other_ghz"] == pytest.approx(2.8)


def test_q_missing_at_the_other_end_gives_no_range(tmp_path):
    result = figures(tmp_path, other_q=False)
    assert result["fmin_corner_ghz"] == pytest.approx(2.8)
    assert result["fmax_corner_ghz"] == pytest.approx(3.8)
    assert result["fmin_ghz"] == pytest.approx(3.2)
    assert result["fmax_ghz"] == pytest.approx(3.2)
    assert result["duty_other_pct"] == 0


def test_delay_only_runs_the_first_state_alone(tmp_path):
    whole = figures(tmp_path / "whole")
    first = figures(tmp_path / "first", delay_only=1)
    assert whole["delay_only"] == 0 and first["delay_only"] == 1
    assert first["q_delay_ps"] == pytest.approx(whole["q_delay_ps"], abs=0.01)
    assert first["duty_pct"] == pytest.approx(whole["duty_pct"], abs=0.01)
    assert first["fmax_corner_ghz"] == pytest.approx(3.2)
    assert first["fmin_corner_ghz"] == pytest.approx(3.2)

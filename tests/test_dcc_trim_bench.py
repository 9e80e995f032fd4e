from pathlib import Path

import pytest

from model import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dcc_trim.sp"
VDD = 1.2
PERIOD = 1.25e-9
EDGE = 20e-12


def ck_shape():
    """CK whose high time is duty_in of the period plus one step a code above 64, the step set by temperature."""
    code = " + ".join(f"{2**n}*v(t{n})/{VDD}" for n in range(7))
    corner = "(abs(temper - {tcorner}) < 1)"
    step = f"({corner} ? {{step}} : {{step_other}})"
    high = f"({{duty_in}}/100 + (({code}) - 64)*{step}/{PERIOD})"
    phase = f"(time/{PERIOD})"
    fraction = f"({phase} - floor({phase}))"
    centred = f"({fraction} > (1 + {high})/2 ? {fraction} - 1 : {fraction})"
    stopped = f"((1 - {corner})*{{stop_other}} + (1 - {corner})*(abs({{duty_in}} - 45) < 1)*{{stop_held}} > 0)"
    swing = f"min(1, max(0, 0.5 + min({centred}, {high} - {centred})*{PERIOD}/{EDGE}))"
    return f"{VDD}*({stopped} ? 0 : {swing})"


def deck(step=2e-12, step_other=1.5e-12, temp=27, stop_other=0, stop_held=0):
    control = BENCH.read_text().split(".control", 1)[1]
    lines = [
        "trim bench decisions on made-up waveforms",
        f".temp {temp}",
        f".param vdd={VDD} duty_in=50 code=64 tcorner={temp}",
        f".param step={step} step_other={step_other} stop_other={stop_other} stop_held={stop_held}",
        ".func bit(n) {vdd*(floor(code/2**n) - 2*floor(code/2**(n+1)))}",
        "vdd vdd 0 {vdd}",
        "rload vdd 0 1.2k",
        *[f"vt{n} t{n} 0 {{bit({n})}}" for n in range(7)],
        *[f"rt{n} t{n} 0 1meg" for n in range(7)],
        f"bck ck 0 v = {ck_shape()}",
        "btemp temp 0 v={temper}",
        ".control" + control,
    ]
    return "\n".join(lines) + "\n"


def figures(tmp_path, **case):
    return spice.read_figures(spice.run(deck(**case), tmp_path, "decisions"))


def held_error(duty_in, step, step_other):
    """The bench's binary search on the made-up CK at the corner, then the same code at the other end."""
    code = 0
    for bit in (64, 32, 16, 8, 4, 2, 1):
        if duty_in + (code + bit - 64) * step / PERIOD * 100 < 50:
            code += bit
    return abs(duty_in + (code - 64) * step_other / PERIOD * 100 - 50)


def test_range_and_step_at_both_ends(tmp_path):
    result = figures(tmp_path)
    assert result["trim_range_corner_ps"] == pytest.approx(127.0, rel=0.01)
    assert result["trim_range_other_ps"] == pytest.approx(95.25, rel=0.01)
    assert result["trim_step_corner_ps"] == pytest.approx(2.0, rel=0.02)
    assert result["trim_step_other_ps"] == pytest.approx(1.5, rel=0.02)
    assert result["duty_mid_pct"] == pytest.approx(50.0, abs=0.05)
    assert result["trim_power_mw"] == pytest.approx(1.2, rel=0.01)


@pytest.mark.parametrize("step, step_other", [(2e-12, 1.5e-12), (1.5e-12, 2e-12)])
def test_worse_end_in_either_order(tmp_path, step, step_other):
    result = figures(tmp_path, step=step, step_other=step_other)
    assert result["trim_range_ps"] == pytest.approx(95.25, rel=0.01)
    assert result["trim_step_ps"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("step, step_other", [(2e-12, 1.5e-12), (1.5e-12, 2e-12)])
def test_held_code_error(tmp_path, step, step_other):
    result = figures(tmp_path, step=step, step_other=step_other)
    worst = max(held_error(45, step, step_other), held_error(55, step, step_other))
    assert result["duty_err_held_pct"] == pytest.approx(worst, abs=0.05)
    assert result["duty_trimmed_45_pct"] == pytest.approx(50, abs=100 * step / PERIOD)
    assert result["duty_trimmed_55_pct"] == pytest.approx(50, abs=100 * step / PERIOD)


@pytest.mark.parametrize("temp, other", [(27, 125), (-40, 125), (125, -40)])
def test_the_other_end_of_the_temperature_range(tmp_path, temp, other):
    result = figures(tmp_path, temp=temp)
    assert result["held_temp_c"] == other
    assert result["trim_range_other_ps"] == pytest.approx(95.25, rel=0.01)


def test_clock_stopped_at_the_held_temperature_counts_as_50_percent(tmp_path):
    result = figures(tmp_path, stop_held=1)
    assert result["duty_held_45_pct"] == 0
    assert result["duty_err_held_pct"] == 50


def test_clock_stopped_at_the_other_end_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(deck(stop_other=1), tmp_path, "stopped")

import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "mash.sv"
SCALE = 1 << 24
CYCLES = 1 << 14

BENCH = """`timescale 1ns/1ps
module bench;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic spread;
    logic [23:0] frac;
    logic [1:0] p;
    integer value;
    integer on;
    integer cycles;
    integer n;

    mash dut (.clk(clk), .rst_n(rst_n), .spread(spread), .frac(frac), .p(p));

    always #3.75 clk = ~clk;

    initial begin
        if (!$value$plusargs("frac=%d", value)) $fatal(1, "frac missing");
        if (!$value$plusargs("spread=%d", on)) $fatal(1, "spread missing");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles missing");
        frac = value;
        spread = on;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        for (n = 0; n < cycles; n = n + 1) begin
            @(posedge clk);
            #1 $display("p %0d", p);
        end
        $finish;
    end
endmodule
"""


def compile_bench(folder, sources):
    # a missing simulator is a failure, never a skip
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog and vvp are needed for the MASH tests")
    bench = Path(folder) / "bench.sv"
    bench.write_text(BENCH)
    program = Path(folder) / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return program


def parse(text, cycles):
    values = []
    for line in text.splitlines():
        if not line.strip() or "$finish called" in line:
            continue
        word, number = line.split()
        if word != "p" or not number.isdigit() or int(number) > 3:
            raise ValueError(f"unexpected bench output: {line!r}")
        values.append(4 + int(number))
    if len(values) != cycles:
        raise ValueError(f"{len(values)} moduli for {cycles} cycles")
    return values


def simulate(program, frac, spread=1, cycles=CYCLES, extra=()):
    arguments = [f"+frac={frac}", f"+spread={spread}", f"+cycles={cycles}", *extra]
    result = subprocess.run(["vvp", "-n", str(program), *arguments],
                            check=True, capture_output=True, text=True)
    if "fatal" in result.stdout.lower() or "error" in result.stdout.lower():
        raise RuntimeError(result.stdout)
    return parse(result.stdout, cycles)


def reference(frac, cycles, sign=1):
    first = second = SCALE - 1
    carry_delayed = 1
    moduli = []
    for _ in range(cycles):
        total = first + frac
        first = total % SCALE
        carry = total // SCALE
        total = second + first
        second = total % SCALE
        moduli.append(5 + carry + sign * (total // SCALE - carry_delayed))
        carry_delayed = total // SCALE
    return moduli


def shaped(moduli, fraction):
    # second-order shaping keeps the error's running sum and its double sum bounded
    error = [modulus - 5 - fraction for modulus in moduli]
    single = list(itertools.accumulate(error))
    double = list(itertools.accumulate(single))
    return max(map(abs, single)) < 1.5 and min(double) > -0.5 and max(double) < 1.5


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("mash"), [SOURCE])


def code(fraction):
    return min(round(fraction * SCALE), SCALE - 1)


@pytest.mark.parametrize("fraction", [0.97, 0.98, 0.99, 1 - 2**-24, 0.3])
def test_mean_modulus(program, fraction):
    frac = code(fraction)
    moduli = simulate(program, frac)
    assert abs(sum(moduli) / len(moduli) - 5 - frac / SCALE) < 1e-3
    assert set(moduli) <= {4, 5, 6, 7}


@pytest.mark.parametrize("fraction", [0.97, 0.3])
def test_full_range_used(program, fraction):
    assert set(simulate(program, code(fraction))) == {4, 5, 6, 7}


@pytest.mark.parametrize("fraction", [0.97, 0.985, 1 - 2**-24])
def test_error_shaped(program, fraction):
    frac = code(fraction)
    assert shaped(simulate(program, frac), frac / SCALE)


@pytest.mark.parametrize("fraction", [0.97, 0.9913])
def test_matches_reference(program, fraction):
    frac = code(fraction)
    assert simulate(program, frac, cycles=4096) == reference(frac, 4096)


@pytest.mark.parametrize("fraction", [0.97, 1 - 2**-24])
def test_bypass(program, fraction):
    assert set(simulate(program, code(fraction), spread=0, cycles=2048)) == {6}


def test_spread_starts_at_six(program):
    # from bypass, spread at the top of the triangle keeps P = 6
    assert set(simulate(program, SCALE - 1, cycles=2048)) == {6}


def test_checks_catch_slips():
    frac = code(0.97)
    fraction = frac / SCALE
    good = reference(frac, CYCLES)
    doubled = [5 + 2 * (modulus - 5) for modulus in good]
    assert abs(sum(doubled) / CYCLES - 5 - fraction) > 1e-3
    first = SCALE - 1
    single = []
    for _ in range(CYCLES):
        first += frac
        single.append(5 + first // SCALE)
        first %= SCALE
    assert not shaped(single, fraction)
    assert not shaped(reference(frac, CYCLES, sign=-1), fraction)
    assert shaped(good, fraction)


def test_missing_source_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        compile_bench(tmp_path, [tmp_path / "absent.sv"])


def test_garbled_source_fails(tmp_path):
    broken = tmp_path / "mash.sv"
    broken.write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(subprocess.CalledProcessError):
        compile_bench(tmp_path, [broken])


def test_missing_argument_fails(program):
    with pytest.raises((subprocess.CalledProcessError, RuntimeError, ValueError)):
        result = subprocess.run(["vvp", "-n", str(program), "+spread=1", "+cycles=4"],
                                check=True, capture_output=True, text=True)
        parse(result.stdout, 4)


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("p 1\np 9\n", 2)
    with pytest.raises(ValueError):
        parse("p 1\n", 2)

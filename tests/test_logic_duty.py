import shutil
import subprocess
from pathlib import Path

import pytest

from model.plant import Duty, duty_reference

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "duty_trim.sv"

# A comparator with a latch, 0.7 ns after its clock, on a duty linear in the code. Duty and
# offset are in hundredths of a percent and times in ps.
BENCH = """`timescale 1ns/1ps
module bench;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic d = 1'b0;
    logic [6:0] trim;
    logic chop, cmp_clk, done, fail;
    integer duty_in, offset, duty;

    duty_trim dut (.clk(clk), .rst_n(rst_n), .start(start), .track(1'b0), .d(d), .trim(trim),
                   .chop(chop), .cmp_clk(cmp_clk), .done(done), .fail(fail));

    always #3.75 clk = ~clk;

    always @(posedge cmp_clk) begin
        $display("sample %0d %0d %0d", $rtoi($realtime * 1000), trim, chop);
        duty = duty_in + 10 * (trim - 64);
        #0.7 d = chop ? (5000 - duty + offset > 0) : (duty - 5000 + offset > 0);
    end
    always @(negedge cmp_clk) $display("fall %0d", $rtoi($realtime * 1000));
    always @(trim) $display("trim %0d %0d", $rtoi($realtime * 1000), trim);
    always @(dut.state) $display("state %0d %0d", $rtoi($realtime * 1000), dut.state);
    always @(posedge done) $display("done %0d %0d %0d", $rtoi($realtime * 1000), trim, fail);

    initial begin
        if (!$value$plusargs("duty=%d", duty_in)) $fatal(1, "duty missing");
        if (!$value$plusargs("offset=%d", offset)) $fatal(1, "offset missing");
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        @(posedge clk) #1 start = 1'b1;
        @(posedge clk) #1 start = 1'b0;
        #400 $finish;
    end
endmodule
"""


def compile_bench(folder, source=SOURCE):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog and vvp are needed for the duty search tests")
    bench = Path(folder) / "bench.sv"
    bench.write_text(BENCH)
    program = Path(folder) / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), str(source)],
                   check=True, capture_output=True, text=True)
    return program


def parse(text):
    events = {"sample": [], "fall": [], "trim": [], "done": [], "state": []}
    for line in text.splitlines():
        if not line.strip() or "$finish called" in line:
            continue
        word, *numbers = line.split()
        if word not in events or not all(number.isdigit() for number in numbers):
            raise ValueError(f"unexpected bench output: {line!r}")
        events[word].append(tuple(int(number) for number in numbers))
    if len(events["done"]) != 1 or not events["sample"]:
        raise ValueError("the search did not finish once")
    return events


def search(program, duty, offset):
    result = subprocess.run(["vvp", "-n", str(program), f"+duty={round(duty * 100)}",
                             f"+offset={round(offset * 100)}"], check=True, capture_output=True, text=True)
    return parse(result.stdout)


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("duty"))


@pytest.mark.parametrize("duty, offset", [(45.05, 0.0), (45.05, 0.3), (45.05, -0.3), (54.83, 0.17), (50.0, 0.51)])
def test_search_follows_the_rule(program, duty, offset):
    events = search(program, duty, offset)
    _, code, fail = events["done"][0]
    assert code == duty_reference(Duty(duty_in=duty, offset=offset)) and not fail
    assert [chop for _, _, chop in events["sample"]] == [0, 1, 0, 1, 0, 1, 0]


# one clock every 22.5 ns, high for 3.75 ns, and each trial set 18.75 ns before its sample
def test_search_timing(program):
    events = search(program, 45.05, 0.0)
    rises = [time for time, _, _ in events["sample"]]
    falls = [time for (time,) in events["fall"]]
    assert [later - earlier for earlier, later in zip(rises, rises[1:])] == [22500] * 6
    assert [fall - rise for rise, fall in zip(rises, falls)] == [3750] * 7
    # the first trial, code 64, is set where the search starts
    began = min(time for time, state in events["state"] if state != 0)
    changes = [time for time, _ in events["trim"]] + [began]
    for rise in rises:
        assert rise - max(time for time in changes if time < rise) == 18750
    final = events["done"][0][0]
    assert all(time <= final for time in changes)


def test_search_at_the_code_limit_fails(program):
    assert search(program, 40.0, 0.0)["done"][0][1:] == (127, 1)
    assert search(program, 60.0, 0.0)["done"][0][1:] == (0, 1)


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("sample 100 64 0\nsample x 96 1\ndone 200 96 0\n")
    with pytest.raises(ValueError):
        parse("sample 100 64 0\n")


def test_missing_argument_fails(program):
    with pytest.raises((subprocess.CalledProcessError, ValueError)):
        result = subprocess.run(["vvp", "-n", str(program), "+duty=4500"], check=True, capture_output=True,
                                text=True)
        parse(result.stdout)

`timescale 1ps/1fs
module behav_div (
    input  logic [26:0] in,
    output logic [5:0]  out
);
    logic        fdiv, rst_n, spread;
    logic [23:0] frac;
    logic [1:0]  p;
    logic [5:0]  target;

    assign {frac, spread, rst_n, fdiv} = in;
    assign out = target;

    mash modulator (
        .clk(fdiv),
        .rst_n(rst_n),
        .spread(spread),
        .frac(frac),
        .p(p)
    );

    // The next edge lies P = 4 + p output cycles on, with the p that the mash held before it.
    // The module has no delay of its own: Icarus cannot step back when ngspice rejects a step.
    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n)
            target <= 6'd1;
        else
            target <= target + 6'd4 + {4'd0, p};
endmodule

`timescale 1ns/1ps

module profile (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        spread_req,
    output logic        spread,
    output logic [23:0] frac
);

    // 0.97 to 1 - 2^-24 in steps of 242 LSB: 2080 FDIV cycles a side, 4160 a period, 32.05 kHz
    localparam logic [23:0] TOP    = 24'hFFFFFF;
    localparam logic [23:0] BOTTOM = 24'd16273900;
    localparam logic [23:0] STEP   = 24'd242;

    logic falling;

    // Spread follows the request only while the fraction stands at the top, where the mash
    // divides by 6 on every cycle, so switching it never moves a divider edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            spread  <= 1'b0;
            falling <= 1'b0;
            frac    <= TOP;
        end else if (frac == TOP) begin
            spread  <= spread_req;
            falling <= spread_req;
            if (spread_req)
                frac <= TOP - STEP;
        end else if (falling) begin
            if (frac <= BOTTOM + STEP) begin
                frac    <= BOTTOM;
                falling <= 1'b0;
            end else begin
                frac <= frac - STEP;
            end
        end else begin
            if (frac >= TOP - STEP)
                frac <= TOP;
            else
                frac <= frac + STEP;
        end
    end

endmodule

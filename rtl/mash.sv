`timescale 1ns/1ps

module mash (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        spread,
    input  logic [23:0] frac,
    output logic [1:0]  p
);

    logic [23:0] first;
    logic [23:0] second;
    logic        carry_delayed;
    logic [24:0] first_sum;
    logic [24:0] second_sum;
    logic [2:0]  modulus;

    // accumulators
    assign first_sum  = {1'b0, first} + {1'b0, frac};
    assign second_sum = {1'b0, second} + {1'b0, first_sum[23:0]};

    // p = P - 4 = 1 + c1 + c2 - c2 delayed
    assign modulus = 3'd1 + {2'b00, first_sum[24]} + {2'b00, second_sum[24]} - {2'b00, carry_delayed};

    // Bypass and reset hold both accumulators full and the delayed carry set. Spread then starts at
    // the top of the triangle with P = 6 on every cycle, so the switch moves no divider edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first         <= '1;
            second        <= '1;
            carry_delayed <= 1'b1;
            p             <= 2'b10;
        end else if (!spread) begin
            first         <= '1;
            second        <= '1;
            carry_delayed <= 1'b1;
            p             <= 2'b10;
        end else begin
            first         <= first_sum[23:0];
            second        <= second_sum[23:0];
            carry_delayed <= second_sum[24];
            p             <= modulus[1:0];
        end
    end

endmodule

`timescale 1ns/1ps

module gray_sync #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] meta;
    logic [WIDTH-1:0] stable;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta   <= '0;
            stable <= '0;
        end else begin
            meta   <= gray;
            stable <= meta;
        end
    end

    // gray to binary
    always_comb begin
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count[bit_index] = ^(stable >> bit_index);
    end

endmodule

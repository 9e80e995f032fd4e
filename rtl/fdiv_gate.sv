`timescale 1ns/1ps

module fdiv_gate #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [8:0]       length,
    input  logic [WIDTH-1:0] count,
    output logic             done,
    output logic [WIDTH-1:0] counted
);

    logic [WIDTH-1:0] first;
    logic [8:0]       remaining;
    logic             running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first     <= '0;
            remaining <= '0;
            running   <= 1'b0;
            done      <= 1'b0;
            counted   <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                first     <= count;
                remaining <= length - 1'b1;
                running   <= 1'b1;
            end else if (running) begin
                if (remaining == 0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    counted <= count - first;
                end else begin
                    remaining <= remaining - 1'b1;
                end
            end
        end
    end

endmodule

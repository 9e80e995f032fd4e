`timescale 1ns/1ps

module lock_detect #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] count,
    input  logic             wide,
    output logic             done,
    output logic             good
);

    // 256 reference cycles, so one count is 0.4 % of FDIV
    localparam logic [8:0] GATE = 9'd256;

    logic             running;
    logic             gate_start;
    logic             gate_done;
    logic             wide_seen;
    logic [WIDTH-1:0] counted;
    logic [WIDTH-1:0] offset;

    fdiv_gate #(.WIDTH(WIDTH)) gate (
        .clk(clk), .rst_n(rst_n), .start(gate_start), .length(GATE), .count(count),
        .done(gate_done), .counted(counted)
    );

    assign offset = counted - WIDTH'(GATE);

    // gates run back to back while enabled
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            gate_start <= 1'b0;
            wide_seen  <= 1'b0;
            done       <= 1'b0;
            good       <= 1'b0;
        end else begin
            gate_start <= 1'b0;
            done       <= 1'b0;
            if (!enable) begin
                running <= 1'b0;
            end else if (!running || gate_done) begin
                running    <= 1'b1;
                gate_start <= 1'b1;
            end

            if (gate_start)
                wide_seen <= wide;
            else if (wide)
                wide_seen <= 1'b1;

            if (gate_done && running && enable) begin
                done <= 1'b1;
                good <= !wide_seen && !wide &&
                        (offset == '0 || offset == WIDTH'(1) || offset == {WIDTH{1'b1}});
            end
        end
    end

endmodule

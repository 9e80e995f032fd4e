`timescale 1ns/1ps

module ctrl_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       spread,
    output logic       relock,
    output logic       track,
    output logic       restart,
    output logic       lol_clear,
    input  logic       ready,
    input  logic       lock,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic       spread_on,
    input  logic       search_fail,
    input  logic       trim_fail,
    input  logic [3:0] band,
    input  logic [6:0] trim
);

    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] STATUS  = 2'd1;
    localparam logic [1:0] BAND    = 2'd2;
    localparam logic [1:0] TRIM    = 2'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            spread    <= 1'b0;
            relock    <= 1'b1;
            track     <= 1'b0;
            restart   <= 1'b0;
            lol_clear <= 1'b0;
            rdata     <= '0;
        end else begin
            restart   <= we && addr == CONTROL && wdata[3];
            lol_clear <= we && addr == STATUS && wdata[2];
            if (we && addr == CONTROL) begin
                spread <= wdata[0];
                relock <= wdata[1];
                track  <= wdata[2];
            end

            case (addr)
                CONTROL: rdata <= {5'd0, track, relock, spread};
                STATUS:  rdata <= {1'b0, trim_fail, search_fail, spread_on, cal_fail, lol, lock, ready};
                BAND:    rdata <= {4'd0, band};
                TRIM:    rdata <= {1'b0, trim};
            endcase
        end
    end

endmodule

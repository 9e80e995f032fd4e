`timescale 1ns/1ps

module duty_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       track,
    input  logic       d,
    output logic [6:0] trim,
    output logic       chop,
    output logic       cmp_clk,
    output logic       done,
    output logic       fail
);

    localparam logic [5:0] TRACK_GAP = 6'd32;

    typedef enum logic [1:0] {IDLE, SEARCH, HOLD, PROBE} state_t;

    state_t     state;
    logic [1:0] phase;
    logic       gate;
    logic [6:0] code;
    logic [6:0] step;
    logic       upper;
    logic [5:0] gap;
    logic       above;
    logic       decide;
    logic [6:0] kept;
    logic [6:0] moved;

    function automatic logic at_limit(input logic [6:0] value);
        return value == 7'd0 || value == 7'd127;
    endfunction

    // D, inverted while CHOP is high, says the CK duty is above 50 %
    assign above  = d ^ chop;
    assign kept   = above ? code : trim;
    assign decide = phase == 2'd2;
    assign moved  = upper ? trim : ((above && code != 7'd0) ? code - 1'b1 : code);

    // One comparator clock every third reference cycle, in that cycle's high phase. The gate
    // changes only while clk is low, so the pulse is whole.
    assign cmp_clk = clk & gate;

    // The logic runs on the falling edge, which ends the comparator clock. D is taken there
    // without a synchroniser: the comparator's own latch has resolved within the high phase, and
    // the next trial then gets the full 18.75 ns that the detector needs to settle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= '0;
            gate  <= 1'b0;
            code  <= '0;
            step  <= 7'd64;
            upper <= 1'b0;
            gap   <= '0;
            trim  <= 7'd64;
            chop  <= 1'b0;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else begin
            done  <= 1'b0;
            phase <= (state == IDLE || decide) ? 2'd0 : phase + 1'b1;
            gate  <= (state == SEARCH || state == PROBE) && phase == 2'd1 && !start;

            if (start) begin
                code  <= '0;
                step  <= 7'd64;
                trim  <= 7'd64;
                chop  <= 1'b0;
                phase <= '0;
                fail  <= 1'b0;
                state <= SEARCH;
            end else case (state)
                // binary search from the top bit, one decision each, CHOP inverted between them
                SEARCH: begin
                    if (decide) begin
                        chop <= !chop;
                        code <= kept;
                        if (step != 7'd1) begin
                            trim <= kept + (step >> 1);
                            step <= step >> 1;
                        end else begin
                            trim  <= kept;
                            fail  <= at_limit(kept);
                            gap   <= TRACK_GAP;
                            done  <= 1'b1;
                            state <= HOLD;
                        end
                    end
                end

                HOLD: begin
                    if (decide) begin
                        if (gap != 0) begin
                            gap <= gap - 1'b1;
                        end else if (track) begin
                            upper <= 1'b1;
                            trim  <= (code == 7'd127) ? code : code + 1'b1;
                            state <= PROBE;
                        end
                    end
                end

                // Tracking probes the code above the held one and, where that reads above 50 %,
                // the held code itself, and moves the code by one at most.
                PROBE: begin
                    if (decide) begin
                        chop <= !chop;
                        if (upper && above) begin
                            upper <= 1'b0;
                            trim  <= code;
                        end else begin
                            code  <= moved;
                            trim  <= moved;
                            fail  <= fail || at_limit(moved);
                            gap   <= TRACK_GAP;
                            state <= HOLD;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

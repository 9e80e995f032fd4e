`timescale 1ns/1ps

module band_search #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] count,
    output logic [3:0]       band,
    output logic             done,
    output logic             fail
);

    localparam logic [8:0] COARSE_GATE = 9'd100;
    localparam logic [8:0] FINE_GATE   = 9'd384;
    localparam int         SETTLE      = 8;

    typedef enum logic [2:0] {IDLE, SETTLING, COARSE, FINE_FIRST, FINE_SECOND, DECIDE} state_t;

    state_t             state;
    logic [3:0]         code;
    logic [1:0]         bit_index;
    logic [3:0]         wait_count;
    logic               gate_start;
    logic               gate_done;
    logic [8:0]         gate_length;
    logic [WIDTH-1:0]   counted;
    logic               fine;
    logic               second;
    logic signed [23:0] error;
    logic signed [23:0] error_first;
    logic signed [23:0] error_second;
    logic [3:0]         first_band;
    logic               upward;
    logic               outside;
    logic               faster;
    logic [3:0]         kept;

    function automatic logic [23:0] magnitude(input logic signed [23:0] value);
        return value < 0 ? -value : value;
    endfunction

    fdiv_gate #(.WIDTH(WIDTH)) gate (
        .clk(clk), .rst_n(rst_n), .start(gate_start), .length(gate_length), .count(count),
        .done(gate_done), .counted(counted)
    );

    // The target is 3.192 GHz in both modes. With P = 6 in the search that is an FDIV count of
    // 399/400 of the gate, so 400 * count - 399 * gate is positive for a VCO above the target.
    assign error  = $signed({12'd0, counted}) * 24'sd400 - $signed({15'd0, gate_length}) * 24'sd399;
    assign faster = error > 0;
    assign kept   = faster ? band : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            band         <= 4'd0;
            code         <= 4'd0;
            bit_index    <= 2'd3;
            wait_count   <= '0;
            gate_start   <= 1'b0;
            gate_length  <= COARSE_GATE;
            fine         <= 1'b0;
            second       <= 1'b0;
            error_first  <= '0;
            error_second <= '0;
            first_band   <= 4'd0;
            upward       <= 1'b0;
            outside      <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            gate_start <= 1'b0;
            done       <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        code        <= 4'd0;
                        bit_index   <= 2'd3;
                        band        <= 4'd8;
                        fine        <= 1'b0;
                        second      <= 1'b0;
                        outside     <= 1'b0;
                        gate_length <= COARSE_GATE;
                        wait_count  <= SETTLE[3:0];
                        fail        <= 1'b0;
                        state       <= SETTLING;
                    end
                end

                // let the VCO and the synchroniser follow the new band
                SETTLING: begin
                    if (wait_count == 0) begin
                        gate_start <= 1'b1;
                        if (!fine)
                            state <= COARSE;
                        else if (!second)
                            state <= FINE_FIRST;
                        else
                            state <= FINE_SECOND;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                // binary search, a higher code is a lower frequency
                COARSE: begin
                    if (gate_done) begin
                        wait_count <= SETTLE[3:0];
                        state      <= SETTLING;
                        if (bit_index == 0) begin
                            band        <= kept;
                            fine        <= 1'b1;
                            gate_length <= FINE_GATE;
                        end else begin
                            code      <= kept;
                            band      <= kept | (4'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                        end
                    end
                end

                // The coarse gate cannot resolve a band within one count of the target, so the
                // neighbour on the target's side of the coarse result is measured next.
                FINE_FIRST: begin
                    if (gate_done) begin
                        error_first <= error;
                        first_band  <= band;
                        upward      <= faster;
                        second      <= 1'b1;
                        wait_count  <= SETTLE[3:0];
                        if (faster ? band == 4'd15 : band == 4'd0) begin
                            outside <= 1'b1;
                            state   <= DECIDE;
                        end else begin
                            band  <= faster ? band + 1'b1 : band - 1'b1;
                            state <= SETTLING;
                        end
                    end
                end

                FINE_SECOND: begin
                    if (gate_done) begin
                        error_second <= error;
                        state        <= DECIDE;
                    end
                end

                // One count of slack on each side allows for the gate's own quantisation. Without a
                // bracket the target lies outside the bands.
                DECIDE: begin
                    if (outside) begin
                        fail <= magnitude(error_first) > 24'd400;
                        band <= first_band;
                    end else begin
                        fail <= upward ? (error_first < -24'sd400 || error_second > 24'sd400)
                                       : (error_second < -24'sd400 || error_first > 24'sd400);
                        if (magnitude(error_first) <= magnitude(error_second))
                            band <= first_band;
                    end
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

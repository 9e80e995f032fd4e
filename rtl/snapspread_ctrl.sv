`timescale 1ns/1ps

module snapspread_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       dcc_d,
    input  logic       updn_wide,
    output logic       en_bias,
    output logic       en_vco,
    output logic [3:0] band,
    output logic       cp_en,
    output logic       preset,
    output logic       pfd_clr,
    output logic [1:0] p,
    output logic [6:0] trim,
    output logic       chop,
    output logic       cmp_clk,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       ready
);

    localparam int         WIDTH          = 12;
    localparam logic [8:0] START_CYCLES   = 9'd267;
    localparam logic [3:0] ACQUIRE_GATES  = 4'd15;
    localparam logic [8:0] QUIET_TIMEOUT  = 9'd511;
    localparam logic [2:0] ALIGN_WAIT     = 3'd5;
    localparam logic [2:0] ALIGN_STEPS    = 3'd7;

    typedef enum logic [2:0] {START, QUIET, SEARCH, ACQUIRE, TRIM, READY, HELD, FAILED} state_t;

    state_t           state;
    logic             ref_rst_n;
    logic             fdiv_rst_n;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] count;
    logic             spread_req;
    logic             spread_req_fdiv;
    logic             spread;
    logic             spread_on;
    logic [23:0]      frac;
    logic             wide;
    logic [8:0]       wait_count;
    logic [4:0]       quiet_blocks;
    logic [3:0]       bad_gates;
    logic             search_start;
    logic             search_done;
    logic             search_fail;
    logic             gate_done;
    logic             gate_good;
    logic             trim_start;
    logic             trim_done;
    logic             trim_fail;
    logic             reg_spread;
    logic             reg_relock;
    logic             reg_track;
    logic             restart;
    logic             lol_clear;
    logic             locked_state;
    logic             closing;
    logic [1:0]       p_mash;
    logic             align_req;
    logic             align_req_fdiv;
    logic             ref_late;
    logic             align_looked;
    logic             align_late;
    logic [2:0]       align_wait;
    logic [2:0]       align_steps;
    logic             align_done;
    logic             aligned;

    // resets, released in each clock's own domain
    reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync fdiv_reset (.clk(fdiv), .rst_n(rst_n), .rst_n_sync(fdiv_rst_n));

    // fdiv domain
    gray_counter #(.WIDTH(WIDTH)) fdiv_count (.clk(fdiv), .rst_n(fdiv_rst_n), .gray(gray));
    sync_bit spread_to_fdiv (.clk(fdiv), .rst_n(fdiv_rst_n), .d(spread_req), .q(spread_req_fdiv));
    profile triangle (.clk(fdiv), .rst_n(fdiv_rst_n), .spread_req(spread_req_fdiv), .spread(spread), .frac(frac));
    mash modulator (.clk(fdiv), .rst_n(fdiv_rst_n), .spread(spread), .frac(frac), .p(p_mash));

    // FDIV aligned to REF before the loop closes. clk_ref taken at each FDIV edge is high while
    // FDIV lags REF by up to half a period and low while it leads. One divider period of P = 5 or
    // P = 7 moves FDIV a Q period earlier or later, until it crosses the rising REF edge. Each
    // step waits ALIGN_WAIT periods for the retimed modulus and the synchroniser.
    sync_bit request_to_fdiv (.clk(fdiv), .rst_n(fdiv_rst_n), .d(align_req), .q(align_req_fdiv));
    sync_bit ref_phase (.clk(fdiv), .rst_n(fdiv_rst_n), .d(clk_ref), .q(ref_late));

    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            align_looked <= 1'b0;
            align_late   <= 1'b0;
            align_wait   <= ALIGN_WAIT;
            align_steps  <= '0;
            align_done   <= 1'b0;
            p            <= 2'b10;
        end else begin
            p <= p_mash;
            if (!align_req_fdiv) begin
                align_looked <= 1'b0;
                align_wait   <= ALIGN_WAIT;
                align_steps  <= '0;
                align_done   <= 1'b0;
            end else if (!align_done) begin
                if (align_wait != 0) begin
                    align_wait <= align_wait - 1'b1;
                end else if (align_looked && (ref_late != align_late || align_steps == ALIGN_STEPS)) begin
                    align_done <= 1'b1;
                end else begin
                    if (!align_looked)
                        align_late <= ref_late;
                    align_looked <= 1'b1;
                    align_steps  <= align_steps + 1'b1;
                    align_wait   <= ALIGN_WAIT;
                    p            <= (align_looked ? align_late : ref_late) ? 2'b01 : 2'b11;
                end
            end
        end
    end

    // crossings into the reference domain
    gray_sync #(.WIDTH(WIDTH)) count_to_ref (.clk(clk_ref), .rst_n(ref_rst_n), .gray(gray), .count(count));
    sync_bit spread_to_ref (.clk(clk_ref), .rst_n(ref_rst_n), .d(spread), .q(spread_on));
    sync_bit wide_to_ref (.clk(clk_ref), .rst_n(ref_rst_n), .d(updn_wide), .q(wide));
    sync_bit done_to_ref (.clk(clk_ref), .rst_n(ref_rst_n), .d(align_done), .q(aligned));

    // reference domain
    ctrl_regs registers (
        .clk(clk_ref), .rst_n(ref_rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .spread(reg_spread), .relock(reg_relock), .track(reg_track), .restart(restart),
        .lol_clear(lol_clear), .ready(ready), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .spread_on(spread_on), .search_fail(search_fail), .trim_fail(trim_fail), .band(band),
        .trim(trim)
    );

    band_search #(.WIDTH(WIDTH)) search (
        .clk(clk_ref), .rst_n(ref_rst_n), .start(search_start), .count(count), .band(band),
        .done(search_done), .fail(search_fail)
    );

    lock_detect #(.WIDTH(WIDTH)) detector (
        .clk(clk_ref), .rst_n(ref_rst_n), .enable(state == ACQUIRE || locked_state), .count(count),
        .wide(wide), .done(gate_done), .good(gate_good)
    );

    duty_trim duty (
        .clk(clk_ref), .rst_n(ref_rst_n), .start(trim_start), .track(reg_track && state == READY),
        .d(dcc_d), .trim(trim), .chop(chop), .cmp_clk(cmp_clk), .done(trim_done),
        .fail(trim_fail)
    );

    assign locked_state = state == TRIM || state == READY || state == HELD;
    assign align_req    = state == ACQUIRE || locked_state;
    assign closing      = align_req && aligned;

    // sequencer
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= START;
            wait_count   <= START_CYCLES;
            quiet_blocks <= '0;
            bad_gates    <= '0;
            search_start <= 1'b0;
            trim_start   <= 1'b0;
            spread_req   <= 1'b0;
            lol          <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start   <= 1'b0;
            spread_req   <= reg_spread && locked_state;
            if (lol_clear)
                lol <= 1'b0;

            // A restart written during START waits for the end of its count. START then moves to
            // QUIET exactly as a restart would, so the request is served there and never repeated.
            if (restart && state != START) begin
                state        <= QUIET;
                wait_count   <= QUIET_TIMEOUT;
                quiet_blocks <= '0;
            end else case (state)
                // bias and VCO start
                START: begin
                    if (wait_count == 0) begin
                        state        <= QUIET;
                        wait_count   <= QUIET_TIMEOUT;
                        quiet_blocks <= '0;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                // Spread stops only at the top of its triangle, up to one period later, so the search
                // waits for it. A stopped FDIV never reports spread off, hence the limit of 16 blocks.
                QUIET: begin
                    if (!spread_on || quiet_blocks == 5'd16) begin
                        search_start <= 1'b1;
                        state        <= SEARCH;
                    end else if (wait_count == 0) begin
                        wait_count   <= QUIET_TIMEOUT;
                        quiet_blocks <= quiet_blocks + 1'b1;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                SEARCH: begin
                    if (search_done) begin
                        bad_gates <= '0;
                        if (search_fail)
                            state <= FAILED;
                        else
                            state <= ACQUIRE;
                    end
                end

                ACQUIRE: begin
                    if (gate_done) begin
                        if (gate_good) begin
                            trim_start <= 1'b1;
                            state      <= TRIM;
                        end else if (bad_gates == ACQUIRE_GATES) begin
                            lol       <= 1'b1;
                            bad_gates <= '0;
                            if (reg_relock) begin
                                state        <= QUIET;
                                wait_count   <= QUIET_TIMEOUT;
                                quiet_blocks <= '0;
                            end
                        end else begin
                            bad_gates <= bad_gates + 1'b1;
                        end
                    end
                end

                TRIM, READY, HELD: begin
                    if (gate_done && !gate_good) begin
                        lol       <= 1'b1;
                        bad_gates <= '0;
                        if (reg_relock) begin
                            state        <= QUIET;
                            wait_count   <= QUIET_TIMEOUT;
                            quiet_blocks <= '0;
                        end else begin
                            state <= ACQUIRE;
                        end
                    end else if (state == TRIM && trim_done) begin
                        if (trim_fail)
                            state <= HELD;
                        else
                            state <= READY;
                    end
                end

                default: ;
            endcase
        end
    end

    // registered outputs
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            en_bias  <= 1'b0;
            en_vco   <= 1'b0;
            cp_en    <= 1'b0;
            preset   <= 1'b1;
            lock     <= 1'b0;
            ready    <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            en_bias  <= 1'b1;
            en_vco   <= 1'b1;
            cp_en    <= closing;
            preset   <= !closing;
            lock     <= locked_state;
            ready    <= state == READY;
            cal_fail <= search_fail || trim_fail;
        end
    end

    // The detector's clear is released on the falling clk_ref edge after the pump is enabled, half
    // a period before the first reference edge it compares, so it starts from the nearer pairing of
    // REF and the aligned FDIV. It rises again on the falling edge after the loop reopens, ahead of
    // the pump.
    always_ff @(negedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            pfd_clr <= 1'b1;
        else
            pfd_clr <= !closing || !cp_en || preset;
    end

endmodule

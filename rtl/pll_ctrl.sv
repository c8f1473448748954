// Control logic of the clock generator: registers, sequencer, band search and lock detector.

module pll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    input  logic        div,
    output logic        en,
    output logic [4:0]  band,
    output logic        preset,
    output logic        sel_pll,
    output logic [3:0]  ratio,
    output logic        locked,
    output logic        irq
);

    // REGISTER MAP
    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_FREQ   = 4'h4;
    localparam logic [3:0] ADDR_LOOP   = 4'h8;
    localparam logic [3:0] ADDR_STATUS = 4'hC;

    // SEQUENCER STATES
    typedef enum logic [3:0] {
        OFF     = 4'd0,
        BIAS    = 4'd1,
        CLEAR   = 4'd2,
        SEARCH  = 4'd3,
        FINAL   = 4'd4,
        ACQUIRE = 4'd5,
        LOCKED  = 4'd6,
        LOST    = 4'd7,
        FAIL    = 4'd8,
        HANDOVER = 4'd9
    } state_t;

    // TIMING IN REFERENCE CYCLES
    localparam logic [8:0]  HANDOVER_CYCLES = 9'd3;   // sel_pll low, en high
    localparam logic [8:0]  OFF_CYCLES    = 9'd2;     // en low at least this long
    localparam logic [8:0]  BIAS_CYCLES   = 9'd100;
    localparam logic [8:0]  CLEAR_CYCLES  = 9'd16;
    localparam logic [8:0]  SETTLE_CYCLES = 9'd20;
    localparam logic [8:0]  TRIAL_CYCLES  = 9'd64;
    localparam logic [8:0]  FINAL_CYCLES  = 9'd256;
    localparam logic [10:0] ACQUIRE_LIMIT = 11'd1200;   // 12 us from the release of preset
    localparam logic [10:0] ALIGN_CYCLES  = 11'd4;
    localparam logic [2:0]  LOCK_WINDOWS  = 3'd4;

    state_t      state, state_next;
    logic [8:0]  step;
    logic [10:0] acquire_time;

    // RESET RELEASE
    // rst_n clears every flop at once and is released through two flops in
    // each clock domain. The oscillator can run through a reset, so div is
    // not quiet when rst_n rises.
    logic ref_reset_meta, ref_reset_n;
    logic div_reset_meta, div_reset_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_reset_meta <= 1'b0;
            ref_reset_n    <= 1'b0;
        end else begin
            ref_reset_meta <= 1'b1;
            ref_reset_n    <= ref_reset_meta;
        end
    end

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_reset_meta <= 1'b0;
            div_reset_n    <= 1'b0;
        end else begin
            div_reset_meta <= 1'b1;
            div_reset_n    <= div_reset_meta;
        end
    end

    // APB REGISTERS
    logic        enable, auto_return, force_ref;
    logic [3:0]  freq_n;
    logic [15:0] freq_f;
    logic        override;
    logic [4:0]  override_band;
    logic [7:0]  reach;
    logic        lost, cal_fail;
    logic        rejected;                 // a FREQ or LOOP write outside its range was ignored
    logic        ref_stopped;              // the watchdog saw the reference stop
    logic        request;                  // FREQ written or restart asked, not yet taken
    logic        parked;                   // lock lost without auto_return, wait in LOST after the bias

    logic        write;
    logic        write_ctrl, write_freq, write_loop, write_status;

    assign pready       = 1'b1;
    assign write        = psel && penable && pwrite;
    assign write_ctrl   = write && paddr == ADDR_CTRL;
    assign write_freq   = write && paddr == ADDR_FREQ;
    assign write_loop   = write && paddr == ADDR_LOOP;
    assign write_status = write && paddr == ADDR_STATUS;

    logic lose_lock, take_request, fail_now;
    logic ref_missing, ref_returned;

    // SETTING CHECKS
    // N + F/65536 must lie within 8.0 to 12.0, so N = 12 is taken only with
    // F = 0 and no setting can wrap the ratio. A reach threshold of 0 would
    // fail every search that ends on band 0 or 31.
    logic freq_ok, loop_ok;

    assign freq_ok = (pwdata[19:16] >= 4'd8 && pwdata[19:16] <= 4'd11)
                  || (pwdata[19:16] == 4'd12 && pwdata[15:0] == 16'd0);
    assign loop_ok = pwdata[15:8] != 8'd0;

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            enable        <= 1'b1;
            auto_return   <= 1'b1;
            force_ref     <= 1'b0;
            freq_n        <= 4'd10;
            freq_f        <= '0;
            override      <= 1'b0;
            override_band <= 5'd16;
            reach         <= 8'd16;
            lost          <= 1'b0;
            cal_fail      <= 1'b0;
            rejected      <= 1'b0;
            ref_stopped   <= 1'b0;
            request       <= 1'b0;
        end else begin
            if (write_ctrl) begin
                enable      <= pwdata[0];
                auto_return <= pwdata[1];
                force_ref   <= pwdata[2];
            end
            if (write_freq && freq_ok) begin
                freq_f <= pwdata[15:0];
                freq_n <= pwdata[19:16];
            end
            if (write_loop && loop_ok) begin
                override_band <= pwdata[4:0];
                override      <= pwdata[5];
                reach         <= pwdata[15:8];
            end

            if ((write_freq && freq_ok) || (write_ctrl && pwdata[3]))
                request <= 1'b1;
            else if (take_request)
                request <= 1'b0;

            if (lose_lock)
                lost <= 1'b1;
            else if (write_status && pwdata[1])
                lost <= 1'b0;

            if (fail_now)
                cal_fail <= 1'b1;
            else if (take_request)
                cal_fail <= 1'b0;

            if ((write_freq && !freq_ok) || (write_loop && !loop_ok))
                rejected <= 1'b1;
            else if (write_status && pwdata[3])
                rejected <= 1'b0;

            if (ref_returned)
                ref_stopped <= 1'b1;
            else if (write_status && pwdata[4])
                ref_stopped <= 1'b0;
        end
    end

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n)
            parked <= 1'b0;
        else if (lose_lock && !auto_return)
            parked <= 1'b1;
        else if (take_request || !enable)
            parked <= 1'b0;
    end

    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                ADDR_CTRL:   prdata[2:0] = {force_ref, auto_return, enable};
                ADDR_FREQ:   prdata[19:0] = {freq_n, freq_f};
                ADDR_LOOP:   prdata[15:0] = {reach, 2'b00, override, override_band};
                ADDR_STATUS: prdata[19:0] = {state, 3'b000, band, 3'b000, ref_stopped, rejected, cal_fail, lost, locked};
                default:     prdata = '0;
            endcase
        end
    end

    assign irq = lost || ref_stopped || ref_missing;

    // DIV EDGES AND SLIPS
    logic       align, slip;
    logic [9:0] count, count_start, measured;

    assign align = !(state == ACQUIRE || state == LOCKED)
                || (state == ACQUIRE && acquire_time < ALIGN_CYCLES);

    pll_ctrl_edges edges (
        .clk_ref(clk_ref), .ref_reset_n(ref_reset_n),
        .div(div), .div_reset_n(div_reset_n),
        .align(align), .count(count), .slip(slip)
    );

    assign measured = count - count_start;

    // BAND SEARCH STATE
    logic [2:0]  trial;                    // band bit under trial
    logic        second;                   // counting band b + 1
    logic [4:0]  band_q, band_low;
    logic [9:0]  count_low;
    logic [9:0]  distance_low, distance_now;

    function automatic logic [9:0] distance(input logic [9:0] value, input logic [9:0] target);
        return value > target ? value - target : target - value;
    endfunction

    assign distance_low  = distance(count_low, 10'd256);
    assign distance_now  = distance(measured, 10'd256);

    // LOCK DETECTOR STATE
    // One window of 63 or 65 is div wandering across the sampling edge, and
    // the next window gives the count back. Two windows that together are
    // off by two or more are a frequency error.
    logic [5:0]  window;
    logic [2:0]  good_windows;
    logic        window_slip;
    logic [9:0]  previous;                 // count of the last window
    logic        previous_valid;
    logic [10:0] pair;
    logic        window_end, window_good, window_far, pair_far;

    assign window_end  = window == 6'd63;
    assign window_good = measured == 10'd64 && !window_slip && !slip;
    assign window_far  = measured >= 10'd66 || measured <= 10'd62;
    assign pair        = {1'b0, measured} + {1'b0, previous};
    assign pair_far    = previous_valid && (pair >= 11'd130 || pair <= 11'd126);

    // NEXT STATE
    logic count_begin, search_end, final_end, keep_bit, acquire_timeout;

    assign count_begin     = step == SETTLE_CYCLES - 9'd1;
    assign search_end      = step == SETTLE_CYCLES + TRIAL_CYCLES - 9'd1;
    assign final_end       = step == SETTLE_CYCLES + FINAL_CYCLES - 9'd1;
    assign keep_bit        = measured <= 10'd64;
    assign acquire_timeout = acquire_time == ACQUIRE_LIMIT - 1;
    assign take_request    = state == CLEAR && step == 0;

    // Band 31 has no neighbour above, so its own count decides.
    logic       choose_now;
    logic [4:0] chosen_band;
    logic [9:0] chosen_distance;
    logic       out_of_reach;

    assign choose_now      = !second || distance_now < distance_low;
    assign chosen_band     = choose_now ? band_q : band_low;
    assign chosen_distance = choose_now ? distance_now : distance_low;
    assign out_of_reach    = (chosen_band == 5'd0 || chosen_band == 5'd31)
                          && chosen_distance > {2'b00, reach};

    logic final_decides;

    assign final_decides = state == FINAL && final_end && (second || band_q == 5'd31);

    always_comb begin
        state_next = state;
        lose_lock  = 1'b0;
        fail_now   = 1'b0;

        case (state)
            HANDOVER: if (step == HANDOVER_CYCLES - 1) state_next = OFF;
            OFF:     if (step >= OFF_CYCLES - 1 && enable) state_next = BIAS;
            BIAS:    if (step == BIAS_CYCLES - 1) begin
                         if (parked && !request)
                             state_next = LOST;
                         else
                             state_next = CLEAR;
                     end
            CLEAR:   if (step == CLEAR_CYCLES - 1) begin
                         if (request)
                             state_next = CLEAR;
                         else if (override)
                             state_next = ACQUIRE;
                         else
                             state_next = SEARCH;
                     end
            SEARCH:  if (search_end && trial == 0) state_next = FINAL;
            FINAL:   if (final_decides) begin
                         if (out_of_reach) begin
                             state_next = FAIL;
                             fail_now   = 1'b1;
                         end else begin
                             state_next = ACQUIRE;
                         end
                     end
            ACQUIRE: if (acquire_timeout) begin
                         state_next = FAIL;
                         fail_now   = 1'b1;
                     end else if (window_end && window_good && good_windows == LOCK_WINDOWS - 1) begin
                         state_next = LOCKED;
                     end
            LOCKED:  if (slip || (window_end && (window_far || pair_far))) begin
                         lose_lock  = 1'b1;
                         state_next = HANDOVER;
                     end
            default: ;
        endcase

        // The watchdog's flag arrives once the reference is back. Every
        // count and window since the stop is void, so the loop goes the way
        // of a loss of lock.
        if (ref_returned && state == LOCKED) begin
            lose_lock  = 1'b1;
            state_next = HANDOVER;
        end

        // A restart request leaves any state but the hand-over and the bias
        // wait, whose own CLEAR takes the request. CLEAR itself repeats at its
        // end instead. A loss of lock in the same cycle wins, since the
        // oscillator may have stopped.
        if (request && !lose_lock && !(state == HANDOVER || state == OFF || state == BIAS || state == CLEAR))
            state_next = CLEAR;

        // Disable hands the spine to the reference before en falls.
        if (!enable && !(state == HANDOVER || state == OFF))
            state_next = HANDOVER;
    end

    // SEQUENCER
    logic step_restart;

    assign step_restart = state_next != state
                       || (state == CLEAR && step == CLEAR_CYCLES - 1)
                       || (state == SEARCH && search_end)
                       || (state == FINAL && final_end);

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            state        <= OFF;
            step         <= '0;
            acquire_time <= '0;
            trial        <= 3'd4;
            second       <= 1'b0;
            band_q       <= 5'd16;
            band_low     <= '0;
            count_low    <= '0;
            count_start  <= '0;
            window       <= '0;
            good_windows <= '0;
            window_slip  <= 1'b0;
            previous     <= '0;
            previous_valid <= 1'b0;
        end else begin
            state <= state_next;
            if (step_restart)
                step <= '0;
            else if (!(state == OFF && step == OFF_CYCLES - 1))
                step <= step + 9'd1;

            case (state)
                SEARCH: begin
                    if (count_begin)
                        count_start <= count;
                    if (search_end) begin
                        band_q[trial] <= keep_bit;
                        if (trial != 0) begin
                            band_q[trial - 1] <= 1'b1;
                            trial             <= trial - 3'd1;
                        end
                    end
                end

                FINAL: begin
                    if (count_begin)
                        count_start <= count;
                    if (final_end && !second) begin
                        band_low  <= band_q;
                        count_low <= measured;
                        if (band_q != 5'd31) begin
                            band_q <= band_q + 5'd1;
                            second <= 1'b1;
                        end
                    end
                    if (final_decides)
                        band_q <= chosen_band;
                end

                ACQUIRE, LOCKED: begin
                    if (state == ACQUIRE && acquire_time < ACQUIRE_LIMIT - 1)
                        acquire_time <= acquire_time + 11'd1;

                    if (align) begin
                        count_start    <= count;
                        window         <= '0;
                        window_slip    <= 1'b0;
                        good_windows   <= '0;
                        previous_valid <= 1'b0;
                    end else if (window_end) begin
                        count_start    <= count;
                        window         <= '0;
                        window_slip    <= 1'b0;
                        previous       <= measured;
                        previous_valid <= 1'b1;
                        if (state == ACQUIRE)
                            good_windows <= window_good ? good_windows + 3'd1 : '0;
                    end else begin
                        window <= window + 6'd1;
                        if (slip)
                            window_slip <= 1'b1;
                    end
                end

                default: ;
            endcase

            // entry into a state
            if (state_next == SEARCH && state != SEARCH) begin
                trial  <= 3'd4;
                band_q <= 5'b10000;
            end
            if (state_next == FINAL && state != FINAL)
                second <= 1'b0;
            if (state_next == ACQUIRE && state != ACQUIRE) begin
                acquire_time <= '0;
                if (state == CLEAR)
                    band_q <= override_band;
            end
        end
    end

    // OUTPUTS TO THE CORE
    logic preset_q, sel_q, locked_q;

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            preset_q <= 1'b1;
            sel_q    <= 1'b0;
            locked_q <= 1'b0;
        end else begin
            preset_q <= !(state_next == ACQUIRE || state_next == LOCKED);
            sel_q    <= state_next == LOCKED && !force_ref;
            locked_q <= state_next == LOCKED;
        end
    end

    // EN THROUGH RESET
    // en is a flop that rst_n sets and nothing else gates, so a skewed reset
    // cannot pulse it low. It stays high through reset, because a reset in
    // lock must not stop the oscillator before the switch has taken the
    // reference, so rst_n must be held low for three reference cycles. The
    // flop runs on the falling edge, so en falls at the first falling edge
    // after the release and the switch lets the reference in at the next
    // rising edge. A release too close to that edge only moves the fall on by
    // a cycle.
    // The sequencer sits in OFF while its reset is held, so en stays low from
    // the release until the sequencer leaves OFF, which clears the switch's
    // PLL-side flops even with the oscillator stopped.
    logic en_q;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            en_q <= 1'b1;
        else
            en_q <= state != OFF;
    end

    assign en      = en_q;
    assign band    = band_q;
    assign preset  = preset_q || ref_missing;
    assign sel_pll = sel_q;
    assign locked  = locked_q;

    // MODULATOR SETTING
    // FREQ is copied into a shadow at the start of CLEAR and offered to the
    // div domain only in the middle of CLEAR, so the shadow is steady for at
    // least four reference cycles on either side of every div-domain load.
    // The modulator is held in restart from OFF through CLEAR.
    logic [3:0]  shadow_n;
    logic [15:0] shadow_f;
    logic        restart_ref, capture_ref;

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            shadow_n    <= 4'd10;
            shadow_f    <= '0;
            restart_ref <= 1'b1;
            capture_ref <= 1'b0;
        end else begin
            if (take_request) begin
                shadow_n <= freq_n;
                shadow_f <= freq_f;
            end
            restart_ref <= state_next == OFF || state_next == BIAS || state_next == CLEAR;
            capture_ref <= state == CLEAR && step >= 9'd4 && step < CLEAR_CYCLES - 9'd4;
        end
    end

    // DIV DOMAIN
    logic        restart_meta, restart_div;
    logic        capture_meta, capture_div;
    logic [3:0]  modulator_n;
    logic [15:0] modulator_f;

    always_ff @(posedge div or negedge div_reset_n) begin
        if (!div_reset_n) begin
            restart_meta <= 1'b1;
            restart_div  <= 1'b1;
            capture_meta <= 1'b0;
            capture_div  <= 1'b0;
            modulator_n  <= 4'd10;
            modulator_f  <= '0;
        end else begin
            restart_meta <= restart_ref;
            restart_div  <= restart_meta;
            capture_meta <= capture_ref;
            capture_div  <= capture_meta;
            if (capture_div) begin
                modulator_n <= shadow_n;
                modulator_f <= shadow_f;
            end
        end
    end

    // REFERENCE WATCHDOG
    // Every flop of the sequencer runs on clk_ref, so a stopped reference is
    // seen from the div domain. ref_toggle moves at every reference edge, and
    // in lock div runs at the reference rate, so eight div edges without a
    // move mean the reference has stopped. Outside lock div can run at half
    // the reference rate or less, where the toggle could look still, so the
    // watchdog is armed in lock alone. ref_missing then holds preset and the
    // spine stays on the PLL. The flag stays up until the reference domain
    // has taken it, which is a loss of lock there.
    localparam logic [3:0] QUIET_EDGES = 4'd8;

    logic       ref_toggle;
    logic       toggle_meta, toggle_div, toggle_last;
    logic       armed_meta, armed;
    logic [3:0] quiet;
    logic       missing_meta, missing_ref, missing_seen;
    logic       seen_meta, seen_div;

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            ref_toggle   <= 1'b0;
            missing_meta <= 1'b0;
            missing_ref  <= 1'b0;
            missing_seen <= 1'b0;
        end else begin
            ref_toggle   <= !ref_toggle;
            missing_meta <= ref_missing;
            missing_ref  <= missing_meta;
            missing_seen <= missing_ref;
        end
    end

    assign ref_returned = missing_ref && !missing_seen;

    always_ff @(posedge div or negedge div_reset_n) begin
        if (!div_reset_n) begin
            toggle_meta <= 1'b0;
            toggle_div  <= 1'b0;
            toggle_last <= 1'b0;
            armed_meta  <= 1'b0;
            armed       <= 1'b0;
            quiet       <= '0;
            ref_missing <= 1'b0;
            seen_meta   <= 1'b0;
            seen_div    <= 1'b0;
        end else begin
            toggle_meta <= ref_toggle;
            toggle_div  <= toggle_meta;
            toggle_last <= toggle_div;
            armed_meta  <= locked_q;
            armed       <= armed_meta;
            seen_meta   <= missing_seen;
            seen_div    <= seen_meta;

            if (toggle_div != toggle_last || !armed)
                quiet <= '0;
            else if (quiet != QUIET_EDGES)
                quiet <= quiet + 4'd1;

            if (quiet == QUIET_EDGES && !seen_div)
                ref_missing <= 1'b1;
            else if (seen_div)
                ref_missing <= 1'b0;
        end
    end

    mash11 modulator (
        .div(div), .rst_n(div_reset_n), .restart(restart_div),
        .n(modulator_n), .f(modulator_f), .ratio(ratio)
    );

endmodule

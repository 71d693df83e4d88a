// Sequencer, lock and drift tracking

module sitad_seq #(
    parameter logic [7:0] HOP_NOMINAL_RESET
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              restart,
    input  logic              fast_start,
    input  logic [5:0]        preset_band,
    input  logic [6:0]        preset_fine,
    input  logic [7:0]        lock_window,
    input  logic [7:0]        hop_nominal,
    input  logic [7:0]        hop_boost,
    input  logic signed [4:0] tdc_error,
    input  logic signed [5:0] excess,
    input  logic signed [4:0] phase,
    input  logic signed [4:0] phase_error,
    input  logic              still,
    input  logic              history_valid,
    input  logic [5:0]        band,
    // The offset sums read the applied code, which the phase integrates, so a
    // dithered code keeps them exact. Rail, steadiness and hop direction read
    // the undithered code, so the dither changes neither lock nor a hop.
    input  logic [6:0]        fine,
    input  logic [6:0]        fine_plain,
    input  logic              hopped_up,
    input  logic              hopped_down,
    output logic              load,
    output logic [5:0]        band_load,
    output logic [6:0]        fine_load,
    output logic              run,
    output logic              acquire,
    output logic signed [4:0] error,
    output logic              hop_saturated,
    output logic              slew,
    output logic              hold_integral,
    output logic              hop_drift,
    output logic              hop_force_up,
    output logic              hop_force_down,
    output logic [15:0]       hop_offset,
    output logic [2:0]        state,
    output logic              lock,
    output logic              cal_fail,
    output logic [7:0]        hop_measured,
    output logic [12:0]       stored_step,
    output logic signed [4:0] tdc_error_last
);

    typedef enum logic [2:0] {
        START   = 3'd0,
        SEARCH  = 3'd1,
        ACQUIRE = 3'd2,
        OFFSET  = 3'd3,
        TRACK   = 3'd4,
        FAIL    = 3'd5
    } state_t;

    typedef enum logic [1:0] {
        REFINE_IDLE    = 2'd0,
        REFINE_SETTLE  = 2'd1,
        REFINE_COLLECT = 2'd2
    } refine_t;

    localparam logic [6:0]  START_CYCLES   = 7'd16;
    localparam logic [6:0]  SETTLE_CYCLES  = 7'd4;
    localparam logic [6:0]  SHORT_WINDOW   = 7'd16;
    localparam logic [6:0]  LONG_WINDOW    = 7'd32;
    localparam logic [6:0]  COMPARE_WINDOW = 7'd64;
    localparam logic [2:0]  HANDOVER       = 3'd4;
    localparam logic [6:0]  AVERAGE_END    = 7'd64;
    localparam logic [6:0]  AVERAGE_LIMIT  = 7'd127;
    localparam logic [3:0]  TDC_FULL       = 4'd8;
    localparam logic [5:0]  LOCK_CYCLES    = 6'd32;
    localparam logic [3:0]  UNLOCK_CYCLES  = 4'd8;
    localparam logic [3:0]  UNLOCK_ERROR   = 4'd7;
    localparam logic [3:0]  REFINE_ERROR   = 4'd2;
    localparam logic [6:0]  REFINE_CYCLES  = 7'd32;
    localparam logic [2:0]  STALL_CYCLES   = 3'd4;
    localparam logic [6:0]  FINE_MID       = 7'd48;
    localparam logic [6:0]  FINE_TOP       = 7'd96;
    localparam logic [5:0]  BLOCK_CYCLES   = 6'd32;
    localparam logic [12:0] OFFSET_TOP     = 13'd3072;
    localparam logic [6:0]  QUOTIENT_BITS  = 7'd6;
    localparam logic [6:0]  RAIL_ROOM      = 7'd24;
    localparam logic [6:0]  RAIL_CYCLES    = 7'd16;
    localparam logic [6:0]  RAIL_FAIL      = 7'd64;

    // Count sums
    // A count excess is at most 15 either way at M = 11 to 14, so a window of
    // 64 cycles sums to at most 960 and two sums differ by at most 1920.
    state_t             state_q;
    logic [6:0]         timer;
    logic [2:0]         step;
    logic [11:0]        running;
    logic [11:0]        kept;
    logic               dividing;
    logic [16:0]        remainder;
    logic [5:0]         quotient;
    logic               fast;
    logic               large_quotient;
    logic               rail_top;
    logic               rail_bottom;
    logic [2:0]         handover_count;
    logic               acquire_tdc;
    logic [5:0]         good_count;
    logic [3:0]         bad_count;
    logic [6:0]         rail_count;
    logic               locked_once;
    logic [2:0]         still_count;
    logic [15:0]        offset_stored;
    logic               hop_up_last;
    refine_t            refine_phase;
    logic [7:0]         boost_count;
    logic [5:0]         block_count;
    logic               before_valid;
    logic               started;

    // Magnitudes
    logic [3:0] error_size;
    logic [3:0] phase_size;
    assign error_size = tdc_error[4] ? 4'(-tdc_error) : tdc_error[3:0];
    assign phase_size = phase[4]     ? 4'(-phase)     : phase[3:0];

    // Trust the TDC word within one count of lock only
    // A divided edge near the reference's falling edge leaves the first taps low and
    // the rest high, so the word reads in range, with the wrong sense, half a period
    // from lock. Any edge within the word's range reads an integer phase of 0 or +-1.
    logic              phase_far;
    logic signed [4:0] phase_full;
    assign phase_far  = (phase_size > 4'd1);
    assign phase_full = phase[4] ? -5'sd8 : 5'sd8;

    function automatic logic [6:0] window_of(input logic [2:0] index);
        if (index < 3'd4)       return SHORT_WINDOW;
        else if (index < 3'd6)  return LONG_WINDOW;
        else                    return COMPARE_WINDOW;
    endfunction

    // Initial codes
    logic [6:0] preset_fine_limited;
    logic [5:0] band_initial;
    logic [6:0] fine_initial;
    assign preset_fine_limited = (preset_fine > FINE_TOP) ? FINE_TOP : preset_fine;
    assign band_initial = fast_start ? preset_band : 6'd32;
    assign fine_initial = fast_start ? preset_fine_limited : FINE_MID;

    // Share two registers between the search and the code averages
    // In START and SEARCH the running register holds the count sum and the kept
    // register the first comparison's sum, and then the step while dividing. From
    // ACQUIRE on they hold the block sum of applied codes and the previous block's
    // sum. Every hand-over finds the running sum cleared and the kept sum unused.
    logic               counting;
    logic [11:0]        running_step;
    logic [11:0]        running_sum;
    logic signed [10:0] sum_first;
    logic [10:0]        divisor;
    logic [11:0]        before_sum;
    assign counting     = (state_q == START) || (state_q == SEARCH);
    assign running_step = counting ? (history_valid ? 12'(excess) : 12'd0) : {5'd0, fine};
    assign running_sum  = running + running_step;
    assign sum_first    = $signed(kept[10:0]);
    assign divisor      = kept[10:0];
    assign before_sum   = kept;

    // Count sum and band step
    // At the end of the final comparison the two sums differ by one band step.
    logic signed [10:0] sum_now;
    logic signed [11:0] band_step;
    logic [10:0]        step_counts;
    assign sum_now     = $signed(running_sum[10:0]);
    assign band_step   = 12'(sum_first) - 12'(sum_now);
    assign step_counts = (band_step > 12'sd0) ? band_step[10:0] : 11'd0;

    // Keep the sum nearer zero
    // Two sums of one sign compare by their difference, and two of opposite
    // signs by their total.
    logic signed [11:0] sum_total;
    logic signed [11:0] sum_compared;
    logic               first_nearer;
    logic signed [10:0] best_sum;
    logic [9:0]         best_size;
    assign sum_total    = 12'(sum_first) + 12'(sum_now);
    assign sum_compared = (sum_first[10] == sum_now[10]) ? band_step : sum_total;
    assign first_nearer = sum_first[10] ? (sum_compared >= 12'sd0) : (sum_compared <= 12'sd0);
    assign best_sum     = first_nearer ? sum_first : sum_now;
    assign best_size    = best_sum[10] ? 10'(-best_sum) : best_sum[9:0];

    // Scale the count to fine LSB by the band step
    // The two sums differ by one band step, and the nominal offset is that step
    // in LSB, so the code must move by sum * hop / step, rounded. The quotient
    // is taken over the six cycles after the comparison, and one of 64 or more
    // gives the largest offset at once.
    logic [17:0] scaled_sum;
    logic [17:0] dividend;
    logic [16:0] dividend_low;
    logic        dividend_large;
    logic [17:0] reach_limit;
    assign scaled_sum     = best_size * hop_nominal;
    assign dividend       = scaled_sum + {8'd0, step_counts[10:1]};
    assign dividend_low   = dividend[16:0];
    assign dividend_large = (dividend[17:6] >= {1'b0, step_counts});
    assign reach_limit    = {10'd0, hop_nominal} + {2'd0, step_counts, 5'd0} + {3'd0, step_counts, 4'd0}
                          + 18'd96;

    // Divide with the remainder moving up
    // The remainder stays below 64 steps, so its bits from 5 up are compared
    // with the step alone and the low bits shift up untouched.
    logic [10:0] remainder_less;
    logic        divisor_fits;
    logic [16:0] remainder_next;
    logic [5:0]  quotient_next;
    assign remainder_less = 11'(remainder[16:5] - {1'b0, divisor});
    assign divisor_fits   = (remainder[16:5] >= {1'b0, divisor});
    assign remainder_next = divisor_fits ? {remainder_less[10:0], remainder[4:0], 1'b0}
                                         : {remainder[15:0], 1'b0};
    assign quotient_next  = {quotient[4:0], divisor_fits};

    // Collect 32 consecutive unsaturated cycles
    // A saturated TDC hides how far the phase moves, so the window restarts,
    // and a window that fills too early is begun again.
    logic [11:0] block_total;
    logic [11:0] collect_sum;
    logic [5:0]  collect_count;
    logic        collect_complete;
    assign block_total = running_sum;
    always_comb begin
        collect_sum      = 12'd0;
        collect_count    = 6'd0;
        collect_complete = 1'b0;
        if (error_size != TDC_FULL) begin
            collect_sum      = block_total;
            collect_count    = block_count + 6'd1;
            collect_complete = (collect_count == BLOCK_CYCLES);
            if (collect_complete && (timer + 7'd1) < AVERAGE_END) begin
                collect_sum   = 12'd0;
                collect_count = 6'd0;
            end
        end
    end

    // Offset from code sums before and after a hop
    // The mean applied code, unlike the integrator, is exact whenever the
    // phase ends a window where it began, even before the integrator settles.
    // The sums of 32 codes give the offset in 1/32 LSB, which is stored in 1/256.
    logic [11:0]        offset_minuend;
    logic [11:0]        offset_subtrahend;
    logic signed [12:0] offset_difference;
    logic [15:0]        offset_measured;
    assign offset_minuend    = hop_up_last ? before_sum : block_total;
    assign offset_subtrahend = hop_up_last ? block_total : before_sum;
    assign offset_difference = $signed({1'b0, offset_minuend}) - $signed({1'b0, offset_subtrahend});
    assign offset_measured   = (offset_difference < 13'sd0)                   ? 16'd0
                             : (offset_difference > $signed(OFFSET_TOP))      ? {OFFSET_TOP, 3'd0}
                             :                                                  {offset_difference[12:0], 3'd0};

    // Next-state signals
    state_t             state_n;
    logic [6:0]         timer_n;
    logic [2:0]         step_n;
    logic [11:0]        running_n;
    logic [11:0]        kept_n;
    logic               dividing_n;
    logic [16:0]        remainder_n;
    logic [5:0]         quotient_n;
    logic               fast_n;
    logic               large_quotient_n;
    logic               rail_top_n;
    logic               rail_bottom_n;
    logic [2:0]         handover_count_n;
    logic               acquire_tdc_n;
    logic               lock_n;
    logic [5:0]         good_count_n;
    logic [3:0]         bad_count_n;
    logic [6:0]         rail_count_n;
    logic               locked_once_n;
    logic [2:0]         still_count_n;
    logic               cal_fail_n;
    logic [15:0]        offset_stored_n;
    logic               hop_up_last_n;
    refine_t            refine_phase_n;
    logic [7:0]         boost_count_n;
    logic [5:0]         block_count_n;
    logic               before_valid_n;

    // Working values
    // The search keeps no band of its own. Each trial band, and the band under
    // comparison, is the one loaded, so the bit under trial is the one set last.
    logic [6:0] elapsed;
    logic [5:0] trial_bit;
    logic [5:0] decided;
    logic [5:0] best_band;
    logic [5:0] offset_size;
    logic [6:0] preset_code;
    logic       on_rail;
    logic       tdc_in_range;
    logic       near_late;
    logic       near_early;
    logic       hop_possible;
    logic       going_up;
    logic       steady;
    logic       stall;

    always_comb begin
        state_n          = state_q;
        timer_n          = timer;
        step_n           = step;
        running_n        = running;
        kept_n           = kept;
        dividing_n       = dividing;
        remainder_n      = remainder;
        quotient_n       = quotient;
        fast_n           = fast;
        large_quotient_n      = large_quotient;
        rail_top_n       = rail_top;
        rail_bottom_n    = rail_bottom;
        handover_count_n = handover_count;
        acquire_tdc_n    = acquire_tdc;
        lock_n           = lock;
        good_count_n     = good_count;
        bad_count_n      = bad_count;
        locked_once_n    = locked_once;
        still_count_n    = still_count;
        cal_fail_n       = cal_fail;
        offset_stored_n  = offset_stored;
        hop_up_last_n    = hop_up_last;
        refine_phase_n   = refine_phase;
        boost_count_n    = 8'd0;
        block_count_n    = block_count;
        before_valid_n   = before_valid;

        load           = 1'b0;
        band_load      = band;
        fine_load      = fine;
        run            = 1'b0;
        acquire        = 1'b0;
        error          = tdc_error;
        hop_saturated  = 1'b0;
        slew           = 1'b0;
        hold_integral  = 1'b0;
        hop_drift      = 1'b0;
        hop_force_up   = 1'b0;
        hop_force_down = 1'b0;
        hop_offset     = {hop_nominal, 8'd0};

        elapsed      = timer + 7'd1;
        trial_bit    = 6'd32 >> step;
        decided      = 6'd0;
        best_band    = 6'd0;
        offset_size  = 6'd0;
        preset_code  = FINE_MID;
        on_rail      = (band == 6'd63 && fine_plain == FINE_TOP) || (band == 6'd0 && fine_plain == 7'd0);
        tdc_in_range = (error_size != TDC_FULL);
        near_late    = (tdc_error == 5'sd8) && (phase == 5'sd0 || phase == 5'sd1);
        near_early   = (tdc_error == -5'sd8) && (phase == 5'sd0 || phase == -5'sd1);
        hop_possible = 1'b0;
        going_up     = 1'b0;
        steady       = (error_size <= REFINE_ERROR) && (fine_plain != 7'd0) && (fine_plain != FINE_TOP);

        // Count cycles on the rail of band 0 or 63
        // A cycle off the rail takes one back instead of clearing the count, because a target
        // beyond the rail slips cycles and the proportional kicks lift the code off it.
        rail_count_n = 7'd0;
        if (state_q == ACQUIRE || state_q == OFFSET || state_q == TRACK) begin
            if (on_rail)
                rail_count_n = (rail_count == RAIL_FAIL) ? rail_count : rail_count + 7'd1;
            else
                rail_count_n = (rail_count == 7'd0) ? rail_count : rail_count - 7'd1;
        end

        // Watch for a stalled DCO or divider
        // A still toggle bit alone also reads a DCO near twice the target,
        // which passes two divided edges a period, so the state must stand too.
        still_count_n = (history_valid && still) ? ((still_count == STALL_CYCLES) ? still_count : still_count + 3'd1) : 3'd0;
        stall = (still_count_n == STALL_CYCLES) && (state_q != FAIL) && !(state_q == START && elapsed <= START_CYCLES);

        case (state_q)
            START: begin
                timer_n = (elapsed > START_CYCLES) ? elapsed - 7'd1 : elapsed;
                // Start the search once the counter runs
                if (elapsed > START_CYCLES && history_valid && !still) begin
                    state_n    = SEARCH;
                    load       = 1'b1;
                    band_load  = 6'd32;
                    fine_load  = FINE_MID;
                    step_n     = 3'd0;
                    timer_n    = 7'd0;
                    running_n  = 12'd0;
                end
            end

            SEARCH: begin
                timer_n = elapsed;
                if (dividing) begin
                    // Take one quotient bit a cycle
                    quotient_n  = quotient_next;
                    remainder_n = remainder_next;
                    if (elapsed == QUOTIENT_BITS) begin
                        // Start acquisition at the code the count asks for
                        offset_size      = (large_quotient || quotient_n > 6'd48) ? 6'd48 : quotient_n;
                        load             = 1'b1;
                        preset_code      = fast ? FINE_MID + {1'b0, offset_size} : FINE_MID - {1'b0, offset_size};
                        fine_load        = preset_code;
                        rail_top_n       = (band == 6'd63) && (preset_code > FINE_TOP - RAIL_ROOM);
                        rail_bottom_n    = (band == 6'd0) && (preset_code < RAIL_ROOM);
                        dividing_n       = 1'b0;
                        state_n          = ACQUIRE;
                        acquire_tdc_n    = 1'b0;
                        handover_count_n = 3'd0;
                    end
                end else begin
                    if (elapsed > SETTLE_CYCLES) running_n = 12'(sum_now);
                    if (elapsed == SETTLE_CYCLES + window_of(step)) begin
                        timer_n = 7'd0;
                        running_n = 12'd0;
                        if (step < 3'd6) begin
                            // Keep the bit when the DCO is fast
                            decided   = (sum_now > 11'sd0) ? band : band & ~trial_bit;
                            load      = 1'b1;
                            fine_load = FINE_MID;
                            if (step < 3'd5) band_load = decided | (trial_bit >> 1);
                            else             band_load = (decided == 6'd63) ? 6'd62 : decided;
                            step_n = step + 3'd1;
                        end else if (step == 3'd6) begin
                            // Compare with the band above
                            kept_n      = 12'(sum_now);
                            load        = 1'b1;
                            band_load   = band + 6'd1;
                            fine_load   = FINE_MID;
                            step_n      = 3'd7;
                        end else begin
                            // Keep the band with the smaller count
                            best_band     = first_nearer ? band - 6'd1 : band;
                            load          = 1'b1;
                            band_load     = best_band;
                            fine_load     = FINE_MID;
                            rail_top_n    = 1'b0;
                            rail_bottom_n = 1'b0;
                            // Fail when the fine bank cannot reach for certain
                            // Half the bank is 48 LSB, or 48 * step / hop counts. Each sum
                            // reads within one count of the truth, so one count off the sum
                            // and two on the step are allowed, and the rail watch below
                            // catches the targets that this lets through.
                            if (((best_band == 6'd0 && best_sum < 11'sd0) || (best_band == 6'd63 && best_sum > 11'sd0))
                                && scaled_sum > reach_limit) begin
                                state_n    = FAIL;
                                cal_fail_n = 1'b1;
                            end else if (step_counts == 11'd0) begin
                                state_n          = ACQUIRE;
                                acquire_tdc_n    = 1'b0;
                                handover_count_n = 3'd0;
                            end else begin
                                dividing_n  = 1'b1;
                                remainder_n = dividend_low;
                                kept_n      = {1'b0, step_counts};
                                quotient_n  = 6'd0;
                                fast_n      = (best_sum > 11'sd0);
                                large_quotient_n = dividend_large;
                            end
                        end
                    end
                end
            end

            ACQUIRE: begin
                run           = 1'b1;
                acquire       = 1'b1;
                hop_saturated = 1'b1;
                if (!acquire_tdc && (rail_top || rail_bottom)) begin
                    // Move the phase from the side with room
                    // Near the rail of band 0 or 63 the code has little room one way, so
                    // the divided edge is brought in from the other side only, the long
                    // way round if need be. The integrator holds the preset code, and the
                    // TDC takes over once it reads inside its range.
                    hold_integral = 1'b1;
                    error         = rail_top ? 5'sd8 : -5'sd8;
                    slew          = rail_top ? !near_late : !near_early;
                    // Hand over near lock only, since the long way round passes the
                    // half-period window, where the word also reads in range.
                    if (tdc_in_range && !phase_far) begin
                        acquire_tdc_n = 1'b1;
                        timer_n       = 7'd0;
                    end
                end else if (!acquire_tdc) begin
                    // Steer the integer phase first
                    error = phase_error;
                    handover_count_n = (phase_size <= 4'd1) ? handover_count + 3'd1 : 3'd0;
                    if (handover_count_n == HANDOVER) begin
                        acquire_tdc_n = 1'b1;
                        timer_n       = 7'd0;
                    end
                end else begin
                    // Average the applied code once settled
                    timer_n = elapsed;
                    running_n   = collect_sum;
                    block_count_n = collect_count;
                    if (collect_complete && elapsed >= AVERAGE_END) begin
                        kept_n   = block_total;
                        before_valid_n = 1'b1;
                    end
                    if ((collect_complete && elapsed >= AVERAGE_END) || elapsed == AVERAGE_LIMIT) begin
                        state_n       = OFFSET;
                        timer_n       = 7'd0;
                        running_n   = 12'd0;
                        block_count_n = 6'd0;
                    end
                end
            end

            OFFSET: begin
                run     = 1'b1;
                acquire = 1'b1;
                timer_n = elapsed;
                if (elapsed == 7'd1) begin
                    // Hop one band towards mid code
                    going_up       = (fine_plain >= FINE_MID);
                    hop_possible   = going_up ? (band != 6'd63) : (band != 6'd0);
                    hop_up_last_n  = going_up;
                    hop_force_up   = hop_possible && going_up;
                    hop_force_down = hop_possible && !going_up;
                    if (!hop_possible) state_n = TRACK;
                end else begin
                    running_n   = collect_sum;
                    block_count_n = collect_count;
                    if (collect_complete && elapsed >= AVERAGE_END) begin
                        // Take the offset from the two means
                        if (before_valid) offset_stored_n = offset_measured;
                        kept_n   = block_total;
                        before_valid_n = 1'b1;
                        state_n        = TRACK;
                    end else if (elapsed == AVERAGE_LIMIT) begin
                        before_valid_n = 1'b0;
                        state_n        = TRACK;
                    end
                end
                if (state_n == TRACK) begin
                    good_count_n   = 6'd0;
                    bad_count_n    = 4'd0;
                    refine_phase_n = REFINE_IDLE;
                    running_n    = 12'd0;
                    block_count_n  = 6'd0;
                end
            end

            TRACK: begin
                run        = 1'b1;
                hop_drift  = 1'b1;
                hop_offset = offset_stored;

                // Boost the gains after a drift hop
                // Acquisition gains take up the stored offset's error within a few tens
                // of cycles, before the phase walks off at the tracking Kp.
                acquire = (boost_count != 8'd0);
                if (hopped_up || hopped_down)  boost_count_n = hop_boost;

                else if (boost_count != 8'd0)  boost_count_n = boost_count - 8'd1;
                // Hold the integrator while the boosted loop reads full scale
                // A fast start far from phase would otherwise wind the integrator up while the
                // clipped error pulls the phase in, and the phase would overshoot out of the
                // TDC's range when the boost ends. At the reset gains the boosted Kp alone holds 10 fine LSB
                // of frequency error at full scale, and the hold ends with the boost.
                if (acquire && (error_size == TDC_FULL || phase_far)) hold_integral = 1'b1;

                // Steer by the count far from lock
                if (phase_far) error = phase_full;

                // Count good and bad cycles
                // A far integer phase counts as full scale, so no word from the half-period
                // window counts towards lock.
                if ({4'd0, error_size} <= lock_window && !phase_far) begin
                    good_count_n = (good_count == LOCK_CYCLES) ? good_count : good_count + 6'd1;
                end else begin
                    good_count_n = 6'd0;
                end
                if (error_size >= UNLOCK_ERROR || phase_far) begin
                    bad_count_n = (bad_count == UNLOCK_CYCLES) ? bad_count : bad_count + 4'd1;
                end else begin
                    bad_count_n = 4'd0;
                end

                // Raise and drop lock
                // A code that only touches the rail keeps the loop closed, so lock
                // falls only after RAIL_CYCLES cycles there in a row.
                if (good_count_n == LOCK_CYCLES && !cal_fail) lock_n = 1'b1;
                if (bad_count_n == UNLOCK_CYCLES || rail_count_n >= RAIL_CYCLES) begin
                    lock_n       = 1'b0;
                    good_count_n = 6'd0;
                end
                if (lock_n) locked_once_n = 1'b1;

                // Refine the offset after each hop
                // The timer, idle in this state, counts the settling cycles.
                if (hopped_up || hopped_down) begin
                    hop_up_last_n  = hopped_up;
                    if (before_valid) refine_phase_n = REFINE_SETTLE;
                    else              refine_phase_n = REFINE_IDLE;
                    timer_n        = 7'd0;
                    running_n    = 12'd0;
                    block_count_n  = 6'd0;
                    before_valid_n = 1'b0;
                end else if (refine_phase == REFINE_SETTLE) begin
                    timer_n = elapsed;
                    if (elapsed == REFINE_CYCLES) begin
                        refine_phase_n = REFINE_COLLECT;
                        timer_n        = 7'd0;
                    end
                end else if (steady) begin
                    // Average steady cycles in blocks of 32
                    running_n   = block_total;
                    block_count_n = block_count + 6'd1;
                    if (block_count_n == BLOCK_CYCLES) begin
                        if (refine_phase == REFINE_COLLECT) offset_stored_n = offset_measured;
                        refine_phase_n = REFINE_IDLE;
                        kept_n   = block_total;
                        before_valid_n = 1'b1;
                        running_n    = 12'd0;
                        block_count_n  = 6'd0;
                    end
                end
            end

            default: begin
                lock_n = 1'b0;
            end
        endcase

        // Stop on the rail before the first lock
        if (!locked_once && rail_count_n == RAIL_FAIL) begin
            state_n    = FAIL;
            cal_fail_n = 1'b1;
            lock_n     = 1'b0;
            run        = 1'b0;
            load       = 1'b0;
        end

        // Stop on a stall
        if (stall) begin
            state_n    = FAIL;
            cal_fail_n = 1'b1;
            lock_n     = 1'b0;
            run        = 1'b0;
            load       = 1'b0;
        end

        // Restart the sequence
        if (restart || !started) begin
            lock_n           = 1'b0;
            cal_fail_n       = 1'b0;
            good_count_n     = 6'd0;
            bad_count_n      = 4'd0;
            rail_count_n     = 7'd0;
            locked_once_n    = 1'b0;
            rail_top_n       = 1'b0;
            rail_bottom_n    = 1'b0;
            still_count_n    = 3'd0;
            timer_n          = 7'd0;
            step_n           = 3'd0;
            running_n        = 12'd0;
            dividing_n       = 1'b0;
            acquire_tdc_n    = 1'b0;
            handover_count_n = 3'd0;
            refine_phase_n   = REFINE_IDLE;
            running_n      = 12'd0;
            block_count_n    = 6'd0;
            before_valid_n   = 1'b0;
            offset_stored_n  = {hop_nominal, 8'd0};
            load             = 1'b1;
            run              = 1'b0;
            band_load        = band_initial;
            fine_load        = fine_initial;

            // Boost the gains after a fast start
            // The preset fine code is whole, so up to half an LSB of frequency error is left
            // for the integrator, which takes about 128 cycles at the tracking gains.
            boost_count_n = fast_start ? hop_boost : 8'd0;
            if (fast_start) state_n = TRACK;
            else            state_n = START;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state_q        <= START;
            timer          <= 7'd0;
            step           <= 3'd0;
            running        <= 12'd0;
            kept           <= 12'd0;
            dividing       <= 1'b0;
            remainder      <= 17'd0;
            quotient       <= 6'd0;
            fast           <= 1'b0;
            large_quotient      <= 1'b0;
            rail_top       <= 1'b0;
            rail_bottom    <= 1'b0;
            handover_count <= 3'd0;
            acquire_tdc    <= 1'b0;
            lock           <= 1'b0;
            good_count     <= 6'd0;
            bad_count      <= 4'd0;
            rail_count     <= 7'd0;
            locked_once    <= 1'b0;
            still_count    <= 3'd0;
            cal_fail       <= 1'b0;
            offset_stored  <= {HOP_NOMINAL_RESET, 8'd0};
            hop_up_last    <= 1'b0;
            refine_phase   <= REFINE_IDLE;
            boost_count    <= 8'd0;
            block_count    <= 6'd0;
            before_valid   <= 1'b0;
            started        <= 1'b0;
            tdc_error_last <= 5'sd0;
        end else begin
            state_q        <= state_n;
            timer          <= timer_n;
            step           <= step_n;
            running        <= running_n;
            kept           <= kept_n;
            dividing       <= dividing_n;
            remainder      <= remainder_n;
            quotient       <= quotient_n;
            fast           <= fast_n;
            large_quotient      <= large_quotient_n;
            rail_top       <= rail_top_n;
            rail_bottom    <= rail_bottom_n;
            handover_count <= handover_count_n;
            acquire_tdc    <= acquire_tdc_n;
            lock           <= lock_n;
            good_count     <= good_count_n;
            bad_count      <= bad_count_n;
            rail_count     <= rail_count_n;
            locked_once    <= locked_once_n;
            still_count    <= still_count_n;
            cal_fail       <= cal_fail_n;
            offset_stored  <= offset_stored_n;
            hop_up_last    <= hop_up_last_n;
            refine_phase   <= refine_phase_n;
            boost_count    <= boost_count_n;
            block_count    <= block_count_n;
            before_valid   <= before_valid_n;
            started        <= 1'b1;
            tdc_error_last <= tdc_error;
        end
    end

    // Round the stored offset to whole LSB
    // The PI filter scales its gains by the stored offset in 1/32 LSB, which a fast start
    // takes from the nominal offset register.
    assign hop_measured = offset_stored[15:8] + {7'd0, offset_stored[7]};
    assign stored_step  = offset_stored[15:3];
    assign state        = state_q;

endmodule

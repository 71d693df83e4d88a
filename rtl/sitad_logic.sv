// SITAD loop logic

module sitad_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [15:0] tdc_q,
    input  logic [3:0]  cnt_q,
    input  logic        cnt_tg,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        cfg_fast_start,
    input  logic [5:0]  cfg_preset_band,
    input  logic [6:0]  cfg_preset_fine,
    output logic [6:0]  mt,
    output logic [2:0]  lb,
    output logic [95:0] fine,
    output logic [3:0]  div_m,
    output logic        lock,
    output logic        cal_fail,
    output logic [7:0]  reg_rdata,
    output logic [5:0]  band_code,
    output logic [6:0]  fine_code,
    output logic [2:0]  state,
    output logic [4:0]  tdc_err
);

    // Reset gains, nominal hop offset and drift-hop codes
    // Kp counts 1/64 and Ki 1/4096 of a fine LSB a TDC step at N = 26 and a band
    // step of 34 LSB, and the PI filter scales both by 26/N and by the stored band
    // step over 34. They and the offset follow the measured fine LSB and TDC step. With a 4.52 MHz fine LSB and an 11.0 ps TDC step at
    // 6.5 GHz and tt, Kp 20 and Ki 10 close the loop at 4 MHz with the PI zero
    // a decade under the 3.2 MHz crossover.
    localparam logic [7:0] KP_RESET          = 8'd20;
    localparam logic [7:0] KI_RESET          = 8'd10;
    localparam logic [7:0] HOP_NOMINAL_RESET = 8'd34;
    localparam logic [6:0] DRIFT_HIGH        = 7'd84;
    localparam logic [6:0] DRIFT_LOW         = 7'd12;
    localparam logic [7:0] BOOST_RESET       = 8'd64;

    logic rst_sync_n;
    logic hold;

    logic signed [4:0] tdc_error;
    logic [3:0]        state_now;
    logic [3:0]        state_last;
    logic              toggle_now;
    logic              toggle_last;
    logic              history_valid;

    logic signed [5:0] excess;
    logic signed [4:0] phase;
    logic signed [4:0] phase_error;
    logic              still;

    logic signed [4:0] phase_q;
    logic signed [4:0] phase_error_q;

    logic       fast_start;
    logic [5:0] preset_band;
    logic [6:0] preset_fine;
    logic [7:0] kp;
    logic [7:0] ki;
    logic [7:0] lock_window;
    logic [7:0] ck2_period;
    logic [7:0] hop_nominal;
    logic [3:0] lock_state_offset;
    logic       dither;
    logic [7:0] hop_boost;
    logic       restart;
    logic [7:0] hop_measured;
    logic       normalise;

    logic              load;
    logic [5:0]        band_load;
    logic [6:0]        fine_load;
    logic [5:0]        band_shown;
    logic [6:0]        fine_shown;
    logic              run;
    logic              acquire;
    logic signed [4:0] error;
    logic              hop_saturated;
    logic              slew;
    logic              hold_integral;
    logic              hop_drift;
    logic              hop_force_up;
    logic              hop_force_down;
    logic [15:0]       hop_offset;
    logic [12:0]       stored_step;
    logic              hopped_up;
    logic              hopped_down;
    logic [6:0]        fine_plain;
    logic signed [4:0] tdc_error_last;
    logic [2:0]        sequence_state;
    logic              lock_flag;
    logic              fail_flag;

    // Mask the outputs with the pin reset
    // A flop whose reset is already low at time zero sees no edge in
    // simulation, so every output takes its reset value from the pin.
    assign hold = !rst_n;

    sitad_reset u_reset (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    sitad_sample u_sample (
        .clk_ref       (clk_ref),
        .rst_n         (rst_sync_n),
        .tdc_q         (tdc_q),
        .cnt_q         (cnt_q),
        .cnt_tg        (cnt_tg),
        .tdc_error     (tdc_error),
        .state_now     (state_now),
        .state_last    (state_last),
        .toggle_now    (toggle_now),
        .toggle_last   (toggle_last),
        .history_valid (history_valid)
    );

    sitad_count u_count (
        .state_now         (state_now),
        .state_last        (state_last),
        .toggle_now        (toggle_now),
        .toggle_last       (toggle_last),
        .divide_m          (div_m),
        .lock_state_offset (lock_state_offset),
        .ck2_period        (ck2_period),
        .excess            (excess),
        .phase             (phase),
        .phase_error       (phase_error),
        .still             (still)
    );

    // Register the integer phase
    // The integer phase gets a cycle of its own, because the captures arrive up to 1.2 ns
    // after the reference edge and its scaling and the PI filter behind it take longer than
    // the rest of the period. The count excess goes straight to the search sums, and the
    // TDC word straight to the PI filter.
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase_q       <= 5'sd0;
            phase_error_q <= 5'sd0;
        end else begin
            phase_q       <= phase;
            phase_error_q <= phase_error;
        end
    end

    sitad_regs #(
        .KP_RESET          (KP_RESET),
        .KI_RESET          (KI_RESET),
        .HOP_NOMINAL_RESET (HOP_NOMINAL_RESET),
        .BOOST_RESET       (BOOST_RESET)
    ) u_regs (
        .clk_ref           (clk_ref),
        .rst_n             (rst_sync_n),
        .hold              (hold),
        .reg_we            (reg_we),
        .reg_addr          (reg_addr),
        .reg_wdata         (reg_wdata),
        .reg_rdata         (reg_rdata),
        .cfg_fast_start    (cfg_fast_start),
        .cfg_preset_band   (cfg_preset_band),
        .cfg_preset_fine   (cfg_preset_fine),
        .cal_fail          (cal_fail),
        .lock              (lock),
        .state             (state),
        .band              (band_code),
        .fine              (fine_code),
        .hop_measured      (hop_measured),
        .tdc_error         (tdc_error_last),
        .divide_m          (div_m),
        .fast_start        (fast_start),
        .preset_band       (preset_band),
        .preset_fine       (preset_fine),
        .kp                (kp),
        .ki                (ki),
        .lock_window       (lock_window),
        .ck2_period        (ck2_period),
        .hop_nominal       (hop_nominal),
        .lock_state_offset (lock_state_offset),
        .dither            (dither),
        .hop_boost         (hop_boost),
        .normalise         (normalise),
        .restart           (restart)
    );

    sitad_seq #(
        .HOP_NOMINAL_RESET (HOP_NOMINAL_RESET)
    ) u_seq (
        .clk_ref        (clk_ref),
        .rst_n          (rst_sync_n),
        .restart        (restart),
        .fast_start     (fast_start),
        .preset_band    (preset_band),
        .preset_fine    (preset_fine),
        .lock_window    (lock_window),
        .hop_nominal    (hop_nominal),
        .hop_boost      (hop_boost),
        .tdc_error      (tdc_error),
        .excess         (excess),
        .phase          (phase_q),
        .phase_error    (phase_error_q),
        .still          (still),
        .history_valid  (history_valid),
        .band           (band_code),
        .fine           (fine_code),
        .fine_plain     (fine_plain),
        .hopped_up      (hopped_up),
        .hopped_down    (hopped_down),
        .load           (load),
        .band_load      (band_load),
        .fine_load      (fine_load),
        .run            (run),
        .acquire        (acquire),
        .error          (error),
        .hop_saturated  (hop_saturated),
        .slew           (slew),
        .hold_integral  (hold_integral),
        .hop_drift      (hop_drift),
        .hop_force_up   (hop_force_up),
        .hop_force_down (hop_force_down),
        .hop_offset     (hop_offset),
        .state          (sequence_state),
        .lock           (lock_flag),
        .cal_fail       (fail_flag),
        .hop_measured   (hop_measured),
        .stored_step    (stored_step),
        .tdc_error_last (tdc_error_last)
    );

    // Show the pins' codes until the first load
    // The bank lines follow the tie-offs without a clock while reset holds. The preset
    // registers are cleared by the same reset, and the first load comes in the first cycle
    // after the release, so the registers reach the lines only through the registered codes.
    assign band_shown = cfg_fast_start ? cfg_preset_band : 6'd32;
    assign fine_shown = !cfg_fast_start             ? 7'd48
                      : (cfg_preset_fine > 7'd96)   ? 7'd96
                      :                               cfg_preset_fine;

    sitad_pi #(
        .DRIFT_HIGH (DRIFT_HIGH),
        .DRIFT_LOW  (DRIFT_LOW),
        .KP_RESET   (KP_RESET),
        .KI_RESET   (KI_RESET)
    ) u_pi (
        .clk_ref        (clk_ref),
        .rst_n          (rst_sync_n),
        .hold           (hold),
        .load           (load),
        .band_load      (band_load),
        .fine_load      (fine_load),
        .band_initial   (band_shown),
        .fine_initial   (fine_shown),
        .run            (run),
        .acquire        (acquire),
        .error          (error),
        .kp             (kp),
        .ki             (ki),
        .divide_m       (div_m),
        .hop_saturated  (hop_saturated),
        .slew           (slew),
        .hold_integral  (hold_integral),
        .hop_drift      (hop_drift),
        .hop_force_up   (hop_force_up),
        .hop_force_down (hop_force_down),
        .hop_offset     (hop_offset),
        .stored_step    (stored_step),
        .normalise      (normalise),
        .dither         (dither),
        .band           (band_code),
        .fine           (fine_code),
        .fine_plain     (fine_plain),
        .hopped_up      (hopped_up),
        .hopped_down    (hopped_down),
        .mt             (mt),
        .lb             (lb),
        .fine_lines     (fine)
    );

    assign lock     = lock_flag && !hold;
    assign cal_fail = fail_flag && !hold;
    assign state    = hold ? 3'd0 : sequence_state;
    assign tdc_err  = hold ? 5'd0 : tdc_error_last;

endmodule

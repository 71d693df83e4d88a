// PI filter and bank codes

module sitad_pi #(
    parameter logic [6:0] DRIFT_HIGH,
    parameter logic [6:0] DRIFT_LOW
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              hold,
    input  logic              load,
    input  logic [5:0]        band_load,
    input  logic [6:0]        fine_load,
    input  logic [5:0]        band_initial,
    input  logic [6:0]        fine_initial,
    input  logic              run,
    input  logic              acquire,
    input  logic signed [4:0] error,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [6:0]        gain_scale,
    input  logic              hop_saturated,
    input  logic              slew,
    input  logic              hold_integral,
    input  logic              hop_drift,
    input  logic              hop_force_up,
    input  logic              hop_force_down,
    input  logic [15:0]       hop_offset,
    input  logic              dither,
    output logic [5:0]        band,
    output logic [6:0]        fine,
    output logic [6:0]        fine_plain,
    output logic              hopped_up,
    output logic              hopped_down,
    output logic [6:0]        mt,
    output logic [2:0]        lb,
    output logic [95:0]       fine_lines
);

    localparam logic signed [11:0] FINE_TOP = 12'sd96;
    localparam logic signed [11:0] UP_AT    = $signed({5'd0, DRIFT_HIGH});
    localparam logic signed [11:0] DOWN_AT  = $signed({5'd0, DRIFT_LOW});

    // Hold the integrator half an LSB high, so truncation rounds
    // The integrator counts 1/262144 LSB, the unit of Ki times the N scale.
    localparam int                 FRACTION      = 18;
    localparam logic signed [31:0] HALF_LSB      = 32'sd131072;
    localparam logic signed [31:0] INTEGRAL_LOW  = 32'sd131072;
    localparam logic signed [31:0] INTEGRAL_HIGH = 32'sd25296896;

    logic [5:0]  band_q;
    logic [6:0]  fine_q;
    logic [6:0]  fine_plain_q;
    logic [17:0] residue_q;
    logic [24:0] integral_q;
    logic [6:0]  mt_q;
    logic [95:0] fine_lines_q;
    logic        seeded;

    // Scale the gains by 26/N
    // Kp counts 1/64 LSB and Ki 1/4096 LSB a step of e, and gain_scale counts
    // 1/64, so the register values hold at N = 26 and at every other N.
    // The products are registered, so a gain write takes effect one cycle later, and the
    // multipliers stay out of the loop's path. The flops need no reset because the clock runs
    // through reset and loads them long before the first cycle that reads them.
    logic [14:0] kp_scaled;
    logic [14:0] ki_scaled;
    always_ff @(posedge clk_ref) begin
        kp_scaled <= 15'(kp * gain_scale);
        ki_scaled <= 15'(ki * gain_scale);
    end

    // Raise the gains for acquisition and slewing
    // Ki is raised 16 times against Kp's 4, which shortens the integrator's
    // settling time Kp/Ki from 128 cycles at the reset gains to 32. The raise is
    // a shift after the product, so the state decode runs beside the multiplier.
    logic signed [31:0] error_times_kp;
    logic signed [31:0] error_times_ki;
    assign error_times_kp = $signed({{27{error[4]}}, error}) * $signed({17'd0, kp_scaled});
    assign error_times_ki = $signed({{27{error[4]}}, error}) * $signed({17'd0, ki_scaled});

    // Form both terms in 1/262144 LSB
    logic signed [31:0] proportional;
    logic signed [31:0] integral_step;
    assign proportional  = slew    ? error_times_kp <<< 10
                         : acquire ? error_times_kp <<< 8
                         :           error_times_kp <<< 6;
    assign integral_step = acquire ? error_times_ki <<< 4 : error_times_ki;

    function automatic logic signed [31:0] clamp_integral(input logic signed [31:0] value);
        if (value < INTEGRAL_LOW)       return INTEGRAL_LOW;
        else if (value > INTEGRAL_HIGH) return INTEGRAL_HIGH;
        else                            return value;
    endfunction

    function automatic logic signed [11:0] code_of(input logic signed [31:0] value);
        return 12'(value >>> FRACTION);
    endfunction

    function automatic logic [6:0] saturate_fine(input logic signed [11:0] code);
        if (code < 12'sd0)         return 7'd0;
        else if (code > FINE_TOP)  return FINE_TOP[6:0];
        else                       return code[6:0];
    endfunction

    // Update the integrator unless held
    logic signed [31:0] integral_first;
    logic signed [11:0] code_first;
    assign integral_first = hold_integral ? $signed({7'd0, integral_q})
                                          : clamp_integral($signed({7'd0, integral_q}) - integral_step);
    assign code_first     = code_of(integral_first - proportional);

    // Decide a hop
    logic up;
    logic down;
    always_comb begin
        up   = 1'b0;
        down = 1'b0;
        if (hop_force_up)   up   = 1'b1;
        if (hop_force_down) down = 1'b1;
        if (hop_saturated) begin
            if (code_first >= FINE_TOP) up   = 1'b1;
            if (code_first <= 12'sd0)   down = 1'b1;
        end
        if (hop_drift) begin
            if (code_first > UP_AT)   up   = 1'b1;
            if (code_first < DOWN_AT) down = 1'b1;
        end
        if (band_q == 6'd63) up   = 1'b0;
        if (band_q == 6'd0)  down = 1'b0;
        if (up && down) begin
            up   = 1'b0;
            down = 1'b0;
        end
    end

    // Apply the offset in the same cycle
    // The offset counts 1/256 LSB.
    logic signed [31:0] offset_step;
    logic signed [31:0] integral_next;
    logic [5:0]         band_next;
    assign offset_step = $signed({6'd0, hop_offset, 10'd0});
    always_comb begin
        integral_next = integral_first;
        band_next     = band_q;
        if (up) begin
            integral_next = clamp_integral(integral_first - offset_step);
            band_next     = band_q + 6'd1;
        end else if (down) begin
            integral_next = clamp_integral(integral_first + offset_step);
            band_next     = band_q - 6'd1;
        end
    end

    // Saturate the new code
    logic [6:0] fine_plain_next;
    assign fine_plain_next = saturate_fine(code_of(integral_next - proportional));

    // Dither the fraction with a first-order sigma-delta
    // The modulator takes the value without the integrator's half-LSB bias, so
    // the mean code equals the value, and it holds its residue on a rail so
    // that the code there is exactly 0 or 96.
    logic signed [31:0] value_next;
    logic [6:0]         value_code;
    logic               carry;
    logic [17:0]        residue_sum;
    logic [6:0]         fine_dithered;
    logic [17:0]        residue_next;
    assign value_next           = integral_next - proportional - HALF_LSB;
    assign value_code           = 7'(code_of(value_next));
    assign {carry, residue_sum} = {1'b0, residue_q} + {1'b0, value_next[17:0]};
    always_comb begin
        fine_dithered = value_code + {6'd0, carry};
        residue_next  = residue_sum;
        if (value_next < 32'sd0) begin
            fine_dithered = 7'd0;
            residue_next  = residue_q;
        end else if (code_of(value_next) >= FINE_TOP) begin
            fine_dithered = FINE_TOP[6:0];
            residue_next  = residue_q;
        end
    end

    logic [6:0] fine_next;
    assign fine_next = dither ? fine_dithered : fine_plain_next;

    // Choose the next codes
    logic [5:0]  band_new;
    logic [6:0]  fine_new;
    logic [6:0]  fine_plain_new;
    logic [24:0] integral_new;
    logic [17:0] residue_new;
    always_comb begin
        band_new       = band_q;
        fine_new       = fine_q;
        fine_plain_new = fine_plain_q;
        integral_new   = integral_q;
        residue_new    = residue_q;
        if (load) begin
            band_new       = band_load;
            fine_new       = fine_load;
            fine_plain_new = fine_load;
            integral_new   = {fine_load, 18'h20000};
            residue_new    = 18'd0;
        end else if (run) begin
            band_new       = band_next;
            fine_new       = fine_next;
            fine_plain_new = fine_plain_next;
            integral_new   = 25'(integral_next);
            residue_new    = dither ? residue_next : 18'd0;
        end
    end

    // Decode the thermometers
    function automatic logic [95:0] fine_thermometer(input logic [6:0] code);
        for (int k = 0; k < 96; k++) fine_thermometer[k] = (code > 7'(k));
    endfunction

    function automatic logic [6:0] coarse_thermometer(input logic [2:0] code);
        for (int k = 0; k < 7; k++) coarse_thermometer[k] = (code > 3'(k));
    endfunction

    // Register codes and lines
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band_q       <= 6'd32;
            fine_q       <= 7'd48;
            fine_plain_q <= 7'd48;
            integral_q   <= {7'd48, 18'h20000};
            residue_q    <= 18'd0;
            mt_q         <= 7'b0001111;
            fine_lines_q <= {48'd0, {48{1'b1}}};
            hopped_up    <= 1'b0;
            hopped_down  <= 1'b0;
            seeded       <= 1'b0;
        end else begin
            band_q       <= band_new;
            fine_q       <= fine_new;
            fine_plain_q <= fine_plain_new;
            integral_q   <= integral_new;
            residue_q    <= residue_new;
            mt_q         <= coarse_thermometer(band_new[5:3]);
            fine_lines_q <= fine_thermometer(fine_new);
            hopped_up    <= run && !load && up;
            hopped_down  <= run && !load && down;
            seeded       <= seeded || load;
        end
    end

    // Show the initial codes until the first load
    // The initial codes come from static tie-offs and registers, so the
    // lines are defined while reset is held, before any clock edge.
    logic loaded;
    assign loaded     = seeded && !hold;
    assign band       = loaded ? band_q       : band_initial;
    assign fine       = loaded ? fine_q       : fine_initial;
    assign fine_plain = loaded ? fine_plain_q : fine_initial;
    assign mt         = loaded ? mt_q         : coarse_thermometer(band_initial[5:3]);
    assign lb         = band[2:0];
    assign fine_lines = loaded ? fine_lines_q : fine_thermometer(fine_initial);

endmodule

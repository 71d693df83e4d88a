// Counter excess and integer phase

module sitad_count (
    input  logic [3:0]        state_now,
    input  logic [3:0]        state_last,
    input  logic              toggle_now,
    input  logic              toggle_last,
    input  logic [3:0]        divide_m,
    input  logic [3:0]        lock_state_offset,
    input  logic [7:0]        ck2_period,
    output logic signed [5:0] excess,
    output logic signed [4:0] phase,
    output logic signed [4:0] phase_error,
    output logic              still
);

    logic signed [5:0] difference;
    logic signed [5:0] modulus;
    logic signed [5:0] half;
    logic              toggled;

    assign modulus    = $signed({2'b00, divide_m});
    assign half       = $signed({3'b000, divide_m[3:1]});
    assign difference = $signed({2'b00, state_last}) - $signed({2'b00, state_now});
    assign toggled    = toggle_now ^ toggle_last;
    assign still      = !toggled && (difference == 6'sd0);

    // Count excess over M
    always_comb begin
        if (toggled)                  excess = difference;
        else if (difference > 6'sd0)  excess = difference - modulus;
        else if (difference < 6'sd0)  excess = difference + modulus;
        else                          excess = 6'sd0;
    end

    // Wrap the phase into -M/2..M/2
    logic signed [5:0] wrapped;
    always_comb begin
        wrapped = $signed({2'b00, state_now}) + $signed({2'b00, lock_state_offset}) - modulus;
        if (wrapped > half)  wrapped = wrapped - modulus;
        if (wrapped > half)  wrapped = wrapped - modulus;
        if (wrapped < -half) wrapped = wrapped + modulus;
        if (wrapped < -half) wrapped = wrapped + modulus;
    end
    assign phase = wrapped[4:0];

    // Scale to TDC steps and clip
    // The scale is not set per corner or measured. Any scale of 8 or more takes
    // one ck2 period to the clip, and a ck2 period is 20 to 44 TDC steps over
    // the corners, so the reset value of 31 serves every corner.
    // Clipping the scale at 8 first gives the same result from a small product,
    // which keeps the path from the late captures short.
    logic [4:0] phase_size;
    logic [3:0] scale;
    logic [8:0] product;
    logic [3:0] clipped;
    assign phase_size = phase[4] ? 5'(-phase) : 5'(phase);
    assign scale      = (ck2_period > 8'd8) ? 4'd8 : ck2_period[3:0];
    assign product    = phase_size * scale;
    assign clipped    = (product > 9'd8) ? 4'd8 : product[3:0];
    assign phase_error = phase[4] ? -$signed({1'b0, clipped}) : $signed({1'b0, clipped});

endmodule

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
    logic              toggled;

    assign modulus    = $signed({2'b00, divide_m});
    assign difference = $signed({2'b00, state_last}) - $signed({2'b00, state_now});
    assign toggled    = toggle_now ^ toggle_last;
    assign still      = !toggled && (difference == 6'sd0);

    // Count excess over M
    // A state that moved without a divided edge counted M more or fewer ck2 edges.
    logic signed [5:0] correction;
    always_comb begin
        if (toggled || difference == 6'sd0) correction = 6'sd0;
        else if (difference < 6'sd0)        correction = modulus;
        else                                correction = -modulus;
    end
    assign excess = difference + correction;

    // Wrap the phase into -M/2..M/2
    // M is 11 to 14, so the state plus the offset (0 to 30) lies within three
    // periods, and the count of whole periods follows from three thresholds.
    logic [4:0] position;
    logic [5:0] first_edge;
    logic [5:0] second_edge;
    logic [5:0] third_edge;
    logic [5:0] wrap;
    assign position = {1'b0, state_now} + {1'b0, lock_state_offset};
    always_comb begin
        case (divide_m)
            4'd11:   {first_edge, second_edge, third_edge} = {6'd6, 6'd16, 6'd27};
            4'd12:   {first_edge, second_edge, third_edge} = {6'd6, 6'd18, 6'd30};
            4'd14:   {first_edge, second_edge, third_edge} = {6'd7, 6'd21, 6'd35};
            default: {first_edge, second_edge, third_edge} = {6'd7, 6'd19, 6'd32};
        endcase
        if ({1'b0, position} > third_edge)       wrap = {1'b0, divide_m, 1'b0} + {2'b00, divide_m};
        else if ({1'b0, position} > second_edge) wrap = {1'b0, divide_m, 1'b0};
        else if ({1'b0, position} >= first_edge) wrap = {2'b00, divide_m};
        else                                     wrap = 6'd0;
    end
    assign phase = 5'($signed({1'b0, position}) - $signed(wrap));

    // Scale to TDC steps and clip
    // The scale is not set per corner or measured. Any scale of 8 or more takes
    // one ck2 period to the clip, and a ck2 period is 20 to 44 TDC steps over
    // the corners, so the reset value of 31 serves every corner.
    // Clipping the scale at 8 first gives the same result from a small product,
    // which keeps the path from the late captures short.
    logic [2:0] phase_size;
    logic [3:0] scale;
    logic [6:0] product;
    logic [3:0] clipped;
    assign phase_size  = phase[4] ? 3'(-phase) : phase[2:0];
    assign scale       = (ck2_period > 8'd8) ? 4'd8 : ck2_period[3:0];
    assign product     = phase_size * scale;
    assign clipped     = (product > 7'd8) ? 4'd8 : product[3:0];
    assign phase_error = phase[4] ? -$signed({1'b0, clipped}) : $signed({1'b0, clipped});

endmodule

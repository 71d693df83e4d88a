// Input sampling and TDC decode

module sitad_sample (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic [15:0]       tdc_q,
    input  logic [3:0]        cnt_q,
    input  logic              cnt_tg,
    output logic signed [4:0] tdc_error,
    output logic [3:0]        state_now,
    output logic [3:0]        state_last,
    output logic              toggle_now,
    output logic              toggle_last,
    output logic              history_valid
);

    logic [15:0] tdc_word;

    // Take the words as they stand
    // The TDC word and the captures settle well before the next rising edge and hold
    // until after it, so they feed the logic directly. Their budgets are in the SDC.
    assign tdc_word   = tdc_q;
    assign state_now  = cnt_q;
    assign toggle_now = cnt_tg;

    // Keep the previous sample
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state_last    <= 4'd0;
            toggle_last   <= 1'b0;
            history_valid <= 1'b0;
        end else begin
            state_last    <= state_now;
            toggle_last   <= toggle_now;
            history_valid <= 1'b1;
        end
    end

    // Count the ones
    logic [4:0] ones;
    always_comb begin
        ones = 5'd0;
        for (int k = 0; k < 16; k++) ones = ones + {4'd0, tdc_word[k]};
    end

    // Centre on code 8
    assign tdc_error = $signed(ones - 5'd8);

endmodule

// PI filter and bank codes

module sitad_pi #(
    parameter logic [6:0] DRIFT_HIGH,
    parameter logic [6:0] DRIFT_LOW,
    parameter logic [7:0] KP_RESET,
    parameter logic [7:0] KI_RESET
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
    input  logic [3:0]        divide_m,
    input  logic              hop_saturated,
    input  logic              slew,
    input  logic              hold_integral,
    input  logic              hop_drift,
    input  logic              hop_force_up,
    input  logic              hop_force_down,
    input  logic [15:0]       hop_offset,
    input  logic [12:0]       stored_step,
    input  logic              normalise,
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

    // Hold the integrator half an LSB high, so truncation rounds
    // The integrator counts 1/262144 LSB, the unit of Ki times the N scale, and
    // lies between 0.5 and 96.5 LSB.
    localparam logic [24:0] INTEGRAL_LOW  = 25'd131072;
    localparam logic [24:0] INTEGRAL_HIGH = 25'd25296896;

    logic [5:0]  band_q;
    logic [6:0]  fine_q;
    logic [6:0]  fine_plain_q;
    logic [17:0] residue_q;
    logic [17:0] second_q;
    logic        second_carry_q;
    logic [24:0] integral_q;
    logic [6:0]  mt_q;
    logic [95:0] fine_lines_q;
    logic        seeded;

    // Scale the gains by 26/N and by the band step
    // Kp counts 1/64 LSB and Ki 1/4096 LSB a step of e at N = 26 and a band step of 34 LSB,
    // so the register values hold at every N and wire load. The loop's gain follows the fine
    // LSB, which the wire load moves while the band step in hertz stays, so the band step in
    // LSB over 34 restores the gain. The N scale counts 1/64 and is 76, 69, 64 and 59 at
    // N = 22, 24, 26 and 28, which is 64 plus 12, 5, 0 and -5, one multiple of 64 and one sum.
    function automatic logic [14:0] scale_n(input logic [7:0] value, input logic [3:0] m);
        logic [11:0] part;
        logic        minus;
        part  = {2'd0, value, 2'd0} + ((m == 4'd11) ? {1'b0, value, 3'd0} : {4'd0, value});
        if (m != 4'd11 && m != 4'd12 && m != 4'd14) part = 12'd0;
        minus = (m == 4'd14);
        return {1'b0, value, 6'd0} + ({3'd0, part} ^ {15{minus}}) + {14'd0, minus};
    endfunction

    // Take the step ratio in 1/64
    // The stored step comes in 1/32 LSB, so the ratio is the step over 17, rounded. Fifteen
    // times the step plus a 256th of that, over 256, gives it exactly for every step up to
    // 255 LSB. The ratio is held between 1/2 and 2, so a broken measurement can neither open
    // the loop nor double its gain again. With the scale off it is 1.
    localparam logic [8:0] RATIO_LOW  = 9'd32;
    localparam logic [8:0] RATIO_HIGH = 9'd128;

    function automatic logic [8:0] ratio_of(input logic [12:0] value);
        logic [16:0] fifteen;
        fifteen = {value, 4'd0} - {4'd0, value};
        return 9'((fifteen + {8'd0, fifteen[16:8]} + 17'd128) >> 8);
    endfunction

    logic [8:0]  ratio_raw;
    logic [7:0]  ratio;
    logic [14:0] gain_factor;
    assign ratio_raw   = ratio_of(stored_step);
    assign ratio       = !normalise                ? 8'd64
                       : (ratio_raw < RATIO_LOW)   ? RATIO_LOW[7:0]
                       : (ratio_raw > RATIO_HIGH)  ? RATIO_HIGH[7:0]
                       :                             ratio_raw[7:0];
    assign gain_factor = scale_n(ratio, divide_m);

    // Multiply each gain by the factor one bit a cycle
    // Kp's eight bits take cycles 0 to 7 and Ki's cycles 8 to 15, lowest bit first, each adding
    // four times the factor and halving, which leaves the product over 64 exactly. One adder
    // serves both, and the multiplier stays out of the loop's path. A change of Kp or Ki, N or
    // the band step reaches both products within 24 cycles, and a pass that it meets halfway
    // gives a product between the old and the new. Reset loads the products for the reset
    // gains at N = 26 and a 34 LSB step, so a fast start has them from its first cycle.
    function automatic logic [15:0] half_sum(input logic [15:0] base, input logic [14:0] factor,
                                             input logic add);
        return 16'(({1'b0, base} + (add ? {factor, 2'd0} : 17'd0)) >> 1);
    endfunction

    logic [3:0]  product_bit;
    logic [6:0]  gain_rest;
    logic [15:0] partial;
    logic [7:0]  gain_now;
    logic        first_bit;
    logic [15:0] partial_next;
    logic [14:0] product;
    logic [14:0] kp_scaled;
    logic [14:0] ki_scaled;
    assign gain_now     = product_bit[3] ? ki : kp;
    assign first_bit    = (product_bit[2:0] == 3'd0);
    assign partial_next = half_sum(first_bit ? 16'd0 : partial, gain_factor,
                                   first_bit ? gain_now[0] : gain_rest[0]);
    assign product      = partial_next[15] ? '1 : partial_next[14:0];

    always_ff @(posedge clk_ref) begin
        partial   <= partial_next;
        gain_rest <= first_bit ? gain_now[7:1] : {1'b0, gain_rest[6:1]};
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            product_bit <= 4'd0;
            kp_scaled   <= {1'b0, KP_RESET, 6'd0};
            ki_scaled   <= {1'b0, KI_RESET, 6'd0};
        end else begin
            product_bit <= product_bit + 4'd1;
            if (product_bit == 4'd7)  kp_scaled <= product;
            if (product_bit == 4'd15) ki_scaled <= product;
        end
    end

    // Split the error into sign and size
    // The error is the TDC's, clipped to -8..8, so a size of 8 has no lower bits.
    logic       negative;
    logic [3:0] size;
    assign negative = error[4];
    assign size     = negative ? 4'(-error) : error[3:0];

    // Multiply a gain by the size
    // A size of 0 to 8 is one of 0, 4 and 8 plus or minus one of 0, 1 and 2,
    // so the product takes one adder.
    function automatic logic [17:0] times_size(input logic [3:0] factor, input logic [14:0] gain);
        logic [17:0] major;
        logic [17:0] minor;
        logic        minus;
        case (factor)
            4'd0, 4'd1, 4'd2: major = 18'd0;
            4'd3, 4'd4, 4'd5: major = {1'b0, gain, 2'd0};
            default:          major = {gain, 3'd0};
        endcase
        case (factor)
            4'd1, 4'd3, 4'd5, 4'd7: minor = {3'd0, gain};
            4'd2, 4'd6:             minor = {2'd0, gain, 1'b0};
            default:                minor = 18'd0;
        endcase
        minus = (factor == 4'd3) || (factor == 4'd6) || (factor == 4'd7);
        return major + (minor ^ {18{minus}}) + {17'd0, minus};
    endfunction

    // Take the proportional term off a value
    // The term is inverted and the carry set for a positive error, and added as
    // it is for a negative one, so one adder serves both signs.
    function automatic logic [20:0] less_proportional(input logic [18:0] base, input logic [18:0] term,
                                                      input logic negative_error);
        return {2'b00, base} + ({2'b00, term} ^ {21{!negative_error}}) + {20'd0, !negative_error};
    endfunction

    // Hold a sum inside the integrator's range
    // A sum that took a term off can only pass the lower limit, and one that
    // added a term only the upper limit, so each checks one.
    function automatic logic [24:0] floor_integral(input logic signed [26:0] value);
        return (value < $signed({2'b00, INTEGRAL_LOW})) ? INTEGRAL_LOW : 25'(value);
    endfunction

    function automatic logic [24:0] ceiling_integral(input logic signed [26:0] value);
        return (value > $signed({2'b00, INTEGRAL_HIGH})) ? INTEGRAL_HIGH : 25'(value);
    endfunction

    // Update the integrator unless held
    // Ki is raised 16 times for acquisition. The step counts 1/262144 LSB, and a
    // held integrator takes a step of zero.
    logic [17:0]        ki_product;
    logic [21:0]        integral_step;
    logic signed [26:0] integral_sum;
    logic [24:0]        integral_first;
    assign ki_product     = times_size(hold_integral ? 4'd0 : size, ki_scaled);
    assign integral_step  = acquire ? {ki_product, 4'd0} : {4'd0, ki_product};
    assign integral_sum   = $signed({2'b00, integral_q})
                          + $signed({5'd0, integral_step} ^ {27{!negative}})
                          + $signed({26'd0, !negative});
    assign integral_first = negative ? ceiling_integral(integral_sum) : floor_integral(integral_sum);

    // Form the proportional term in 1/4096 LSB
    // Kp is raised 4 times for acquisition and 16 times for slewing. A term of 128 LSB or
    // more takes every code to a rail from anywhere in the integrator's range, so it is
    // clipped there and the sums below stay narrow.
    logic [17:0] kp_product;
    logic [21:0] proportional_wide;
    logic [18:0] proportional;
    assign kp_product        = times_size(size, kp_scaled);
    assign proportional_wide = slew    ? {kp_product, 4'd0}
                             : acquire ? {2'd0, kp_product, 2'd0}
                             :           {4'd0, kp_product};
    assign proportional      = (proportional_wide[21:19] != 3'd0) ? '1 : proportional_wide[18:0];

    // Decide a hop on the code before the offset
    // The code is the integer part of the sum, in -256..255.
    function automatic logic signed [8:0] whole_of(input logic [20:0] sum);
        return 9'($signed(sum) >>> 12);
    endfunction

    logic signed [8:0] code_first;
    assign code_first = whole_of(less_proportional(integral_first[24:6], proportional, negative));

    logic up;
    logic down;
    always_comb begin
        up   = 1'b0;
        down = 1'b0;
        if (hop_force_up)   up   = 1'b1;
        if (hop_force_down) down = 1'b1;
        if (hop_saturated) begin
            if (code_first >= 9'sd96) up   = 1'b1;
            if (code_first <= 9'sd0)  down = 1'b1;
        end
        if (hop_drift) begin
            if (code_first > $signed({2'b00, DRIFT_HIGH})) up   = 1'b1;
            if (code_first < $signed({2'b00, DRIFT_LOW}))  down = 1'b1;
        end
        if (band_q == 6'd63) up   = 1'b0;
        if (band_q == 6'd0)  down = 1'b0;
        if (up && down) begin
            up   = 1'b0;
            down = 1'b0;
        end
    end

    // Apply the offset in the same cycle
    // The offset counts 1/256 LSB, and one of 128 LSB or more takes the integrator
    // to its limit from anywhere, so it is clipped there. Both sums are formed
    // beside the hop decision, which keeps the decision off their path.
    logic [14:0]        offset;
    logic signed [16:0] offset_less;
    logic signed [16:0] offset_more;
    logic [24:0]        integral_up;
    logic [24:0]        integral_down;
    logic [24:0]        integral_next;
    logic [5:0]         band_next;
    assign offset        = hop_offset[15] ? '1 : hop_offset[14:0];
    assign offset_less   = $signed({2'b00, integral_first[24:10]}) - $signed({2'b00, offset});
    assign offset_more   = $signed({2'b00, integral_first[24:10]}) + $signed({2'b00, offset});
    assign integral_up   = floor_integral({offset_less, integral_first[9:0]});
    assign integral_down = ceiling_integral({offset_more, integral_first[9:0]});
    always_comb begin
        integral_next = integral_first;
        band_next     = band_q;
        if (up) begin
            integral_next = integral_up;
            band_next     = band_q + 6'd1;
        end else if (down) begin
            integral_next = integral_down;
            band_next     = band_q - 6'd1;
        end
    end

    // Form the new value and its plain code
    // The value's integer part and the top bit of its fraction give both codes.
    logic [20:0]       value_sum;
    logic signed [8:0] whole;
    logic              upper_half;
    logic [6:0]        fine_plain_next;
    assign value_sum       = less_proportional(integral_next[24:6], proportional, negative);
    assign whole           = $signed(value_sum[20:12]);
    assign upper_half      = value_sum[11];
    assign fine_plain_next = (whole < 9'sd0)  ? 7'd0
                           : (whole > 9'sd96) ? 7'd96
                           :                    whole[6:0];

    // Dither the fraction with a second-order sigma-delta
    // The first stage takes the value without the integrator's half-LSB bias, so
    // the mean code equals the value, and it holds its residue on a rail so
    // that the code there is exactly 0 or 96. Taking the half LSB off moves
    // the integer part down by one when the fraction's top bit is clear.
    logic [17:0] fraction;
    logic        carry;
    logic [17:0] residue_sum;
    logic        below;
    logic        above;
    logic        step_down;
    logic        step_up;
    logic        second_carry;
    logic [17:0] second_sum;
    logic        inner;
    logic        second_up;
    logic        second_down;
    logic [2:0]  adjust;
    logic [6:0]  fine_stepped;
    logic [6:0]  fine_dithered;
    logic [17:0] residue_next;
    assign fraction             = {!upper_half, value_sum[10:0], integral_next[5:0]};
    assign {carry, residue_sum} = {1'b0, residue_q} + {1'b0, fraction};
    assign below                = (whole < 9'sd0)  || (whole == 9'sd0  && !upper_half);
    assign above                = (whole > 9'sd96) || (whole == 9'sd96 && upper_half);
    assign step_down            = !upper_half && !carry;
    assign step_up              = upper_half && carry;

    // Add the second stage
    // It accumulates the first stage's registered residue, which keeps its adder off the
    // code's path and still shapes the quantization of both stages twice. Its carry goes in
    // with its last carry taken off, so its steps sum to at most one LSB over any span. It
    // runs with the integer part from 2 to 94, where its extra step keeps the code inside
    // the bank, and holds elsewhere, so the rails keep their exact codes. It also holds at
    // the acquisition gains, which include the boost after a hop, because its wider phase
    // excursion took the hop error with a stored offset 2 LSB off from 0.21 to 0.25 UI.
    assign {second_carry, second_sum} = {1'b0, second_q} + {1'b0, residue_q};
    assign inner        = !acquire && (whole >= 9'sd2) && (whole <= 9'sd94);
    assign second_up    = inner && second_carry && !second_carry_q;
    assign second_down  = inner && !second_carry && second_carry_q;
    assign adjust       = {2'd0, step_up} - {2'd0, step_down} + {2'd0, second_up}
                        - {2'd0, second_down};
    assign fine_stepped = whole[6:0] + {{4{adjust[2]}}, adjust};
    always_comb begin
        fine_dithered = fine_stepped;
        residue_next  = residue_sum;
        if (below) begin
            fine_dithered = 7'd0;
            residue_next  = residue_q;
        end else if (above) begin
            fine_dithered = 7'd96;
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
    logic [17:0] second_new;
    logic        second_carry_new;
    always_comb begin
        band_new         = band_q;
        fine_new         = fine_q;
        fine_plain_new   = fine_plain_q;
        integral_new     = integral_q;
        residue_new      = residue_q;
        second_new       = second_q;
        second_carry_new = second_carry_q;
        if (load) begin
            band_new         = band_load;
            fine_new         = fine_load;
            fine_plain_new   = fine_load;
            integral_new     = {fine_load, 18'h20000};
            residue_new      = 18'd0;
            second_new       = 18'd0;
            second_carry_new = 1'b0;
        end else if (run) begin
            band_new         = band_next;
            fine_new         = fine_next;
            fine_plain_new   = fine_plain_next;
            integral_new     = integral_next;
            residue_new      = dither ? residue_next : 18'd0;
            if (!dither) begin
                second_new       = 18'd0;
                second_carry_new = 1'b0;
            end else if (inner) begin
                second_new       = second_sum;
                second_carry_new = second_carry;
            end
        end
    end

    // Decode the thermometers
    function automatic logic [95:0] fine_thermometer(input logic [6:0] code);
        for (int k = 0; k < 96; k++) fine_thermometer[k] = (code > 7'(k));
    endfunction

    function automatic logic [6:0] coarse_thermometer(input logic [2:0] code);
        for (int k = 0; k < 7; k++) coarse_thermometer[k] = (code > 3'(k));
    endfunction

    // Register the lines
    // The line registers take no reset. Every edge loads them from the next codes, and the
    // outputs show them only after the first load, whose edge has loaded them too, so a
    // reset value would never be seen. ASAP7 has no flop with a reset alone, and each reset
    // flop takes one with set and reset and a tie cell for the unused set.
    always_ff @(posedge clk_ref) begin
        mt_q         <= coarse_thermometer(band_new[5:3]);
        fine_lines_q <= fine_thermometer(fine_new);
    end

    // Register the codes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band_q         <= 6'd32;
            fine_q         <= 7'd48;
            fine_plain_q   <= 7'd48;
            integral_q     <= {7'd48, 18'h20000};
            residue_q      <= 18'd0;
            second_q       <= 18'd0;
            second_carry_q <= 1'b0;
            hopped_up      <= 1'b0;
            hopped_down    <= 1'b0;
            seeded         <= 1'b0;
        end else begin
            band_q         <= band_new;
            fine_q         <= fine_new;
            fine_plain_q   <= fine_plain_new;
            integral_q     <= integral_new;
            residue_q      <= residue_new;
            second_q       <= second_new;
            second_carry_q <= second_carry_new;
            hopped_up      <= run && !load && up;
            hopped_down    <= run && !load && down;
            seeded         <= seeded || load;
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

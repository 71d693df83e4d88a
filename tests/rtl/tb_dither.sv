// Fine-code dither test

`timescale 1ps/1ps

module tb_dither;

    logic              clk_ref = 1'b0;
    logic              rst_n   = 1'b0;
    logic              hold    = 1'b0;
    logic              load    = 1'b0;
    logic [5:0]        band_load    = 6'd20;
    logic [6:0]        fine_load    = 7'd50;
    logic [5:0]        band_initial = 6'd32;
    logic [6:0]        fine_initial = 7'd48;
    logic              run     = 1'b0;
    logic              acquire = 1'b0;
    logic signed [4:0] error   = 5'sd0;
    logic [7:0]        kp      = 8'd0;
    logic [7:0]        ki      = 8'd16;
    logic [3:0]        divide_m   = 4'd13;
    logic              hop_saturated  = 1'b0;
    logic              slew           = 1'b0;
    logic              hold_integral  = 1'b0;
    logic              hop_drift      = 1'b0;
    logic              hop_force_up   = 1'b0;
    logic              hop_force_down = 1'b0;
    logic [15:0]       hop_offset     = {8'd38, 8'd0};
    logic [12:0]       stored_step    = 13'd1088;
    logic              normalise      = 1'b1;
    logic              dither         = 1'b1;
    logic [5:0]        band;
    logic [6:0]        fine;
    logic [6:0]        fine_plain;
    logic              hopped_up;
    logic              hopped_down;
    logic [6:0]        mt;
    logic [2:0]        lb;
    logic [95:0]       fine_lines;

    sitad_pi #(.DRIFT_HIGH(7'd84), .DRIFT_LOW(7'd12), .KP_RESET(8'd0), .KI_RESET(8'd16)) dut (.*);

    int checks = 0;

    always #2000 clk_ref = ~clk_ref;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            $display("FAIL %s", message);
            $fatal(1, "testbench stopped on the first failure");
        end
    endtask

    task automatic step();
        @(posedge clk_ref);
        #100;
    endtask

    // Load a code, then walk the integrator up by 16/4096 LSB a cycle
    // The gain products take up to 24 cycles to follow a new Kp, so the checks that use
    // one wait that long after setting it.
    // With Kp 0 and e = -1 each cycle adds Ki = 16/4096, so the value is the
    // loaded code plus ticks * 16/4096 once the integrator is held.
    task automatic place(input logic [6:0] code, input int ticks);
        hold_integral = 1'b0;
        run   = 1'b0;
        load  = 1'b1;
        fine_load = code;
        step();
        load  = 1'b0;
        run   = 1'b1;
        error = -5'sd1;
        repeat (ticks) step();
        error = 5'sd0;
        hold_integral = 1'b1;
    endtask

    // Sum the applied code and note its extremes
    int total;
    int lowest;
    int highest;
    task automatic collect(input int cycles);
        total   = 0;
        lowest  = 127;
        highest = -1;
        repeat (cycles) begin
            step();
            total += int'(fine);
            if (int'(fine) < lowest)  lowest  = int'(fine);
            if (int'(fine) > highest) highest = int'(fine);
        end
    endtask

    // Check the mean code over 4096 cycles, in 1/4096 LSB
    // The first stage on a held value repeats every 4096 cycles, so its sum is the value
    // times 4096 whatever residue it starts from. The second stage's steps add at most one
    // LSB either way, and it holds near the rails, so there the sum is exact.
    task automatic expect_mean(input int expected_total, input int slack, input int low, input int high,
                               input string what);
        collect(4096);
        check(total >= expected_total - slack && total <= expected_total + slack,
              $sformatf("%s: sum of 4096 codes %0d, expected %0d within %0d (mean %0.4f)", what, total,
                        expected_total, slack, real'(total) / 4096.0));
        check(lowest == low && highest == high,
              $sformatf("%s: codes %0d to %0d, expected %0d to %0d", what, lowest, highest, low, high));
        $display("tb_dither: %s, mean code %0.5f over 4096 cycles, codes %0d to %0d", what,
                 real'(total) / 4096.0, lowest, highest);
    endtask

    // Check the second-order shaping on a held value
    // The first sum of the code's error is the DCO's phase. Its own sum, less the slope of
    // its mean, spans about 2 LSB for a second-order modulator 1/256 LSB above a code,
    // where a first-order one spans 32 LSB.
    int shaped [4096];
    task automatic expect_shaping(input int value, input string what);
        longint phase;
        longint phase_total;
        real    mean_phase;
        real    second_sum;
        real    lowest_sum;
        real    highest_sum;
        foreach (shaped[k]) begin
            step();
            shaped[k] = int'(fine);
        end
        phase       = 0;
        phase_total = 0;
        foreach (shaped[k]) begin
            phase       += longint'(shaped[k]) * 4096 - value;
            phase_total += phase;
        end
        mean_phase  = real'(phase_total) / 4096.0;
        phase       = 0;
        second_sum  = 0.0;
        lowest_sum  = 0.0;
        highest_sum = 0.0;
        foreach (shaped[k]) begin
            phase      += longint'(shaped[k]) * 4096 - value;
            second_sum += (real'(phase) - mean_phase) / 4096.0;
            if (second_sum < lowest_sum)  lowest_sum  = second_sum;
            if (second_sum > highest_sum) highest_sum = second_sum;
        end
        check(highest_sum - lowest_sum <= 4.0,
              $sformatf("%s: second sum of the code's error spans %0.2f LSB", what,
                        highest_sum - lowest_sum));
        $display("tb_dither: %s, second sum of the code's error spans %0.2f LSB", what,
                 highest_sum - lowest_sum);
    endtask

    initial begin
        #1;
        step();
        rst_n = 1'b1;
        step();

        // Known answers from held fractions
        $display("tb_dither: held fractions");
        place(7'd50, 80);
        expect_mean(4096 * 50 + 1280, 1, 49, 52, "50 + 1280/4096");
        place(7'd50, 192);
        expect_mean(4096 * 50 + 3072, 1, 49, 52, "50 + 3072/4096");
        place(7'd50, 0);
        expect_mean(4096 * 50, 1, 50, 50, "50 exactly");

        // Short windows keep the mean within two LSB in total
        place(7'd50, 80);
        for (int window = 0; window < 8; window++) begin
            collect(32);
            check(total >= 32 * 50 + 8 && total <= 32 * 50 + 12,
                  $sformatf("32-cycle sum %0d within two LSB of 32 * 50.3125", total));
        end

        // Shape the quantization twice
        $display("tb_dither: second-order shaping");
        place(7'd50, 1);
        expect_shaping(4096 * 50 + 16, "50 + 16/4096");
        place(7'd50, 3);
        expect_shaping(4096 * 50 + 48, "50 + 48/4096");

        // Hold the second stage at the acquisition gains
        $display("tb_dither: acquisition gains");
        place(7'd50, 80);
        acquire = 1'b1;
        expect_mean(4096 * 50 + 1280, 0, 50, 51, "50 + 1280/4096 at the acquisition gains");
        acquire = 1'b0;

        // The proportional term is dithered with the integrator
        $display("tb_dither: held integrator, Kp 23/64 and e = -3");
        place(7'd50, 0);
        kp    = 8'd23;
        repeat (24) step();
        error = -5'sd3;
        expect_mean(4096 * 51 + 320, 1, 50, 53, "50 + 69/64");
        error = 5'sd0;
        kp    = 8'd0;

        // Dither off gives the plain rounded code
        $display("tb_dither: dither off");
        dither = 1'b0;
        place(7'd50, 80);
        expect_mean(4096 * 50, 0, 50, 50, "plain 50 + 1280/4096");
        place(7'd50, 192);
        expect_mean(4096 * 51, 0, 51, 51, "plain 50 + 3072/4096");
        dither = 1'b1;
        step();
        check(fine == 7'd50 || fine == 7'd51, $sformatf("dither back on gives 50 or 51 (read %0d)", fine));
        collect(4095);
        check(lowest == 49 && highest == 52, "dither back on moves between 49 and 52");

        // Rails
        $display("tb_dither: rails");
        place(7'd95, 192);
        expect_mean(4096 * 95 + 3072, 0, 95, 96, "95 + 3072/4096");
        place(7'd96, 0);
        expect_mean(4096 * 96, 0, 96, 96, "96 exactly");
        place(7'd95, 400);
        expect_mean(4096 * 96, 0, 96, 96, "integrator clamped at the top");
        kp    = 8'd64;
        repeat (24) step();
        error = -5'sd4;
        expect_mean(4096 * 96, 0, 96, 96, "4 LSB past the top");
        error = 5'sd0;
        kp    = 8'd0;
        place(7'd0, 64);
        expect_mean(1024, 0, 0, 1, "0 + 1024/4096");
        place(7'd0, 0);
        expect_mean(0, 0, 0, 0, "0 exactly");
        place(7'd0, 64);
        kp    = 8'd64;
        repeat (24) step();
        error = 5'sd2;
        expect_mean(0, 0, 0, 0, "2 LSB below the bottom");
        error = 5'sd0;
        kp    = 8'd0;
        repeat (24) step();

        // Drift hops follow the plain code
        $display("tb_dither: drift hops on the plain code");
        hop_drift = 1'b1;
        place(7'd84, 112);
        for (int k = 0; k < 400; k++) begin
            step();
            check(!hopped_up && band == 6'd20, $sformatf("no hop at 84 + 1792/4096 (cycle %0d)", k));
        end
        collect(4096);
        check(highest == 86 && fine_plain == 7'd84, "the dithered code shows 86 with the plain code at 84");
        hold_integral = 1'b0;
        error = -5'sd1;
        for (int k = 1; k <= 16; k++) begin
            step();
            check(hopped_up == (k == 16), $sformatf("hop on the 16th cycle to 84.5 only (cycle %0d)", k));
        end
        check(band == 6'd21, $sformatf("band 21 after the hop (read %0d)", band));
        error = 5'sd0;
        hop_drift = 1'b0;

        $display("PASS tb_dither (%0d checks)", checks);
        $finish;
    end

endmodule

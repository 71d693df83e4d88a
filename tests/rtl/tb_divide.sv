// Search offset and reach test

`timescale 1ps/1ps

module tb_divide;

    logic              clk_ref        = 1'b0;
    logic              rst_n          = 1'b0;
    logic              restart        = 1'b0;
    logic              fast_start     = 1'b0;
    logic [5:0]        preset_band    = 6'd0;
    logic [6:0]        preset_fine    = 7'd0;
    logic [7:0]        lock_window    = 8'd2;
    logic [7:0]        hop_nominal    = 8'd34;
    logic [7:0]        hop_boost      = 8'd64;
    logic signed [4:0] tdc_error      = 5'sd0;
    logic signed [5:0] excess         = 6'sd0;
    logic signed [4:0] phase          = 5'sd0;
    logic signed [4:0] phase_error    = 5'sd0;
    logic              still          = 1'b0;
    logic              history_valid  = 1'b1;
    logic [5:0]        band           = 6'd32;
    logic [6:0]        fine           = 7'd48;
    logic [6:0]        fine_plain     = 7'd48;
    logic              hopped_up      = 1'b0;
    logic              hopped_down    = 1'b0;

    logic              load;
    logic [5:0]        band_load;
    logic [6:0]        fine_load;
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
    logic [2:0]        state;
    logic              lock;
    logic              cal_fail;
    logic [7:0]        hop_measured;
    logic [12:0]       stored_step;
    logic signed [4:0] tdc_error_last;

    sitad_seq #(.HOP_NOMINAL_RESET(8'd34)) dut (.*);

    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] FAIL    = 3'd5;

    int checks = 0;
    int failed_cases = 0;
    int divided_cases = 0;

    always #2000 clk_ref = ~clk_ref;

    // Take the loads as the PI filter does
    always @(posedge clk_ref) begin
        if (load) begin
            band       <= band_load;
            fine       <= fine_load;
            fine_plain <= fine_load;
        end
    end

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

    // Spread a window sum over its 64 cycles, at most 15 counts a cycle
    task automatic count_window(input int total, input int cycles);
        int base;
        int rest;
        base = total / cycles;
        rest = total - base * cycles;
        for (int k = 0; k < cycles; k++) begin
            excess = 6'(base + ((k < (rest < 0 ? -rest : rest)) ? (rest < 0 ? -1 : 1) : 0));
            step();
        end
        excess = 6'sd0;
    endtask

    // Expected outcome from the count sums, with unbounded integers
    task automatic expect_end(input int first_band, input int first_sum, input int last_sum,
                              input int hop, output bit fails, output int best_band, output int code);
        int counts;
        int best;
        int size;
        int quotient;
        bit nearer;
        counts    = (first_sum - last_sum > 0) ? first_sum - last_sum : 0;
        nearer    = (first_sum < 0 ? -first_sum : first_sum) <= (last_sum < 0 ? -last_sum : last_sum);
        best      = nearer ? first_sum : last_sum;
        best_band = nearer ? first_band : first_band + 1;
        size      = best < 0 ? -best : best;
        fails     = ((best_band == 0 && best < 0) || (best_band == 63 && best > 0))
                  && size * hop > hop + 48 * (counts + 2);
        code      = 48;
        if (!fails && counts != 0) begin
            quotient = (size * hop + counts / 2) / counts;
            if (quotient > 48) quotient = 48;
            code = best > 0 ? 48 + quotient : 48 - quotient;
        end
    endtask

    // Run one search to a chosen band and two chosen comparison sums
    task automatic search(input int first_band, input int first_sum, input int last_sum, input int hop,
                          input string name);
        bit fails;
        int best_band;
        int code;
        expect_end(first_band, first_sum, last_sum, hop, fails, best_band, code);
        hop_nominal = 8'(hop);
        rst_n = 1'b0;
        excess = 6'sd0;
        step();
        rst_n = 1'b1;
        while (state != SEARCH) step();

        // Steer the approximation to the chosen band, then count the two windows
        for (int k = 0; k < 6; k++) begin
            bit fast;
            fast = (first_band == 62) ? 1'b1 : first_band[5 - k];
            repeat (4) step();
            count_window(fast ? 1 : -1, (k < 4) ? 16 : 32);
        end
        check(band == 6'(first_band), $sformatf("%s: search stops at band %0d (read %0d)", name, first_band, band));
        repeat (4) step();
        count_window(first_sum, 64);
        repeat (4) step();
        count_window(last_sum, 64);

        if (fails) begin
            check(state == FAIL && cal_fail, $sformatf("%s: fails at the comparison (state %0d)", name, state));
            failed_cases++;
        end else begin
            if (state == SEARCH) begin
                repeat (6) step();
                divided_cases++;
            end
            check(state == ACQUIRE && band == 6'(best_band) && fine == 7'(code),
                  $sformatf("%s: ACQUIRE at band %0d fine %0d (state %0d, band %0d, fine %0d)",
                            name, best_band, code, state, band, fine));
        end
    endtask

    int seed = 7;

    initial begin
        #1;
        $display("tb_divide: offsets from chosen count sums, and the reach check at both rails");

        // Largest product, and quotients about 48 and 64
        search(20, 960, -960, 255, "largest product, two bands apart");
        search(20, 900, 899, 255, "one count of step, quotient far past 64");
        search(20, 50, -14, 61, "quotient 47.6");
        search(20, 50, -14, 62, "quotient 48.4");
        search(20, 64, -1, 64, "quotient 63.0");
        search(20, 65, -1, 64, "quotient 64.0");
        search(20, -5, -5, 34, "equal sums, no step");
        search(20, 3, 40, 34, "sums in the wrong order, no step");

        // Reach at band 0: hop 48 fails once |sum| passes step + 3
        search(0, -13, -23, 48, "band 0, |sum| at step + 3");
        search(0, -14, -24, 48, "band 0, |sum| at step + 4");
        search(0, -145, -146, 1, "band 0, product equal to the limit");
        search(0, -146, -147, 1, "band 0, product one past the limit");
        search(0, -960, -960, 255, "band 0, no step");
        search(0, 10, -10, 48, "band 0, target inside");

        // Reach at band 63
        search(62, 23, 13, 48, "band 63, sum at step + 3");
        search(62, 24, 14, 48, "band 63, sum at step + 4");
        search(62, 146, 145, 1, "band 63, product equal to the limit");
        search(62, 147, 146, 1, "band 63, product one past the limit");
        search(62, 960, 900, 255, "band 63, far beyond");

        // Random sums and offsets
        for (int k = 0; k < 120; k++) begin
            int first_band;
            int first_sum;
            int last_sum;
            int hop;
            first_band = (k % 3 == 0) ? 0 : (k % 3 == 1) ? 62 : $urandom(seed) % 62;
            first_sum  = int'($urandom(seed) % 1921) - 960;
            last_sum   = int'($urandom(seed) % 1921) - 960;
            hop        = 1 + $urandom(seed) % 255;
            if (k % 4 == 0) last_sum = first_sum - int'($urandom(seed) % 80);
            if (last_sum < -960) last_sum = -960;
            search(first_band, first_sum, last_sum, hop, $sformatf("random case %0d", k));
        end
        check(failed_cases >= 10 && divided_cases >= 50,
              $sformatf("cases reach both ends (%0d failures, %0d divisions)", failed_cases, divided_cases));

        $display("tb_divide: %0d failures at the comparison, %0d divisions", failed_cases, divided_cases);
        $display("PASS tb_divide (%0d checks)", checks);
        $finish;
    end

endmodule

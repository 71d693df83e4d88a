// PI gain format test

`timescale 1ps/1ps

module tb_gains;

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
    logic [7:0]        kp      = 8'd23;
    logic [7:0]        ki      = 8'd12;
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
    logic              dither         = 1'b0;
    logic [5:0]        band;
    logic [6:0]        fine;
    logic [6:0]        fine_plain;
    logic              hopped_up;
    logic              hopped_down;
    logic [6:0]        mt;
    logic [2:0]        lb;
    logic [95:0]       fine_lines;

    sitad_pi #(.DRIFT_HIGH(7'd84), .DRIFT_LOW(7'd12), .KP_RESET(8'd23), .KI_RESET(8'd12)) dut (.*);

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

    // Wait for the gain products after a change of a gain or N
    // The products take one bit a cycle, Kp and then Ki, and a pass that a change
    // meets halfway is mixed, so 24 cycles cover the next whole pass of both.
    task automatic settle_gains();
        repeat (24) step();
    endtask

    // Load a code with the integrator at code + 0.5
    task automatic start_at(input logic [6:0] code);
        run       = 1'b0;
        load      = 1'b1;
        fine_load = code;
        step();
        load = 1'b0;
        run  = 1'b1;
    endtask

    // Count cycles of one error until the code changes
    task automatic cycles_to_leave(input logic [6:0] code, input int limit, output int count);
        count = 0;
        while (fine == code && count < limit) begin
            step();
            count++;
        end
    endtask

    int count;

    initial begin
        #1;
        step();
        rst_n = 1'b1;
        step();

        // Tracking: P = 8 * 23/64 = 2.875, each cycle takes 96/4096 from I
        $display("tb_gains: tracking gains, e = +8 from fine 50");
        start_at(7'd50);
        error = 5'sd8;
        step();
        check(fine == 7'd47, $sformatf("fine 47 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd47, 100, count);
        check(count == 26 && fine == 7'd46, $sformatf("fine 46 after 27 cycles (left 47 after %0d more)", count));

        $display("tb_gains: tracking gains, e = -8 from fine 50");
        start_at(7'd50);
        error = -5'sd8;
        step();
        check(fine == 7'd53, $sformatf("fine 53 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd53, 100, count);
        check(count == 26 && fine == 7'd54, $sformatf("fine 54 after 27 cycles (left 53 after %0d more)", count));

        // Acquisition: P = 2 * 4 * 23/64 = 2.875, each cycle takes 2 * 16 * 12/4096
        $display("tb_gains: acquisition gains, e = +2 from fine 50");
        acquire = 1'b1;
        start_at(7'd50);
        error = 5'sd2;
        step();
        check(fine == 7'd47, $sformatf("fine 47 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd47, 100, count);
        check(count == 6 && fine == 7'd46, $sformatf("fine 46 after 7 cycles (left 47 after %0d more)", count));
        acquire = 1'b0;

        // Slewing: P = 2 * 16 * 23/64 = 11.5 with the integrator held
        $display("tb_gains: slew with the integrator held");
        start_at(7'd50);
        slew          = 1'b1;
        hold_integral = 1'b1;
        error         = 5'sd2;
        step();
        check(fine == 7'd39, $sformatf("fine 39 while slewing (read %0d)", fine));
        repeat (20) step();
        check(fine == 7'd39, $sformatf("fine stays 39 with the integrator held (read %0d)", fine));
        slew          = 1'b0;
        hold_integral = 1'b0;
        error         = 5'sd0;
        step();
        check(fine == 7'd50, $sformatf("fine 50 once released (read %0d)", fine));

        $display("tb_gains: largest gains saturate the code");
        kp = 8'd255;
        ki = 8'd255;
        acquire = 1'b1;
        settle_gains();
        start_at(7'd50);
        error = -5'sd8;
        step();
        check(fine == 7'd96, $sformatf("fine 96 at the top rail (read %0d)", fine));
        error = 5'sd8;
        step();
        check(fine == 7'd0, $sformatf("fine 0 at the bottom rail (read %0d)", fine));
        acquire = 1'b0;
        kp = 8'd23;
        ki = 8'd12;
        settle_gains();

        $display("tb_gains: a drift hop moves I by the offset in the same cycle");
        hop_drift = 1'b1;
        start_at(7'd84);
        error = -5'sd2;
        step();
        check(band == 6'd21 && fine == 7'd47, $sformatf("band 21, fine 47 in the hop cycle (read %0d, %0d)", band, fine));
        check(hopped_up, "hop up flagged");
        error = 5'sd0;
        step();
        check(fine == 7'd46, $sformatf("fine 46 with the integrator at 46.5 (read %0d)", fine));
        hop_offset = {8'd38, 8'd128};
        start_at(7'd12);
        error = 5'sd2;
        step();
        check(band == 6'd19 && fine == 7'd50, $sformatf("band 19, fine 50 after a hop down by 38.5 (read %0d, %0d)", band, fine));
        check(hopped_down, "hop down flagged");
        hop_offset = {8'd38, 8'd0};
        hop_drift  = 1'b0;

        // N = 22: P = 8 * 23/64 * 76/64 = 3.414, I falls 8 * 12/4096 * 76/64 = 0.0278 a cycle
        $display("tb_gains: tracking gains scaled by 76/64 (N = 22), e = +8 from fine 50");
        divide_m   = 4'd11;
        settle_gains();
        start_at(7'd50);
        error = 5'sd8;
        step();
        check(fine == 7'd47, $sformatf("fine 47 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd47, 100, count);
        check(count == 3 && fine == 7'd46, $sformatf("fine 46 after 4 cycles (left 47 after %0d more)", count));

        $display("tb_gains: tracking gains scaled by 76/64 (N = 22), e = -8 from fine 50");
        start_at(7'd50);
        error = -5'sd8;
        step();
        check(fine == 7'd53, $sformatf("fine 53 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd53, 100, count);
        check(count == 3 && fine == 7'd54, $sformatf("fine 54 after 4 cycles (left 53 after %0d more)", count));

        // N = 22 acquisition: P = 3.414, I falls 2 * 16 * 12/4096 * 76/64 = 0.111 a cycle
        $display("tb_gains: acquisition gains scaled by 76/64 (N = 22), e = +2 from fine 50");
        acquire = 1'b1;
        start_at(7'd50);
        error = 5'sd2;
        step();
        check(fine == 7'd46, $sformatf("fine 46 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd46, 100, count);
        check(count == 9 && fine == 7'd45, $sformatf("fine 45 after 10 cycles (left 46 after %0d more)", count));
        acquire = 1'b0;

        // N = 28: P = 8 * 23/64 * 59/64 = 2.650, I falls 8 * 12/4096 * 59/64 = 0.0216 a cycle
        $display("tb_gains: tracking gains scaled by 59/64 (N = 28), e = +8 from fine 50");
        divide_m   = 4'd14;
        settle_gains();
        start_at(7'd50);
        error = 5'sd8;
        step();
        check(fine == 7'd47, $sformatf("fine 47 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd47, 100, count);
        check(count == 39 && fine == 7'd46, $sformatf("fine 46 after 40 cycles (left 47 after %0d more)", count));

        $display("tb_gains: tracking gains scaled by 59/64 (N = 28), e = -8 from fine 50");
        start_at(7'd50);
        error = -5'sd8;
        step();
        check(fine == 7'd53, $sformatf("fine 53 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd53, 100, count);
        check(count == 39 && fine == 7'd54, $sformatf("fine 54 after 40 cycles (left 53 after %0d more)", count));

        // N = 28 acquisition: P = 2.650, I falls 2 * 16 * 12/4096 * 59/64 = 0.0864 a cycle
        $display("tb_gains: acquisition gains scaled by 59/64 (N = 28), e = +2 from fine 50");
        acquire = 1'b1;
        start_at(7'd50);
        error = 5'sd2;
        step();
        check(fine == 7'd47, $sformatf("fine 47 after one cycle (read %0d)", fine));
        cycles_to_leave(7'd47, 100, count);
        check(count == 9 && fine == 7'd46, $sformatf("fine 46 after 10 cycles (left 47 after %0d more)", count));
        acquire = 1'b0;

        // Check the widest product: slew at the largest Kp and scale
        $display("tb_gains: largest slew gain at 76/64 saturates without wrapping");
        divide_m      = 4'd11;
        kp            = 8'd255;
        slew          = 1'b1;
        hold_integral = 1'b1;
        settle_gains();
        start_at(7'd50);
        error = 5'sd8;
        step();
        check(fine == 7'd0, $sformatf("fine 0 at the bottom rail (read %0d)", fine));
        error = -5'sd8;
        step();
        check(fine == 7'd96, $sformatf("fine 96 at the top rail (read %0d)", fine));
        slew          = 1'b0;
        hold_integral = 1'b0;
        kp            = 8'd23;
        divide_m      = 4'd13;
        settle_gains();

        $display("PASS tb_gains (%0d checks)", checks);
        $finish;
    end

endmodule

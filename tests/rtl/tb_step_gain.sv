// Loop gains against the stored band step

`timescale 1ps/1ps

module tb_step_gain;

    // Band step of the loop model for the search, in fine LSB
    parameter real FINE_PER_BAND = 42.0;
    parameter real TARGET_BAND   = 40.3;

`include "harness.svh"

    localparam real MODEL_FINE_HZ = 123.5e6 / FINE_PER_BAND;
`include "model_feed.svh"

    localparam real DESIGN_STEP = 34.0;
    localparam real COUNT       = 64.0;

    logic [7:0] value;
    int         lock_cycle = -1;

    // The N scale in 1/64, as the PI filter takes it
    function automatic int n_scale(input int n);
        case (n)
            22:      return 76;
            24:      return 69;
            28:      return 59;
            default: return 64;
        endcase
    endfunction

    // Check both gain products against the register gains times the N scale and a step ratio
    // The products count 1/64 of a register count, so one count is 64 of them.
    task automatic expect_gains(input int kp, input int ki, input int n, input real ratio, input string what);
        real kp_expected;
        real ki_expected;
        kp_expected = real'(kp * n_scale(n)) * ratio;
        ki_expected = real'(ki * n_scale(n)) * ratio;
        check(real'(dut.u_pi.kp_scaled) >= kp_expected - COUNT && real'(dut.u_pi.kp_scaled) <= kp_expected + COUNT,
              $sformatf("%s: Kp product %0d within one count of %0.1f", what, dut.u_pi.kp_scaled, kp_expected));
        check(real'(dut.u_pi.ki_scaled) >= ki_expected - COUNT && real'(dut.u_pi.ki_scaled) <= ki_expected + COUNT,
              $sformatf("%s: Ki product %0d within one count of %0.1f", what, dut.u_pi.ki_scaled, ki_expected));
        $display("tb_step_gain: %s, Kp %0.3f and Ki %0.3f counts, %0.4f times %0d and %0d at N = %0d", what,
                 real'(dut.u_pi.kp_scaled) / COUNT, real'(dut.u_pi.ki_scaled) / COUNT,
                 real'(dut.u_pi.kp_scaled) / real'(kp * n_scale(n)), kp, ki, n);
    endtask

    // Fast start with the offset register at a step and N written
    // The products follow within 24 cycles of the restart.
    task automatic fast_start_at(input int step, input int n);
        write_register(4'd8, 8'(step));
        write_register(4'd1, 8'd1);
        write_register(4'd0, 8'(n));
        check(state == TRACK, $sformatf("fast start in TRACK at a %0d LSB step", step));
        run_cycles(24);
        read_register(4'd10, value);
        check(value == 8'(step), $sformatf("stored step reads %0d (read %0d)", step, value));
    endtask

    // Apply e = +8 for one cycle from fine 50 and check the plain code
    // At Kp 64 and Ki 10 the proportional term is 8 LSB and the integrator moves 0.02 LSB
    // at a step ratio of 1, so the code falls to 42, 40 and 34 at ratios 1, 79/64 and 2.
    task automatic expect_first_code(input logic [6:0] code, input string what);
        check(fine_code == 7'd50 && band_code == 6'd20,
              $sformatf("%s: band 20, fine 50 before the error (read %0d, %0d)", what, band_code, fine_code));
        set_error(8);
        next_cycle();
        check(fine_code == code, $sformatf("%s: fine %0d after e = +8 (read %0d)", what, code, fine_code));
        $display("tb_step_gain: %s, fine 50 -> %0d at e = +8", what, fine_code);
        set_error(0);
    endtask

    initial begin
        // Search and lock on the loop model
        divider_model   = 1'b1;
        model.centre_hz = 26 * 250.0e6 + (TARGET_BAND - 32.0) * model.BAND_HZ;
        $display("tb_step_gain: search at N = 26, %0.0f LSB a band, target at band %0.2f",
                 FINE_PER_BAND, TARGET_BAND);
        reset_logic();
        for (int k = 0; k < 900 && lock_cycle < 0; k++) begin
            next_cycle();
            check(!cal_fail, "no calibration failure in the search");
            if (lock) lock_cycle = cycle;
        end
        check(lock_cycle > 0, "lock rises after the search");
        run_cycles(100);
        check(lock && state == TRACK, "locked in TRACK 100 cycles after lock");

        // Check the gains against the step that OFFSET stored
        read_register(4'd10, value);
        $display("tb_step_gain: lock at cycle %0d, stored step %0d LSB", lock_cycle, value);
        check(int'(value) >= int'(FINE_PER_BAND) - 1 && int'(value) <= int'(FINE_PER_BAND) + 1,
              $sformatf("stored step within 1 LSB of %0.0f (read %0d)", FINE_PER_BAND, value));
        expect_gains(20, 10, 26, real'(value) / DESIGN_STEP, $sformatf("after a search, %0d LSB stored", value));

        // Store other steps in the sequencer as a measurement would
        // No search stores 68 LSB, since the OFFSET hop from mid code would leave the fine bank,
        // so the bench writes the sequencer's register in its place.
        dut.u_seq.offset_stored = {8'd68, 8'd0};
        run_cycles(24);
        expect_gains(20, 10, 26, 2.0, "after a search, 68 LSB written to the stored step");
        dut.u_seq.offset_stored = {8'd34, 8'd0};
        run_cycles(24);
        expect_gains(20, 10, 26, 1.0, "after a search, 34 LSB written to the stored step");
        dut.u_seq.offset_stored = {8'd42, 8'd0};
        run_cycles(24);
        expect_gains(20, 10, 26, 42.0 / DESIGN_STEP, "after a search, 42 LSB written to the stored step");

        // Turn the scale off with 68 LSB stored
        dut.u_seq.offset_stored = {8'd68, 8'd0};
        write_register(4'd14, 8'd0);
        run_cycles(24);
        expect_gains(20, 10, 26, 1.0, "after a search, scale off, 68 LSB stored");
        write_register(4'd14, 8'd1);

        // Fast starts from the offset register, on the bench's own divider and TDC word
        $display("tb_step_gain: fast starts at band 20, fine 50 with the offset register filled");
        divider_model = 1'b0;
        set_error(0);
        fast_start_at(34, 26);
        expect_gains(20, 10, 26, 1.0, "fast start, 34 LSB");
        fast_start_at(42, 26);
        expect_gains(20, 10, 26, 42.0 / DESIGN_STEP, "fast start, 42 LSB");
        fast_start_at(68, 26);
        expect_gains(20, 10, 26, 2.0, "fast start, 68 LSB");
        fast_start_at(42, 22);
        expect_gains(20, 10, 22, 42.0 / DESIGN_STEP, "fast start, 42 LSB");
        fast_start_at(68, 28);
        expect_gains(20, 10, 28, 2.0, "fast start, 68 LSB");

        // Check the largest gains, where one count is a small share
        write_register(4'd4, 8'd255);
        write_register(4'd5, 8'd255);
        fast_start_at(42, 26);
        expect_gains(255, 255, 26, 42.0 / DESIGN_STEP, "fast start, 42 LSB");
        fast_start_at(68, 26);
        expect_gains(255, 255, 26, 2.0, "fast start, 68 LSB");

        // Hold the ratio between 1/2 and 2
        fast_start_at(10, 26);
        expect_gains(255, 255, 26, 0.5, "fast start, 10 LSB held at half the step");
        fast_start_at(100, 26);
        expect_gains(255, 255, 26, 2.0, "fast start, 100 LSB held at twice the step");

        // Turn the scale off
        write_register(4'd14, 8'd0);
        fast_start_at(42, 26);
        expect_gains(255, 255, 26, 1.0, "fast start, scale off, 42 LSB");
        fast_start_at(68, 22);
        expect_gains(255, 255, 22, 1.0, "fast start, scale off, 68 LSB");
        write_register(4'd14, 8'd1);

        // Check that the PI filter applies the products
        $display("tb_step_gain: proportional step at Kp 64, dither and boost off");
        dither_off();
        write_register(4'd0, 8'd26);
        write_register(4'd4, 8'd64);
        write_register(4'd5, 8'd10);
        write_register(4'd8, 8'd34);
        boost_off();
        run_cycles(24);
        expect_first_code(7'd42, "34 LSB");
        write_register(4'd8, 8'd42);
        boost_off();
        run_cycles(24);
        expect_first_code(7'd40, "42 LSB");
        write_register(4'd8, 8'd68);
        boost_off();
        run_cycles(24);
        expect_first_code(7'd34, "68 LSB");
        write_register(4'd14, 8'd0);
        boost_off();
        run_cycles(24);
        expect_first_code(7'd42, "68 LSB, scale off");

        finish_test("tb_step_gain");
    end

endmodule

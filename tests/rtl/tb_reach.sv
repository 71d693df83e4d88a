// Fine-bank reach test on a recorded band curve

`timescale 1ps/1ps

module tb_reach;

    // Targets needing fine FIRST to LAST at BAND, and the outcome every one must have
    parameter int  N           = 22;
    parameter int  BAND        = 63;
    parameter int  FIRST       = 98;
    parameter int  LAST        = 125;
    parameter int  STEP        = 3;
    parameter bit  EXPECT_LOCK = 1'b0;
    parameter real TDC_STEP_PS = 10.0;
    parameter int  CYCLES      = 1500;

`include "harness.svh"

    localparam real MODEL_FINE_HZ = 3.25e6;
`include "model_feed.svh"

    int lock_cycle;
    int fail_cycle;
    int worst_after;
    int lock_drops;
    int start_cycle;

    // Run one target from a restart
    task automatic run_target(input int needed);
        model.curve_scale = N * 250.0e6 / model.curve_hz(BAND, real'(needed));
        write_register(4'd0, 8'(N));
        start_cycle = cycle;
        lock_cycle  = -1;
        fail_cycle  = -1;
        worst_after = 0;
        lock_drops  = 0;
        for (int k = 0; k < CYCLES; k++) begin
            next_cycle();
            if (lock && lock_cycle < 0) lock_cycle = cycle - start_cycle;
            if (!lock && lock_cycle >= 0) lock_drops++;
            if (cal_fail && fail_cycle < 0) fail_cycle = cycle - start_cycle;
            if (lock_cycle >= 0 && k >= lock_cycle) begin
                if ($signed(tdc_err) > worst_after)  worst_after = $signed(tdc_err);
                if (-$signed(tdc_err) > worst_after) worst_after = -$signed(tdc_err);
            end
        end
        $display("tb_reach: %s N %0d, fine %0d needed at band %0d: lock at %0d, cal_fail at %0d, state %0d, band %0d, fine %0d",
                 model.curve_corner, N, needed, BAND, lock_cycle, fail_cycle, state, band_code, fine_code);
    endtask

    initial begin
        divider_model = 1'b1;
        model.tdc_step = TDC_STEP_PS * 1.0e-12;
        #1;
        check(model.curve_loaded, "a band record is given with +bands=");
        reset_logic();
        run_cycles(3);

        // Step from FIRST towards LAST
        check(STEP != 0 && (LAST - FIRST) % STEP == 0 && (LAST - FIRST) / STEP >= 0, "targets from FIRST reach LAST by STEP");
        for (int needed = FIRST; (STEP > 0) ? needed <= LAST : needed >= LAST; needed += STEP) begin
            run_target(needed);
            if (EXPECT_LOCK) begin
                check(fail_cycle < 0, $sformatf("fine %0d: lock expected, calibration failed at cycle %0d", needed, fail_cycle));
                check(lock_cycle >= 0 && lock_cycle <= 750, $sformatf("fine %0d: lock within 750 cycles (at %0d)", needed, lock_cycle));
                check(lock_drops == 0, $sformatf("fine %0d: lock holds once raised (%0d cycles low)", needed, lock_drops));
                check(int'(band_code) == BAND, $sformatf("fine %0d: locked at band %0d", needed, BAND));
                check(worst_after <= 3, $sformatf("fine %0d: |e| within 3 after lock (worst %0d)", needed, worst_after));
            end else begin
                check(lock_cycle < 0, $sformatf("fine %0d: lock never rises (rose at %0d)", needed, lock_cycle));
                check(fail_cycle >= 0 && state == FAIL, $sformatf("fine %0d: ends in FAIL with cal_fail", needed));
                check(fail_cycle >= 300, $sformatf("fine %0d: fails at the end of the search or later, not on a stall (at %0d)",
                                                   needed, fail_cycle));
                check(int'(band_code) == BAND, $sformatf("fine %0d: fails at band %0d", needed, BAND));
            end
        end

        finish_test("tb_reach");
    end

endmodule

// Search and acquisition test

`timescale 1ps/1ps

module tb_search;

    // Target band, N and fine LSB per band step
    parameter real TARGET_BAND   = 40.3;
    parameter int  N             = 26;
    parameter real FINE_PER_BAND = 38.0;
    parameter int  CYCLES        = 900;
    parameter int  CK2_PERIOD    = 31;

`include "harness.svh"

    localparam real MODEL_FINE_HZ = 123.5e6 / FINE_PER_BAND;
`include "model_feed.svh"

    bit         seen [8];
    int         target_floor = int'($floor(TARGET_BAND));
    int         lock_cycle = -1;
    int         worst_error = 0;
    logic [7:0] value;

    initial begin
        divider_model   = 1'b1;
        model.centre_hz = N * 250.0e6 + (TARGET_BAND - 32.0) * model.BAND_HZ;
        $display("tb_search: N %0d, target at band %0.2f, %0.0f LSB a band, band 32 runs at %0.3f GHz",
                 N, TARGET_BAND, FINE_PER_BAND, model.centre_hz / 1.0e9);
        reset_logic();

        // Wait out the reset synchroniser before a write
        run_cycles(3);
        write_register(4'd7, 8'(CK2_PERIOD));
        $display("tb_search: integer-phase scale %0d", CK2_PERIOD);
        if (N != 26) begin
            run_cycles(3);
            write_register(4'd0, 8'(N));
        end

        for (int k = 0; k < CYCLES; k++) begin
            next_cycle();
            seen[state] = 1'b1;
            check(!cal_fail, "no calibration failure");
            if (state == TRACK && k % 100 == 0)
                $display("tb_search: cycle %0d TRACK band %0d fine %0d e %0d lock %0d",
                         cycle, band_code, fine_code, $signed(tdc_err), lock);
            if (lock && lock_cycle < 0) begin
                lock_cycle = cycle;
                $display("tb_search: lock at cycle %0d, band %0d, fine %0d", cycle, band_code, fine_code);
            end
            if (lock_cycle >= 0) begin
                check(lock, "lock holds once raised");
                if ($signed(tdc_err) > worst_error)  worst_error = $signed(tdc_err);
                if (-$signed(tdc_err) > worst_error) worst_error = -$signed(tdc_err);
            end
        end

        check(seen[SEARCH] && seen[ACQUIRE] && seen[OFFSET] && seen[TRACK], "sequence passes SEARCH, ACQUIRE, OFFSET and TRACK");
        check(state == TRACK, "ends in TRACK");
        check(lock_cycle > 0, "lock rises");
        check(lock_cycle <= 750, $sformatf("lock within 3 us, 750 cycles (at %0d)", lock_cycle));
        check(worst_error <= 3, $sformatf("|e| stays within 3 after lock, hops included (worst %0d)", worst_error));
        check(int'(band_code) >= target_floor - 1 && int'(band_code) <= target_floor + 2,
              $sformatf("band %0d next to the target", band_code));
        read_register(4'd10, value);
        check(int'(value) >= int'(FINE_PER_BAND) - 1 && int'(value) <= int'(FINE_PER_BAND) + 1,
              $sformatf("measured hop offset within 1 LSB of %0.0f (read %0d)", FINE_PER_BAND, value));
        $display("tb_search: lock at cycle %0d, worst |e| %0d after lock, hop offset %0d", lock_cycle, worst_error, value);

        finish_test("tb_search");
    end

endmodule

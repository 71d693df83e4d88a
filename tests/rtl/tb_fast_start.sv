// Fast start test

`timescale 1ps/1ps

module tb_fast_start;

`include "harness.svh"

    // Check the codes and the lines that carry them
    task automatic check_codes(input logic [5:0] band_expected, input logic [6:0] fine_expected, input string when);
        logic [95:0] fine_lines;
        logic [6:0]  mt_lines;
        fine_lines = '0;
        for (int k = 0; k < 96; k++) fine_lines[k] = (k < fine_expected);
        mt_lines = '0;
        for (int k = 0; k < 7; k++) mt_lines[k] = (k < band_expected[5:3]);
        check(band_code == band_expected, $sformatf("band %0d %s (read %0d)", band_expected, when, band_code));
        check(fine_code == fine_expected, $sformatf("fine %0d %s (read %0d)", fine_expected, when, fine_code));
        check(fine == fine_lines, $sformatf("fine lines f1..f%0d high %s", fine_expected, when));
        check(mt == mt_lines, $sformatf("mt lines for band %0d %s", band_expected, when));
        check(lb == band_expected[2:0], $sformatf("lb lines for band %0d %s", band_expected, when));
    endtask

    initial begin
        $display("tb_fast_start: codes during reset without fast start");
        #1;
        check_known("at time zero in reset");
        check_codes(6'd32, 7'd48, "at time zero in reset");
        run_cycles(3);
        check_known("in reset with a clock");
        check_codes(6'd32, 7'd48, "in reset with a clock");
        check(state == START && !lock && !cal_fail, "START without lock during reset");

        $display("tb_fast_start: preset codes visible during reset");
        cfg_fast_start = 1'b1;
        #10;
        check_codes(6'd20, 7'd50, "from the tie-offs in reset");
        run_cycles(2);
        check_codes(6'd20, 7'd50, "still in reset");

        $display("tb_fast_start: release into TRACK");
        set_error(0);
        rst_n = 1'b1;
        for (int k = 0; k < 6; k++) begin
            next_cycle();
            check_known("after release");
            check_codes(6'd20, 7'd50, $sformatf("%0d cycles after release", k + 1));
        end
        check(state == TRACK, "state is TRACK without a search");

        $display("tb_fast_start: acquisition gains for the boost count after release");
        check(dut.acquire, "acquisition gains in the first TRACK cycles");
        run_cycles(64);
        check(!dut.acquire, "tracking gains once the boost count has run out");

        $display("tb_fast_start: lock from the preset codes");
        check(lock, "lock rises in TRACK from the preset codes");
        check_codes(6'd20, 7'd50, "after lock with no error");

        $display("tb_fast_start: preset fine above the bank is clipped");
        cfg_preset_fine = 7'd120;
        cfg_preset_band = 6'd63;
        rst_n = 1'b0;
        #10;
        check_codes(6'd63, 7'd96, "with a preset beyond the bank");
        run_cycles(2);
        rst_n = 1'b1;
        run_cycles(3);
        check(state == TRACK, "TRACK with a clipped preset");

        $display("tb_fast_start: asynchronous reset in TRACK");
        cfg_preset_fine = 7'd10;
        cfg_preset_band = 6'd5;
        #1000;
        rst_n = 1'b0;
        #10;
        check_known("right after reset assertion");
        check_codes(6'd5, 7'd10, "right after reset assertion");
        check(!lock && state == START, "lock and state cleared at once");

        finish_test("tb_fast_start");
    end

endmodule

// Half-period window test

`timescale 1ps/1ps

module tb_window;

`include "harness.svh"

    // Captured divider state, which sets the integer phase
    // At M = 13 with the reset state offset of 0 a state of 13 reads phase 0, 12 and 1
    // read -1 and +1, 11 and 2 read -2 and +2, and 7 and 6 read -6 and +6, half a period.
    // The bench sets the state between edges and toggles tg at every edge, so the
    // logic takes a new state at the next edge and registers its phase there.
    always @(posedge clk_ref) begin
        #100;
        cnt_tg <= ~cnt_tg;
    end

    // Hold a captured state and wait for the registered integer phase to read it
    task automatic set_phase(input logic [3:0] value, input int expected);
        cnt_q = value;
        run_cycles(2);
        check(dut.phase_q == 5'(expected),
              $sformatf("integer phase %0d from state %0d (read %0d)", expected, value, dut.phase_q));
    endtask

    // Count the cycles of one word and phase that pass without lock
    task automatic expect_no_lock(input int cycles, input string when);
        for (int k = 0; k < cycles; k++) begin
            next_cycle();
            check(!lock, $sformatf("no lock %s after %0d cycles", when, k + 1));
            check(dut.u_seq.good_count == 6'd0, $sformatf("no good cycle counted %s", when));
        end
    endtask

    initial begin
        divider_model = 1'b1;

        $display("tb_window: fast start into TRACK at the tracking gains");
        cfg_fast_start = 1'b1;
        set_error(0);
        reset_logic();
        run_cycles(2);
        dither_off();
        boost_off();
        check(state == TRACK && !lock, "TRACK without lock");

        $display("tb_window: half a period late with the word at 0 steers full scale and never locks");
        set_phase(4'd6, 6);
        check(dut.error == 5'sd8, $sformatf("error +8 from phase +6 (read %0d)", dut.error));
        expect_no_lock(100, "at phase +6 and e = 0");

        $display("tb_window: half a period early with the word at 0 steers full scale and never locks");
        set_phase(4'd7, -6);
        check(dut.error == -5'sd8, $sformatf("error -8 from phase -6 (read %0d)", dut.error));
        expect_no_lock(100, "at phase -6 and e = 0");

        $display("tb_window: two counts off is far, whatever the word reads");
        set_error(-3);
        set_phase(4'd2, 2);
        check(dut.error == 5'sd8, $sformatf("error +8 from phase +2 under e = -3 (read %0d)", dut.error));
        set_error(0);
        expect_no_lock(40, "at phase +2 and e = 0");
        set_error(3);
        set_phase(4'd11, -2);
        check(dut.error == -5'sd8, $sformatf("error -8 from phase -2 under e = +3 (read %0d)", dut.error));
        set_error(0);
        expect_no_lock(40, "at phase -2 and e = 0");

        $display("tb_window: within one count the word steers and counts");
        set_error(-3);
        set_phase(4'd1, 1);
        check(dut.error == -5'sd3, $sformatf("error -3 from the word at phase +1 (read %0d)", dut.error));
        set_error(2);
        set_phase(4'd12, -1);
        check(dut.error == 5'sd2, $sformatf("error +2 from the word at phase -1 (read %0d)", dut.error));

        $display("tb_window: lock after exactly 32 good cycles at the right phase");
        set_error(0);
        set_phase(4'd6, 6);
        cnt_q = 4'd13;
        next_cycle();
        check(dut.phase_q == 5'sd0 && dut.u_seq.good_count == 6'd0, "phase 0 registered, none counted yet");
        run_cycles(31);
        check(!lock && dut.u_seq.good_count == 6'd31, "no lock after 31 good cycles");
        next_cycle();
        check(lock, "lock after 32 good cycles at phase 0 and e = 0");

        $display("tb_window: eight cycles half a period off drop lock");
        cnt_q = 4'd6;
        next_cycle();
        check(dut.phase_q == 5'sd6 && lock, "phase +6 registered, lock still high");
        run_cycles(7);
        check(lock, "lock holds through 7 far cycles");
        next_cycle();
        check(!lock && state == TRACK && !cal_fail, "lock falls on the 8th far cycle, in TRACK");

        finish_test("tb_window");
    end

endmodule

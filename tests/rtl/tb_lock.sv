// Lock, loss of lock and stall test

`timescale 1ps/1ps

module tb_lock #(
    parameter bit DITHER = 1'b1
);

`include "harness.svh"

    int touches;

    // Read the code that the rail watch reads, which the dither leaves alone
    logic [6:0] rail_code;
    assign rail_code = dut.fine_plain;

    // Count good edges up to lock
    task automatic expect_lock_after(input int cycles, input int value);
        set_error(value);
        run_cycles(cycles - 1);
        check(!lock, $sformatf("no lock after %0d cycles of e = %0d", cycles - 1, value));
        next_cycle();
        check(lock, $sformatf("lock after exactly %0d cycles of e = %0d", cycles, value));
    endtask

    initial begin
        $display("tb_lock: fast start into TRACK with e = +3");
        cfg_fast_start = 1'b1;
        set_error(3);
        reset_logic();
        run_cycles(2);
        if (DITHER) next_cycle();
        else        dither_off();
        boost_off();
        run_cycles(37);
        check(state == TRACK && !lock, "no lock while |e| = 3");

        $display("tb_lock: lock after exactly 32 good cycles");
        expect_lock_after(32, 0);

        $display("tb_lock: a bad cycle restarts the count");
        set_error(4);
        next_cycle();
        set_error(3);
        run_cycles(5);
        check(lock, "lock holds through errors of 3 and 4");

        $display("tb_lock: seven cycles of |e| = 7 keep lock");
        set_error(7);
        run_cycles(7);
        check(lock, "lock holds after 7 cycles of e = +7");
        set_error(-2);
        next_cycle();
        check(lock, "one good cycle clears the bad count");

        $display("tb_lock: eight cycles of |e| >= 7 drop lock");
        set_error(-7);
        run_cycles(7);
        check(lock, "lock holds after 7 cycles of e = -7");
        set_error(-8);
        next_cycle();
        check(!lock, "lock falls on the 8th cycle of |e| >= 7");
        check(state == TRACK && !cal_fail, "loss of lock stays in TRACK without cal_fail");

        $display("tb_lock: relock after a count restarted by e = -3");
        set_error(2);
        run_cycles(20);
        set_error(-3);
        next_cycle();
        check(!lock, "no lock after 20 good cycles and a bad one");
        expect_lock_after(32, -2);

        $display("tb_lock: stall of tg for 4 cycles");
        set_error(0);
        #500;
        divider_running = 1'b0;
        run_cycles(4);
        check(lock && !cal_fail, "lock holds for 3 still cycles");
        next_cycle();
        check(!lock, "lock falls on the 4th still cycle");
        check(cal_fail, "stall sets cal_fail");
        check(state == FAIL, "stall stops the sequence");

        $display("tb_lock: no lock after a stall until restart");
        divider_running = 1'b1;
        for (int k = 0; k < 100; k++) begin
            next_cycle();
            check(!lock && cal_fail, "lock stays low after a stall");
        end

        $display("tb_lock: a valid N write restarts");
        write_register(4'd0, 8'd26);
        check(!cal_fail && state == TRACK, "restart clears cal_fail and re-enters TRACK");
        run_cycles(40);
        check(lock, "lock rises again after the restart");

        $display("tb_lock: saturation at band 0 drops lock after 16 cycles on the rail");

        // Keep the restarts below at the tracking gains
        write_register(4'd13, 8'd0);
        write_register(4'd2, 8'd0);
        write_register(4'd3, 8'd2);
        write_register(4'd0, 8'd26);
        check(band_code == 6'd0 && fine_code == 7'd2, "restart at band 0, fine 2");
        run_cycles(40);
        check(lock, "lock at band 0, fine 2");
        set_error(4);
        for (int k = 0; k < 40 && rail_code != 7'd0; k++) begin
            next_cycle();
            if (rail_code != 7'd0) check(lock, "lock holds until the code saturates");
        end
        check(rail_code == 7'd0 && band_code == 6'd0, "fine saturates at band 0");
        for (int k = 1; k < 16; k++) begin
            next_cycle();
            check(lock && rail_code == 7'd0, $sformatf("lock holds for %0d cycles on the rail", k));
        end
        next_cycle();
        check(!lock && !cal_fail, "lock falls on the 16th cycle on the rail, without cal_fail");
        check(state == TRACK, "saturation stays in TRACK");

        $display("tb_lock: brief touches of the rail keep the lock count");
        set_error(0);
        write_register(4'd3, 8'd1);
        write_register(4'd0, 8'd26);
        check(band_code == 6'd0 && fine_code == 7'd1 && !lock, "restart at band 0, fine 1");
        touches = 0;
        for (int k = 1; k < 32; k++) begin
            set_error((k % 8 < 3) ? 2 : 0);
            next_cycle();
            if (rail_code == 7'd0) touches++;
            check(!lock, $sformatf("no lock after %0d good cycles", k));
        end
        next_cycle();
        check(lock, $sformatf("lock after 32 good cycles with %0d of them on the rail", touches));
        check(touches >= 9, $sformatf("the code touched the rail in runs of 3 (%0d cycles)", touches));

        finish_test("tb_lock");
    end

endmodule

// Loop sign test

`timescale 1ps/1ps

module tb_sign;

`include "harness.svh"

    logic [6:0] previous;

    // Apply one error and read the next code
    task automatic step_error(input int value, input logic [6:0] expected, input string meaning);
        previous = fine_code;
        set_error(value);
        next_cycle();
        check(fine_code == expected, $sformatf("%s gives fine %0d (read %0d, was %0d)", meaning, expected, fine_code, previous));
        check($signed(tdc_err) == value, $sformatf("tdc_err reads %0d", value));
    endtask

    initial begin
        $display("tb_sign: fast start at band 20, fine 50");
        cfg_fast_start = 1'b1;
        reset_logic();
        run_cycles(2);
        dither_off();
        boost_off();
        next_cycle();
        check(state == TRACK && fine_code == 7'd50, "TRACK at fine 50");

        // Kp 20/64 and Ki 10/4096 from I = 50.5
        $display("tb_sign: late edge, e = +3");
        step_error(3, 7'd49, "late edge e = +3");
        check(fine_code < previous, "late edge lowers the fine code");
        check(!fine[49] && fine[48], "line f50 falls, f49 stays high");

        $display("tb_sign: no error, integrator moved down");
        step_error(0, 7'd50, "zero error after +3");

        $display("tb_sign: early edge, e = -3");
        step_error(-3, 7'd51, "early edge e = -3");
        check(fine_code > previous, "early edge raises the fine code");
        check(fine[50] && !fine[51], "line f51 rises, f52 stays low");

        // I is back at 50.5, and each cycle of e = +8 takes 80/4096 from it
        $display("tb_sign: sustained late edge walks the integrator down");
        step_error(8, 7'd47, "late edge e = +8");
        run_cycles(50);
        check(fine_code == 7'd47, $sformatf("fine 47 for 51 cycles of e = +8 (read %0d)", fine_code));
        next_cycle();
        check(fine_code == 7'd46, $sformatf("fine 46 on the 52nd cycle of e = +8 (read %0d)", fine_code));
        previous = fine_code;
        run_cycles(64);
        check(fine_code < previous, "a held late edge keeps lowering the code");
        check(band_code == 6'd20, "band stays without a drift crossing");

        finish_test("tb_sign");
    end

endmodule

// Gain boost after a drift hop

`timescale 1ps/1ps

module tb_boost;

`include "harness.svh"

    bit         watch_lock = 1'b0;
    logic [6:0] code_before;
    int         boosted = 0;
    int         first_boosted = -1;
    int         hop_cycle = 0;
    int         fall;

    // Lock must hold through every hop and boost
    always @(posedge clk_ref) begin
        #50;
        if (watch_lock && !lock) begin
            $display("FAIL lock dropped (cycle %0d)", cycle);
            $fatal(1, "testbench stopped on the first failure");
        end
    end

    // Count the cycles with acquisition gains since the last hop
    always @(posedge clk_ref) begin
        #60;
        if (dut.acquire) begin
            if (boosted == 0) first_boosted = cycle - hop_cycle;
            boosted++;
        end
    end

    // Run until the band moves with the error held
    task automatic hop_with(input int value, input int limit);
        logic [5:0] band_before;
        band_before = band_code;
        set_error(value);
        for (int k = 0; k < limit && band_code == band_before; k++) next_cycle();
        set_error(0);
        check(band_code != band_before, $sformatf("band moved within %0d cycles of e = %0d", limit, value));
        hop_cycle     = cycle;
        boosted       = 0;
        first_boosted = -1;
    endtask

    // Apply e = +2 for one cycle and return the code's fall
    task automatic kick(output int fall_seen);
        code_before = fine_code;
        set_error(2);
        next_cycle();
        fall_seen = int'(code_before) - int'(fine_code);
        set_error(0);
        run_cycles(3);
    endtask

    initial begin
        $display("tb_boost: fast start at band 20, fine 84");
        cfg_fast_start  = 1'b1;
        cfg_preset_fine = 7'd84;
        set_error(0);
        reset_logic();
        run_cycles(2);
        dither_off();

        // Hold the gains at their register values
        // The bench holds the error by hand, so the offset that the logic refines after a hop
        // is no band step, and the gains would follow it.
        write_register(4'd14, 8'd0);
        boost_off();
        run_cycles(37);
        check(lock && band_code == 6'd20, "locked at band 20");
        check(!dut.acquire, "tracking gains while locked");
        watch_lock = 1'b1;

        $display("tb_boost: 64 cycles of acquisition gains after a hop up");
        hop_with(-2, 3);
        check(band_code == 6'd21, $sformatf("band 21 after the hop (read %0d)", band_code));
        next_cycle();
        check(dut.acquire, "acquisition gains in the cycle after the hop");
        kick(fall);
        $display("tb_boost: e = +2 while boosted lowers the code by %0d", fall);
        check(fall >= 2, $sformatf("e = +2 lowers the code by 2 or 3 while boosted (fell %0d)", fall));
        run_cycles(80);
        kick(fall);
        $display("tb_boost: e = +2 at tracking gains lowers the code by %0d", fall);
        check(fall <= 1, $sformatf("e = +2 lowers the code by 0 or 1 at tracking gains (fell %0d)", fall));
        check(!dut.acquire, "tracking gains after the boost");

        $display("tb_boost: the boost lasts exactly the register's count");
        check(boosted == 64 && first_boosted == 1,
              $sformatf("64 boosted cycles from the cycle after the hop (%0d from %0d)", boosted, first_boosted));
        write_register(4'd13, 8'd5);
        write_register(4'd5, 8'd255);
        hop_with(5, 400);
        write_register(4'd5, 8'd10);
        check(band_code == 6'd20, $sformatf("band back to 20 (read %0d)", band_code));
        run_cycles(100);
        check(boosted == 5 && first_boosted == 1,
              $sformatf("5 boosted cycles after a hop down (%0d from %0d)", boosted, first_boosted));

        $display("tb_boost: a count of 0 turns the boost off");
        write_register(4'd13, 8'd0);
        write_register(4'd5, 8'd255);
        hop_with(-2, 400);
        write_register(4'd5, 8'd10);
        check(band_code == 6'd21, $sformatf("band 21 again (read %0d)", band_code));
        run_cycles(100);
        check(boosted == 0, $sformatf("no boost with the count at 0 (%0d)", boosted));

        finish_test("tb_boost");
    end

endmodule

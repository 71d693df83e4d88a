// Loop gains against N

`timescale 1ps/1ps

module tb_gain_scale;

`include "harness.svh"

    // Hold one error from fine 50 and follow the code
    // The codes follow from the PI arithmetic with Kp 23/64 and Ki 12/4096
    // scaled by 76, 69, 64 and 59 /64 at N = 22, 24, 26 and 28.
    task automatic expect_walk(input int value, input logic [6:0] first, input int stay,
                               input logic [6:0] second, input string what);
        int waited;
        int count;
        set_error(0);
        run_cycles(4);
        check(fine_code == 7'd50 && band_code == 6'd20,
              $sformatf("%s: band 20, fine 50 before the error (read %0d, %0d)", what, band_code, fine_code));
        set_error(value);
        waited = 0;
        while (fine_code == 7'd50 && waited < 4) begin
            next_cycle();
            waited++;
        end
        check(fine_code == first, $sformatf("%s: first code %0d (read %0d)", what, first, fine_code));
        count = 0;
        while (fine_code == first && count < 100) begin
            next_cycle();
            count++;
        end
        check(count == stay && fine_code == second,
              $sformatf("%s: code %0d after %0d more cycles (read %0d after %0d)", what, second, stay,
                        fine_code, count));
        $display("tb_gain_scale: %s, fine 50 -> %0d for %0d cycles -> %0d", what, first, stay, second);
        set_error(0);
    endtask

    // Write N and check the sequence restarted in TRACK
    // The gain products take up to 24 cycles to follow N, so the walk waits for them.
    task automatic select_n(input logic [7:0] n);
        logic [7:0] data;
        write_register(4'd0, n);
        run_cycles(24);
        read_register(4'd0, data);
        check(data == n, $sformatf("N reads %0d (read %0d)", n, data));
        check(state == TRACK, "fast start back in TRACK after the write");
        read_register(4'd4, data);
        check(data == 8'd23, $sformatf("Kp register still reads 23 at N = %0d (read %0d)", n, data));
        read_register(4'd5, data);
        check(data == 8'd12, $sformatf("Ki register still reads 12 at N = %0d (read %0d)", n, data));
    endtask

    logic [7:0] data;

    initial begin
        $display("tb_gain_scale: fast start at band 20, fine 50, dither off");
        cfg_fast_start = 1'b1;
        set_error(0);
        reset_logic();
        run_cycles(2);
        dither_off();
        boost_off();

        // Keep every restart below at the tracking gains
        write_register(4'd13, 8'd0);
        write_register(4'd4, 8'd23);
        write_register(4'd5, 8'd12);

        select_n(8'd26);
        expect_walk(8, 7'd47, 26, 7'd46, "N = 26, e = +8");
        select_n(8'd26);
        expect_walk(-8, 7'd53, 26, 7'd54, "N = 26, e = -8");

        select_n(8'd22);
        expect_walk(8, 7'd47, 3, 7'd46, "N = 22, e = +8");
        select_n(8'd22);
        expect_walk(-8, 7'd53, 3, 7'd54, "N = 22, e = -8");

        select_n(8'd28);
        expect_walk(8, 7'd47, 39, 7'd46, "N = 28, e = +8");
        select_n(8'd28);
        expect_walk(-8, 7'd53, 39, 7'd54, "N = 28, e = -8");

        $display("tb_gain_scale: a refused N keeps the scale of N = 28");
        select_n(8'd28);
        write_register(4'd0, 8'd27);
        read_register(4'd0, data);
        check(data == 8'd28, $sformatf("N still reads 28 after a write of 27 (read %0d)", data));
        expect_walk(8, 7'd47, 39, 7'd46, "N = 27 refused after 28, e = +8");

        select_n(8'd24);
        expect_walk(8, 7'd47, 15, 7'd46, "N = 24, e = +8");

        finish_test("tb_gain_scale");
    end

endmodule

// Drift hop test

`timescale 1ps/1ps

module tb_hop;

`include "harness.svh"

    logic [7:0] value;
    bit         watch_lock = 1'b0;

    // Lock must hold through every hop
    always @(posedge clk_ref) begin
        #50;
        if (watch_lock && !lock) begin
            $display("FAIL lock dropped during a hop (cycle %0d)", cycle);
            $fatal(1, "testbench stopped on the first failure");
        end
    end

    initial begin
        $display("tb_hop: fast start at band 20, fine 84");
        cfg_fast_start  = 1'b1;
        cfg_preset_fine = 7'd84;
        set_error(0);
        reset_logic();
        run_cycles(2);
        dither_off();
        boost_off();
        run_cycles(37);
        check(lock && band_code == 6'd20 && fine_code == 7'd84, "locked at band 20, fine 84");
        watch_lock = 1'b1;

        $display("tb_hop: early edge pushes the code past 84");
        set_error(-2);
        next_cycle();
        check(band_code == 6'd21, $sformatf("band rises to 21 in the hop cycle (read %0d)", band_code));
        check(fine_code == 7'd51, $sformatf("fine 85 lowered by 34 to 51 in the same cycle (read %0d)", fine_code));
        check(mt == 7'b0000011 && lb == 3'd5, "coarse lines show band 21");
        check(fine[50] && !fine[51], "fine lines show code 51");
        check(lock, "lock holds in the hop cycle");

        $display("tb_hop: settle and refine with zero error");
        set_error(0);
        run_cycles(80);
        check(band_code == 6'd21 && fine_code == 7'd50, $sformatf("integrator holds at 50.5 after the hop (read %0d)", fine_code));
        read_register(4'd10, value);
        check(value == 8'd34, $sformatf("refined offset stays 34 with no residual (read %0d)", value));

        $display("tb_hop: late edges push the code below 12");
        write_register(4'd5, 8'd255);
        set_error(6);
        for (int k = 0; k < 200 && band_code == 6'd21; k++) begin
            next_cycle();
            if (band_code == 6'd21) check(fine_code >= 7'd12, "no fine code below 12 is shown");
        end
        check(band_code == 6'd20, $sformatf("band falls back to 20 (read %0d)", band_code));
        check(fine_code >= 7'd36 && fine_code <= 7'd46, $sformatf("fine raised by the offset (read %0d)", fine_code));

        $display("tb_hop: no hop above band 63");
        watch_lock = 1'b0;
        write_register(4'd2, 8'd63);
        write_register(4'd3, 8'd84);
        set_error(0);
        write_register(4'd0, 8'd26);
        run_cycles(40);
        set_error(-2);
        run_cycles(3);
        check(band_code == 6'd63 && fine_code > 7'd84, "band 63 keeps its fine code past 84");

        finish_test("tb_hop");
    end

endmodule

// Register refusal test

`timescale 1ps/1ps

module tb_regs;

`include "harness.svh"

    logic [7:0] value;

    // Try one refused N
    task automatic refuse(input logic [7:0] n_value, input logic [7:0] kept);
        logic [7:0] data;
        logic [2:0] state_before;
        state_before = state;
        write_register(4'd0, n_value);
        read_register(4'd0, data);
        check(data == kept, $sformatf("N %0d refused and %0d kept", n_value, kept));
        check(div_m == kept[4:1], $sformatf("div_m stays %0d after N %0d", kept[4:1], n_value));
        read_register(4'd1, data);
        check(data[6] == 1'b1, $sformatf("error flag set by N %0d", n_value));
        check(state == state_before || state_before == START, "a refused N does not restart");
    endtask

    initial begin
        $display("tb_regs: reset");
        reset_logic();
        check_known("after reset");
        read_register(4'd0, value);
        check(value == 8'd26, "N resets to 26");
        check(div_m == 4'd13, "div_m resets to 13");
        read_register(4'd1, value);
        check(value[6] == 1'b0, "error flag clear after reset");

        $display("tb_regs: defaults");
        read_register(4'd4, value);
        check(value == 8'd20, "Kp resets to 20/64");
        read_register(4'd5, value);
        check(value == 8'd10, "Ki resets to 10/4096");
        read_register(4'd6, value);
        check(value == 8'd2, "lock window resets to 2");
        read_register(4'd7, value);
        check(value == 8'd31, "ck2 period resets to 31");
        read_register(4'd8, value);
        check(value == 8'd34, "hop offset resets to 34");
        read_register(4'd9, value);
        check(value == 8'd0, "lock state offset resets to 0");
        read_register(4'd10, value);
        check(value == 8'd34, "measured offset starts at the nominal one");
        read_register(4'd12, value);
        check(value == 8'd1, "fine-code dither resets on");
        read_register(4'd13, value);
        check(value == 8'd64, "hop boost resets to 64 cycles");
        read_register(4'd14, value);
        check(value == 8'd1, "gain scale by the band step resets on");
        read_register(4'd15, value);
        check(value == 8'd0, "unused address reads 0");

        $display("tb_regs: let the sequence run into SEARCH");
        run_cycles(24);
        check(state == SEARCH, "sequence reaches SEARCH");

        $display("tb_regs: refused values");
        refuse(8'd25, 8'd26);
        refuse(8'd27, 8'd26);
        refuse(8'd30, 8'd26);
        refuse(8'd20, 8'd26);
        refuse(8'd21, 8'd26);
        refuse(8'd0, 8'd26);
        refuse(8'd154, 8'd26);
        check(state == SEARCH, "sequence kept running through refused writes");

        $display("tb_regs: a valid N clears the flag and restarts");
        write_register(4'd0, 8'd24);
        read_register(4'd0, value);
        check(value == 8'd24, "N 24 accepted");
        check(div_m == 4'd12, "div_m follows N 24");
        read_register(4'd1, value);
        check(value[6] == 1'b0, "error flag cleared by a valid N");
        check(state == START, "valid N restarts the sequence");

        $display("tb_regs: every valid N");
        for (int n = 22; n <= 28; n += 2) begin
            write_register(4'd0, 8'(n));
            read_register(4'd0, value);
            check(value == 8'(n), $sformatf("N %0d accepted", n));
            check(div_m == 4'(n / 2), $sformatf("div_m is %0d", n / 2));
        end

        $display("tb_regs: refused after valid keeps the last valid");
        refuse(8'd23, 8'd28);
        write_register(4'd0, 8'd22);
        read_register(4'd1, value);
        check(value[6] == 1'b0, "flag cleared again");

        $display("tb_regs: write and read back");
        write_register(4'd4, 8'h0c);
        read_register(4'd4, value);
        check(value == 8'h0c, "Kp written");
        write_register(4'd5, 8'd3);
        read_register(4'd5, value);
        check(value == 8'd3, "Ki written");
        write_register(4'd9, 8'd1);
        read_register(4'd9, value);
        check(value == 8'd1, "lock state offset written");
        write_register(4'd12, 8'hfe);
        read_register(4'd12, value);
        check(value == 8'd0, "dither turned off by bit 0 alone");
        write_register(4'd12, 8'd1);
        read_register(4'd12, value);
        check(value == 8'd1, "dither turned on again");
        write_register(4'd13, 8'd200);
        read_register(4'd13, value);
        check(value == 8'd200, "hop boost written");
        write_register(4'd14, 8'hfe);
        read_register(4'd14, value);
        check(value == 8'd0, "gain scale turned off by bit 0 alone");
        write_register(4'd14, 8'd1);
        read_register(4'd14, value);
        check(value == 8'd1, "gain scale turned on again");
        write_register(4'd1, 8'd1);
        read_register(4'd1, value);
        check(value[3] == 1'b1, "fast start bit shown in status");
        check_known("at the end");

        finish_test("tb_regs");
    end

endmodule

// Counter measurement test

`timescale 1ps/1ps

module tb_count;

    localparam int M = 13;

    logic [3:0]        state_now;
    logic [3:0]        state_last;
    logic              toggle_now;
    logic              toggle_last;
    logic [3:0]        divide_m = 4'(M);
    logic [3:0]        lock_state_offset = 4'd0;
    logic [7:0]        ck2_period = 8'd31;
    logic signed [5:0] excess;
    logic signed [4:0] phase;
    logic signed [4:0] phase_error;
    logic              still;

    sitad_count dut (.*);

    int checks = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            $display("FAIL %s", message);
            $fatal(1, "testbench stopped on the first failure");
        end
    endtask

    // Apply one captured pair
    task automatic pair(input int last, input bit tg_last, input int now, input bit tg_now,
                        input int expected, input string name);
        state_last  = 4'(last);
        toggle_last = tg_last;
        state_now   = 4'(now);
        toggle_now  = tg_now;
        #10;
        check(excess == expected, $sformatf("%s: (%0d,%0d) to (%0d,%0d) gives %0d (read %0d)",
                                            name, last, tg_last, now, tg_now, expected, excess));
    endtask

    // Run the down-counter by a count of ck2 edges
    task automatic advance(input int start, input bit tg_start, input int edges,
                           output int finish, output bit tg_finish);
        int position;
        position  = M - start + edges;
        finish    = M - (position % M);
        tg_finish = tg_start ^ bit'((position / M) % 2);
    endtask

    int  finish;
    bit  tg_finish;
    int  errors = 0;

    initial begin
        $display("tb_count: hand-made pairs at M = 13");
        pair(13, 0, 13, 1,  0, "exact, one divided edge");
        pair(5,  1, 5,  0,  0, "exact from mid count");
        pair(13, 0, 11, 1,  2, "fast by 2");
        pair(13, 0, 3,  0, -3, "slow by 3 with no divided edge");
        pair(2,  0, 4,  1, -2, "slow by 2 across the reload");
        pair(2,  0, 13, 0,  2, "fast by 2 with two divided edges");
        pair(3,  0, 1,  1,  2, "fast by 2 across the reload");
        pair(12, 1, 1,  1, -2, "slow by 2 ending on state 1");
        pair(1,  0, 13, 0,  1, "fast by 1 with two divided edges");
        pair(1,  1, 2,  1, 12, "fast by 12 with two divided edges");
        pair(13, 0, 1,  1, 12, "fast by 12 with one divided edge");
        pair(13, 0, 12, 0, -12, "slow by 12");
        pair(7,  1, 7,  1,  0, "stalled reads zero");
        check(still, "stall flagged when state and tg stand");
        pair(7,  1, 6,  1, -12, "one edge in a period");
        check(!still, "no stall when the state moves");

        $display("tb_count: every start state and edge count from 1 to 2M-1");
        for (int start = 1; start <= M; start++) begin
            for (int edges = 1; edges < 2 * M; edges++) begin
                advance(start, 1'b0, edges, finish, tg_finish);
                state_last  = 4'(start);
                toggle_last = 1'b0;
                state_now   = 4'(finish);
                toggle_now  = tg_finish;
                #10;
                if (excess != edges - M) errors++;
            end
        end
        check(errors == 0, $sformatf("sweep of %0d cases has %0d errors", M * (2 * M - 1), errors));

        $display("tb_count: integer phase");
        state_last = 4'd13;
        toggle_last = 1'b0;
        toggle_now = 1'b1;
        for (int s = 1; s <= M; s++) begin
            int expected;
            state_now = 4'(s);
            #10;
            expected = (s == M) ? 0 : (s <= M / 2 ? s : s - M);
            check(phase == expected, $sformatf("state %0d gives phase %0d (read %0d)", s, expected, phase));
        end
        state_now = 4'd1;
        #10;
        check(phase == 1 && phase_error == 8, "late by one ck2 period clips to +8");
        state_now = 4'd12;
        #10;
        check(phase == -1 && phase_error == -8, "early by one ck2 period clips to -8");
        state_now = 4'd13;
        #10;
        check(phase == 0 && phase_error == 0, "aligned edge reads zero");
        ck2_period = 8'd0;
        state_now = 4'd10;
        #10;
        check(phase == -3 && phase_error == 0, "zero period scale reads zero");
        lock_state_offset = 4'd1;
        state_now = 4'd12;
        #10;
        check(phase == 0, "lock state offset moves the zero to M - 1");

        $display("tb_count: every scale from 8 to 255 gives the phase error of 31");
        lock_state_offset = 4'd0;
        errors = 0;
        for (int m = 11; m <= 14; m++) begin
            divide_m = 4'(m);
            for (int s = 1; s <= m; s++) begin
                logic signed [4:0] reference;
                state_now  = 4'(s);
                ck2_period = 8'd31;
                #10;
                reference = phase_error;
                if (reference != ((phase > 0) ? 5'sd8 : (phase < 0) ? -5'sd8 : 5'sd0)) errors++;
                for (int scale = 8; scale <= 255; scale++) begin
                    ck2_period = 8'(scale);
                    #10;
                    if (phase_error != reference) errors++;
                end
            end
        end
        check(errors == 0, $sformatf("%0d phase errors differ from the reset scale's", errors));

        $display("tb_count: a scale below 8 shows through");
        divide_m   = 4'(M);
        ck2_period = 8'd3;
        state_now  = 4'd1;
        #10;
        check(phase == 1 && phase_error == 3, $sformatf("scale 3, late by one period reads +3 (read %0d)", phase_error));
        state_now = 4'd11;
        #10;
        check(phase == -2 && phase_error == -6, $sformatf("scale 3, early by two periods reads -6 (read %0d)", phase_error));
        state_now = 4'd10;
        #10;
        check(phase == -3 && phase_error == -8, $sformatf("scale 3, early by three periods clips to -8 (read %0d)", phase_error));
        ck2_period = 8'd31;

        $display("tb_count: power-up states 0 and 15");
        lock_state_offset = 4'd0;
        state_now = 4'd0;
        #10;
        check(phase >= -6 && phase <= 6, "state 0 wraps into range");
        state_now = 4'd15;
        #10;
        check(phase >= -6 && phase <= 6, "state 15 wraps into range");

        $display("PASS tb_count (%0d checks)", checks);
        $finish;
    end

endmodule

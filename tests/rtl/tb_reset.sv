// Reset test

`timescale 1ps/1ps

module tb_reset;

    // Clock edges while reset is held, and planted unknowns
    parameter bit CLOCK_IN_RESET = 1'b0;
    parameter bit PLANT          = 1'b0;

`include "harness.svh"

    localparam int OUTPUT_BITS = 7 + 3 + 96 + 4 + 1 + 1 + 8 + 6 + 7 + 3 + 5;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    bit                     sampling = 1'b0;
    int                     samples  = 0;

    assign outputs = {mt, lb, fine, div_m, lock, cal_fail, reg_rdata, band_code, fine_code, state, tdc_err};

    // Mark every output bit that is ever X or Z
    always #250 begin
        if (sampling) begin
            samples++;
            for (int k = 0; k < OUTPUT_BITS; k++)
                if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
        end
    end

    function automatic int unknown_count();
        int count;
        count = 0;
        for (int k = 0; k < OUTPUT_BITS; k++) count += int'(unknown[k]);
        return count;
    endfunction

    // Wait with the clock stopped
    task automatic wait_stopped(input int picoseconds);
        clock_running = 1'b0;
        #(picoseconds);
    endtask

    initial begin
        unknown       = '0;
        clock_running = CLOCK_IN_RESET;
        #1;
        sampling = 1'b1;

        // Hold reset from time zero
        $display("tb_reset: reset held from time zero, clock %s", CLOCK_IN_RESET ? "running" : "stopped");
        #20000;
        $display("tb_reset: %0d unknown output bits in reset", unknown_count());

        // Release with the clock stopped
        wait_stopped(1000);
        rst_n = 1'b1;
        #20000;
        $display("tb_reset: %0d unknown output bits after release, clock stopped", unknown_count());

        // Start the clock
        clock_running = 1'b1;
        run_cycles(40);
        $display("tb_reset: %0d unknown output bits after 40 cycles", unknown_count());
        if (PLANT) begin
            force dut.lock = 1'bx;
            force dut.u_pi.fine_lines[95] = 1'bz;
            run_cycles(2);
            release dut.lock;
            release dut.u_pi.fine_lines[95];
        end

        // Assert reset with the clock stopped
        wait_stopped(1000);
        rst_n = 1'b0;
        #20000;
        rst_n = 1'b1;
        #20000;
        clock_running = 1'b1;
        run_cycles(40);

        sampling = 1'b0;
        $display("tb_reset: %0d samples of %0d output bits", samples, OUTPUT_BITS);
        $display("unknown_outputs = %0d", unknown_count());
        check(samples > 500, "outputs sampled through the test");
        check(unknown_count() == 0, $sformatf("%0d output bits were X or Z after reset", unknown_count()));
        finish_test("tb_reset");
    end

endmodule

// Testbench harness

    logic        clk_ref         = 1'b0;
    logic        rst_n           = 1'b0;
    logic [15:0] tdc_q           = 16'h00ff;
    logic [3:0]  cnt_q           = 4'd13;
    logic        cnt_tg          = 1'b0;
    logic        reg_we          = 1'b0;
    logic [3:0]  reg_addr        = 4'd0;
    logic [7:0]  reg_wdata       = 8'd0;
    logic        cfg_fast_start  = 1'b0;
    logic [5:0]  cfg_preset_band = 6'd20;
    logic [6:0]  cfg_preset_fine = 7'd50;

    logic [6:0]  mt;
    logic [2:0]  lb;
    logic [95:0] fine;
    logic [3:0]  div_m;
    logic        lock;
    logic        cal_fail;
    logic [7:0]  reg_rdata;
    logic [5:0]  band_code;
    logic [6:0]  fine_code;
    logic [2:0]  state;
    logic [4:0]  tdc_err;

    sitad_logic dut (.*);

    localparam logic [2:0] START   = 3'd0;
    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] OFFSET  = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] FAIL    = 3'd5;

    int  checks          = 0;
    int  cycle           = 0;
    bit  clock_running   = 1'b1;
    bit  divider_running = 1'b1;
    bit  divider_model   = 1'b0;

    // Run the reference at 250 MHz
    always #2000 if (clock_running) clk_ref = ~clk_ref;
    always @(posedge clk_ref) cycle <= cycle + 1;

    // Divide as if in lock unless stalled or modelled
    always @(posedge clk_ref) begin
        #100;
        if (divider_running && !divider_model) begin
            cnt_q  <= div_m;
            cnt_tg <= ~cnt_tg;
        end
    end

    // Fail at once with a message
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            $display("FAIL %s (cycle %0d, time %0t)", message, cycle, $time);
            $fatal(1, "testbench stopped on the first failure");
        end
    endtask

    // Step to just after the next rising edge
    task automatic next_cycle();
        @(posedge clk_ref);
        #100;
    endtask

    task automatic run_cycles(input int count);
        repeat (count) next_cycle();
    endtask

    // Drive a TDC word for an error
    task automatic set_error(input int value);
        tdc_q = 16'((32'd1 << (8 + value)) - 32'd1);
    endtask

    // Write one register
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        next_cycle();
        reg_we    = 1'b0;
    endtask

    // Read one register
    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        reg_addr = address;
        #10;
        data = reg_rdata;
    endtask

    // Turn the fine-code dither off
    // Benches that follow the PI arithmetic code by code read the plain code.
    task automatic dither_off();
        logic [7:0] data;
        write_register(4'd12, 8'd0);
        read_register(4'd12, data);
        check(data == 8'd0, "dither register reads 0");
    endtask

    // Restart in TRACK at the tracking gains
    // A fast start runs register 13's count of cycles at the acquisition gains, so benches
    // that follow the tracking arithmetic restart with the count at zero and then put the
    // register back for later hops.
    task automatic boost_off();
        logic [7:0] boost;
        logic [7:0] n_value;
        read_register(4'd13, boost);
        read_register(4'd0, n_value);
        write_register(4'd13, 8'd0);
        write_register(4'd0, n_value);
        write_register(4'd13, boost);
        check(!dut.acquire, "tracking gains after a restart without the boost");
    endtask

    // Check that no output is unknown
    // Icarus misreads $isunknown on vectors over 64 bits, so the XOR
    // reduction carries the test instead.
    task automatic check_known(input string when);
        check((^{mt, lb, fine, div_m, lock, cal_fail, reg_rdata, band_code, fine_code, state, tdc_err}) !== 1'bx,
              {"outputs known ", when});
    endtask

    // Apply reset for a few cycles
    task automatic reset_logic();
        rst_n = 1'b0;
        run_cycles(3);
        rst_n = 1'b1;
    endtask

    task automatic finish_test(input string name);
        $display("PASS %s (%0d checks)", name, checks);
        $finish;
    endtask

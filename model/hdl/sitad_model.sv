// sitad_logic under cocotb

// The model reads and writes one word a reference cycle, since every handle access from
// Python costs several microseconds.
module sitad_model (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [20:0] sample,
    input  logic [12:0] bus,
    input  logic [13:0] preset,
    output logic [21:0] status,
    output logic [7:0]  reg_rdata
);

    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0]  mt;
    logic [2:0]  lb;
    logic [95:0] fine;
    logic [4:0]  tdc_err;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [3:0]  div_m;
    logic        lock;
    logic        cal_fail;
    logic [5:0]  band_code;
    logic [6:0]  fine_code;
    logic [2:0]  state;

    sitad_logic u_logic (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .tdc_q           (sample[15:0]),
        .cnt_q           (sample[19:16]),
        .cnt_tg          (sample[20]),
        .reg_we          (bus[0]),
        .reg_addr        (bus[4:1]),
        .reg_wdata       (bus[12:5]),
        .cfg_fast_start  (preset[0]),
        .cfg_preset_band (preset[6:1]),
        .cfg_preset_fine (preset[13:7]),
        .mt              (mt),
        .lb              (lb),
        .fine            (fine),
        .div_m           (div_m),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .reg_rdata       (reg_rdata),
        .band_code       (band_code),
        .fine_code       (fine_code),
        .state           (state),
        .tdc_err         (tdc_err)
    );

    assign status = {state, cal_fail, lock, div_m, fine_code, band_code};

endmodule

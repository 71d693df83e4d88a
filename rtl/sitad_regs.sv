// Register block

module sitad_regs #(
    parameter logic [7:0] KP_RESET,
    parameter logic [7:0] KI_RESET,
    parameter logic [7:0] HOP_NOMINAL_RESET,
    parameter logic [7:0] BOOST_RESET
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              hold,
    input  logic              reg_we,
    input  logic [3:0]        reg_addr,
    input  logic [7:0]        reg_wdata,
    output logic [7:0]        reg_rdata,
    input  logic              cfg_fast_start,
    input  logic [5:0]        cfg_preset_band,
    input  logic [6:0]        cfg_preset_fine,
    input  logic              cal_fail,
    input  logic              lock,
    input  logic [2:0]        state,
    input  logic [5:0]        band,
    input  logic [6:0]        fine,
    input  logic [7:0]        hop_measured,
    input  logic signed [4:0] tdc_error,
    output logic [3:0]        divide_m,
    output logic              fast_start,
    output logic [5:0]        preset_band,
    output logic [6:0]        preset_fine,
    output logic [7:0]        kp,
    output logic [7:0]        ki,
    output logic [7:0]        lock_window,
    output logic [7:0]        ck2_period,
    output logic [7:0]        hop_nominal,
    output logic [3:0]        lock_state_offset,
    output logic              dither,
    output logic [7:0]        hop_boost,
    output logic              normalise,
    output logic              restart
);

    localparam logic [3:0] ADDR_N         = 4'd0;
    localparam logic [3:0] ADDR_CONTROL   = 4'd1;
    localparam logic [3:0] ADDR_BAND      = 4'd2;
    localparam logic [3:0] ADDR_FINE      = 4'd3;
    localparam logic [3:0] ADDR_KP        = 4'd4;
    localparam logic [3:0] ADDR_KI        = 4'd5;
    localparam logic [3:0] ADDR_WINDOW    = 4'd6;
    localparam logic [3:0] ADDR_PERIOD    = 4'd7;
    localparam logic [3:0] ADDR_OFFSET    = 4'd8;
    localparam logic [3:0] ADDR_STATE     = 4'd9;
    localparam logic [3:0] ADDR_MEASURED  = 4'd10;
    localparam logic [3:0] ADDR_ERROR     = 4'd11;
    localparam logic [3:0] ADDR_DITHER    = 4'd12;
    localparam logic [3:0] ADDR_BOOST     = 4'd13;
    localparam logic [3:0] ADDR_NORMALISE = 4'd14;

    logic [4:0] n_value;
    logic       n_error;
    logic       fast_start_q;
    logic [5:0] preset_band_q;
    logic [6:0] preset_fine_q;
    logic       control_written;
    logic       band_written;
    logic       fine_written;

    // Check a new N
    logic n_write;
    logic n_valid;
    assign n_write = reg_we && (reg_addr == ADDR_N);
    assign n_valid = !reg_wdata[0] && (reg_wdata >= 8'd22) && (reg_wdata <= 8'd28);
    assign restart = n_write && n_valid;

    // Write registers
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            n_value           <= 5'd26;
            n_error           <= 1'b0;
            fast_start_q      <= 1'b0;
            preset_band_q     <= 6'd0;
            preset_fine_q     <= 7'd0;
            control_written   <= 1'b0;
            band_written      <= 1'b0;
            fine_written      <= 1'b0;
            kp                <= KP_RESET;
            ki                <= KI_RESET;
            lock_window       <= 8'd2;
            ck2_period        <= 8'd31;
            hop_nominal       <= HOP_NOMINAL_RESET;
            lock_state_offset <= 4'd0;
            dither            <= 1'b1;
            hop_boost         <= BOOST_RESET;
            normalise         <= 1'b1;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_N: begin
                    if (n_valid) n_value <= reg_wdata[4:0];
                    n_error <= !n_valid;
                end
                ADDR_CONTROL: begin
                    fast_start_q    <= reg_wdata[0];
                    control_written <= 1'b1;
                end
                ADDR_BAND: begin
                    preset_band_q <= reg_wdata[5:0];
                    band_written  <= 1'b1;
                end
                ADDR_FINE: begin
                    preset_fine_q <= reg_wdata[6:0];
                    fine_written  <= 1'b1;
                end
                ADDR_KP:     kp                <= reg_wdata;
                ADDR_KI:     ki                <= reg_wdata;
                ADDR_WINDOW: lock_window       <= reg_wdata;
                ADDR_PERIOD: ck2_period        <= reg_wdata;
                ADDR_OFFSET: hop_nominal       <= reg_wdata;
                ADDR_STATE:  lock_state_offset <= reg_wdata[3:0];
                ADDR_DITHER: dither            <= reg_wdata[0];
                ADDR_BOOST:  hop_boost         <= reg_wdata;
                ADDR_NORMALISE: normalise     <= reg_wdata[0];
                default: ;
            endcase
        end
    end

    // Take reset values from the tie-offs
    // The tie-offs stay in force until the register is first written, which
    // gives a reset value from a pin without an asynchronous load.
    assign fast_start  = (control_written && !hold) ? fast_start_q  : cfg_fast_start;
    assign preset_band = (band_written && !hold)    ? preset_band_q : cfg_preset_band;
    assign preset_fine = (fine_written && !hold)    ? preset_fine_q : cfg_preset_fine;
    assign divide_m    = hold ? 4'd13 : n_value[4:1];

    // Read port
    always_comb begin
        if (hold) reg_rdata = 8'd0;
        else case (reg_addr)
            ADDR_N:        reg_rdata = {3'd0, n_value};
            ADDR_CONTROL:  reg_rdata = {1'b0, n_error, cal_fail, lock, fast_start, state};
            ADDR_BAND:     reg_rdata = {2'd0, band};
            ADDR_FINE:     reg_rdata = {1'b0, fine};
            ADDR_KP:       reg_rdata = kp;
            ADDR_KI:       reg_rdata = ki;
            ADDR_WINDOW:   reg_rdata = lock_window;
            ADDR_PERIOD:   reg_rdata = ck2_period;
            ADDR_OFFSET:   reg_rdata = hop_nominal;
            ADDR_STATE:    reg_rdata = {4'd0, lock_state_offset};
            ADDR_MEASURED: reg_rdata = hop_measured;
            ADDR_ERROR:    reg_rdata = 8'(tdc_error);
            ADDR_DITHER:   reg_rdata = {7'd0, dither};
            ADDR_BOOST:    reg_rdata = hop_boost;
            ADDR_NORMALISE: reg_rdata = {7'd0, normalise};
            default:       reg_rdata = 8'd0;
        endcase
    end

endmodule

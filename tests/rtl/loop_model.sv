// Behavioural DCO, divider and TDC

`timescale 1ps/1ps

module loop_model #(
    parameter real REFERENCE_HZ = 250.0e6,
    parameter real BAND_HZ      = 123.5e6,
    parameter real FINE_HZ      = 3.25e6,
    parameter real TDC_STEP     = 10.0e-12,
    parameter real START_PHASE  = 0.37,
    parameter int  START_STATE  = 5
) (
    input  logic        clk_ref,
    input  logic [5:0]  band,
    input  logic [6:0]  fine,
    input  logic [3:0]  divide_m,
    output logic [3:0]  cnt_q,
    output logic        cnt_tg,
    output logic [15:0] tdc_q
);

    // Frequency at band 32, fine 48, and TDC step, set by the testbench
    real centre_hz = 6.5e9;
    real tdc_step  = TDC_STEP;

    // Band record, read when the run names one with +bands=
    // The period is taken as linear in the fine code, since the fine bank adds
    // a fixed capacitance, and the bank's span is interpolated between the
    // bands recorded at fine 96. The testbench scales the whole curve.
    real   zero_period [64];
    real   bank_period [64];
    bit    curve_loaded = 1'b0;
    real   curve_scale  = 1.0;
    string curve_corner = "";

    real    frequency;
    real    phase;
    real    late;
    longint edges;
    longint position;
    longint reload;
    int     code;

    // Frequency of the recorded curve before scaling
    function automatic real curve_hz(input int band_code, input real fine_code);
        return 1.0 / (zero_period[band_code] + fine_code / 96.0 * bank_period[band_code]);
    endfunction

    // Stop on a bad record
    task automatic refuse(input string message);
        $display("FAIL band record: %s", message);
        $fatal(1, "band record refused");
    endtask

    task automatic load_curve(input string path);
        int    file;
        int    line_number;
        int    fields;
        string line;
        string corner;
        int    band_code;
        int    fine_code;
        real   hz;
        real   power;
        real   bank_hz [64];
        bit    zero_seen [64];
        bit    bank_seen [64];
        int    below;
        int    above;

        file = $fopen(path, "r");
        if (file == 0) refuse({"cannot open ", path});
        line_number = 0;
        for (int k = 0; k < 64; k++) begin
            zero_seen[k] = 1'b0;
            bank_seen[k] = 1'b0;
        end

        // Read the rows, skipping the title and header
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n" || line.substr(0, 5) == "corner") continue;
            for (int k = 0; k < line.len(); k++) if (line[k] == ",") line[k] = " ";
            fields = $sscanf(line, "%s %d %d %f %f", corner, band_code, fine_code, hz, power);
            if (fields != 5 || $isunknown(band_code) || $isunknown(fine_code) || band_code < 0 || band_code > 63
                || fine_code < 0 || fine_code > 96 || !(hz > 1.0e9 && hz < 1.0e11))
                refuse($sformatf("line %0d of %s unparsed", line_number, path));
            if (curve_corner == "") curve_corner = corner;
            if (corner != curve_corner) refuse($sformatf("line %0d holds corner %s after %s", line_number, corner, curve_corner));
            if (fine_code == 0) begin
                zero_period[band_code] = 1.0 / hz;
                zero_seen[band_code]   = 1'b1;
            end else if (fine_code == 96) begin
                bank_hz[band_code]   = hz;
                bank_seen[band_code] = 1'b1;
            end
            // Rows at other fine codes are read and not used
        end
        $fclose(file);
        for (int k = 0; k < 64; k++) if (!zero_seen[k]) refuse($sformatf("band %0d has no fine-0 row", k));
        if (!bank_seen[0] || !bank_seen[63]) refuse("bands 0 and 63 need fine-96 rows");

        // Interpolate the bank's span between recorded bands
        for (int k = 0; k < 64; k++) begin
            if (bank_seen[k]) bank_period[k] = 1.0 / bank_hz[k] - zero_period[k];
        end
        for (int k = 0; k < 64; k++) begin
            if (!bank_seen[k]) begin
                below = k;
                above = k;
                while (!bank_seen[below]) below--;
                while (!bank_seen[above]) above++;
                bank_period[k] = bank_period[below]
                                 + (bank_period[above] - bank_period[below]) * real'(k - below) / real'(above - below);
            end
            if (!(bank_period[k] > 0.0)) refuse($sformatf("band %0d is not slower at fine 96", k));
        end
        curve_loaded = 1'b1;
        $display("loop_model: band record %s, corner %s", path, curve_corner);
    endtask

    initial begin
        string path;
        phase     = START_PHASE;
        frequency = centre_hz;
        cnt_q     = 4'(START_STATE);
        cnt_tg    = 1'b0;
        tdc_q     = 16'h00ff;
        if ($value$plusargs("bands=%s", path)) begin
            load_curve(path);
            frequency = curve_hz(32, 48.0);
        end
    end

    // Advance one reference period and capture
    always @(posedge clk_ref) begin
        #100;
        phase = phase + frequency / 2.0 / REFERENCE_HZ;

        // Capture on the first ck2 falling edge after the reference edge
        edges    = longint'($floor(phase + 0.5));
        position = longint'(divide_m) - START_STATE + edges;
        cnt_q    = 4'(longint'(divide_m) - (position % longint'(divide_m)));
        cnt_tg   = 1'((position / longint'(divide_m)) % 2);

        // Time the nearest divided edge, late positive
        reload = START_STATE + longint'(divide_m) * longint'($floor((phase - START_STATE) / divide_m + 0.5));
        late   = -(phase - real'(reload)) * 2.0 / frequency;
        code   = 8 + int'($floor(late / tdc_step + 0.5));
        if (code < 0)  code = 0;
        if (code > 16) code = 16;
        tdc_q = 16'((32'd1 << code) - 32'd1);

        // Take the codes for the coming period
        if (curve_loaded) frequency = curve_scale * curve_hz(int'(band), real'(fine));
        else              frequency = centre_hz - BAND_HZ * (real'(band) - 32.0) - FINE_HZ * (real'(fine) - 48.0);
    end

endmodule

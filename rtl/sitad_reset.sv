// Reset synchroniser

module sitad_reset (
    input  logic clk_ref,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic       pin_n;
    logic [1:0] stages;

    // Copy the pin through always_comb
    // A pin held low from time zero gives a flop no falling edge, so with the
    // clock stopped nothing would reset. An always_comb block runs once at time
    // zero after every flop is waiting, which turns the level into an edge.
    always_comb pin_n = rst_n;

    // Assert at once, release on the second edge
    always_ff @(posedge clk_ref or negedge pin_n) begin
        if (!pin_n) stages <= 2'b00;
        else        stages <= {stages[0], 1'b1};
    end

    assign rst_sync_n = stages[1];

endmodule

//------------------------------------------------------------------------------
// fll_counter.sv  FLL clock edge counter in its own clock domain
//------------------------------------------------------------------------------

module fll_counter #(
    parameter int COUNT_WIDTH = 14
) (
    input  logic                   fll_clock,
    input  logic                   reset_n,
    input  logic                   clear,
    input  logic                   window,
    output logic [COUNT_WIDTH-1:0] count
);

    logic counter_reset_n;
    logic window_open;

    // The reference domain clears the count asynchronously before each
    // window, so a stopped FLL clock leaves 0 and never an old count. The
    // clear ends while the window is low, when no flop here can change.
    assign counter_reset_n = reset_n && !clear;

    // window from the reference domain
    synchroniser window_sync (
        .clock   (fll_clock),
        .reset_n (counter_reset_n),
        .d       (window),
        .q       (window_open)
    );

    // No saturation, to keep the carry path short. The top bit is clamped on
    // the reference side, and the count wraps only above four times the
    // reference frequency.
    always_ff @(posedge fll_clock or negedge counter_reset_n) begin
        if (!counter_reset_n)
            count <= '0;
        else if (window_open)
            count <= count + 1'b1;
    end

endmodule

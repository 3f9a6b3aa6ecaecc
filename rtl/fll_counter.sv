//------------------------------------------------------------------------------
// fll_counter.sv  FLL clock edge counter in its own clock domain
//------------------------------------------------------------------------------

module fll_counter #(
    parameter int COUNT_WIDTH = 13
) (
    input  logic                   fll_clock,
    input  logic                   reset_n,
    input  logic                   window,
    output logic                   window_open,
    output logic [COUNT_WIDTH-1:0] count
);

    logic window_last;

    // window from the reference domain
    synchroniser window_sync (
        .clock   (fll_clock),
        .reset_n (reset_n),
        .d       (window),
        .q       (window_open)
    );

    // The count's last change is on the edge where window_open falls, and it
    // is then held until the next window opens. It has no saturation, to keep
    // the carry path short. Its top bit is clamped on the reference side, and
    // it wraps only above four times the reference frequency.
    always_ff @(posedge fll_clock or negedge reset_n) begin
        if (!reset_n) begin
            window_last <= 1'b0;
            count       <= '0;
        end else begin
            window_last <= window_open;
            if (window_open && !window_last)
                count <= COUNT_WIDTH'(1);
            else if (window_open)
                count <= count + 1'b1;
        end
    end

endmodule

//------------------------------------------------------------------------------
// lock_detector.sv  window flag counts for handover, lock and loss
//------------------------------------------------------------------------------

module lock_detector #(
    parameter int INNER_CLEAR_CYCLES = 8,
    parameter int OUTER_CLEAR_CYCLES = 64,
    parameter int LOSS_WINDOW        = 16,
    parameter int LOSS_COUNT         = 4
) (
    input  logic ref_clk,
    input  logic reset_n,
    input  logic inner,
    input  logic outer,
    input  logic restart,
    output logic outer_flag,
    output logic inner_settled,
    output logic outer_settled,
    output logic loss_detected
);

    localparam int INNER_WIDTH = $clog2(INNER_CLEAR_CYCLES + 1);
    localparam int OUTER_WIDTH = $clog2(OUTER_CLEAR_CYCLES + 1);
    localparam int LOSS_WIDTH  = $clog2(LOSS_WINDOW + 1);

    logic                   inner_flag;
    logic [INNER_WIDTH-1:0] inner_clear;
    logic [OUTER_WIDTH-1:0] outer_clear;
    logic [LOSS_WINDOW-1:0] outer_history;
    logic [LOSS_WIDTH-1:0]  outer_total;

    // The flags come from the PFD's own reset, so they cross through two
    // stages; both read as set until the PFD has compared.
    synchroniser #(.RESET_VALUE(1'b1)) inner_sync (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .d       (inner),
        .q       (inner_flag)
    );

    synchroniser #(.RESET_VALUE(1'b1)) outer_sync (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .d       (outer),
        .q       (outer_flag)
    );

    // consecutive clear cycles
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            inner_clear <= '0;
            outer_clear <= '0;
        end else begin
            if (restart || inner_flag)
                inner_clear <= '0;
            else if (!inner_settled)
                inner_clear <= inner_clear + 1'b1;

            if (restart || outer_flag)
                outer_clear <= '0;
            else if (!outer_settled)
                outer_clear <= outer_clear + 1'b1;
        end
    end

    assign inner_settled = inner_clear == INNER_WIDTH'(INNER_CLEAR_CYCLES);
    assign outer_settled = outer_clear == OUTER_WIDTH'(OUTER_CLEAR_CYCLES);

    // outer flags in the last LOSS_WINDOW cycles
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            outer_history <= '0;
            outer_total   <= '0;
        end else begin
            outer_history <= {outer_history[LOSS_WINDOW-2:0], outer_flag};
            outer_total   <= outer_total + LOSS_WIDTH'(outer_flag)
                                         - LOSS_WIDTH'(outer_history[LOSS_WINDOW-1]);
        end
    end

    assign loss_detected = outer_total >= LOSS_WIDTH'(LOSS_COUNT);

endmodule

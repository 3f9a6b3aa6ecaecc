//------------------------------------------------------------------------------
// count_window.sv  reference-timed FLL count window and read-out
//------------------------------------------------------------------------------

module count_window
    import letdiv_plan_pkg::*;
#(
    parameter int READ_DELAY  = 8,
    parameter int COUNT_WIDTH = 13
) (
    input  logic                   ref_clk,
    input  logic                   reset_n,
    input  logic                   start,
    input  logic [1:0]             length,
    output logic                   clear,
    output logic                   window,
    input  logic [COUNT_WIDTH:0]   fll_count,
    output logic                   done,
    output logic [COUNT_WIDTH-1:0] count
);

    typedef enum logic [1:0] {
        IDLE,
        CLEAR,
        OPEN,
        READ
    } phase_t;

    // window lengths, as the sequencer selects them
    localparam logic [1:0] LENGTH_SEARCH = 2'd0;
    localparam logic [1:0] LENGTH_KEEP   = 2'd1;
    localparam logic [1:0] LENGTH_KVCO   = 2'd2;

    localparam int LONGEST     = KEEP_WINDOW > KVCO_WINDOW ? KEEP_WINDOW : KVCO_WINDOW;
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [TIMER_WIDTH-1:0] open_cycles;
    logic [COUNT_WIDTH:0]   count_synchronised;

    always_comb begin
        case (length)
            LENGTH_SEARCH: open_cycles = TIMER_WIDTH'(SEARCH_WINDOW - 1);
            LENGTH_KEEP:   open_cycles = TIMER_WIDTH'(KEEP_WINDOW - 1);
            LENGTH_KVCO:   open_cycles = TIMER_WIDTH'(KVCO_WINDOW - 1);
            default:       open_cycles = TIMER_WIDTH'(LOCK_WINDOW - 1);
        endcase
    end

    // The count is steady once the FLL domain has seen the window close, so
    // the bus is taken through a plain two-stage synchroniser.
    synchroniser #(.WIDTH(COUNT_WIDTH + 1)) count_sync (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .d       (fll_count),
        .q       (count_synchronised)
    );

    // Cleared at the start, read a fixed READ_DELAY cycles after the end,
    // whatever the FLL clock did. READ_DELAY covers the FLL side's two-edge
    // synchroniser and the two reference stages for FLL clocks down to half
    // the reference.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            phase  <= IDLE;
            timer  <= '0;
            clear  <= 1'b1;
            window <= 1'b0;
            done   <= 1'b0;
            count  <= '0;
        end else begin
            done <= 1'b0;

            // a new start drops any count still running
            if (start) begin
                phase  <= CLEAR;
                clear  <= 1'b1;
                window <= 1'b0;
                timer  <= open_cycles;
            end else case (phase)
                IDLE: ;

                CLEAR: begin
                    phase  <= OPEN;
                    clear  <= 1'b0;
                    window <= 1'b1;
                end

                OPEN: begin
                    if (timer == '0) begin
                        phase  <= READ;
                        window <= 1'b0;
                        timer  <= TIMER_WIDTH'(READ_DELAY - 1);
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                READ: begin
                    if (timer == '0) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= count_synchronised[COUNT_WIDTH] ? '1 : count_synchronised[COUNT_WIDTH-1:0];
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule

//------------------------------------------------------------------------------
// count_window.sv  reference-timed FLL count window and handover
//------------------------------------------------------------------------------

module count_window #(
    parameter int SEARCH_WINDOW = 256,
    parameter int KEEP_WINDOW   = 4096,
    parameter int ACK_TIMEOUT   = 64,
    parameter int COUNT_WIDTH   = 13
) (
    input  logic                   ref_clk,
    input  logic                   reset_n,
    input  logic                   start,
    input  logic                   long_window,
    output logic                   window,
    input  logic                   window_open,
    input  logic [COUNT_WIDTH:0]   fll_count,
    output logic                   done,
    output logic [COUNT_WIDTH-1:0] count
);

    typedef enum logic [1:0] {
        IDLE,
        OPEN,
        CLOSING,
        SETTLE
    } phase_t;

    localparam int TIMER_WIDTH = $clog2(KEEP_WINDOW + 1);

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   acknowledged;
    logic                   open_seen;
    logic [COUNT_WIDTH:0]   count_synchronised;
    logic [COUNT_WIDTH-1:0] count_limited;

    // handshake and count from the FLL domain
    synchroniser open_sync (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .d       (window_open),
        .q       (acknowledged)
    );

    synchroniser #(.WIDTH(COUNT_WIDTH + 1)) count_sync (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .d       (fll_count),
        .q       (count_synchronised)
    );

    assign count_limited = count_synchronised[COUNT_WIDTH] ? '1
                                                           : count_synchronised[COUNT_WIDTH-1:0];

    // A window the FLL domain never saw open, or never saw close, gives a
    // count of 0: the FLL clock stops whenever the dividers are held.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= IDLE;
            timer     <= '0;
            window    <= 1'b0;
            open_seen <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase     <= OPEN;
                        window    <= 1'b1;
                        open_seen <= 1'b0;
                        timer     <= long_window ? TIMER_WIDTH'(KEEP_WINDOW - 1)
                                                 : TIMER_WIDTH'(SEARCH_WINDOW - 1);
                    end
                end

                OPEN: begin
                    if (acknowledged)
                        open_seen <= 1'b1;
                    if (timer == '0) begin
                        phase  <= CLOSING;
                        window <= 1'b0;
                        timer  <= TIMER_WIDTH'(ACK_TIMEOUT - 1);
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                CLOSING: begin
                    if (!acknowledged) begin
                        phase <= SETTLE;
                        timer <= TIMER_WIDTH'(1);
                    end else if (timer == '0) begin
                        phase     <= IDLE;
                        open_seen <= 1'b0;
                        done      <= 1'b1;
                        count     <= '0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // two more cycles, so the count's synchroniser holds the final value
                SETTLE: begin
                    if (timer == '0) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= open_seen ? count_limited : '0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule

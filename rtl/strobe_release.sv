//------------------------------------------------------------------------------
// strobe_release.sv  strobe copy hold, release request and chain power
//------------------------------------------------------------------------------

module strobe_release #(
    parameter int SETTLE_CYCLES    = 4,
    parameter int CHAIN_RUN_CYCLES = 32
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       allow,
    input  logic [3:0] code_request,
    output logic [3:0] strobe_code,
    output logic       strobe_hold,
    output logic       strobe_request,
    output logic       chain_enable
);

    typedef enum logic [2:0] {
        HELD,
        SETTLE,
        DROP,
        RELEASE,
        RUN
    } phase_t;

    localparam int LONGEST     = CHAIN_RUN_CYCLES > SETTLE_CYCLES ? CHAIN_RUN_CYCLES : SETTLE_CYCLES;
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   stop;

    // A new code or a lost lock holds the copy again at once; the code in
    // use changes only while the copy is held.
    assign stop = !allow || code_request != strobe_code;

    // The copy's clock follows the code's parity, so the hold stays on for
    // SETTLE_CYCLES after the code is taken, with the chain powering up. The
    // hold drops a cycle before the request rises, so the release pulse alone
    // sets the copy's phase.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            phase          <= HELD;
            timer          <= '0;
            strobe_code    <= '0;
            strobe_hold    <= 1'b1;
            strobe_request <= 1'b0;
            chain_enable   <= 1'b0;
        end else if (phase != HELD && stop) begin
            phase          <= HELD;
            strobe_hold    <= 1'b1;
            strobe_request <= 1'b0;
            chain_enable   <= 1'b0;
        end else begin
            case (phase)
                HELD: begin
                    strobe_code <= code_request;
                    if (allow && code_request == strobe_code) begin
                        phase        <= SETTLE;
                        chain_enable <= 1'b1;
                        timer        <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                    end
                end

                SETTLE: begin
                    if (timer == '0) begin
                        phase       <= DROP;
                        strobe_hold <= 1'b0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                DROP: begin
                    phase          <= RELEASE;
                    strobe_request <= 1'b1;
                    timer          <= TIMER_WIDTH'(CHAIN_RUN_CYCLES - 1);
                end

                // chain off once the copy runs; its taps then rest high
                RELEASE: begin
                    if (timer == '0) begin
                        phase        <= RUN;
                        chain_enable <= 1'b0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                RUN: ;

                default: begin
                    phase          <= HELD;
                    strobe_hold    <= 1'b1;
                    strobe_request <= 1'b0;
                    chain_enable   <= 1'b0;
                end
            endcase
        end
    end

endmodule

//------------------------------------------------------------------------------
// strobe_release.sv  strobe copy release and chain power
//------------------------------------------------------------------------------

module strobe_release #(
    parameter int CHAIN_POWER_CYCLES = 4,
    parameter int CHAIN_RUN_CYCLES   = 32
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       allow,
    input  logic [3:0] strobe_request,
    output logic [3:0] strobe_code,
    output logic       release_copy,
    output logic       chain_enable
);

    typedef enum logic [1:0] {
        HELD,
        POWER,
        RELEASE,
        RUN
    } phase_t;

    localparam int TIMER_WIDTH = $clog2(CHAIN_RUN_CYCLES + CHAIN_POWER_CYCLES + 1);

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   stop;

    // A new code drops the release first; the code in use changes only while
    // the copy is held.
    assign stop = !allow || strobe_request != strobe_code;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= HELD;
            timer        <= '0;
            strobe_code  <= '0;
            release_copy <= 1'b0;
            chain_enable <= 1'b0;
        end else if (phase != HELD && stop) begin
            phase        <= HELD;
            release_copy <= 1'b0;
            chain_enable <= 1'b0;
        end else begin
            case (phase)
                HELD: begin
                    strobe_code <= strobe_request;
                    if (allow && strobe_request == strobe_code) begin
                        phase        <= POWER;
                        chain_enable <= 1'b1;
                        timer        <= TIMER_WIDTH'(CHAIN_POWER_CYCLES - 1);
                    end
                end

                POWER: begin
                    if (timer == '0) begin
                        phase        <= RELEASE;
                        release_copy <= 1'b1;
                        timer        <= TIMER_WIDTH'(CHAIN_RUN_CYCLES - 1);
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                RELEASE: begin
                    if (timer == '0) begin
                        phase        <= RUN;
                        chain_enable <= 1'b0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                RUN: ;

                default: phase <= HELD;
            endcase
        end
    end

endmodule

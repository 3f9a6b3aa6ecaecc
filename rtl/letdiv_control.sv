//------------------------------------------------------------------------------
// letdiv_control.sv  control logic top of the letdiv clock IP
//------------------------------------------------------------------------------

module letdiv_control #(
    parameter int TAP_SETTLE_CYCLES  = 3072,
    parameter int BAND_SETTLE_CYCLES = 32,
    parameter int DIV_RESET_CYCLES   = 4,
    parameter int INNER_CLEAR_CYCLES = 8,
    parameter int OUTER_CLEAR_CYCLES = 64,
    parameter int LOSS_WINDOW        = 16,
    parameter int LOSS_COUNT         = 4,
    parameter int RELOCK_CYCLES      = 3200,
    parameter int DAC_BIT_CYCLES     = 196,
    parameter int VCO_START_CYCLES   = 12,
    // least worst relock over PFD offset +-10 ps and windows +-25%
    parameter int FLL_SETTLE_CYCLES  = 96,
    parameter int STROBE_SETTLE      = 4,
    parameter int CHAIN_RUN_CYCLES   = 32,
    parameter int COUNT_WIDTH        = 13
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       fll_clock,
    input  logic       inner,
    input  logic       outer,
    input  logic       compare,
    input  logic       standby,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    input  logic       reg_write,
    output logic [7:0] reg_read_data,
    output logic [3:0] band,
    output logic [3:0] gm_code,
    output logic [3:0] strobe_code,
    output logic       enable,
    output logic       rf_enable,
    output logic       div_reset,
    output logic       strobe_hold,
    output logic       strobe_request,
    output logic       chain_enable,
    output logic       gm_enable,
    output logic       fll_enable,
    output logic       pfd_reset,
    output logic       hold,
    output logic       preset,
    output logic [2:0] tap_select,
    output logic [7:0] dac_code,
    output logic       dac_enable,
    output logic       dac_zero,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       cal_fail,
    output logic       ready
);

    logic                   ref_reset_n;
    logic                   fll_reset_n;
    logic                   standby_synchronised;
    logic                   standby_control;
    logic                   count_start;
    logic [1:0]             count_length;
    logic                   count_done;
    logic [COUNT_WIDTH-1:0] count_value;
    logic                   count_clear;
    logic                   window;
    logic [COUNT_WIDTH:0]   fll_count;
    logic                   lock_restart;
    logic                   outer_flag;
    logic                   inner_settled;
    logic                   outer_settled;
    logic                   loss_detected;
    logic                   loss_event;
    logic                   in_standby;
    logic                   strobe_allow;
    logic [3:0]             code_request;
    logic [7:0]             held_code;
    logic [7:0]             kvco_count;

    //--------------------------------------------------------------------------
    // resets and standby request
    //--------------------------------------------------------------------------

    // reset asserted at once, released on each domain's own clock
    synchroniser ref_reset_sync (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .d       (1'b1),
        .q       (ref_reset_n)
    );

    synchroniser fll_reset_sync (
        .clock   (fll_clock),
        .reset_n (reset_n),
        .d       (1'b1),
        .q       (fll_reset_n)
    );

    synchroniser standby_sync (
        .clock   (ref_clk),
        .reset_n (ref_reset_n),
        .d       (standby),
        .q       (standby_synchronised)
    );

    //--------------------------------------------------------------------------
    // FLL count
    //--------------------------------------------------------------------------

    fll_counter #(
        .COUNT_WIDTH (COUNT_WIDTH + 1)
    ) counter (
        .fll_clock (fll_clock),
        .reset_n   (fll_reset_n),
        .clear     (count_clear),
        .window    (window),
        .count     (fll_count)
    );

    count_window #(
        .COUNT_WIDTH (COUNT_WIDTH)
    ) windowing (
        .ref_clk   (ref_clk),
        .reset_n   (ref_reset_n),
        .start     (count_start),
        .length    (count_length),
        .clear     (count_clear),
        .window    (window),
        .fll_count (fll_count),
        .done      (count_done),
        .count     (count_value)
    );

    //--------------------------------------------------------------------------
    // window flags
    //--------------------------------------------------------------------------

    lock_detector #(
        .INNER_CLEAR_CYCLES (INNER_CLEAR_CYCLES),
        .OUTER_CLEAR_CYCLES (OUTER_CLEAR_CYCLES),
        .LOSS_WINDOW        (LOSS_WINDOW),
        .LOSS_COUNT         (LOSS_COUNT)
    ) detector (
        .ref_clk       (ref_clk),
        .reset_n       (ref_reset_n),
        .inner         (inner),
        .outer         (outer),
        .restart       (lock_restart),
        .outer_flag    (outer_flag),
        .inner_settled (inner_settled),
        .outer_settled (outer_settled),
        .loss_detected (loss_detected)
    );

    //--------------------------------------------------------------------------
    // sequencer
    //--------------------------------------------------------------------------

    sequencer #(
        .TAP_SETTLE_CYCLES  (TAP_SETTLE_CYCLES),
        .BAND_SETTLE_CYCLES (BAND_SETTLE_CYCLES),
        .DIV_RESET_CYCLES   (DIV_RESET_CYCLES),
        .RELOCK_CYCLES      (RELOCK_CYCLES),
        .DAC_BIT_CYCLES     (DAC_BIT_CYCLES),
        .VCO_START_CYCLES   (VCO_START_CYCLES),
        .FLL_SETTLE_CYCLES  (FLL_SETTLE_CYCLES),
        .COUNT_WIDTH        (COUNT_WIDTH)
    ) control (
        .ref_clk         (ref_clk),
        .reset_n         (ref_reset_n),
        .count_start     (count_start),
        .count_length    (count_length),
        .count_done      (count_done),
        .count_value     (count_value),
        .lock_restart    (lock_restart),
        .outer_flag      (outer_flag),
        .inner_settled   (inner_settled),
        .outer_settled   (outer_settled),
        .loss_detected   (loss_detected),
        .standby_request (standby_synchronised || standby_control),
        .compare         (compare),
        .band            (band),
        .gm_code         (gm_code),
        .enable          (enable),
        .rf_enable       (rf_enable),
        .div_reset       (div_reset),
        .gm_enable       (gm_enable),
        .fll_enable      (fll_enable),
        .pfd_reset       (pfd_reset),
        .hold            (hold),
        .preset          (preset),
        .tap_select      (tap_select),
        .dac_code        (dac_code),
        .dac_enable      (dac_enable),
        .dac_zero        (dac_zero),
        .lock            (lock),
        .loss_event      (loss_event),
        .cal_fail        (cal_fail),
        .ready           (ready),
        .in_standby      (in_standby),
        .strobe_allow    (strobe_allow),
        .held_code       (held_code),
        .kvco_count      (kvco_count)
    );

    //--------------------------------------------------------------------------
    // strobe copy and registers
    //--------------------------------------------------------------------------

    strobe_release #(
        .SETTLE_CYCLES    (STROBE_SETTLE),
        .CHAIN_RUN_CYCLES (CHAIN_RUN_CYCLES)
    ) strobe (
        .ref_clk        (ref_clk),
        .reset_n        (ref_reset_n),
        .allow          (strobe_allow),
        .code_request   (code_request),
        .strobe_code    (strobe_code),
        .strobe_hold    (strobe_hold),
        .strobe_request (strobe_request),
        .chain_enable   (chain_enable)
    );

    registers register_port (
        .ref_clk         (ref_clk),
        .reset_n         (ref_reset_n),
        .reg_address     (reg_address),
        .reg_write_data  (reg_write_data),
        .reg_write       (reg_write),
        .reg_read_data   (reg_read_data),
        .band            (band),
        .gm_code         (gm_code),
        .held_code       (held_code),
        .kvco_count      (kvco_count),
        .lock            (lock),
        .loss_event      (loss_event),
        .cal_fail        (cal_fail),
        .ready           (ready),
        .in_standby      (in_standby),
        .code_request    (code_request),
        .loss_of_lock    (loss_of_lock),
        .standby_control (standby_control)
    );

endmodule

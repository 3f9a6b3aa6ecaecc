//------------------------------------------------------------------------------
// reset_test.sv  unknown outputs of letdiv_control after reset
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_test;

    // 320 MHz reference and an unrelated FLL clock near it
    localparam int REF_HALF_PERIOD = 1563;
    localparam int FLL_HALF_PERIOD = 1601;

    logic       clocks_on      = 1'b0;
    logic       ref_clk        = 1'b0;
    logic       reset_n;
    logic       fll_clock      = 1'b0;
    logic       inner          = 1'b0;
    logic       outer          = 1'b0;
    logic       compare        = 1'b0;
    logic       standby        = 1'b0;
    logic [2:0] reg_address    = 3'd0;
    logic [7:0] reg_write_data = 8'd0;
    logic       reg_write      = 1'b0;

    wire [7:0] reg_read_data;
    wire [3:0] band;
    wire [3:0] gm_code;
    wire [3:0] strobe_code;
    wire       enable;
    wire       rf_enable;
    wire       div_reset;
    wire       strobe_hold;
    wire       strobe_request;
    wire       chain_enable;
    wire       gm_enable;
    wire       fll_enable;
    wire       pfd_reset;
    wire       hold;
    wire       preset;
    wire [2:0] tap_select;
    wire [7:0] dac_code;
    wire       dac_enable;
    wire       dac_zero;
    wire       lock;
    wire       loss_of_lock;
    wire       cal_fail;
    wire       ready;

    letdiv_control dut (
        .ref_clk        (ref_clk),
        .reset_n        (reset_n),
        .fll_clock      (fll_clock),
        .inner          (inner),
        .outer          (outer),
        .compare        (compare),
        .standby        (standby),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_write      (reg_write),
        .reg_read_data  (reg_read_data),
        .band           (band),
        .gm_code        (gm_code),
        .strobe_code    (strobe_code),
        .enable         (enable),
        .rf_enable      (rf_enable),
        .div_reset      (div_reset),
        .strobe_hold    (strobe_hold),
        .strobe_request (strobe_request),
        .chain_enable   (chain_enable),
        .gm_enable      (gm_enable),
        .fll_enable     (fll_enable),
        .pfd_reset      (pfd_reset),
        .hold           (hold),
        .preset         (preset),
        .tap_select     (tap_select),
        .dac_code       (dac_code),
        .dac_enable     (dac_enable),
        .dac_zero       (dac_zero),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock),
        .cal_fail       (cal_fail),
        .ready          (ready)
    );

    //--------------------------------------------------------------------------
    // clocks
    //--------------------------------------------------------------------------

    // Both clocks stay still until clocks_on, so the first reset must define
    // every output by itself, as an asynchronous reset does.
    always #REF_HALF_PERIOD if (clocks_on) ref_clk = !ref_clk;
    always #FLL_HALF_PERIOD if (clocks_on) fll_clock = !fll_clock;

    //--------------------------------------------------------------------------
    // checks
    //--------------------------------------------------------------------------

    localparam int SIGNALS      = 30;
    localparam int WATCH_CYCLES = 4096;

    logic [7:0] unknown [SIGNALS];
    logic [7:0] value_at_reset [SIGNALS];
    logic [7:0] value_now [SIGNALS];
    int         checks     = 0;
    int         total      = 0;
    int         mismatches = 0;

    // one output, bit by bit, counted once however often it is unknown
    task automatic check_signal(input int index, input string name, input logic [7:0] value,
                                input int width, input string when);
        value_now[index] = value;
        for (int i = 0; i < width; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                if (unknown[index][i] !== 1'b1) begin
                    $display("unknown: %s[%0d] is %b %s", name, i, value[i], when);
                    total++;
                end
                unknown[index][i] = 1'b1;
            end
        end
    endtask

    // every output, and the read data at every address
    task automatic check_outputs(input string when);
        for (int address = 0; address < 8; address++) begin
            reg_address = 3'(address);
            #1;
            check_signal(address, $sformatf("reg_read_data(address %0d)", address), reg_read_data, 8,
                         when);
        end
        reg_address = 3'd0;
        #1;
        check_signal( 8, "band",         {4'b0, band},         4, when);
        check_signal( 9, "gm_code",      {4'b0, gm_code},      4, when);
        check_signal(10, "strobe_code",  {4'b0, strobe_code},  4, when);
        check_signal(11, "enable",       {7'b0, enable},       1, when);
        check_signal(12, "rf_enable",    {7'b0, rf_enable},    1, when);
        check_signal(13, "div_reset",    {7'b0, div_reset},    1, when);
        check_signal(14, "strobe_hold",  {7'b0, strobe_hold},  1, when);
        check_signal(29, "strobe_request", {7'b0, strobe_request}, 1, when);
        check_signal(15, "chain_enable", {7'b0, chain_enable}, 1, when);
        check_signal(16, "gm_enable",    {7'b0, gm_enable},    1, when);
        check_signal(17, "fll_enable",   {7'b0, fll_enable},   1, when);
        check_signal(18, "pfd_reset",    {7'b0, pfd_reset},    1, when);
        check_signal(19, "hold",         {7'b0, hold},         1, when);
        check_signal(20, "preset",       {7'b0, preset},       1, when);
        check_signal(21, "tap_select",   {5'b0, tap_select},   3, when);
        check_signal(22, "dac_code",     dac_code,             8, when);
        check_signal(23, "dac_enable",   {7'b0, dac_enable},   1, when);
        check_signal(24, "dac_zero",     {7'b0, dac_zero},     1, when);
        check_signal(25, "lock",         {7'b0, lock},         1, when);
        check_signal(26, "loss_of_lock", {7'b0, loss_of_lock}, 1, when);
        check_signal(27, "cal_fail",     {7'b0, cal_fail},     1, when);
        check_signal(28, "ready",        {7'b0, ready},        1, when);
        checks++;
    endtask

    // every output against its value in the first reset
    task automatic compare_with_reset(input string when);
        for (int k = 0; k < SIGNALS; k++) begin
            if (value_now[k] !== value_at_reset[k]) begin
                $display("reset value: signal %0d is %b, %b in the first reset, %s", k, value_now[k],
                         value_at_reset[k], when);
                mismatches++;
            end
        end
    endtask

    initial begin
        for (int k = 0; k < SIGNALS; k++)
            unknown[k] = '0;

        // first reset with both clocks still, from an unknown level as at power-up
        #100 reset_n = 1'b0;
        #10000;
        check_outputs("in reset with the clocks still");
        for (int k = 0; k < SIGNALS; k++)
            value_at_reset[k] = value_now[k];

        // clocks, then release between reference edges
        clocks_on = 1'b1;
        repeat (4) @(negedge ref_clk);
        reset_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        check_outputs("4 clocks after reset");

        repeat (60) @(negedge ref_clk);
        check_outputs("64 clocks after reset");

        // past power-up, with a standby request on the pin for a while
        for (int cycle = 0; cycle < WATCH_CYCLES; cycle++) begin
            @(negedge ref_clk);
            standby = cycle >= 1000 && cycle < 1100;
            if (cycle % 16 == 0)
                check_outputs($sformatf("%0d clocks after reset", 68 + cycle));
        end

        // Asserting reset again must define every output at once, to its
        // reset value.
        @(posedge ref_clk);
        #100 reset_n = 1'b0;
        #10;
        check_outputs("just after a second reset");
        compare_with_reset("just after a second reset");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", total);
        $display("reset_mismatches = %0d", mismatches);
        $finish;
    end

endmodule

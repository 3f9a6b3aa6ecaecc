//------------------------------------------------------------------------------
// registers.sv  register port, strobe code and status bits
//------------------------------------------------------------------------------

module registers (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    input  logic       reg_write,
    output logic [7:0] reg_read_data,
    input  logic [3:0] band,
    input  logic [3:0] gm_code,
    input  logic [7:0] held_code,
    input  logic [7:0] kvco_count,
    input  logic       lock,
    input  logic       loss_event,
    input  logic       cal_fail,
    input  logic       ready,
    input  logic       in_standby,
    output logic [3:0] code_request,
    output logic       loss_of_lock,
    output logic       standby_control
);

    localparam logic [2:0] ADDRESS_BAND    = 3'd0;
    localparam logic [2:0] ADDRESS_STROBE  = 3'd1;
    localparam logic [2:0] ADDRESS_PUMP    = 3'd2;
    localparam logic [2:0] ADDRESS_STATUS  = 3'd3;
    localparam logic [2:0] ADDRESS_CONTROL = 3'd4;
    localparam logic [2:0] ADDRESS_HELD    = 3'd5;
    localparam logic [2:0] ADDRESS_KVCO    = 3'd6;

    localparam int STATUS_LOSS  = 1;
    localparam int STATUS_ERROR = 4;

    logic code_error;
    logic write_strobe;
    logic write_status;
    logic write_control;

    assign write_strobe  = reg_write && reg_address == ADDRESS_STROBE;
    assign write_status  = reg_write && reg_address == ADDRESS_STATUS;
    assign write_control = reg_write && reg_address == ADDRESS_CONTROL;

    // strobe code and its refusal flag
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            code_request <= '0;
            code_error   <= 1'b0;
        end else if (write_strobe) begin
            if (reg_write_data <= 8'd9)
                code_request <= reg_write_data[3:0];
            else
                code_error <= 1'b1;
        end else if (write_status && reg_write_data[STATUS_ERROR]) begin
            code_error <= 1'b0;
        end
    end

    // Sticky bits clear on a write of 1; a new loss in the same cycle wins.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            loss_of_lock <= 1'b0;
        else if (loss_event)
            loss_of_lock <= 1'b1;
        else if (write_status && reg_write_data[STATUS_LOSS])
            loss_of_lock <= 1'b0;
    end

    // standby by register
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            standby_control <= 1'b0;
        else if (write_control)
            standby_control <= reg_write_data[0];
    end

    // read back
    always_comb begin
        case (reg_address)
            ADDRESS_BAND:    reg_read_data = {4'b0, band};
            ADDRESS_STROBE:  reg_read_data = {4'b0, code_request};
            ADDRESS_PUMP:    reg_read_data = {4'b0, gm_code};
            ADDRESS_STATUS:  reg_read_data = {2'b0, in_standby, code_error, ready, cal_fail,
                                              loss_of_lock, lock};
            ADDRESS_CONTROL: reg_read_data = {7'b0, standby_control};
            ADDRESS_HELD:    reg_read_data = held_code;
            ADDRESS_KVCO:    reg_read_data = kvco_count;
            default:         reg_read_data = '0;
        endcase
    end

endmodule

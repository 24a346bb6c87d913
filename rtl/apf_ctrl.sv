// Code register and settle timer of the all-pass.
`timescale 1ns / 1ps

module apf_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, released on clk
    input  logic       load,
    input  logic [2:0] code_in,
    output logic [2:0] code,
    output logic       ready
);

    localparam logic [2:0] RESET_CODE = 3'd2;
    localparam int SETTLE_CLOCKS = 1024;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // CODE REGISTER
    logic change;

    assign change = load && (code_in != code);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)    code <= RESET_CODE;
        else if (change) code <= code_in;
    end

    // SETTLE TIMER
    logic [$clog2(SETTLE_CLOCKS)-1:0] count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (change) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 1'b1;
            if (count == SETTLE_CLOCKS - 1) ready <= 1'b1;
        end
    end

endmodule

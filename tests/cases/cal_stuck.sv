// calibration logic that never finishes
`timescale 1ns / 1ps

module cendel_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bypass,
    input  logic [5:0] code_in,
    input  logic       qh,
    input  logic       ql,
    output logic [5:0] trim,
    output logic       cal_short,
    output logic       int_rst,
    output logic       cal_done,
    output logic [1:0] dout
);

    assign trim = 6'd32;
    assign cal_short = 1'b1;
    assign int_rst = ~rst_n;
    assign cal_done = 1'b0;
    assign dout = {qh, ql};

endmodule

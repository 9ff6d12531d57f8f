// cendel_cal for d_cosim
`timescale 1ns / 1ps

// Bundle the ports into one vector each way, so that the simulator's port order cannot
// scramble them.
module cendel_cal_cosim (
    input  logic [10:0] pins_in,
    output logic [10:0] pins_out
);

    cendel_cal cal (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .bypass   (pins_in[2]),
        .code_in  (pins_in[8:3]),
        .qh       (pins_in[9]),
        .ql       (pins_in[10]),
        .trim     (pins_out[5:0]),
        .cal_short(pins_out[6]),
        .int_rst  (pins_out[7]),
        .cal_done (pins_out[8]),
        .dout     (pins_out[10:9])
    );

endmodule

// cendel calibration logic reset test
`timescale 1ns / 1ps

module cendel_cal_reset_tb;

    localparam real PERIOD = 390.625;
    localparam int  OUTPUTS = 11;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       bypass = 1'bx;
    logic [5:0] code_in = 6'bx;
    logic       qh = 1'bx;
    logic       ql = 1'bx;
    logic [5:0] trim;
    logic       cal_short;
    logic       int_rst;
    logic       cal_done;
    logic [1:0] dout;

    logic [OUTPUTS-1:0] unknown_all = '0;

    cendel_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .bypass   (bypass),
        .code_in  (code_in),
        .qh       (qh),
        .ql       (ql),
        .trim     (trim),
        .cal_short(cal_short),
        .int_rst  (int_rst),
        .cal_done (cal_done),
        .dout     (dout)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // flag each output bit that is X or Z
    function automatic logic [OUTPUTS-1:0] unknown_now();
        logic [OUTPUTS-1:0] bits;
        logic [OUTPUTS-1:0] flags;
        bits = {trim, cal_short, int_rst, cal_done, dout};
        for (int i = 0; i < OUTPUTS; i++) flags[i] = $isunknown(bits[i]);
        return flags;
    endfunction

    // sample the outputs twice every half period
    task automatic watch(input string phase, input integer cycles);
        logic [OUTPUTS-1:0] flags;
        flags = '0;
        repeat (2 * cycles) begin
            #(PERIOD / 8.0);
            flags |= unknown_now();
            #(3.0 * PERIOD / 8.0);
            flags |= unknown_now();
        end
        unknown_all |= flags;
        $display("reset_tb %s unknown_bits %0d mask %b", phase, $countones(flags), flags);
    endtask

    initial begin
        // reset from power-up with every other input unknown
        #(PERIOD / 8.0);
        rst_n = 1'b0;
        @(posedge clk);
        watch("in_reset", 16);

        // release with known inputs and run a whole calibration on a fixed comparator pattern
        @(posedge clk);
        #(PERIOD / 4.0);
        bypass = 1'b0;
        code_in = 6'd0;
        qh = 1'b0;
        ql = 1'b1;
        rst_n = 1'b1;
        watch("calibrating", 1100);

        // reset again with unknown inputs, then release in bypass
        rst_n = 1'b0;
        bypass = 1'bx;
        code_in = 6'bx;
        qh = 1'bx;
        ql = 1'bx;
        watch("in_reset_again", 8);
        bypass = 1'b1;
        code_in = 6'b100110;
        qh = 1'b1;
        ql = 1'b1;
        rst_n = 1'b1;
        watch("bypass", 16);

        $display("reset_tb unknown_outputs %0d mask %b", $countones(unknown_all), unknown_all);
        $display("reset_tb done");
        $finish;
    end

endmodule

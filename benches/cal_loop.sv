// cendel calibration on the loop's difference equations
`timescale 1ns / 1ps

module cal_loop;

    localparam real PERIOD  = 390.625;
    localparam real A1      = 0.25;
    localparam real C2      = 1.0;
    localparam real B2      = 0.5;
    localparam int  CODES   = 64;
    localparam int  RESET_CYCLES = 24;
    localparam int  LIMIT_CYCLES = 4096;
    localparam int  AFTER_CYCLES = 4096;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       qh = 1'b0;
    logic       ql = 1'b1;
    logic [5:0] trim;
    logic       cal_short;
    logic       int_rst;
    logic       cal_done;
    logic [1:0] dout;

    real offset [0:CODES-1];
    real gain;
    real vref;
    real own_zero;
    real own_plus;
    real own_minus;
    real x1 = 0.0;
    real x2 = 0.0;
    real t_release;
    real t_done;
    integer level = 0;
    integer cycles = 0;
    integer plus_count = 0;
    integer zero_count = 0;
    integer minus_count = 0;

    cendel_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .bypass   (1'b0),
        .code_in  (6'd0),
        .qh       (qh),
        .ql       (ql),
        .trim     (trim),
        .cal_short(cal_short),
        .int_rst  (int_rst),
        .cal_done (cal_done),
        .dout     (dout)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // read one real, and stop on a short or garbled file
    function automatic real read_real(input integer fd, input string what);
        real value;
        integer got;
        got = $fscanf(fd, "%f", value);
        if (got != 1) begin
            $display("cal_loop error: no number for %s", what);
            $fatal(1);
        end
        if (value != value) begin
            $display("cal_loop error: %s is not a number", what);
            $fatal(1);
        end
        return value;
    endfunction

    // load g, vref, the three own offsets and the 64 offsets, all in volts
    task automatic load(input string path);
        integer fd;
        real extra;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("cal_loop error: cannot open %s", path);
            $fatal(1);
        end
        gain      = read_real(fd, "g");
        vref      = read_real(fd, "vref");
        own_zero  = read_real(fd, "own_zero");
        own_plus  = read_real(fd, "own_plus");
        own_minus = read_real(fd, "own_minus");
        for (int code = 0; code < CODES; code++)
            offset[code] = read_real(fd, $sformatf("offset %0d", code));
        if ($fscanf(fd, "%f", extra) == 1) begin
            $display("cal_loop error: more than %0d numbers in %s", CODES + 5, path);
            $fatal(1);
        end
        $fclose(fd);
        if (gain <= 0.0 || vref <= 0.0) begin
            $display("cal_loop error: g and vref must be positive");
            $fatal(1);
        end
    endtask

    // strobe x2 early in phase 1 for the next phase 2
    always @(posedge clk) begin
        #20;
        if (x2 > vref / 8.0) begin
            level = 1;
            qh = 1'b1;
            ql = 1'b1;
        end else if (x2 > -vref / 8.0) begin
            level = 0;
            qh = 1'b0;
            ql = 1'b1;
        end else begin
            level = -1;
            qh = 1'b0;
            ql = 1'b0;
        end
    end

    // integrate in phase 2, or clear both integrators in reset
    always @(negedge clk) begin
        real u;
        real v;
        #20;
        if ($isunknown(trim) || $isunknown(int_rst)) begin
            $display("cal_loop error: unknown logic output at %0t", $time);
            $fatal(1);
        end
        u = gain * offset[trim];
        case (level)
            1:       v = vref - own_plus;
            -1:      v = -vref - own_minus;
            default: v = -own_zero;
        endcase
        if (int_rst) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            x2 = x2 + C2 * x1 - B2 * vref * level;
            x1 = x1 + A1 * (u - v);
        end
    end

    initial begin
        string path;
        if (!$value$plusargs("input=%s", path)) begin
            $display("cal_loop error: give +input=FILE");
            $fatal(1);
        end
        load(path);

        // reset with the clock running, released a quarter period after a rising edge
        repeat (RESET_CYCLES) @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        t_release = $realtime;
        $display("cal_loop reset released at cycle %0d, code %0d", RESET_CYCLES, trim);

        // run until cal_done, with a limit
        while (!cal_done && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (!cal_done) begin
            $display("cal_loop error: no cal_done within %0d cycles", LIMIT_CYCLES);
            $fatal(1);
        end
        t_done = $realtime - 1.0;
        $display("cal_loop code %0d", trim);
        $display("cal_loop cycles %.2f", (t_done - t_release) / PERIOD);

        // convert on after calibration and count the levels
        repeat (AFTER_CYCLES) begin
            @(posedge clk);
            #30;
            case (level)
                1:       plus_count++;
                -1:      minus_count++;
                default: zero_count++;
            endcase
        end
        $display("cal_loop levels %0d %0d %0d", plus_count, zero_count, minus_count);
        $display("cal_loop done");
        $finish;
    end

endmodule

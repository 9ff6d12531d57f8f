// cendel calibration logic testbench
`timescale 1ns / 1ps

module cendel_cal_tb;

    localparam real PERIOD       = 390.625;
    localparam int  CODES        = 64;
    localparam int  MID_CODE     = 32;
    localparam int  RESET_CYCLES = 4;
    localparam int  DONE_LIMIT   = 1024;
    localparam int  WAIT_LIMIT   = 4096;
    localparam int  HOLD_CYCLES  = 8;

    // Compare residuals with a picovolt of slack, because a residual that equals its bound in
    // decimal, such as -21.6 + 0.7 * 30 against 0.6 mV, can land a rounding error above it.
    localparam real SLACK_MV     = 1.0e-9;

    integer cases = 0;
    integer line_number = 0;

    // results of the last calibration
    integer start_code;
    bit     start_ok;
    integer end_code;
    real    end_cycles;
    bit     end_ok;

    function automatic real offset_mv(input real o32, input real lsb, input real sign, input integer code);
        return o32 + sign * lsb * (code - MID_CODE);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // write the linear trim transfer into the model's table
    task automatic set_transfer(input real o32, input real lsb, input real sign);
        for (int c = 0; c < CODES; c++)
            cendel_mod.trim_offset[c] = 1.0e-3 * offset_mv(o32, lsb, sign, c);
        cendel_mod.trim_g = 1.0;
    endtask

    // drive the logic's inputs a quarter period after a rising edge, clear of both edges
    task automatic quarter();
        @(posedge cendel_mod.clk);
        #(PERIOD / 4.0);
    endtask

    task automatic enter_reset(input bit bypass, input logic [5:0] code_in);
        quarter();
        cendel_mod.rst_n = 1'b0;
        cendel_mod.bypass = bypass;
        cendel_mod.code_in = code_in;
    endtask

    task automatic leave_reset();
        repeat (RESET_CYCLES - 1) @(posedge cendel_mod.clk);
        quarter();
        start_code = cendel_mod.trim;
        start_ok = cendel_mod.trim === 6'(MID_CODE) && cendel_mod.cal_short === 1'b1
                   && cendel_mod.int_rst === 1'b1 && cendel_mod.cal_done === 1'b0;
        cendel_mod.rst_n = 1'b1;
    endtask

    // wait for cal_done and count the cycles from reset release
    task automatic finish();
        real released;
        released = $realtime;
        fork
            wait (cendel_mod.cal_done === 1'b1);
            #(WAIT_LIMIT * PERIOD);
        join_any
        disable fork;
        end_cycles = ($realtime - released) / PERIOD;
        #1;
        end_code = cendel_mod.trim;
        end_ok = cendel_mod.cal_done === 1'b1 && cendel_mod.cal_short === 1'b0
                 && cendel_mod.int_rst === 1'b0 && !$isunknown(cendel_mod.trim);
    endtask

    task automatic calibrate(input real o32, input real lsb, input real sign);
        enter_reset(1'b0, 6'd0);
        set_transfer(o32, lsb, sign);
        leave_reset();
        finish();
    endtask

    task automatic report(input bit ok, input string name, input string check, input string figures);
        $display("%s %s %s %s", ok ? "pass" : "FAIL", name, check, figures);
    endtask

    function automatic string cal_figures(input real o32, input real lsb, input real sign);
        return $sformatf("code %0d residual_mv %.4f cycles %.2f start_code %0d done %0d",
                         end_code, magnitude(offset_mv(o32, lsb, sign, end_code)), end_cycles,
                         start_code, end_ok);
    endfunction

    // calibrate and check that the residual is within bound_mv
    task automatic near_case(input string name, input real o32, input real lsb, input real sign,
                             input real bound);
        bit ok;
        calibrate(o32, lsb, sign);
        ok = start_ok && end_ok && end_cycles <= DONE_LIMIT
             && magnitude(offset_mv(o32, lsb, sign, end_code)) <= bound + SLACK_MV;
        report(ok, name, "cal", {cal_figures(o32, lsb, sign), $sformatf(" bound_mv %.4f", bound)});
    endtask

    // calibrate and check that the code ends far from zero or at a rail
    task automatic far_case(input string name, input real o32, input real lsb, input real sign,
                            input real least);
        bit ok;
        real residual;
        calibrate(o32, lsb, sign);
        residual = magnitude(offset_mv(o32, lsb, sign, end_code));
        ok = start_ok && end_ok && end_cycles <= DONE_LIMIT
             && (residual > least || end_code == 0 || end_code == CODES - 1);
        report(ok, name, "far", {cal_figures(o32, lsb, sign), $sformatf(" least_mv %.4f", least)});
    endtask

    // check that bypass loads code_in at release and holds it
    task automatic bypass_case(input string name, input integer value);
        logic [5:0] code_in;
        bit ok;
        code_in = 6'(value);
        enter_reset(1'b1, code_in);
        leave_reset();
        finish();
        ok = start_ok && end_ok && end_cycles <= DONE_LIMIT && cendel_mod.trim === code_in;
        report(ok, name, "load", $sformatf("code_in %b trim %b cycles %.2f start_code %0d done %0d",
                                           code_in, cendel_mod.trim, end_cycles, start_code, end_ok));

        // change the inputs after release
        cendel_mod.code_in = ~code_in;
        cendel_mod.bypass = 1'b0;
        repeat (HOLD_CYCLES) quarter();
        ok = cendel_mod.trim === code_in && cendel_mod.cal_done === 1'b1
             && cendel_mod.cal_short === 1'b0 && cendel_mod.int_rst === 1'b0;
        report(ok, name, "hold", $sformatf("code_in %b trim %b cal_done %b cal_short %b int_rst %b",
                                           cendel_mod.code_in, cendel_mod.trim, cendel_mod.cal_done,
                                           cendel_mod.cal_short, cendel_mod.int_rst));
    endtask

    // reset during a calibration, then calibrate again from code 32
    task automatic reset_case(input string name, input real o32, input real lsb, input real sign,
                              input integer at_cycle);
        integer undisturbed;
        integer reached;
        bit ok;
        calibrate(o32, lsb, sign);
        undisturbed = end_code;

        // assert reset at_cycle cycles after release
        enter_reset(1'b0, 6'd0);
        leave_reset();
        repeat (at_cycle - 1) @(posedge cendel_mod.clk);
        quarter();
        reached = cendel_mod.trim;
        cendel_mod.rst_n = 1'b0;
        #1;
        ok = reached != MID_CODE && cendel_mod.trim === 6'(MID_CODE) && cendel_mod.cal_done === 1'b0
             && cendel_mod.cal_short === 1'b1 && cendel_mod.int_rst === 1'b1;
        report(ok, name, "reset", $sformatf("at_cycle %0d reached %0d trim %0d cal_done %b cal_short %b int_rst %b",
                                            at_cycle, reached, cendel_mod.trim, cendel_mod.cal_done,
                                            cendel_mod.cal_short, cendel_mod.int_rst));

        // release and calibrate again
        leave_reset();
        finish();
        ok = start_ok && end_ok && end_cycles <= DONE_LIMIT && end_code == undisturbed;
        report(ok, name, "restart", {cal_figures(o32, lsb, sign), $sformatf(" undisturbed %0d", undisturbed)});
    endtask

    // read the cases and run them in order
    initial begin
        string path;
        string line;
        string kind;
        string name;
        real a;
        real b;
        real c;
        real d;
        integer fd;
        integer got;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("tb error: give +cases=FILE");
            $fatal(1);
        end
        wait (cendel_mod.bench_ready);
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("tb error: cannot open %s", path);
            $fatal(1);
        end

        while ($fgets(line, fd) != 0) begin
            line_number++;
            if (line.len() <= 1 || line[0] == "#") continue;
            got = $sscanf(line, "%s %s %f %f %f %f", kind, name, a, b, c, d);
            if (got != 6) begin
                $display("tb error: line %0d of %s is garbled", line_number, path);
                $fatal(1);
            end
            cases++;
            if (kind == "near") near_case(name, a, b, c, d);
            else if (kind == "far") far_case(name, a, b, c, d);
            else if (kind == "bypass") bypass_case(name, $rtoi(a));
            else if (kind == "reset") reset_case(name, a, b, c, $rtoi(d));
            else begin
                $display("tb error: unknown case kind %s on line %0d", kind, line_number);
                $fatal(1);
            end
        end
        $fclose(fd);

        $display("tb cases %0d", cases);
        cendel_mod.bench_done = 1'b1;
    end

endmodule

// cendel modulator model
`timescale 1ns / 1ps

module cendel_mod;

    // clock and capacitors, per side
    localparam real PERIOD      = 390.625;
    localparam real FIRST_EDGE  = PERIOD / 2.0;
    localparam real FS          = 2.56e6;
    localparam real CS1         = 1.0e-12;
    localparam real CI1         = 4.0e-12;
    localparam real CS2         = 0.5e-12;
    localparam real CD2         = 0.25e-12;
    localparam real CI2         = 0.5e-12;
    localparam real BOLTZMANN   = 1.380649e-23;
    localparam real PI          = 3.141592653589793;

    // loop coefficients
    localparam real A1 = CS1 / CI1;
    localparam real C2 = CS2 / CI2;
    localparam real B2 = CD2 / CI2;

    // run lengths in clock cycles
    localparam int CODES         = 64;
    localparam int RESET_CYCLES  = 24;
    localparam int LIMIT_CYCLES  = 4096;
    localparam int AFTER_CYCLES  = 4096;
    localparam int SETTLE_CYCLES = 1024;
    localparam int RECORD        = 65536;

    // test sine, -6 dBFS in bin 67 of the record (2.617 kHz)
    localparam real SINE_PEAK = 0.6;
    localparam int  SINE_BIN  = 67;

    // event times inside a cycle (ns)
    localparam real STROBE_DELAY = 20.0;
    localparam real PHASE2_DELAY = 20.0;
    localparam real COUNT_DELAY  = 30.0;

    // table sizes
    localparam int  NAMES        = 19;
    localparam int  MAX_VALUES   = 128;
    localparam int  ERROR_STEPS  = 4000;
    localparam real ERROR_SPAN   = 2.0;
    localparam int  FLICKER_SECTIONS = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bypass = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       qh = 1'b0;
    logic       ql = 1'b1;
    logic [5:0] trim;
    logic       cal_short;
    logic       int_rst;
    logic       cal_done;
    logic [1:0] dout;

    // parameters from the file
    real temp_c;
    real vref;
    real gain_vout [0:MAX_VALUES-1];
    real gain_db [0:MAX_VALUES-1];
    integer gain_points;
    integer gain_vout_count;
    integer gain_db_count;
    real phase2;
    real int1_slew;
    real int1_tau;
    real int2_slew;
    real int2_tau;
    real noise_white;
    real noise_flicker;
    real noise_fold;
    real comp_offset_h;
    real comp_offset_l;
    real trim_g;
    real own_zero;
    real own_plus;
    real own_minus;
    real trim_offset [0:CODES-1];

    // parser state
    string  names [0:NAMES-1];
    integer seen [0:NAMES-1];
    string  tokens [0:MAX_VALUES];
    integer token_count;
    real    values [0:MAX_VALUES-1];
    integer value_count;

    // run options
    string  mode;
    bit     ideal = 1'b0;
    integer seed = 1;
    integer out_file = 0;
    integer dc_cycles = 0;
    real    vin = 0.0;
    bit     bench_ready = 1'b0;
    bit     bench_done = 1'b0;

    // loop state
    real    x1 = 0.0;
    real    x2 = 0.0;
    real    x1_max = 0.0;
    real    x2_max = 0.0;
    integer level = 0;
    integer cycle = -1;
    bit     sine_on = 1'b0;
    integer sine_index = 0;

    // noise state
    real    error_table [0:ERROR_STEPS];
    real    ktc_sd_cs1;
    real    ktc_sd_cs2;
    real    ktc_sd_cd2;
    real    white_sd;
    real    spare;
    bit     spare_ready = 1'b0;
    real    flicker_pole [0:FLICKER_SECTIONS-1];
    real    flicker_drive [0:FLICKER_SECTIONS-1];
    real    flicker_state [0:FLICKER_SECTIONS-1];

    cendel_cal logic_block (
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

    always @(posedge clk) cycle <= cycle + 1;

    function automatic void fail(input string message);
        $display("model error: %s", message);
        $fatal(1);
    endfunction

    // Check every token here, because $sscanf reads the head of a garbled number and drops the
    // rest (1.0e-0x3 reads as 1).
    function automatic bit is_number(input string text);
        integer i;
        integer digits;
        integer exponent_digits;
        i = 0;
        digits = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            exponent_digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic real to_real(input string what, input string text);
        real value;
        if (!is_number(text)) fail({what, ": '", text, "' is not a number"});
        void'($sscanf(text, "%f", value));
        if (value != value || value > 1.0e300 || value < -1.0e300)
            fail({what, ": '", text, "' is out of range"});
        return value;
    endfunction

    // split a line into words, dropping the comment
    task automatic split(input string line);
        integer stop;
        integer start;
        bit blank;
        stop = 0;
        while (stop < line.len() && line[stop] != "#") stop++;
        token_count = 0;
        start = -1;
        for (int i = 0; i <= stop; i++) begin
            blank = (i == stop) || line[i] == " " || line[i] == 8'd9
                    || line[i] == 8'd10 || line[i] == 8'd13;
            if (!blank && start < 0) start = i;
            if (blank && start >= 0) begin
                if (token_count > MAX_VALUES) fail("too many values on one line");
                tokens[token_count] = line.substr(start, i - 1);
                token_count++;
                start = -1;
            end
        end
    endtask

    function automatic integer name_index(input string name);
        for (int i = 0; i < NAMES; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    task automatic set_names();
        names[0]  = "temp_c";
        names[1]  = "vref_v";
        names[2]  = "gain_vout_v";
        names[3]  = "gain_db";
        names[4]  = "phase2_s";
        names[5]  = "int1_slew_vps";
        names[6]  = "int1_tau_s";
        names[7]  = "int2_slew_vps";
        names[8]  = "int2_tau_s";
        names[9]  = "noise_white_v2hz";
        names[10] = "noise_flicker_v2";
        names[11] = "noise_fold_hz";
        names[12] = "comp_offset_h_v";
        names[13] = "comp_offset_l_v";
        names[14] = "trim_g";
        names[15] = "own_zero_v";
        names[16] = "own_plus_v";
        names[17] = "own_minus_v";
        names[18] = "trim_offset_v";
        for (int i = 0; i < NAMES; i++) seen[i] = 0;
    endtask

    // put one line's values in place
    task automatic store(input integer index, input string name);
        if (index == 2 || index == 3) begin
            if (value_count < 2) fail({name, " needs at least two values"});
            for (int i = 0; i < value_count; i++)
                if (index == 2) gain_vout[i] = values[i];
                else            gain_db[i] = values[i];
            if (index == 2) gain_vout_count = value_count;
            else            gain_db_count = value_count;
            return;
        end
        if (index == 18) begin
            if (value_count != CODES) fail($sformatf("trim_offset_v needs %0d values, got %0d", CODES, value_count));
            for (int i = 0; i < CODES; i++) trim_offset[i] = values[i];
            return;
        end
        if (value_count != 1) fail($sformatf("%s needs one value, got %0d", name, value_count));
        case (index)
            0:  temp_c = values[0];
            1:  vref = values[0];
            4:  phase2 = values[0];
            5:  int1_slew = values[0];
            6:  int1_tau = values[0];
            7:  int2_slew = values[0];
            8:  int2_tau = values[0];
            9:  noise_white = values[0];
            10: noise_flicker = values[0];
            11: noise_fold = values[0];
            12: comp_offset_h = values[0];
            13: comp_offset_l = values[0];
            14: trim_g = values[0];
            15: own_zero = values[0];
            16: own_plus = values[0];
            17: own_minus = values[0];
            default: fail({"no place for ", name});
        endcase
    endtask

    // read the parameter file
    task automatic load(input string path);
        integer fd;
        integer got;
        integer line_number;
        integer index;
        string line;
        set_names();
        fd = $fopen(path, "r");
        if (fd == 0) fail({"cannot open ", path});
        line_number = 0;
        forever begin
            got = $fgets(line, fd);
            if (got == 0) break;
            line_number++;
            split(line);
            if (token_count == 0) continue;
            index = name_index(tokens[0]);
            if (index < 0) fail($sformatf("line %0d: unknown name %s", line_number, tokens[0]));
            if (seen[index] != 0) fail($sformatf("line %0d: %s given twice", line_number, tokens[0]));
            seen[index] = 1;
            value_count = token_count - 1;
            for (int i = 0; i < value_count; i++)
                values[i] = to_real($sformatf("line %0d, %s", line_number, tokens[0]), tokens[i + 1]);
            store(index, tokens[0]);
        end
        $fclose(fd);
        for (int i = 0; i < NAMES; i++)
            if (seen[i] == 0) fail({"missing ", names[i], " in ", path});
        if (gain_vout_count != gain_db_count) fail("gain_vout_v and gain_db differ in length");
        gain_points = gain_db_count;
        check();
    endtask

    // reject values that no circuit gives
    task automatic check();
        for (int i = 0; i < gain_points; i++) begin
            if (i > 0 && gain_vout[i] <= gain_vout[i - 1]) fail("gain_vout_v must ascend");
            if (gain_db[i] <= 0.0) fail("gain_db must be positive");
        end
        if (temp_c < -273.15) fail("temp_c is below absolute zero");
        if (vref <= 0.0) fail("vref_v must be positive");
        if (phase2 <= 0.0) fail("phase2_s must be positive");
        if (int1_slew <= 0.0 || int2_slew <= 0.0) fail("slew rates must be positive");
        if (int1_tau <= 0.0 || int2_tau <= 0.0) fail("time constants must be positive");
        if (noise_white < 0.0 || noise_flicker < 0.0 || noise_fold < 0.0) fail("noise figures must not be negative");
        if (trim_g <= 0.0) fail("trim_g must be positive");
    endtask

    // zero every error and noise source
    task automatic make_ideal();
        noise_white = 0.0;
        noise_flicker = 0.0;
        noise_fold = 0.0;
        comp_offset_h = 0.0;
        comp_offset_l = 0.0;
        own_zero = 0.0;
        own_plus = 0.0;
        own_minus = 0.0;
        for (int i = 0; i < CODES; i++) trim_offset[i] = 0.0;
    endtask

    // first amplifier's gain in dB at an output, held at the table's ends
    function automatic real gain_at(input real x);
        if (x <= gain_vout[0]) return gain_db[0];
        if (x >= gain_vout[gain_points - 1]) return gain_db[gain_points - 1];
        for (int i = 1; i < gain_points; i++)
            if (x <= gain_vout[i])
                return gain_db[i - 1] + (gain_db[i] - gain_db[i - 1])
                       * (x - gain_vout[i - 1]) / (gain_vout[i] - gain_vout[i - 1]);
        return gain_db[gain_points - 1];
    endfunction

    // Tabulate the amplifier's input error as the integral of 1/A over the output, because
    // gain_db is the small-signal gain at each output and not the ratio of output to input.
    task automatic build_error_table();
        real step;
        integer middle;
        step = 2.0 * ERROR_SPAN / ERROR_STEPS;
        middle = ERROR_STEPS / 2;
        error_table[middle] = 0.0;
        for (int k = middle + 1; k <= ERROR_STEPS; k++)
            error_table[k] = error_table[k - 1] + 0.5 * step
                             * ($pow(10.0, -gain_at((k - 1 - middle) * step) / 20.0)
                                + $pow(10.0, -gain_at((k - middle) * step) / 20.0));
        for (int k = middle - 1; k >= 0; k--)
            error_table[k] = error_table[k + 1] - 0.5 * step
                             * ($pow(10.0, -gain_at((k + 1 - middle) * step) / 20.0)
                                + $pow(10.0, -gain_at((k - middle) * step) / 20.0));
    endtask

    // amplifier input error at an output x
    function automatic real input_error(input real x);
        real step;
        real position;
        integer k;
        if (ideal) return 0.0;
        step = 2.0 * ERROR_SPAN / ERROR_STEPS;
        if (x >= ERROR_SPAN)
            return error_table[ERROR_STEPS] + (x - ERROR_SPAN) * $pow(10.0, -gain_at(x) / 20.0);
        if (x <= -ERROR_SPAN)
            return error_table[0] + (x + ERROR_SPAN) * $pow(10.0, -gain_at(x) / 20.0);
        position = (x + ERROR_SPAN) / step;
        k = $rtoi(position);
        if (k >= ERROR_STEPS) k = ERROR_STEPS - 1;
        return error_table[k] + (position - k) * (error_table[k + 1] - error_table[k]);
    endfunction

    // Charge conservation at a summing node with finite gain:
    //   x' + (1 + k) e(x') = x + e(x) + d
    // k is the node's sampling capacitance over Ci and d the ideal charge step over Ci.
    function automatic real conserve(input real x, input real k, input real d);
        real held;
        real next;
        real last;
        held = x + input_error(x) + d;
        next = x + d;
        for (int i = 0; i < 100; i++) begin
            last = next;
            next = held - (1.0 + k) * input_error(next);
            if (next - last < 1.0e-12 && last - next < 1.0e-12) return next;
        end
        fail($sformatf("no charge balance at x = %g V, the gain is too low", x));
        return next;
    endfunction

    // settling in phase 2: slew, then an exponential
    function automatic real settle(input real start, input real target, input real slew, input real tau);
        real step;
        real direction;
        real slewing;
        if (ideal) return target;
        step = target - start;
        direction = (step < 0.0) ? -1.0 : 1.0;
        if (direction * step <= slew * tau) return target - step * $exp(-phase2 / tau);
        slewing = direction * step / slew - tau;
        if (slewing >= phase2) return start + direction * slew * phase2;
        return target - direction * slew * tau * $exp(-(phase2 - slewing) / tau);
    endfunction

    // seeded unit normal, Box-Muller, keeping the pair's second value for the next call
    function automatic real gaussian();
        real radius;
        real angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(($unsigned($random(seed)) + 0.5) / 4294967296.0));
        angle = 2.0 * PI * ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // set up the noise sources
    // The amplifier's noise is an estimate from .noise, because ngspice devices are silent in
    // transient. Its white part is taken as folded over noise_fold_hz and referred to the input.
    task automatic init_noise();
        real kt;
        real density;
        real variance;
        real corner;
        kt = ideal ? 0.0 : BOLTZMANN * (temp_c + 273.15);
        if (kt < 0.0) kt = 0.0;

        // kT/C of both sides and both phases, referred to each capacitor's own input
        ktc_sd_cs1 = $sqrt(4.0 * kt / CS1);
        ktc_sd_cs2 = $sqrt(4.0 * kt / CS2);
        ktc_sd_cd2 = $sqrt(4.0 * kt / CD2);

        white_sd = $sqrt(noise_white * noise_fold);

        // flicker as two first-order sections a decade, from below the record's first bin
        // Each section carries K / D, where D is the sections per neper, so the sum is K / f.
        density = 2.0 / $ln(10.0);
        variance = noise_flicker / density;
        for (int j = 0; j < FLICKER_SECTIONS; j++) begin
            corner = FS / RECORD * $pow(10.0, (j - 1) / 2.0);
            flicker_pole[j] = $exp(-2.0 * PI * corner / FS);
            flicker_drive[j] = $sqrt(variance * (1.0 - flicker_pole[j] * flicker_pole[j]));
            flicker_state[j] = (variance > 0.0) ? $sqrt(variance) * gaussian() : 0.0;
        end
    endtask

    function automatic real flicker_sample();
        real sum;
        sum = 0.0;
        if (noise_flicker <= 0.0) return 0.0;
        for (int j = 0; j < FLICKER_SECTIONS; j++) begin
            flicker_state[j] = flicker_pole[j] * flicker_state[j] + flicker_drive[j] * gaussian();
            sum += flicker_state[j];
        end
        return sum;
    endfunction

    function automatic real normal(input real sd);
        return (sd > 0.0) ? sd * gaussian() : 0.0;
    endfunction

    // comparators strobe x2 early in phase 1
    always @(posedge clk) begin
        #(STROBE_DELAY);
        qh = x2 > vref / 8.0 + comp_offset_h;
        ql = x2 > -vref / 8.0 + comp_offset_l;
        if (qh && !ql) fail($sformatf("comparators gave qh ql = 10 at x2 = %g V", x2));
        level = qh ? 1 : (ql ? 0 : -1);
    end

    // phase 2: input sampled at the end of phase 1, then both integrators
    always @(negedge clk) begin
        real u;
        real v;
        real x1_target;
        real x2_target;
        real x1_next;

        // sample the input
        if (cal_short === 1'b1) u = 0.0;
        else if (mode == "dc") u = vin;
        else if (sine_on) u = SINE_PEAK * $sin(2.0 * PI * SINE_BIN * sine_index / RECORD);
        else u = 0.0;
        if (sine_on) sine_index++;

        #(PHASE2_DELAY);
        if ($isunknown(trim) || $isunknown(int_rst) || $isunknown(cal_short))
            fail($sformatf("unknown logic output at %0t", $time));

        // add noise and the amplifier's offset beside u
        u = u + normal(ktc_sd_cs1) + normal(white_sd) + flicker_sample() + trim_g * trim_offset[trim];

        // first DAC level with its own offset
        case (level)
            1:       v = vref - own_plus;
            -1:      v = -vref - own_minus;
            default: v = -own_zero;
        endcase

        // integrate, or hold both at zero in reset
        if (int_rst) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            x1_target = conserve(x1, A1, A1 * (u - v));
            x1_next = settle(x1, x1_target, int1_slew, int1_tau);
            x2_target = conserve(x2, C2 + B2, C2 * (x1 + normal(ktc_sd_cs2)) - B2 * (vref * level + normal(ktc_sd_cd2)));
            x2 = settle(x2, x2_target, int2_slew, int2_tau);
            x1 = x1_next;
        end

        // track the swing
        if (x1 > x1_max) x1_max = x1;
        if (-x1 > x1_max) x1_max = -x1;
        if (x2 > x2_max) x2_max = x2;
        if (-x2 > x2_max) x2_max = -x2;
    end

    // dc mode: one line a cycle at the falling edge, as the transistor bench reads its pins
    always @(negedge clk)
        if (out_file != 0 && mode == "dc" && cycle >= 0 && cycle < dc_cycles)
            $fdisplay(out_file, "%0d %0d %0d %0d %.9e %.9e", cycle, int_rst, qh, ql, x1, x2);

    // calibrate from reset, as the chip starts
    task automatic calibrate();
        real t_release;
        real t_done;
        integer cycles;
        repeat (RESET_CYCLES) @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        t_release = $realtime;
        $display("model reset released at cycle %0d, code %0d", RESET_CYCLES, trim);

        // run until cal_done, with a limit
        cycles = 0;
        while (!cal_done && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (!cal_done) fail($sformatf("no cal_done within %0d cycles", LIMIT_CYCLES));
        t_done = $realtime - 1.0;
        $display("model cal_cycles %.2f", (t_done - t_release) / PERIOD);
        $display("model cal_code %0d", trim);
    endtask

    function automatic string option(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) fail({"give +", name, "=VALUE"});
        return text;
    endfunction

    initial begin
        string path;
        string text;
        integer plus_count;
        integer zero_count;
        integer minus_count;
        real code;
        real release_ns;

        // read the options and the parameter file
        if (!$value$plusargs("params=%s", path)) fail("give +params=FILE");
        if (!$value$plusargs("mode=%s", mode)) mode = "cal";
        if (mode != "cal" && mode != "sine" && mode != "dc" && mode != "bench") fail({"unknown mode ", mode});
        if ($value$plusargs("seed=%s", text)) seed = $rtoi(to_real("+seed", text));
        ideal = $test$plusargs("ideal");
        load(path);
        if (ideal) make_ideal();
        $display("model params %s", path);
        if (ideal) $display("model mode %s, seed %0d, ideal", mode, seed);
        else       $display("model mode %s, seed %0d", mode, seed);
        build_error_table();
        init_noise();
        $display("model note: amplifier noise is an estimate from .noise (white %.3e V^2/Hz folded over %.3e Hz, flicker K %.3e V^2)",
                 noise_white, noise_fold, noise_flicker);
        $display("model input-referred noise a sample: kT/C %.3e V^2, amplifier white %.3e V^2",
                 ktc_sd_cs1 * ktc_sd_cs1, white_sd * white_sd);

        // cal: calibrate, then count the levels with zero input
        if (mode == "cal") begin
            calibrate();

            plus_count = 0;
            zero_count = 0;
            minus_count = 0;
            repeat (AFTER_CYCLES) begin
                @(posedge clk);
                #(COUNT_DELAY);
                case (level)
                    1:       plus_count++;
                    -1:      minus_count++;
                    default: zero_count++;
                endcase
            end
            $display("model levels %0d %0d %0d", plus_count, zero_count, minus_count);

        // sine: calibrate, then record the bitstream
        end else if (mode == "sine") begin
            path = option("out");
            calibrate();
            sine_on = 1'b1;
            $display("model sine %.3f V peak in bin %0d of %0d", SINE_PEAK, SINE_BIN, RECORD);

            // settle, then write the record
            repeat (SETTLE_CYCLES) @(posedge clk);
            out_file = $fopen(path, "w");
            if (out_file == 0) fail({"cannot write ", path});
            repeat (RECORD) begin
                @(posedge clk);
                #(COUNT_DELAY);
                $fdisplay(out_file, "%0d", level);
            end
            $fclose(out_file);
            $display("model wrote %0d symbols to %s", RECORD, path);

        // bench: a testbench beside the model drives the logic until it sets bench_done
        end else if (mode == "bench") begin
            bench_ready = 1'b1;
            wait (bench_done);

        // dc: bypass at a given code with a DC input
        end else begin
            bypass = 1'b1;
            code = to_real("+code", option("code"));
            if (code < 0.0 || code > CODES - 1 || code != $rtoi(code)) fail("+code must be a whole number from 0 to 63");
            code_in = 6'($rtoi(code));
            vin = to_real("+vin", option("vin"));
            release_ns = to_real("+release_ns", option("release_ns"));
            dc_cycles = $rtoi(to_real("+cycles", option("cycles")));
            if (release_ns < 0.0 || dc_cycles <= 0) fail("+release_ns and +cycles must be positive");
            path = option("out");
            out_file = $fopen(path, "w");
            if (out_file == 0) fail({"cannot write ", path});

            // release reset after the first rising edge, then run
            #(FIRST_EDGE + release_ns);
            rst_n = 1'b1;
            $display("model dc %.6f V, code %0d, reset released %.3f ns after the first rising edge",
                     vin, code_in, release_ns);
            wait (cycle == dc_cycles);
            $fclose(out_file);
            $display("model wrote %0d cycles to %s", dc_cycles, path);
        end

        $display("model x1_max_v %.4f", x1_max);
        $display("model x2_max_v %.4f", x2_max);
        $display("model done");
        $finish;
    end

endmodule

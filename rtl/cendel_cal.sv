// cendel start-up offset calibration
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

    // step plan: settling cycles, then a sinc2 window of 2M-1 samples, then one decision cycle
    localparam int SETTLE    = 4;
    localparam int M_SHORT   = 46;
    localparam int M_LONG    = 98;
    localparam int STEPS     = 6;
    localparam int MID_CODE  = 32;

    // Rounding thresholds of the last step, in sinc2 counts at M_LONG. One code is
    // L = 0.70 mV, which is 0.70 mV / 1.2 V * 98^2 = 5.60 counts, so round(count / L)
    // steps up at 2.80, 8.40 and 14.01 counts; counts are whole numbers.
    localparam int ROUND_1   = 3;
    localparam int ROUND_2   = 9;
    localparam int ROUND_3   = 15;

    typedef enum logic [1:0] {IDLE, SEARCH, DONE} state_t;

    state_t       state;
    logic [1:0]   sync_rst;
    logic         run_n;
    logic [1:0]   sample;
    logic [2:0]   step;
    logic [7:0]   cycle;
    logic [6:0]   weight;
    logic signed [15:0] count;
    logic [5:0]   code;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync_rst <= 2'b00;
        else        sync_rst <= {sync_rst[0], 1'b1};

    assign run_n = sync_rst[1];

    // sample the comparators on the falling edge, long after the strobe
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sample <= 2'b01;
        else        sample <= {qh, ql};

    assign dout = sample;

    // window length of the current step
    function automatic int window_m(input logic [2:0] s);
        return (s < 3'd2) ? M_SHORT : M_LONG;
    endfunction

    function automatic logic [7:0] step_cycles(input logic [2:0] s);
        return 8'(SETTLE + 2 * window_m(s));
    endfunction

    // binary step size for the first five decisions
    function automatic logic [5:0] step_size(input logic [2:0] s);
        return 6'(16 >> s);
    endfunction

    // codes moved by the last step, toward zero offset
    function automatic logic [1:0] last_move(input logic signed [15:0] c);
        logic [15:0] mag;
        mag = (c < 0) ? 16'(-c) : 16'(c);
        if (mag >= ROUND_3)      return 2'd3;
        else if (mag >= ROUND_2) return 2'd2;
        else if (mag >= ROUND_1) return 2'd1;
        else                     return 2'd0;
    endfunction

    function automatic logic [5:0] clamp_move(input logic [5:0] c, input logic [5:0] d,
                                              input logic down);
        logic [6:0] wide;
        if (down) wide = (d > c) ? 7'd0 : 7'(c) - 7'(d);
        else      wide = 7'(c) + 7'(d);
        return (wide > 7'd63) ? 6'd63 : wide[5:0];
    endfunction

    // search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            code      <= 6'(MID_CODE);
            cal_short <= 1'b1;
            int_rst   <= 1'b1;
            cal_done  <= 1'b0;
            step      <= '0;
            cycle     <= '0;
            weight    <= '0;
            count     <= '0;
        end else begin
            case (state)
                IDLE: if (run_n) begin
                    int_rst <= 1'b0;
                    if (bypass) begin
                        code      <= code_in;
                        cal_short <= 1'b0;
                        cal_done  <= 1'b1;
                        state     <= DONE;
                    end else begin
                        state <= SEARCH;
                    end
                end

                SEARCH: begin
                    cycle <= cycle + 8'd1;

                    // accumulate the triangular sinc2 weights
                    if (cycle >= 8'(SETTLE) && cycle < step_cycles(step) - 8'd1) begin
                        if (sample == 2'b11)      count <= count + 16'(weight);
                        else if (sample == 2'b00) count <= count - 16'(weight);
                        if (cycle < 8'(SETTLE + window_m(step) - 1)) weight <= weight + 7'd1;
                        else                                         weight <= weight - 7'd1;
                    end else if (cycle < 8'(SETTLE)) begin
                        weight <= 7'd1;
                    end

                    // decide at the end of the window
                    if (cycle == step_cycles(step) - 8'd1) begin
                        cycle <= '0;
                        count <= '0;
                        step  <= step + 3'd1;
                        if (step < 3'(STEPS - 1)) begin
                            code <= clamp_move(code, step_size(step), count > 0);
                        end else begin
                            code      <= clamp_move(code, 6'(last_move(count)), count > 0);
                            cal_short <= 1'b0;
                            cal_done  <= 1'b1;
                            state     <= DONE;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    assign trim = code;

endmodule

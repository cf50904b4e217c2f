// Sequencer and SAR register of capfe.
`timescale 1ns/1ps

module capfe_seq #(
    parameter integer RESET_CODE = -1,
    parameter integer WINDOW_LOW = -1,
    parameter integer WINDOW_HIGH = -1
) (
    input clk,
    input go,
    input [1:0] mode,
    input cmp,
    output rst,
    output phi_r,
    output phi_s,
    output trim,
    output strobe,
    output [9:0] b,
    output busy,
    output done,
    output reg [9:0] code_cal,
    output reg [9:0] code_meas,
    output [10:0] diff,
    output flag_window,
    output flag_end,
    output valid
);

    // PARAMETER CHECK
    // An unknown module fails the build, so a sizing that was not passed in never reaches a bench.
    generate
        if (RESET_CODE < 0 || RESET_CODE > 1023) begin : reset_code_check
            capfe_seq_reset_code_parameter_missing_or_invalid failed ();
        end
        if (WINDOW_LOW < 0 || WINDOW_HIGH > 1023 || WINDOW_LOW > WINDOW_HIGH) begin : window_check
            capfe_seq_window_parameter_missing_or_invalid failed ();
        end
    endgenerate

    localparam [1:0] MERGED = 2'd0, DUAL = 2'd1, TRIM = 2'd2;
    localparam [4:0] FIRST_RESET = 5'd0, LAST_RESET = 5'd1, LAST_CALIBRATION = 5'd11, PHASE_CHANGE = 5'd12, LAST_MEASUREMENT = 5'd22;
    localparam [9:0] MSB = 10'h200;
    localparam [9:0] RESET_LEVEL = RESET_CODE[9:0];
    localparam [9:0] LOW = WINDOW_LOW[9:0];
    localparam [9:0] HIGH = WINDOW_HIGH[9:0];

    reg running;
    reg [4:0] count;           // clock of the measurement, 0 to 22
    reg [1:0] last_mode;
    reg resetting;
    reg rst_late;              // resetting half a clock later
    reg measuring;             // after the phase change
    reg deciding;              // a SAR trial is on the DAC
    reg finished;
    reg [9:0] code;            // SAR register
    reg [9:0] trial;           // bit under trial, one-hot

    // POWER-UP STATE
    // There is no reset port, so these decodes read an unknown register as idle. In simulation the outputs then
    // take their idle levels from time 0. In silicon they are plain gates, and any power-up state is idle again
    // within 23 clocks.
    function known_high;
        input value;
        case (value)
            1'b1: known_high = 1'b1;
            default: known_high = 1'b0;
        endcase
    endfunction

    function rest_r;
        input [1:0] mode_held;
        case (mode_held)
            DUAL: rest_r = 1'b1;
            default: rest_r = 1'b0;
        endcase
    endfunction

    function swaps;
        input [1:0] mode_held;
        case (mode_held)
            MERGED, DUAL: swaps = 1'b1;
            default: swaps = 1'b0;
        endcase
    endfunction

    function trims;
        input [1:0] mode_held;
        case (mode_held)
            TRIM: trims = 1'b1;
            default: trims = 1'b0;
        endcase
    endfunction

    wire active = known_high(running);
    wire starting = go && mode != 2'd3;  // mode 3 is not a measurement
    wire changed = active & measuring;
    wire [9:0] decision = cmp ? code & ~trial : code;

    // SEQUENCE
    always @(posedge clk) begin
        if (!active) begin
            running <= starting;
            count <= 5'd0;
            resetting <= 1'b1;
            measuring <= 1'b0;
            deciding <= 1'b0;
            code <= RESET_LEVEL;
            trial <= 10'd0;
            finished <= known_high(finished) & ~go;
            if (starting)
                last_mode <= mode;
        end else begin
            count <= count + 5'd1;

            if (deciding) begin
                code <= decision | trial >> 1;
                trial <= trial >> 1;
            end

            case (count)
                FIRST_RESET:
                    resetting <= 1'b0;
                LAST_RESET, PHASE_CHANGE: begin
                    deciding <= 1'b1;
                    code <= MSB;
                    trial <= MSB;
                end
                LAST_CALIBRATION: begin
                    code_cal <= decision;
                    deciding <= 1'b0;
                    measuring <= 1'b1;
                end
                default:
                    // count runs past LAST_MEASUREMENT only from a power-up state
                    if (count >= LAST_MEASUREMENT) begin
                        code_meas <= decision;
                        running <= 1'b0;
                        finished <= 1'b1;
                        resetting <= 1'b1;
                        measuring <= 1'b0;
                        deciding <= 1'b0;
                        code <= RESET_LEVEL;
                    end
            endcase
        end
    end

    // RST falls on the falling clk in the middle of the second reset clock, half a clock before the first trial
    // reaches the DAC. S3 and S_D are then open before D moves, and the trial's charge is kept on D.
    always @(negedge clk)
        rst_late <= resetting;

    // CONTROLS OF CAPFE
    // The controls come from registers. Where a gate joins registers that switch on the same edge, RST is high on
    // that edge, so a glitch cannot reach the charge on X or D.
    assign rst = rst_late | ~active;
    assign phi_r = rest_r(last_mode) ^ (changed & swaps(last_mode));
    assign phi_s = ~rest_r(last_mode) ^ (changed & swaps(last_mode));
    assign trim = changed & trims(last_mode);
    assign b = active ? code : RESET_LEVEL;

    // strobe rises at mid-period and falls with the next rising clk, when cmp is sampled
    assign strobe = ~clk & deciding & active;

    // RESULT
    assign busy = active;
    assign done = known_high(finished);
    assign diff = {1'b0, code_cal} - {1'b0, code_meas};
    assign flag_window = code_cal < LOW || code_cal > HIGH;
    assign flag_end = code_cal == 10'd0 || code_cal == 10'd1023 || code_meas == 10'd0 || code_meas == 10'd1023;
    assign valid = done & ~flag_window & ~flag_end;

endmodule

// Testbench of capfe_seq with a behavioural plant and comparator.
`timescale 1ns/1ps

module capfe_seq_tb;

    parameter integer RESET_CODE = 500;
    parameter integer WINDOW_LOW = 470;
    parameter integer WINDOW_HIGH = 560;
    parameter integer PERIOD_NS = 10000;

    reg clk = 1'b0;
    reg go = 1'b0;
    reg [1:0] mode = 2'd0;
    reg cmp = 1'b0;
    wire rst, phi_r, phi_s, trim, strobe, busy, done, flag_window, flag_end, valid;
    wire [9:0] b, code_cal, code_meas;
    wire [10:0] diff;

    capfe_seq #(.RESET_CODE(RESET_CODE), .WINDOW_LOW(WINDOW_LOW), .WINDOW_HIGH(WINDOW_HIGH)) dut (
        .clk(clk), .go(go), .mode(mode), .cmp(cmp),
        .rst(rst), .phi_r(phi_r), .phi_s(phi_s), .trim(trim), .strobe(strobe), .b(b),
        .busy(busy), .done(done), .code_cal(code_cal), .code_meas(code_meas), .diff(diff),
        .flag_window(flag_window), .flag_end(flag_end), .valid(valid)
    );

    // PLANT
    // X above its reset level in LSB: the DAC code, Cr and Cs on their phases, the trim step, and S3's charge
    // (kick) from the moment RST falls.
    // The levels at reset are reals, so every difference below is taken in real arithmetic.
    real kick, weight_r, weight_s, weight_t, x;
    real code_at_reset, phi_r_at_reset, phi_s_at_reset, trim_at_reset;

    always @(negedge rst) begin
        code_at_reset = b;
        phi_r_at_reset = phi_r;
        phi_s_at_reset = phi_s;
        trim_at_reset = trim;
    end

    // the comparator decides on the rising strobe and holds until the next decision
    always @(posedge strobe) begin
        x = (b - code_at_reset) + kick
            + weight_r * (phi_r - phi_r_at_reset) + weight_s * (phi_s - phi_s_at_reset) + weight_t * (trim - trim_at_reset);
        cmp = x > 0.0;
    end

    // CLOCK AND TRACE
    // Every period starts on a rising clk. The outputs are read a quarter and three quarters into it.
    integer period = 0;
    reg strobe_early, rst_early;
    reg [9:0] b_early;

    always #(PERIOD_NS / 2) clk = ~clk;

    always @(posedge clk) begin
        #(PERIOD_NS / 4);
        strobe_early = strobe;
        rst_early = rst;
        b_early = b;
        #(PERIOD_NS / 2);
        $display("period %0d rst_early %b rst_late %b phi_r %b phi_s %b trim %b b_early %0d b_late %0d strobe_early %b strobe_late %b busy %b done %b code_cal %0d code_meas %0d diff %0d flag_window %b flag_end %b valid %b",
            period, rst_early, rst, phi_r, phi_s, trim, b_early, b, strobe_early, strobe, busy, done,
            code_cal, code_meas, diff, flag_window, flag_end, valid);
        period = period + 1;
    end

    // STIMULUS
    reg [8*32-1:0] modes;
    integer runs, index, gap, hold_go, limit;

    initial begin
        if (!$value$plusargs("kick=%f", kick)) kick = 0.0;
        if (!$value$plusargs("r=%f", weight_r)) weight_r = 0.0;
        if (!$value$plusargs("s=%f", weight_s)) weight_s = 0.0;
        if (!$value$plusargs("t=%f", weight_t)) weight_t = 0.0;
        if (!$value$plusargs("gap=%d", gap)) gap = 2;
        if (!$value$plusargs("hold_go=%d", hold_go)) hold_go = 0;
        if (!$value$plusargs("modes=%s", modes)) modes = "0";

        #1;
        $display("start rst %b phi_r %b phi_s %b trim %b b %0d strobe %b busy %b done %b valid %b",
            rst, phi_r, phi_s, trim, b, strobe, busy, done, valid);

        // one character of modes per measurement, first on the left
        runs = 0;
        while (runs < 32 && modes[8 * runs +: 8] != 0) runs = runs + 1;

        repeat (gap) @(negedge clk);
        for (index = runs - 1; index >= 0; index = index - 1) begin
            @(negedge clk);
            mode = modes[8 * index +: 8] - "0";
            go = 1'b1;
            @(negedge clk);
            go = hold_go != 0;
            limit = 0;
            while (!done && limit < 30) begin
                @(negedge clk);
                limit = limit + 1;
            end
            repeat (gap) @(negedge clk);
        end
        go = 1'b0;
        repeat (2) @(negedge clk);
        $finish;
    end

endmodule

// Sequencer outputs after reset, from unknown registers
`timescale 1ns / 1ps

module tb_seq_reset;
    logic       clk = 1'b0;
    logic       rst_n;              // unknown until the reset pulse
    logic       tm0 = 1'b0, tm1 = 1'b1;
    logic       en_in = 1'b1;
    logic [3:0] code_in = 4'd9;

    logic [3:0] code0, code1;
    logic       en0, en1, rsel0, rsel1, done0, done1;

    // one sequencer for each phase, so that each starts with every register unknown
    test_seq dut_tm0 (
        .clk(clk), .rst_n(rst_n), .tm(tm0), .en_in(en_in), .code_in(code_in),
        .code(code0), .en(en0), .rsel(rsel0), .done(done0)
    );
    test_seq dut_tm1 (
        .clk(clk), .rst_n(rst_n), .tm(tm1), .en_in(en_in), .code_in(code_in),
        .code(code1), .en(en1), .rsel(rsel1), .done(done1)
    );

    always #500 clk = ~clk;

    int unknown = 0;

    function automatic int count_unknown(input logic [6:0] outputs);
        int n = 0;
        for (int i = 0; i < 7; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic tally(input string phase, input string when, input logic [6:0] outputs);
        int n;
        n = count_unknown(outputs);
        unknown += n;
        $display("%s, %s: code %b en %b rsel %b done %b, %0d unknown", phase, when,
                 outputs[6:3], outputs[2], outputs[1], outputs[0], n);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // rst_n low for five cycles, then high for eight; outputs counted at the end of each.
        // Before the reset they are shown but not counted.
        #200;
        $display("tm low, before reset: code %b en %b rsel %b done %b, %0d unknown",
                 code0, en0, rsel0, done0, count_unknown({code0, en0, rsel0, done0}));
        $display("tm high, before reset: code %b en %b rsel %b done %b, %0d unknown",
                 code1, en1, rsel1, done1, count_unknown({code1, en1, rsel1, done1}));
        #30 rst_n = 1'b0;
        #5000;
        tally("tm low", "end of reset", {code0, en0, rsel0, done0});
        tally("tm high", "end of reset", {code1, en1, rsel1, done1});
        rst_n = 1'b1;
        #8000;
        tally("tm low", "8 cycles after release", {code0, en0, rsel0, done0});
        tally("tm high", "8 cycles after release", {code1, en1, rsel1, done1});
        $display("reset_unknown = %0d", unknown);
        $finish;
    end
endmodule

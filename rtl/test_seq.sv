// Test sequencer of the constant-current charger (architecture A4, design review DR6).
//
// Clocked by the tester's 1 MHz CLK; reset by rst_n with asynchronous assertion and synchronous
// release (two-flop reset synchroniser). Outside test mode (tm = 0) every piece of test state is
// cleared asynchronously and the outputs pass code_in and en_in straight through with rsel = 0 and
// done = 0, so leaving test mode needs no clock (DR6). Entry is synchronised: tm passes two
// flip-flops, and the test path is selected by tm AND its synchronised copy, so a sequence always
// starts at code 0 with en = 1 and rsel = 1. Each of the 16 codes dwells exactly 32 cycles; after
// the 16th dwell en = 0, rsel = 0 and done = 1, held until tm falls. In test mode the outputs come
// from flip-flops; the only logic after them is the test/pass-through selection.
//
// Cycle count from the clock edge E0 at which the test path is selected (tm_s2 rises): code k is
// shown from edge E(32k) to edge E(32k+32); done rises at E512.

module test_seq (
    input  logic       clk,
    input  logic       rst_n,    // active low; asynchronous assert, synchronous release
    input  logic       tm,       // test mode; low clears the test state asynchronously
    input  logic       en_in,    // enable pin, passed through outside test mode
    input  logic [3:0] code_in,  // code pin, passed through outside test mode
    output logic [3:0] code,
    output logic       en,
    output logic       rsel,     // replica to the TEST pin
    output logic       done      // sequence finished
);

    // Reset synchroniser: asserts with rst_n, releases two clock edges after rst_n rises.
    logic rs1, rs2;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rs1 <= 1'b0;
            rs2 <= 1'b0;
        end else begin
            rs1 <= 1'b1;
            rs2 <= rs1;
        end
    end

    // Clear of all test state: synchronised reset, or tm low (asynchronous, needs no clock).
    logic clr_n;
    assign clr_n = rs2 & tm;

    // tm synchroniser. When clr_n releases asynchronously (tm rising), only tm_s1 may see it close
    // to a clock edge; every other test flip-flop holds its cleared value until tm_s2 is high.
    logic tm_s1, tm_s2;
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            tm_s1 <= 1'b0;
            tm_s2 <= 1'b0;
        end else begin
            tm_s1 <= 1'b1;
            tm_s2 <= tm_s1;
        end
    end

    // Sequence state. The cleared state is the start of the sequence: code 0, en 1, rsel 1.
    logic [3:0] code_q;   // code shown in test mode
    logic [4:0] cyc_q;    // cycle within the dwell (32 cycles)
    logic       en_q, rsel_q, done_q;
    logic       run;

    assign run = tm_s2 & ~done_q;

    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            code_q <= 4'd0;
            cyc_q  <= 5'd0;
            en_q   <= 1'b1;
            rsel_q <= 1'b1;
            done_q <= 1'b0;
        end else if (run) begin
            if (code_q == 4'd15 && cyc_q == 5'd31) begin
                // end of the 16th dwell: stop, switch off, hold until tm falls
                en_q   <= 1'b0;
                rsel_q <= 1'b0;
                done_q <= 1'b1;
            end else begin
                {code_q, cyc_q} <= {code_q, cyc_q} + 9'd1;
            end
        end
    end

    // Test/pass-through selection: tm AND its synchronised copy.
    logic sel;
    assign sel = tm & tm_s2;

    assign code = sel ? code_q : code_in;
    assign en   = sel ? en_q   : en_in;
    assign rsel = sel & rsel_q;
    assign done = sel & done_q;

endmodule

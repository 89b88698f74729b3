// Test sequencer

module test_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm,
    input  logic       en_in,
    input  logic [3:0] code_in,
    output logic [3:0] code,
    output logic       en,
    output logic       rsel,
    output logic       done
);

    // reset synchroniser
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

    // test state clear
    // tm itself clears the test state, asynchronously, so that leaving test mode needs no clock.
    logic clr_n;
    assign clr_n = rs2 & tm;

    // tm synchroniser
    // clr_n releases asynchronously when tm rises. Only tm_s1 may see that close to a clock edge;
    // every other test flip-flop stays cleared until tm_s2 is high.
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

    // sequence
    // The cleared state is the first step of the sequence: code 0 with en and rsel high.
    logic [3:0] code_q;
    logic [4:0] cyc_q;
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
                en_q   <= 1'b0;
                rsel_q <= 1'b0;
                done_q <= 1'b1;
            end else begin
                {code_q, cyc_q} <= {code_q, cyc_q} + 9'd1;
            end
        end
    end

    // test or pass-through
    logic sel;
    assign sel = tm & tm_s2;

    assign code = sel ? code_q : code_in;
    assign en   = sel ? en_q   : en_in;
    assign rsel = sel & rsel_q;
    assign done = sel & done_q;

endmodule

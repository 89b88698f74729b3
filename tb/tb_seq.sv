// Sequencer bench around the charger model
`timescale 1ns / 1ps

module tb_seq;
    // stimulus
    logic       clk = 1'b0;
    logic       rst_n, tm, en_in;
    logic [3:0] code_in;

    // sequencer outputs into the model
    logic [3:0] code;
    logic       en, rsel, done;

    real  vdd = 3.3, vdd18 = 1.8, vtest = 1.0;
    logic iref_ok = 1'b1;
    real  ichg, vcell, vbat, itest, idet;
    logic enh;

    test_seq dut (
        .clk(clk), .rst_n(rst_n), .tm(tm), .en_in(en_in), .code_in(code_in),
        .code(code), .en(en), .rsel(rsel), .done(done)
    );

    charger_model model (
        .vdd(vdd), .vdd18(vdd18), .iref_ok(iref_ok), .code(code), .en(en), .rsel(rsel),
        .vtest(vtest), .ichg(ichg), .vcell(vcell), .vbat(vbat), .itest(itest), .idet(idet),
        .enh(enh)
    );

    int    failures = 0;
    int    logic_failures = 0;
    int    model_failures = 0;
    int    checks = 0;
    string phase = "start";

    // reference
    // rst_edges: rising edges seen with rst_n high since rst_n last fell (the release takes two).
    // armed: rising edges seen with the release done and tm high since tm last fell; the test
    // path is selected from the second, which shows code 0, and step m of the sequence is the
    // (m + 2)th: code m / 32 until m = 512, when the sequence ends.
    int rst_edges = 0;
    int armed = 0;

    always @(negedge rst_n) begin
        rst_edges = 0;
        armed = 0;
    end

    always @(negedge tm) armed = 0;

    function automatic bit in_test();
        return tm === 1'b1 && armed >= 2;
    endfunction

    task automatic mismatch(input string what, input string got, input string expected,
                            input bit from_model);
        failures++;
        if (from_model) model_failures++;
        else logic_failures++;
        $display("mismatch at %0t (%s): %s is %s, expected %s", $time, phase, what, got,
                 expected);
    endtask

    // outputs against the reference, now
    task automatic check(input string when);
        logic [3:0] code_x;
        logic       en_x, rsel_x, done_x;
        bit         code_cares;
        int         m;
        checks++;
        code_cares = 1;
        if (!in_test()) begin
            code_x = code_in;
            en_x   = en_in;
            rsel_x = 1'b0;
            done_x = 1'b0;
        end else begin
            m = armed - 2;
            if (m < 512) begin
                code_x = 4'(m / 32);
                en_x   = 1'b1;
                rsel_x = 1'b1;
                done_x = 1'b0;
            end else begin
                // the code is free once the charger is off
                code_x = 4'bx;
                code_cares = 0;
                en_x   = 1'b0;
                rsel_x = 1'b0;
                done_x = 1'b1;
            end
        end
        if (code_cares && code !== code_x)
            mismatch({"code ", when}, $sformatf("%b", code), $sformatf("%b", code_x), 0);
        if (en !== en_x)
            mismatch({"en ", when}, $sformatf("%b", en), $sformatf("%b", en_x), 0);
        if (rsel !== rsel_x)
            mismatch({"rsel ", when}, $sformatf("%b", rsel), $sformatf("%b", rsel_x), 0);
        if (done !== done_x)
            mismatch({"done ", when}, $sformatf("%b", done), $sformatf("%b", done_x), 0);
    endtask

    // the model's currents at the last instant of a dwell, and one dwell after the end
    task automatic check_model();
        int   m, n;
        real  want;
        m = armed - 2;
        if (!in_test()) return;
        if ((m + 1) % 32 == 0 && m + 1 >= 32 && m + 1 <= 512) begin
            n = (m + 1) / 32 - 1;
            want = (n + 1) * 0.625e-3;
            if (!(ichg >= 0.99 * want && ichg <= 1.01 * want))
                mismatch($sformatf("ichg at the end of the dwell on code %0d", n),
                         $sformatf("%.4f mA", ichg * 1e3), $sformatf("%.4f mA +-1 %%", want * 1e3), 1);
            if (!(itest >= ichg / 1000.0 * (1.0 - 1e-9) && itest <= ichg / 1000.0 * (1.0 + 1e-9)))
                mismatch($sformatf("itest at the end of the dwell on code %0d", n),
                         $sformatf("%.6f uA", itest * 1e6), $sformatf("ichg / 1000 = %.6f uA", ichg * 1e3), 1);
        end else if (m + 1 == 512 + 32) begin
            // off for a whole dwell: below 1 % of the last code's current
            if (!(ichg >= 0.0 && ichg < 0.01 * 10.0e-3))
                mismatch("ichg a dwell after done", $sformatf("%.4f mA", ichg * 1e3),
                         "below 0.1 mA", 1);
            check_itest_off("a dwell after done");
        end
    endtask

    task automatic check_itest_off(input string when);
        if (itest != 0.0)
            mismatch({"itest ", when}, $sformatf("%.6f uA", itest * 1e6), "0 (rsel low)", 1);
    endtask

    // n clock cycles of 1 us; each starts 250 ns before its rising edge
    task automatic cycles(input int n);
        int armed_next;
        repeat (n) begin
            #249;
            check("before the edge");
            check_model();
            #1;
            armed_next = (rst_edges >= 2 && tm === 1'b1) ? armed + 1 : armed;
            if (rst_n === 1'b1 && rst_edges < 2) rst_edges++;
            armed = armed_next;
            clk = 1'b1;
            #1;
            check("after the edge");
            #499;
            clk = 1'b0;
            #250;
        end
    endtask

    // input changes, checked at once (no clock edge needed)
    task automatic set_inputs(input logic [3:0] c, input logic e);
        code_in = c;
        en_in = e;
        #1;
        check("after an input change");
    endtask

    task automatic set_tm(input logic t);
        tm = t;
        #1;
        check(t ? "after tm rose" : "after tm fell");
    endtask

    task automatic set_rst_n(input logic r);
        rst_n = r;
        #1;
        check(r ? "after rst_n rose" : "after rst_n fell");
    endtask

    // cycles with the pins changing at random in between (fixed seed); they have no effect in
    // test mode
    int seed = 7;
    task automatic cycles_noisy(input int n);
        repeat (n) begin
            set_inputs(4'($random(seed)), 1'($random(seed)));
            cycles(1);
        end
    endtask

    // time with the clock stopped, low
    task automatic stopped(input int ns);
        #(ns);
        check("with the clock stopped");
    endtask

    // pins set, tm rises, then the first of the tm synchroniser's two edges
    task automatic enter(input logic [3:0] c, input logic e);
        set_inputs(c, e);
        set_tm(1'b1);
        cycles(1);
    endtask

    int k;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset, asserted with the clock stopped
        tm = 1'b0;
        code_in = 4'd5;
        en_in = 1'b1;
        #30;
        phase = "reset";
        set_rst_n(1'b0);
        stopped(2000);
        cycles(4);
        set_inputs(4'd10, 1'b0);
        cycles(2);
        set_rst_n(1'b1);
        cycles(4);

        // pass-through with the clock running, then stopped
        phase = "normal mode, clock running";
        for (k = 0; k < 16; k++) begin
            set_inputs(4'(k * 7 + 3), 1'(k));
            cycles(3);
        end
        phase = "normal mode, clock stopped";
        for (k = 0; k < 32; k++) begin
            set_inputs(4'(k), 1'(k >> 4));
            stopped(700);
        end
        set_inputs(4'd12, 1'b1);
        stopped(40000);
        check_itest_off("in normal mode, charging at code 12");

        // a whole sequence, entered with the pins at code 9 and en low; the pins move throughout
        phase = "test mode, first sequence";
        enter(4'd9, 1'b0);
        cycles_noisy(512 + 60);

        // tm falls after done, clock stopped
        phase = "tm fell after done, clock stopped";
        stopped(3000);
        set_tm(1'b0);
        for (k = 0; k < 6; k++) begin
            set_inputs(4'(3 * k + 1), 1'(~k));
            stopped(300);
        end
        stopped(1000);
        check_itest_off("after tm fell");

        // re-entry; tm falls mid-sequence with the clock running
        phase = "test mode, second entry";
        set_inputs(4'd7, 1'b1);
        cycles(3);
        enter(4'd7, 1'b1);
        cycles_noisy(5 * 32 + 13);
        #400;
        phase = "tm fell mid-sequence, clock running";
        set_tm(1'b0);
        #100;
        check("between edges");
        set_inputs(4'd2, 1'b1);
        cycles(2);
        set_inputs(4'd14, 1'b0);
        cycles(2);

        // re-entry; tm falls mid-sequence with the clock stopped
        phase = "test mode, third entry";
        enter(4'd15, 1'b1);
        cycles_noisy(9 * 32 + 20);
        phase = "tm fell mid-sequence, clock stopped";
        stopped(5000);
        set_tm(1'b0);
        for (k = 0; k < 6; k++) begin
            set_inputs(4'(5 * k + 4), 1'(k));
            stopped(300);
        end
        stopped(1000);
        check_itest_off("after tm fell");
        cycles(3);

        // re-entry to done; tm falls after done with the clock running
        phase = "test mode, fourth entry";
        enter(4'd0, 1'b1);
        cycles_noisy(512 + 40);
        #600;
        phase = "tm fell after done, clock running";
        set_inputs(4'd11, 1'b1);
        set_tm(1'b0);
        #100;
        check("between edges");
        cycles(4);

        // tm pulses low between two edges: the sequence starts again at code 0; this entry
        // follows 60 cycles with en low
        set_inputs(4'd8, 1'b0);
        cycles(60);
        phase = "test mode, fifth entry";
        enter(4'd4, 1'b0);
        cycles_noisy(70);
        #300;
        phase = "tm pulse low between edges";
        set_tm(1'b0);
        #50;
        set_tm(1'b1);
        #648;
        cycles(40);

        // reset asserted mid-sequence with the clock stopped, then released with tm high: two
        // edges for the release, two for tm, then code 0
        phase = "reset in test mode, clock stopped";
        stopped(2000);
        set_rst_n(1'b0);
        set_inputs(4'd6, 1'b1);
        stopped(2000);
        cycles(3);
        phase = "reset released in test mode";
        set_rst_n(1'b1);
        cycles(8);
        cycles_noisy(64);

        // reset asserted between edges with the clock running
        #400;
        phase = "reset in test mode, clock running";
        set_rst_n(1'b0);
        #100;
        check("between edges");
        cycles(2);
        set_rst_n(1'b1);
        cycles(40);
        set_tm(1'b0);
        cycles(2);

        $display("checks: %0d of the outputs, mismatches: %0d of the sequencer, %0d of the model",
                 checks, logic_failures, model_failures);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

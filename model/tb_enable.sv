// Model enable at one code
`timescale 1ns / 1ps

module tb_enable;
`include "params.svh"
`include "block_params.svh"
    real vdd = P_VDD, vdd18 = P_VDD18, vtest = 1.0;
    logic [3:0] code;
    logic en = 1'b0, rsel = 1'b0, iref_ok = 1'b1;
    real ichg, vcell, vbat, itest, idet;
    logic enh;
    integer f, c;
    string curve;

    // the cell at 0.6 V, held; 10 ns steps
    charger_model #(
        `BLOCK_PARAMS, .CCELL(1.0e9), .VCELL0(0.6), .STEP_NS(10.0)
    ) dut (
        .vdd(vdd), .vdd18(vdd18), .iref_ok(iref_ok), .code(code), .en(en), .rsel(rsel),
        .vtest(vtest), .ichg(ichg), .vcell(vcell), .vbat(vbat), .itest(itest), .idet(idet),
        .enh(enh)
    );

    // enable at 10 us, a record of the current and the enable every 20 ns up to 80 us, in the
    // two-column form of ngspice's wrdata
    initial begin
        if (!$value$plusargs("code=%d", c) || !$value$plusargs("curve=%s", curve)) begin
            $display("tb_enable: give +code=N and +curve=FILE");
            $fatal(1);
        end
        code = c[3:0];
        f = $fopen(curve, "w");
        fork
            #10000 en = 1'b1;
            repeat (4001) begin
                $fdisplay(f, "%.9e %.9e %.9e %.3f", $realtime * 1e-9, ichg, $realtime * 1e-9,
                          en ? 1.8 : 0.0);
                #20;
            end
        join
        $fclose(f);
        $display("enable_record_us = %.3f", $realtime * 1e-3 - 0.02);
        $finish;
    end
endmodule

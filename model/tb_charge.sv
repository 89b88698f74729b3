// Model charge of a 30 F cell at full scale
`timescale 1ns / 1ps

module tb_charge;
`include "params.svh"
`include "block_params.svh"
    real vdd = P_VDD, vdd18 = P_VDD18, vtest = 1.0;
    logic [3:0] code = 4'd15;
    logic en = 1'b1, rsel = 1'b0, iref_ok = 1'b1;
    real ichg, vcell, vbat, itest, idet;
    logic enh;
    integer f, n;
    string curve;

    // 10 ms steps: far longer than the loop's settling, which the model then takes as immediate
    charger_model #(
        `BLOCK_PARAMS, .CCELL(30.0), .VCELL0(0.0), .STEP_NS(1.0e7)
    ) dut (
        .vdd(vdd), .vdd18(vdd18), .iref_ok(iref_ok), .code(code), .en(en), .rsel(rsel),
        .vtest(vtest), .ichg(ichg), .vcell(vcell), .vbat(vbat), .itest(itest), .idet(idet), .enh(enh)
    );

    // curve: one line every 10 s, bounded at three hours
    initial begin
        f = 0;
        if ($value$plusargs("curve=%s", curve)) begin
            f = $fopen(curve, "w");
            $fdisplay(f, "# time_s vcell_v ichg_ma");
        end
        for (n = 0; n < 1080 && vcell < 1.2; n++) begin
            if (f) $fdisplay(f, "%.1f %.6f %.6f", $realtime * 1e-9, vcell, ichg * 1e3);
            #10.0e9;
        end
        if (vcell < 1.2) begin
            $display("model: the cell did not reach 1.2 V in three hours");
            $fatal(1);
        end
        if (f) $fclose(f);
    end

    // the crossing of 1.2 V, to the model's step
    always @(vcell) if (vcell >= 1.2) begin
        $display("charge_min = %.3f", $realtime * 1e-9 / 60.0);
        $finish;
    end
endmodule

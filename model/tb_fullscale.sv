// Model full scale at three cell voltages, and code 0
`timescale 1ns / 1ps

module tb_fullscale;
`include "params.svh"
`include "block_params.svh"
    real vdd = P_VDD, vdd18 = P_VDD18, vtest = 1.0;
    logic en = 1'b1, rsel = 1'b0, iref_ok = 1'b1;

    // code 15 with cells at 0, 0.6 and 1.2 V, then code 0 at 0.6 V; each cell's capacitance is
    // large so that it holds its voltage
    for (genvar g = 0; g < 4; g++) begin : at
        real ichg, vcell, vbat, itest, idet;
        logic enh;
        logic [3:0] code = (g < 3) ? 4'd15 : 4'd0;
        charger_model #(
            `BLOCK_PARAMS, .CCELL(1.0e9), .VCELL0((g < 3) ? 0.6 * g : 0.6)
        ) dut (
            .vdd(vdd), .vdd18(vdd18), .iref_ok(iref_ok), .code(code), .en(en), .rsel(rsel),
            .vtest(vtest), .ichg(ichg), .vcell(vcell), .vbat(vbat), .itest(itest), .idet(idet),
            .enh(enh)
        );
    end

    initial begin
        #2000000;
        $display("model_ichg_ma_0v0 = %.6f", at[0].ichg * 1e3);
        $display("model_ichg_ma_0v6 = %.6f", at[1].ichg * 1e3);
        $display("model_ichg_ma_1v2 = %.6f", at[2].ichg * 1e3);
        $display("model_ichg_ma_code0 = %.6f", at[3].ichg * 1e3);
        $finish;
    end
endmodule

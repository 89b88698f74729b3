// Model full scale at three cell voltages
`timescale 1ns / 1ps

module tb_fullscale;
`include "params.svh"
    real vdd = P_VDD, vdd18 = P_VDD18, vtest = 1.0;
    logic [3:0] code = 4'd15;
    logic en = 1'b1, rsel = 1'b0, iref_ok = 1'b1;

    // cells at 0, 0.6 and 1.2 V; their capacitance is large so that each holds its voltage
    for (genvar g = 0; g < 3; g++) begin : at
        real ichg, vcell, vbat, itest;
        logic enh;
        charger_model #(
            .IU(P_IU), .RSET(P_RSET), .RSENSE(P_RSENSE), .A0(P_A0), .VOS(P_VOS), .UGF(P_UGF),
            .IQ(P_IQ), .GMP(P_GMP), .VHEAD(P_VHEAD), .CCELL(1.0e9), .VCELL0(0.6 * g)
        ) dut (
            .vdd(vdd), .vdd18(vdd18), .iref_ok(iref_ok), .code(code), .en(en), .rsel(rsel),
            .vtest(vtest), .ichg(ichg), .vcell(vcell), .vbat(vbat), .itest(itest), .enh(enh)
        );
    end

    initial begin
        #2000000;
        $display("model_ichg_ma_0v0 = %.6f", at[0].ichg * 1e3);
        $display("model_ichg_ma_0v6 = %.6f", at[1].ichg * 1e3);
        $display("model_ichg_ma_1v2 = %.6f", at[2].ichg * 1e3);
        $finish;
    end
endmodule

// Model full scale at three cell voltages
`timescale 1ns / 1ps

module tb_fullscale;
`include "params.svh"
    real vdd = P_VDD, vdd18 = P_VDD18, vtest = 1.0;
    logic [3:0] code = 4'd15;
    logic en = 1'b1, rsel = 1'b0, iref_ok = 1'b1;
    real ichg0, ichg6, ichg12, vcell0, vcell6, vcell12, vbat0, vbat6, vbat12, it0, it6, it12;
    logic enh0, enh6, enh12;

    // the cells' capacitance is large so that each holds its voltage over the run
    charger_model #(
        .IU(P_IU), .RSET(P_RSET), .RSENSE(P_RSENSE), .A0(P_A0), .VOS(P_VOS), .UGF(P_UGF),
        .IQ(P_IQ), .GMP(P_GMP), .VHEAD(P_VHEAD), .CCELL(1.0e9), .VCELL0(0.0)
    ) dut0 (
        .vdd(vdd), .vdd18(vdd18), .iref_ok(iref_ok), .code(code), .en(en), .rsel(rsel),
        .vtest(vtest), .ichg(ichg0), .vcell(vcell0), .vbat(vbat0), .itest(it0), .enh(enh0)
    );
    charger_model #(
        .IU(P_IU), .RSET(P_RSET), .RSENSE(P_RSENSE), .A0(P_A0), .VOS(P_VOS), .UGF(P_UGF),
        .IQ(P_IQ), .GMP(P_GMP), .VHEAD(P_VHEAD), .CCELL(1.0e9), .VCELL0(0.6)
    ) dut6 (
        .vdd(vdd), .vdd18(vdd18), .iref_ok(iref_ok), .code(code), .en(en), .rsel(rsel),
        .vtest(vtest), .ichg(ichg6), .vcell(vcell6), .vbat(vbat6), .itest(it6), .enh(enh6)
    );
    charger_model #(
        .IU(P_IU), .RSET(P_RSET), .RSENSE(P_RSENSE), .A0(P_A0), .VOS(P_VOS), .UGF(P_UGF),
        .IQ(P_IQ), .GMP(P_GMP), .VHEAD(P_VHEAD), .CCELL(1.0e9), .VCELL0(1.2)
    ) dut12 (
        .vdd(vdd), .vdd18(vdd18), .iref_ok(iref_ok), .code(code), .en(en), .rsel(rsel),
        .vtest(vtest), .ichg(ichg12), .vcell(vcell12), .vbat(vbat12), .itest(it12), .enh(enh12)
    );

    initial begin
        #2000000;
        $display("model_ichg_ma_0v0 = %.6f", ichg0 * 1e3);
        $display("model_ichg_ma_0v6 = %.6f", ichg6 * 1e3);
        $display("model_ichg_ma_1v2 = %.6f", ichg12 * 1e3);
        $finish;
    end
endmodule

// Charger real-number model
`timescale 1ns / 1ps

module charger_model #(
    // Defaults: the typical corner's block figures (model bench, tt, 2026-12-23)
    // set current and resistors
    parameter real IU      = 2.5e-6,    // DAC unit current (A)
    parameter real RSET    = 6250.0,    // set resistor (ohm)
    parameter real RSENSE  = 25.0,      // sense resistor between the Kelvin taps (ohm)
    // error amplifier
    parameter real A0      = 2.0e5,     // dc gain (V/V)
    parameter real VOS     = 0.0,       // input error at the full-scale gate level (V)
    parameter real UGF     = 630.0e3,   // unity-gain frequency into the pass gate (Hz)
    parameter real ISLEW   = 64.0e-6,   // pull on the gate with the fold node collapsed (A)
    parameter real ESW     = 18.6e-3,   // input error past which the fold node collapses (V)
    // turn-on boost
    parameter real IBST    = 100.0e-6,  // boost current on the pass gate (A)
    parameter real IREL    = 0.11e-6,   // detector current at which the boost is released (A)
    parameter real VREL    = 1.2,       // gate swing from the supply at which the detector passes IREL (V)
    parameter real TSTART  = 1.17e-6,   // amplifier's bias start-up after enable (s)
    parameter real TRD     = 0.11e-6,   // release's delay after the detector passes IREL (s)
    // the same amplifier figures at the lowest codes' bias, and how many codes have it
    parameter integer LOWCODES = 0,
    parameter real UGF0    = 630.0e3,
    parameter real ISLEW0  = 76.0e-6,
    parameter real ESW0    = 16.9e-3,
    parameter real IBST0   = 100.0e-6,
    parameter real IREL0   = 0.11e-6,
    parameter real VREL0   = 1.2,
    parameter real TSTART0 = 0.58e-6,
    parameter real TRD0    = 0.09e-6,
    // pass device
    parameter real IQ      = 10.0e-3,   // current at which the pass is linearised (A)
    parameter real GMP     = 19.5e-3,   // pass transconductance at IQ (A/V)
    parameter real IQ0     = 0.625e-3,  // code 0's current (A)
    parameter real GMP0    = 5.95e-3,   // pass transconductance at IQ0 (A/V)
    parameter real CPG     = 145.0e-12, // pass gate capacitance (F)
    parameter real VHEAD   = 0.44,      // VDD - BAT at which the fully driven pass carries IQ (V)
    parameter real NREP    = 1000.0,    // pass to replica ratio
    parameter real NDET    = 1000.0,    // pass to detector finger ratio
    // guard
    parameter real VDD_ON  = 2.46,      // lockout release (V)
    parameter real VDD_OFF = 2.19,      // lockout trip (V)
    parameter real VDD18_OK = 1.35,     // logic supply good (V)
    // cell
    parameter real CCELL   = 30.0,      // (F)
    parameter real RCELL   = 1.0,       // (ohm)
    parameter real VCELL0  = 0.0,       // (V)
    // time step of the model (ns)
    parameter real STEP_NS = 100.0
) (
    input  real        vdd,
    input  real        vdd18,
    input  logic       iref_ok,
    input  logic [3:0] code,
    input  logic       en,
    input  logic       rsel,
    input  real        vtest,
    output real        ichg,     // into the cell (A)
    output real        vcell,    // the cell's own voltage (V)
    output real        vbat,     // BAT pin: vcell + ichg x RCELL (V)
    output real        itest,    // replica current into the TEST pin (A)
    output real        idet,     // detector finger's current (A)
    output logic       enh       // charging allowed
);
    localparam real PI = 3.141592653589793;
    localparam real DT = STEP_NS * 1.0e-9;
    // pass transconductance as a power of its current, through its values at IQ0 and IQ:
    // 1/2 in strong inversion, towards 1 in weak
    localparam real GMEXP = $ln(GMP / GMP0) / $ln(IQ / IQ0);

    real iset, vset, ugf, islew, esw, ibst, irel, vrel, tstart, trd;
    real loop_t, ireg, imax, target, g, k, tau, swing, step, err, pull, ton, tdet;
    logic vdd_good, guard_ok, released;

    initial begin
        ichg = 0.0;
        vcell = VCELL0;
        vbat = VCELL0;
        itest = 0.0;
        idet = 0.0;
        swing = 0.0;
        ton = 0.0;
        tdet = 0.0;
        released = 1'b0;
        vdd_good = 1'b0;
        guard_ok = 1'b0;
    end

    // set point
    assign iset = (code + 1) * IU;
    assign vset = iset * RSET;

    // amplifier bias: the lowest codes have their own
    assign ugf = (code < LOWCODES) ? UGF0 : UGF;
    assign islew = (code < LOWCODES) ? ISLEW0 : ISLEW;
    assign esw = (code < LOWCODES) ? ESW0 : ESW;
    assign ibst = (code < LOWCODES) ? IBST0 : IBST;
    assign irel = (code < LOWCODES) ? IREL0 : IREL;
    assign vrel = (code < LOWCODES) ? VREL0 : VREL;
    assign tstart = (code < LOWCODES) ? TSTART0 : TSTART;
    assign trd = (code < LOWCODES) ? TRD0 : TRD;

    // amplifier's large-signal output current at input error e: linear at its transconductance
    // into the gate (UGF x CPG) until the fold node collapses at esw, then the slew current
    function automatic real iamp(input real e);
        iamp = (e >= esw) ? islew : 2.0 * PI * ugf * CPG * e;
    endfunction

    // degenerated pass's transconductance gm / (1 + gm Rs) at current i, gm as i^GMEXP
    function automatic real gmk(input real i);
        real gm;
        gm = GMP * $pow(((i > NDET * irel) ? i : NDET * irel) / IQ, GMEXP);
        gmk = gm / (1.0 + gm * RSENSE);
    endfunction

    // guard, sampled every step: lockout with hysteresis, logic supply, reference
    assign enh = en && guard_ok;

    always #(STEP_NS) begin
        if (vdd >= VDD_ON) vdd_good = 1'b1;
        else if (vdd < VDD_OFF) vdd_good = 1'b0;
        guard_ok = vdd_good && (vdd18 >= VDD18_OK) && iref_ok;

        // loop: the amplifier holds the sense drop at vset - VOS, short by the finite loop gain
        loop_t = A0 * GMP * RSENSE / (1.0 + GMP * RSENSE);
        ireg = (IQ + loop_t * (vset - VOS) / RSENSE) / (1.0 + loop_t);

        // dropout: the fully driven pass as a resistor VHEAD / IQ
        imax = IQ * (vdd - vbat) / VHEAD;
        if (imax < 0.0) imax = 0.0;
        target = (ireg < imax) ? ireg : imax;
        if (target < 0.0) target = 0.0;

        if (!enh) begin
            // disabled: the gate is pulled to the supply and the boost re-armed
            ichg = 0.0;
            swing = 0.0;
            ton = 0.0;
            tdet = 0.0;
            released = 1'b0;
        end else if (!released) begin
            // turn-on: once the amplifier's bias is up (tstart), the boost and the amplifier,
            // which the whole set voltage drives, pull the gate down. The pass conducts from
            // the swing vrel, where its detector finger passes irel, and the boost is released
            // trd later (the detector's and the latch's delay), the gate still pulled meanwhile
            ton = ton + DT;
            if (ton > tstart) begin
                pull = ibst + iamp(vset);
                swing = swing + pull * DT / CPG;
                if (swing >= vrel) begin
                    if (tdet == 0.0) ichg = NDET * irel;
                    else ichg = ichg + gmk(ichg) * pull / CPG * DT;
                    tdet = tdet + DT;
                    if (tdet >= trd) released = 1'b1;
                end
            end
        end else begin
            // regulation: first-order at the loop's unity-gain frequency, the amplifier's UGF
            // into the gate times the degenerated pass's gain gm Rs / (1 + gm Rs); while the
            // input error keeps the fold collapsed the gate slews at islew / CPG
            g = gmk(ichg);
            k = g * RSENSE;
            err = (target - ichg) * RSENSE;
            if (err >= esw) begin
                step = g * islew / CPG * DT;
                if (step > target - ichg) step = target - ichg;
            end else begin
                tau = 1.0 / (2.0 * PI * ugf * k);
                step = (target - ichg) * (1.0 - $exp(-DT / tau));
            end
            ichg = ichg + step;
        end
        idet = ichg / NDET;

        // cell
        vcell = vcell + ichg * DT / CCELL;
        vbat = vcell + ichg * RCELL;

        // replica through the test switch, while the tester holds TEST below the pass's headroom
        itest = (enh && rsel && vtest < vdd - VHEAD) ? ichg / NREP : 0.0;
    end
endmodule

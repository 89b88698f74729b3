ls_up block bench: 1.8 V -> VDD level shifter, delays, edges, static current, flip check

* supplies
VDDS vdd 0 {vdd}
VD18 vdd18 0 {vdd18}
VSSS vss 0 0
* input source: ideal pulse, 1 ns edges, through 1 kohm (the driving gate's output resistance)
VIN insrc 0 PULSE(0 {vdd18} 100n 1n 1n 399n 1)
RIN insrc in 1k

XDUT in vdd18 vdd vss out outb ls_up

* next stage: ~50 fF of gates and wire on each output
CLO out 0 50f
CLOB outb 0 50f

.save v(in) v(out) v(outb) v(vdd) v(vdd18) i(VDDS) i(VD18)

.control
tran 0.05n 900n
* rails read from the supply nodes (parameters are not seen inside .control)
let vddv = v(vdd)[1]
let hv = vddv/2
let h18 = v(vdd18)[1]/2
meas tran tpd_up trig v(in) val=h18 rise=1 targ v(out) val=hv rise=1
meas tran tpd_dn trig v(in) val=h18 fall=1 targ v(out) val=hv fall=1
let v10 = 0.1*vddv
let v90 = 0.9*vddv
meas tran tr_out trig v(out) val=v10 rise=1 targ v(out) val=v90 rise=1
meas tran tf_out trig v(out) val=v90 fall=1 targ v(out) val=v10 fall=1
meas tran tr_outb trig v(outb) val=v10 rise=1 targ v(outb) val=v90 rise=1
meas tran tf_outb trig v(outb) val=v90 fall=1 targ v(outb) val=v10 fall=1
* settled levels: IN high at 450 ns, IN low at 850 ns
meas tran out_hi find v(out) at=450n
meas tran outb_lo find v(outb) at=450n
meas tran out_lo find v(out) at=850n
meas tran outb_hi find v(outb) at=850n
* static supply current in each settled state (VDD and VDD18 sources; i() is negative when sourcing)
meas tran idd_hi avg i(VDDS) from=300n to=480n
meas tran i18_hi avg i(VD18) from=300n to=480n
meas tran idd_lo avg i(VDDS) from=700n to=880n
meas tran i18_lo avg i(VD18) from=700n to=880n
let ist_hi = abs(idd_hi) + abs(i18_hi)
let ist_lo = abs(idd_lo) + abs(i18_lo)
let istatic_na = 1e9*max(ist_hi, ist_lo)
let tpd_up_ns = tpd_up*1e9
let tpd_dn_ns = tpd_dn*1e9
let edge_ns = 1e9*max(max(tr_out, tf_out), max(tr_outb, tf_outb))
* flipped: 1 when both outputs reach within 10 % of their rails after both edges
let flipped = 0
if out_hi > v90
  if outb_lo < v10
    if out_lo < v10
      if outb_hi > v90
        let flipped = 1
      end
    end
  end
end
echo "tpd_up_ns = $&tpd_up_ns"
echo "tpd_dn_ns = $&tpd_dn_ns"
echo "edge_ns = $&edge_ns"
echo "istatic_na = $&istatic_na"
echo "flipped = $&flipped"
.endc
.end

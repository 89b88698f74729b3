power_v18: logic supply held low with the shifter latches started high
.param v18=1.05 vbat=0.6
VVDD vddp 0 {vdd}
RVDD vddp vdd 0.1
VV18 v18p 0 {v18}
RV18 v18p vdd18 2
IREF 0 iref 10u
VREFN refn 0 1.0
RREFN refn iref 20meg
RCELL bat cell 1
VCELL cell 0 {vbat}
RTEST test testp 100
VTEST testp 0 1.0
* code pins high at the VDD18 level, EN low
VCODE codep 0 {v18}
RC0 codep c0 1k
RC1 codep c1 1k
RC2 codep c2 1k
RC3 codep c3 1k
REN en 0 1k
RRS rsel 0 1k
.include cells/core.spice
.include cells/charger_analog.spice
XDUT vdd 0 vdd18 bat test iref c0 c1 c2 c3 en rsel charger_analog
* every level-shifter latch starts with its output high, as one can power up
.ic v(xdut.xbody.xl0.xb)=0 v(xdut.xbody.xl0.x)={vdd} v(xdut.xbody.xl1.xb)=0 v(xdut.xbody.xl1.x)={vdd}
.ic v(xdut.xbody.xl2.xb)=0 v(xdut.xbody.xl2.x)={vdd} v(xdut.xbody.xl3.xb)=0 v(xdut.xbody.xl3.x)={vdd}
.ic v(xdut.xbody.xle.xb)=0 v(xdut.xbody.xle.x)={vdd} v(xdut.xbody.xlr.xb)=0 v(xdut.xbody.xlr.x)={vdd}
.control
save i(vcell) v(xdut.xbody.enl) v(xdut.xbody.enh)
* 100 ns operating-point steps: with 500 ns, VDD18 at 0.9 V (ss_cold) left ENL at 0 V, not 2.95 V.
optran 0 0 0 100n 50u 0
tran 20n 50u
meas tran imax max i(vcell)
meas tran enl_v find v(xdut.xbody.enl) at=50u
meas tran enh_max_v max v(xdut.xbody.enh)
let ichg_max_ua = imax*1e6
echo "ichg_max_ua = $&ichg_max_ua"
.endc
.end

model: error amplifier's start-up and boost release at turn-on
* The inputs take the error of turn-on, {vset}: the sense input at the supply, the set input
* below it. The amplifier is enabled at 1 us with OUT held at the supply, where the disabled
* gate sits, so its pull on OUT shows how long its bias takes to come up. At 8 us OUT steps to
* the release level {vdd - vrel}, and over 9-11 us the detector current rises at {rdet} A/s, the
* rate the pass gives it there, so the boost's release is read with the detector's own lag.
VDD vdd 0 {vdd}
VENH enh 0 PWL(0 0 1u 0 1.01u {vdd})
VENHB enhb 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
IIB ib 0 {ibota}
IDET vdd detm PWL(0 0 9u 0 11u {2u * rdet})
VDETM detm det 0
VINP inp 0 {vdd - vset}
VINN inn 0 {vdd}
VOUT out 0 PWL(0 {vdd} 8u {vdd} 8.1u {vdd - vrel})
XA inp inn out det ib enh enhb vdd vdd 0 ota
.control
save i(vout) i(vdetm)
tran 5n 11.5u
wrdata ota_turnon.dat i(vout) i(vdetm)
.endc
.end

# NiMH constant-current charger, SKY130

You get a programmable constant-current charger for one 1.2 V NiMH cell, built from SKY130's
g5v0d10v5 (5 V) devices and a small sky130_fd_sc_hd sequencer. A 4-bit code sets the charge
current to (n + 1) x 0.625 mA, 0.625 mA to 10 mA, from a 3.0-3.6 V supply over -20 to 85 C. The
current is ratiometric: an error amplifier holds the Kelvin-sensed drop across a 25 ohm sense
resistor equal to a code-weighted copy of your 10 uA reference in a set resistor of the same
poly units, so neither the supply nor the poly's value or temperature coefficient sets it. A
1:1000 replica of the pass device reports the current on the TEST pin, and the sequencer steps
through all sixteen codes in test mode so that a tester can read them.

## Design

```
 CODE[3:0], EN --->+--------+  1.8 V  +--------+  VDD   +-----------+  ENH, RSELH
 TM, CLK, RST_N -->|  seq   |-------->| ls_up  |------->|   guard   |--------------------+
 DONE <------------| (sc_hd)| code,EN,|   x6   | EN,    | VDD18 and |   to idac, OTA,     |
                   +--------+  RSEL   +--------+ RSEL   | IREF, cell|   TEST switch       |
                                          | code        | lockout   |                     |
                                          |             +-----------+                     |
 IREF 10 uA -------------------------> +------+  ISET = (n+1) x 2.5 uA --> SET            |
                                       | idac |  IBOTA = 10 uA --> OTA bias               |
                                       +------+                                           v
 VDD --------- VDDF ==[ Rsense: 25 x 625 ohm poly units in parallel ]== SNSF ----------- PS
                       top Kelvin taps -> K             bottom Kelvin taps -> SNSK          |
   K --[ Rset: 10 units ]-- SET --> OTA (+)            SNSK --> OTA (-)        pass PMOS, 1000 units
   K --[ Rrep: 40 units ]-- RS -- replica PMOS + cascode --[RSELH]-- TEST    gate PG <-- OTA out
                                                            drain cascode ----------- BAT
```

| block | what it does |
|---|---|
| seq | test sequencer (RTL, synthesised to sky130_fd_sc_hd): passes CODE and EN through, or steps the codes in test mode |
| ls_up | six ratioed level shifters, 1.8 V to VDD, no static current |
| guard | VDD lockout with hysteresis, VDD18-good and IREF-good detectors, open-cell detector; holds the charger off (ENH low, PG at VW) when any is bad |
| idac | current DAC: (n + 1) x 2.5 uA into the set resistor, 10 uA bias for the amplifier |
| ota (core) | folded-cascode error amplifier with a turn-on boost, a slew path, a gate-drive clamp (about 2.4 x full scale) and an output isolated on VW = max(VDD, BAT) |
| rnet (core) | 75 poly units: Rsense (25 in parallel, 25 ohm), Rset (10 in series, 6.25 kohm), Rrep (40 in series, 25 kohm) |
| pass (core) | 1000 PMOS fingers W = L = 10 um with drain cascodes, the replica and detector fingers, the TEST switch, the well switch |

The amplifier forces V(K) - V(SNSK) = Iset x Rset, so Ichg = (n + 1) x 2.5 uA x Rset / Rsense
with Rset / Rsense = 250. The drain cascodes (gate on VSS) give the pass and the replica one drain
voltage whatever the cell and the tester do. The core (amplifier, resistor array, pass) is drawn:
928,568 um2 (1123 x 827 um), per signoff/core.toml in the CI run of 2026-12-23.

![Core layout](img/core_layout.png)

## Pins

| pin | direction | level | use |
|---|---|---|---|
| VDD, VSS | supply | 3.0-3.6 V | supply and ground; VDD carries the charge current |
| VDD18 | supply | 1.62-1.98 V | logic supply |
| IREF | input | ~1.1 V | sinks your 10 uA reference (a diode-connected unit sets the pin's level) |
| BAT | output | 0-1.6 V at VDD 3.0 V | to the cell's positive terminal |
| TEST | output | held at 1.0 V by the tester | replica current, Ichg / 1000, in test mode; off otherwise |
| CODE[3:0] | input | 1.8 V logic | charge code n |
| EN | input | 1.8 V logic | charge enable |
| TM | input | 1.8 V logic | test mode; low for normal use |
| CLK | input | 1.8 V logic | tester clock, 1 MHz, in test mode only |
| RST_N | input | 1.8 V logic | active-low reset of the sequencer |
| DONE | output | 1.8 V logic | test sequence finished |

## Absolute maximum ratings

These are the ratings of the kit's devices that the pins reach, not figures simulated here. No run
goes beyond the recommended operating conditions below.

| quantity | min | max | unit | set by |
|---|---|---|---|---|
| VDD, BAT, TEST to VSS | -0.3 | 5.0 | V | g5v0d10v5 gate oxide (5 V devices) |
| VDD18 to VSS | -0.3 | 1.98 | V | sky130_fd_sc_hd cells (their fast timing corner is 1.95 V) |
| CODE[3:0], EN, TM, CLK, RST_N | -0.3 | VDD18 + 0.3 | V | sky130_fd_sc_hd inputs |
| IREF current | | 20 | uA | twice the reference; the set current scales with it |

## Recommended operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDD18 | 1.62 | 1.8 | 1.98 | V |
| IREF | | 10 | | uA |
| cell voltage at BAT | 0 | 1.2 | VDD - 1.4 | V |
| TEST in test mode | | 1.0 | | V |
| CLK in test mode | | 1 | | MHz |
| temperature | -20 | | 85 | C |

## Electrical characteristics

Over the four locked corners (tt: 3.3 V, 27 C; ss_cold: 3.0 V, -20 C, resistors high; ff_hot:
3.6 V, 85 C, resistors low; sf_cold: 3.6 V, -20 C, resistors low; VDD18 1.62-1.98 V) with 16
mismatch samples where the column says so. "CI" is the `make test` run of 2026-12-24 (2844 s
on 6 cores, commit 54a8a7f: `signoff run` of signoff/charger.toml and signoff/charger_own.toml), with the
core from its extracted netlist and its drawn metal resistance, and the blocks around it as
schematics; "design" is the circuit's nominal arithmetic; "model" is the real-number model.

| parameter | condition | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| charge current | code n | | (n + 1) x 0.625 | | mA | design |
| full-scale current | code 15, cell 0-1.2 V, untrimmed, 16 samples | 9.934 | 9.985 | 10.048 | mA | CI (typ: `make`, tt, nominal) |
| code-0 error | against 0.625 mA, cell 0.6 V, 16 samples; max is the largest of the 16, not a bound: other dies exceed it | | -0.01 | 6.8 | % | CI (typ: `make`, tt, nominal) |
| INL | endpoint fit, 16 codes, 16 samples | | | 0.021 | LSB | CI |
| line regulation | full scale, VDD 3.0 -> 3.6 V, 16 samples | | | 0.019 | % | CI |
| settling after EN | into 1 %, codes 0 and 15, 16 samples | 5.06 | | 8.06 | us | CI |
| overshoot after EN | codes 0 and 15, 16 samples | | | 0.017 | % | CI |
| settling after a step | code 15 <-> 0, VDD 3.0 <-> 3.6 V, cell 0 <-> 1.2 V in 1 us | | | 9.0 | us | CI |
| excursion after a step | the same steps, supply and cell steps at code 15; **fails** at code 0, where a 0.6 V supply step in 1 us moves the current past the project's own 10 % bound | | | 2.7 | % | CI |
| charge current under supply ripple | 50 mV on VDD at 100 kHz and 1 MHz, tt and ss_cold, peak-to-peak of the set current | | | 4.1 (code 0), 0.61 (code 15) | % | CI |
| current above its set value after EN falls | codes 0 and 15, ss_cold and ff_hot | | | 5.6 | % | CI |
| loop phase margin | every code and cell voltage, nominal | 88.6 | | 90.1 | deg | CI |
| loop unity-gain frequency | codes 0 and 15, 16 samples | 97.9 | | 279.8 | kHz | CI |
| replica error | 1000 x I(TEST) against Ichg, TEST 1.0 V, codes 0 and 15, 16 samples | -2.22 | | +0.95 | % | CI |
| supply current, enabled | code 15, less the charge and replica currents, tt | | 140.4 | | uA | CI |
| supply current, disabled | EN low, reference present (absent), cell 1.2 V, tt and ff_hot | | 7.31 (0.59) | 7.70 (0.90) | uA | CI |
| current from the cell | VDD at 0 V or floating on 1 Mohm to VSS, settled, VDD18 on or off | | | 0.114 | uA | CI |
| VDD lockout release / trip | rising / falling supply | 2.45 / 2.14 | | 2.60 / 2.27 | V | CI (guard schematic) |
| VDD18 good | rising logic supply | 1.35 | | 1.43 | V | CI (guard schematic) |
| off after VDD18 or IREF is lost | charge below 10 uA | | | 4.0 | us | CI |
| model against transistors | full scale; code 0; settling after EN | +0.10; +0.06; -12.9 | | +0.15; +0.22; +9.0 | % | CI |
| 30 F charge, 0 -> 1.2 V | code 15 | 60.01 | | 60.04 | min | CI (model) |
| core area | drawn | | 928,568 | | um2 | signoff/core.toml, CI |

Every operating point is found by a 50 us transient, as the circuit settles after enable; the
charger's DC solutions by ngspice's usual homotopies read up to 0.8 % low at the lowest codes.
The 6.8 % code-0 error is one mismatch sample at ff_hot (the amplifier's offset against a
15.6 mV set drop). With EN low the guard's comparators (about 4 uA) and the DAC's cascode bias
(about 2.5 uA) still run; they are what remains of the disabled supply current.

## Typical curves

All curves are at tt (3.3 V, 27 C, VDD18 1.8 V), nominal (no mismatch), with the core from its
extracted netlist (with its drawn metal resistance) and the blocks around it as schematics, from
`make plots` on 2026-12-23 (after the CI run)
(`signoff sim benches/plots.toml ... --corner tt`), except the test-mode run, which is the main
job's (`make`, 2026-12-23), and the charge curve, which is the real-number model (`make model`,
2026-12-24). Each operating point of these curves is reached
by enabling the charger and waiting for it to settle, not by a DC operating point (see the notes
below the table above).

| curve | figure read off it |
|---|---|
| ![current against code](img/codes_tt.png) | full scale 9.9851 mA at 0 and 1.2 V; code 0 0.6249 mA (-0.01 %) |
| ![INL](img/inl_tt.png) | largest INL 0.0007 LSB (endpoint fit) |
| ![current against cell voltage](img/vcell_tt.png) | the current holds until the cell nears VDD - 1.22 V, where the open-cell detector stops charging; -2.8 uA flows out of a 3.6 V cell at VDD 3.0 V |
| ![line regulation](img/linereg_tt.png) | full scale 9.9849 -> 9.9853 mA from 3.0 to 3.6 V (0.004 % of 10 mA) |
| ![enable](img/enable_tt.png) | into 1 % in 6.3 us (code 0) and 6.0 us (code 15), overshoot below 0.01 % |
| ![loop gain and phase](img/loop_tt.png) | UGF 146 kHz, PM 90.0 deg (code 0); UGF 194 kHz, PM 88.9 deg (code 15) |
| ![replica error](img/replica_tt.png) | -0.47 % (code 0) to +0.13 % (code 15), TEST at 1.0 V |
| ![test mode](img/system_tt.png) | the whole charger with its sequencer in test mode, codes 0-3: 0.6250, 1.2489, 1.8735, 2.4973 mA at the dwells' ends, worst 0.0043 LSB (`make`, 535 s); the TEST trace's spike at the first enable is off the scale |
| ![30 F charge, model](img/model_charge.png) | a 30 F cell from 0 to 1.2 V at code 15 in 60.0 min |

## Test mode

Raise TM with CLK running at 1 MHz and RST_N high. TM passes two flip-flops; the sequence
starts at the second edge with code 0, EN and the replica switch on. Each code dwells exactly 32
clock cycles (32 us), codes 0 to 15 in turn; after the sixteenth dwell the charger is disabled,
the replica switch opens and DONE rises, held until TM falls. Read I(TEST) x 1000 near the end of
each dwell, with TEST held at 1.0 V: the charge settles into 1 % within 20 us at every code.

| event | clock edge after TM rises (E0 = the edge at which the second flip-flop sees TM) |
|---|---|
| code k shown, EN and replica on | E(32k) to E(32k + 32), k = 0..15 |
| DONE high, EN and replica off | E512, until TM falls |

TM low clears the test state at once, with or without the clock, and the outputs return to CODE
and EN straight away; raising TM again restarts at code 0. RST_N low resets the sequencer at
once; its release takes effect two clock edges later, so with TM already high the sequence shows
code 0 at the fourth clock edge after RST_N rises (two for the reset's release, two for TM's
synchroniser). Outside test mode CODE and EN pass straight
through, with the replica switch open.

## Power-up and protection

| condition | what the charger does | figure |
|---|---|---|
| VDD rising | held off until the lockout releases, then enabled through its turn-on path | release 2.45-2.60 V |
| VDD falling | off below the lockout's trip | trip 2.14-2.27 V |
| VDD18 low | off while VDD18 is below its good level, whatever the latches hold | good at 1.35-1.43 V |
| IREF absent | off | off within 4.0 us of losing VDD18 or IREF (CI) |
| cell rising past VDD - 1.22 V (tt; the level moves with the corner and is characterised at tt only) | charging stops; a transient of -71 to -87 uA flows for a moment as it does; then 0.9 nA flows out of a 3.6 V cell at VDD 3.3 V, 2.8 uA at VDD 3.0 V | curves, tt |
| cell open | the pass is parked and the charger re-enters through its enable path when the cell returns | back within 1 % in 4.8-6.5 us; PG never below 0.75 V (CI) |
| VDD at 0 V or floating on 1 Mohm to VSS with the cell in place | once settled, the wells and PG follow max(VDD, BAT) and only the pass's leakage reaches VDD. An open, unloaded VDD draws more from the cell when hot, because the pass's leakage lifts it. **Fails:** a supply pulled to 0 V within tens of microseconds while charging drives PG below VSS, and the pass then carries current from the cell back into VDD, milliamps at first, until PG recovers | settled: at most 0.114 uA from the cell, 0.000042 uA into TEST (CI) |

On a supply ramp the enable that follows the lockout's release draws a short current out of the
cell (29-43 uA for under a microsecond over the four corners, CI), the pass's channel charge
drawn through its drain as the gate slews at turn-on; no steady path conducts from the cell.
This misses the project's own 5 uA bound on instantaneous current; three recorded attempts
(signoff/attempts/ramp_discharge) did not bring it under, and it is listed as out of reach.

## What the IP does not do

The charger does not end the charge. It holds the coded current for as long as EN is high, and a
cell that is full keeps receiving it until the cell's voltage reaches the open-cell detector's
level (VDD - 1.22 V at tt). The chip must end the charge itself, by time, by the cell's voltage or
by its temperature, and lower EN.

## Power in the pass device

The pass device drops VDD less the cell's voltage and the wiring and sense drops: at full scale,
VDD 3.6 V and a cell at 0 V it carries 10 mA across about 3.3 V, 33 mW, and about 21 mW with the
cell at 1.2 V. Spread over the 1000-finger array this is no local hot spot, but place the core away from
circuits that are sensitive to a few kelvin of gradient.

## Integration

- Reference: feed IREF with 10 uA from a source that stays within 1 % over temperature; the full
  scale follows it one for one. The IREF pin sits at the reference diode's 1.10-1.18 V.
- Supplies: VDD carries the charge current. The 10 mA path's resistance is estimated from the
  drawn core by tools/wiring_estimate.py into build/extracted/wiring.spice, which every run
  includes: at typical 0.05 ohm of PS sheet and 1.03 ohm of drain bars and spine inside the core,
  plus routes that are not drawn yet and that you must draw to at least the assumed widths: VDD
  pad to VDDF (met5 20 x 300 um, 0.43 ohm), the SNSF-PS strap (met5 60 um wide, 200 via4 at each
  end, 0.05 ohm) and the BAT route to its pad (met5 20 x 300 um, 0.43 ohm).
- VDD18 may come up before or after VDD; the charger stays off until both are good.
- TEST: hold it at 1.0 V during test mode. Outside test mode the switch is open and the pin may
  float or stay on the tester.
- Keep TM low in normal use; CLK may then stop.
- Full scale holds within 0.02 % up to a 1.6 V cell at VDD 3.0 V (tt); above VDD - 1.22 V
  the open-cell detector stops the charge.
- What remains to be drawn: the blocks outside the core (level shifters, guard, DAC), the set
  node's 29 pF bypass capacitor (MIM, 120 x 120 um), the sequencer's placement (its routed block
  comes from `make flow`), and the top-level routes named above.

## Model

model/charger.sv holds `charger_model`, a real-number SystemVerilog model: the code's set
current (n + 1) x Iu, the set voltage Iset x Rset, a loop that holds the sense drop at it with
finite gain and offset and settles first-order at the loop's unity-gain frequency, with a slew
limit for large errors; the turn-on boost, which slews the pass gate until the detector finger's
current releases it; the lowest codes' own amplifier bias; dropout when the cell nears VDD less
the pass's headroom; the replica and test switch; EN; the guard's lockouts; and a cell of C in
series with 1 ohm. Its defaults are the typical corner's block figures. The model bench
(tools/model_bench.py) simulates idac, rnet, pass, ota and guard at the run's corner, writes the
parameters, runs the model in Icarus and compares it with the whole charger simulated in the
same run: full scale +0.10 to +0.15 %, code 0 +0.06 to +0.22 % and the settling after enable
-12.9 to +9.0 % at the four corners (CI, 2026-12-24). The turn-on takes the amplifier's bias
start-up, its slew current at the turn-on inputs down to the error where its fold node recovers,
and the boost's release delay, each from a block simulation at the run's corner.

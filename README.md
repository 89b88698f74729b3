# lewcell NiMH charger: a programmable constant-current charger on SKY130

A transistor-level constant-current charger for a 1.2 V NiMH cell in a wearable medical patch
chip, on SKY130 with g5v0d10v5 (5 V) devices. A 4-bit code sets the charge current in sixteen
0.625 mA steps, (n + 1) x 0.625 mA, up to 10 mA, from a 3.0-3.6 V supply over -20 to 85 C. The
current is set ratio-metrically: an error amplifier holds the Kelvin-sensed drop across a 25 ohm
sense resistor equal to a code-weighted copy of a 10 uA reference in a set resistor made of the
same poly units, so neither the supply nor the poly's value or temperature coefficient sets the
current. A 1:1000 replica of the pass device reports the current on a test pin, and a small
synthesised sequencer steps the codes in test mode.

State: every block is transistors; the core (amplifier, resistor array, pass device) is drawn,
DRC and LVS clean, and every row is simulated on its extracted netlist with the core's drawn
metal resistance (the precision links as the kit's metal resistors, the 10 mA path from an
estimate of the drawn shapes). The real-number model agrees with the transistors at every corner,
and the sequencer has its self-checking bench, its reset test and a routed block from the stock
OpenROAD flow. `signoff run signoff/charger.toml` (every locked row) ends SIGNOFF PASS; the
project's own configuration ends SIGNOFF OPEN with three rows listed in signoff/pending: one out
of reach after three recorded attempts, two not met yet. CI takes 272 CPU-minutes, more than the
180 that a 2-core machine needs to finish within two hours. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

## Block diagram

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
 VDD --0.43 ohm-- VDDF ==[ Rsense: 25 x 625 ohm poly units in parallel ]== SNSF --0.10 ohm--- PS
                       top Kelvin taps -> K             bottom Kelvin taps -> SNSK          |
   K --[ Rset: 10 units ]-- SET --> OTA (+)            SNSK --> OTA (-)        pass PMOS, 1000 units
                            SET --| 29 pF |-- VDD
   K --[ Rrep: 40 units ]-- RS -- replica PMOS + cascode --[RSELH]-- TEST    gate PG <-- OTA out
                                                            drain cascode --1.46 ohm-- BAT
   OTA: folded cascode; a turn-on boost that tapers with a detector finger's current on PG and
   whose release is latched; a clamp on the same finger bounds the pass's gate drive; output
   isolated on VW = max(VDD, BAT); twice the bias at codes 0 and 1
```

The OTA forces V(K) - V(SNSK) = Iset x Rset, so Ichg = (n + 1) x Iu x Rset / Rsense with
Rset / Rsense = 250. The pass is 1000 unit fingers (W = L = 10 um), each group with a drain
cascode whose gate sits on VSS, so the pass and replica drains see one voltage whatever the cell
and the test pin do. The replica is a W=20 L=20 device (the unit's W/L in four times its area)
on a resistor of 1000 x Rsense; the detector is one more unit finger.

## Results (extracted core)

Figures from the CI run of 2026-12-24 (`.ci/run` on a clean clone of commit 54a8a7f with an
empty HOME: `make setup`, then `make test`; 2844 s on 6 cores, 235 CPU-minutes), with the core
simulated from its own extracted netlist (Magic's, pass fingers regrouped, every capacitor and
the marked metal resistors kept, the 10 mA path's estimated resistance added) and the blocks
around it as schematics; signoff's table calls such rows "met on the schematic" because those
blocks are not drawn.

| row | limit | worst figure | corners, samples |
|---|---|---|---|
| fs_current: full scale, cell 0-1.2 V | 9.5-10.5 mA | 9.934-10.048 mA | four, 16 |
| inl: endpoint fit, 16 codes | <= 0.5 LSB | 0.021 LSB (sf_cold) | four, 16 |
| line_reg: 3.0 -> 3.6 V | <= 1 % | 0.019 % (ff_hot) | four, 16 |
| phase_margin: every code and cell voltage | >= 60 deg | 88.6 deg (ss_cold, code 15) | four, nominal |
| settle: codes 0 and 15, into 1 % | <= 20 us | 8.06 us (sf_cold, code 15) | four, 16 |
| overshoot after enable | <= 10 % | 0.017 % (ss_cold, code 0) | four, 16 |
| replica: 1000 x I(TEST) against Ichg | +-3 % | -2.22..+0.95 % (ff_hot, code 0) | four, 16 |
| supply_current at full scale | <= 150 uA | 140.4 uA | tt |
| function_tt: codes 0-3 in test mode | <= 0.5 LSB | 0.0043 LSB | tt |
| function: the same at every corner | <= 0.5 LSB | 0.0064 LSB (ss_cold) | four |
| model_agreement: model against transistors, full scale | +-2 % | +0.10..+0.15 % | four |
| logic_bench / logic_reset (Icarus) | 0 / 0 | 0 failures / 0 unknown outputs | - |
| flow_violations / flow_setup / flow_hold (OpenROAD, slow and fast, 5 % derate) | 0 / >= 0 / >= 0 | 0 / 497.50 ns / 0.105 ns | - |

Every operating point is found by a 50 us transient (ngspice's optran): the charger's DC
solutions by the usual homotopies were unsettled or spurious at the lowest codes, which had
read INL 0.091 LSB and line regulation 0.55 % (doc/design-notes.md).

The project's own rows (signoff/charger_own.toml, same CI run; four corners unless stated):

| row | limit | worst figure |
|---|---|---|
| uvlo_release / uvlo_trip (VDD lockout) | <= 2.8 V / >= 1.6 V | 2.45-2.60 V / 2.14-2.27 V |
| vdd18_good | 1.2-1.5 V | 1.35-1.43 V |
| v18_plateau: VDD18 at 0.9-1.2 V, latches started high (tt, sf_cold) | <= 10 uA | 0.0080 uA |
| brownout: VDD held at 1.0 V | <= 1 uA | 0.37 uA |
| ramp_peak / ramp_discharge: VDD 0 -> 3.3 V in 1 ms | <= 10.5 mA / <= 5 uA | 9.99 mA / **29-43 uA for under a microsecond** (out of reach after three recorded attempts; signoff/pending) |
| lost_off: VDD18 or IREF lost while charging | <= 5 us | 4.0 us |
| reconnect_pg / reconnect_settle: cell open 100 us, reconnected | >= -0.3 V / <= 20 us | 0.75 V / 6.5 us |
| reverse_cell / reverse_test: VDD at 0 V or floating on 1 Mohm to VSS, settled (an open, unloaded VDD draws more when hot) | <= 1 uA | 0.114 uA / 0.000042 uA |
| step_settle / step_overshoot: code steps; supply and cell steps at code 15 | <= 20 us / <= 10 % | 9.0 us / 2.7 % (**fails** at code 0: a 0.6 V supply step in 1 us moves the current past the 10 % step_overshoot bound) |
| enable_overshoot_draws: codes 0 and 1, sf_cold, 64 samples | <= 5 % | 0.012 % |
| settle_slow_loop, step_settle_slow_loop, step_overshoot_slow_loop (ss, 85 C, 3.0 V, resistors low; 16 samples) | <= 20 us, 20 us, 10 % | 9.6 us, 11.2 us, 2.6 % |
| ugf: codes 0 and 15, 16 samples | >= 25 kHz | 97.9 kHz |
| zero_scale: code-0 error, 16 samples | <= 20 % | 6.8 %, the largest of 16 samples (ff_hot) and not a bound: other dies exceed it |
| ripple_code0 / ripple_code15: 50 mV on VDD at 100 kHz and 1 MHz (tt, ss_cold) | <= 5 % / <= 1 % peak-to-peak | 4.11 % / 0.61 % |
| ripple_average: the average's shift under the same ripple | <= 0.2 % | 0.013 % |
| disable_overshoot: after EN falls (ss_cold, ff_hot) | <= 10 % | 5.6 % |
| disabled_supply / disabled_cell: EN low, reference present or absent (tt, ff_hot) | <= 10 uA / <= 0.1 uA | 7.70 uA (ff_hot) / -0.00007 uA |
| model_charge: 30 F to 1.2 V at code 15, model | 57.1-63.2 min | 60.01-60.04 min |
| model_code0: model against transistors at code 0 | +-2 % | +0.06..+0.22 % |
| model_settle: model's settle time after enable against the transistors' | +-30 % | -12.9..+9.0 % |

The drawn core (signoff/core.toml: Magic full DRC and the kit's KLayout deck clean, LVS
matched on 314 devices, its own row met, the layout fault caught; same CI run) covers 928,568
um2 (1123 x 827 um): the 79-unit resistor array with dummies, per-unit Kelvin taps and via-rich
set and replica links, the 1000-finger pass with its drain cascodes, a source sheet over its rows
and the replica and detector fingers in its middle row, the amplifier strip, and the boost's
detector, taper, latch and clamp in an island beside the detector finger. Its precision links
sum to 0.069 % of Rset and 0.072 % of Rrep at the kit's high values (`make layout`). Four
planted faults are caught: the guard's hysteresis net (uvlo_trip), a DAC unit lost
(model_charge), a 31-cycle dwell in the sequencer (logic_bench) and a cascode drain moved in the
layout (LVS).

![Core layout](doc/img/core_layout.png)
![Current against code, tt](doc/img/codes_tt.png)
![Enable at tt](doc/img/enable_tt.png)
![30 F charge, model](doc/img/model_charge.png)
![Test mode at tt](doc/img/system_tt.png)

The layout picture is drawn by KLayout from build/gds/core.gds (`make layout-png`). The curves
are at tt on the extracted core, nominal, from `make plots` (2026-12-23); the test-mode run is
the main job's (`make`, 2026-12-23); the charge is the real-number model's (`make model`,
2026-12-24, after the model's turn-on change). The datasheet has the rest.

## Signal interface

| pin | direction | domain | description |
|---|---|---|---|
| VDD, VSS | supply | 3.0-3.6 V | supply and ground; VDD also carries the charge current |
| VDD18 | supply | 1.8 V +-10 % | logic supply from the chip |
| BAT | output | 0-1.2 V | to the cell |
| TEST | output | held at 1.0 V | replica current in test mode; no current otherwise |
| IREF | input | ~1.1 V | 10 uA reference current, sunk by the IP |
| CODE[3:0], EN | input | 1.8 V | charge code and enable |
| TM, CLK, RST_N | input | 1.8 V | test mode, 1 MHz tester clock, active-low reset |
| DONE | output | 1.8 V | test sequence finished |

## Views

| view | where | how it is judged |
|---|---|---|
| schematic: top levels and leaf blocks | cells/charger.spice, charger_analog, core; cells/ls_up, guard, idac, ota, rnet, pass (.spice) | every row of signoff/charger.toml and charger_own.toml |
| drawn core (GDS built by `make layout`, never committed) | layout/core.py -> build/gds/core.gds; picture doc/img/core_layout.png | signoff/core.toml: DRC (Magic, KLayout), LVS, its own row |
| extracted core (Magic, pass fingers regrouped as in the schematic) | build/extracted/core_grouped.spice, by tools/regroup_fingers.py | every transistor row simulates it |
| drawn wiring resistance (the 10 mA path, and the printed link sums) | build/extracted/wiring.spice, by tools/wiring_estimate.py from the drawn shapes | included by charger_analog and core_dc; `make wiring-doubled` |
| real-number model | model/charger.sv (module charger_model); its benches model/tb_fullscale.sv, tb_enable.sv, tb_charge.sv | rows model_agreement, model_code0, model_settle against the transistors at every corner (tools/model_bench.py) |
| sequencer RTL | rtl/test_seq.sv; synthesis rtl/synth.tcl (the netlist the system bench simulates) | tb/tb_seq.sv and tb/tb_seq_reset.sv in Icarus (rows logic_bench, logic_reset) |
| sequencer's routed block (stock OpenROAD flow, sky130hd) | flow/config.mk, flow/constraint.sdc, flow/run.sh -> build/flow | rows flow_violations, flow_setup, flow_hold |
| benches of the locked rows | benches/*.sp (fullscale, inl, linereg, loop, enable, replica, iq, system) | signoff/charger.toml |
| benches of the own rows (power, reverse current, steps, code 0, ripple, disable, charge time) | benches/own/*.sp, signoff/charger_own.toml | signoff/charger_own.toml |
| design attempts at an unmet row, with their records | signoff/attempts/*/ (patches and records), tools/attempt.sh | `make attempts`; the row's out_of_reach |
| core alone | benches/core_dc.sp | signoff/core.toml |
| block benches and crossings (design aids, not in CI) | benches/blocks/*.sp, benches/blocks.toml | `make crossings` |
| curves for the datasheet (design aids, not in CI) | benches/plots/*.sp, benches/plots.toml, tools/plot_results.py | `make plots` |
| measurements ngspice can't make | tools/measure.py, model_bench.py, flow_report.py, code_table.py | tests/ (pytest) |
| planted faults | tests/faults/*.patch | each configuration's [[fault]] entries |
| sign-off configurations, locked limits, open items | signoff/*.toml, signoff/charger.limits.toml, signoff/pending | `signoff run` |
| datasheet, review table, design notes | doc/datasheet.md, doc/design_review.rst, doc/design-notes.md | |

## Running it

On a fresh machine of this kind (the kit, ngspice, Magic, Netgen, KLayout, Yosys, Icarus,
OpenROAD with its flow and signoff come with it):

    make setup && make          # the main job: the 16-code table, then the whole charger in test mode at tt
    make setup && make test     # the tests: pytest, then signoff run on every configuration

`make` draws and extracts the core, synthesises the sequencer, prints the charge current at
every code at tt (about a minute), then runs the whole charger in test mode at tt (about 10 minutes)
and prints the current at the end of each dwell. `make test` builds everything from source,
runs the project's tests, runs `signoff run` on each configuration in signoff/ side by side,
and prints signoff/pending. `make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner,
`make crossings` the block benches at the crossings of the ranges, `make model` the model's
30 F charge at tt, `make plots` the datasheet's curves, `make flow` the sequencer's routed
block, `make wiring-doubled` full scale and replica with every wiring resistance doubled, and
`make attempts` the recorded design attempts at the ramp discharge.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every
failing item is on the pending list, as now.

CI (`.ci/run`: `make setup`, then `make test`) runs the three configurations side by side,
with core counts taken from the machine (`nproc`), and prints each one's wall and CPU time at
the end. Runs of 2026-12-24 on clean clones with an empty HOME:

| run | cores | wall | CPU-minutes: charger / charger_own / core / whole run | verdicts |
|---|---|---|---|---|
| commit 755a354 | 8 | 1990 s | 146.8 / 71.6 / 4.0 / 224 | PASS / OPEN (ramp_discharge) / PASS |
| commit 54a8a7f | 6 (`taskset -c 2-7`) | 2844 s | 154.8 / 74.6 / 4.3 / 235 | PASS / OPEN (ramp_discharge) / PASS |
| commit dda1e67 | 2 (`taskset -c 0,1`) | 7304 s | 166.3 / 71.2 / 3.5 / 242 | FAIL / FAIL / PASS |

The 2-core run (beside the 6-core runs on the other cores) failed twice: its ss_cold
whole-circuit run passed signoff's 30 minutes of wall time (four jobs shared the two cores),
and the guard's planted fault no longer applied after the divider's change; both are mended in
the commits after it (the whole-circuit bench now allows 90 minutes a run, and its ss_cold run
takes 930 s instead of 1171 s on 6 cores), and no 2-core run of the mended commits was made. CI is still above the 180 CPU-minutes within which a
2-core machine would finish in 90 minutes: about 2,000 ngspice runs each spend 1-1.5 s reading
the kit's models and about 1.3 s on the operating-point transient before their own analysis, and
the four whole-circuit runs take 9-16 minutes each (doc/design-notes.md).

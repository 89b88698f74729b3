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
DRC and LVS clean, and every row is simulated on its extracted netlist. The real-number model
agrees with the transistors at every corner, and the sequencer has its self-checking bench, its
reset test and a routed block from the stock OpenROAD flow. `signoff run signoff/charger.toml`
(every locked row) ends SIGNOFF PASS; the project's own configuration ends SIGNOFF OPEN with one
row out of reach after three recorded attempts (signoff/pending). The datasheet is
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
 VDD --0.41 ohm-- VDDF ==[ Rsense: 25 x 625 ohm poly units in parallel ]== SNSF --0.041 ohm-- PS
                       top Kelvin taps -> K             bottom Kelvin taps -> SNSK          |
   K --[ Rset: 10 units ]-- SET --> OTA (+)            SNSK --> OTA (-)        pass PMOS, 1000 units
   K --[ Rrep: 40 units ]-- RS -- replica PMOS + cascode --[RSELH]-- TEST    gate PG <-- OTA out
                                                            drain cascode --0.41 ohm-- BAT
   OTA: folded cascode; turn-on boost until a detector finger on PG passes ~0.1 uA; a clamp on
   the same finger bounds the pass's gate drive; output isolated on VW = max(VDD, BAT)
```

The OTA forces V(K) - V(SNSK) = Iset x Rset, so Ichg = (n + 1) x Iu x Rset / Rsense with
Rset / Rsense = 250. The pass is 1000 unit fingers (W = L = 10 um), each group with a drain
cascode whose gate sits on VSS, so the pass and replica drains see one voltage whatever the cell
and the test pin do. The replica is a W=20 L=20 device (the unit's W/L in four times its area)
on a resistor of 1000 x Rsense; the detector is one more unit finger.

## Results (extracted core)

Figures from the CI run of 2026-12-23 (`.ci/run` on a clean clone with an empty HOME: `make
setup`, then `make test`, 1992 s on 8 cores), with the core simulated from its own extracted
netlist (Magic's, pass fingers regrouped, every capacitor kept) and the blocks around it as
schematics; signoff's table calls such rows "met on the schematic" because those blocks are not
drawn.

| row | limit | worst figure | corners, samples |
|---|---|---|---|
| fs_current: full scale, cell 0-1.2 V | 9.5-10.5 mA | 9.905-10.048 mA | four, 16 |
| inl: endpoint fit, 16 codes | <= 0.5 LSB | 0.017 LSB (sf_cold; stretch 0.25: 0.0008) | four, 16 |
| line_reg: 3.0 -> 3.6 V | <= 1 % | 0.015 % (ff_hot) | four, 16 |
| phase_margin: every code and cell voltage | >= 60 deg | 89.5 deg (ss_cold, code 15) | four, nominal |
| settle: codes 0 and 15, into 1 % | <= 20 us | 14.35 us (ff_hot, code 0) | four, 16 |
| overshoot after enable | <= 10 % | 6.82 % (sf_cold, code 0, one sample; <= 0.023 % elsewhere) | four, 16 |
| replica: 1000 x I(TEST) against Ichg | +-3 % | -0.73..+2.11 % | four, 16 |
| supply_current at full scale | <= 150 uA | 142.3 uA | tt |
| function_tt: codes 0-3 in test mode | <= 0.5 LSB | 0.0050 LSB | tt |
| function: the same at every corner | <= 0.5 LSB | 0.0070 LSB (ss_cold) | four |
| model_agreement: model against transistors, full scale | +-2 % | +0.10..+0.15 % | four |
| logic_bench / logic_reset (Icarus) | 0 / 0 | 0 failures / 0 unknown outputs | - |
| flow_violations / flow_setup / flow_hold (OpenROAD, slow and fast, 5 % derate) | 0 / >= 0 / >= 0 | 0 / 497.78 ns / 0.106 ns | - |

Every operating point is found by a 50 us transient (ngspice's optran): the charger's DC
solutions by the usual homotopies were unsettled or spurious at the lowest codes, which had
read INL 0.091 LSB and line regulation 0.55 % (doc/design-notes.md).

The project's own rows (signoff/charger_own.toml, same CI run, four corners):

| row | limit | worst figure |
|---|---|---|
| uvlo_release / uvlo_trip (VDD lockout) | <= 2.8 V / >= 1.6 V | 2.45-2.60 V / 2.15-2.28 V |
| vdd18_good | 1.2-1.5 V | 1.35-1.43 V |
| v18_plateau: VDD18 at 0.9-1.2 V, latches started high (tt, sf_cold) | <= 10 uA | 0.0074 uA |
| brownout: VDD held at 1.0 V | <= 1 uA | 0.24 uA |
| ramp_peak / ramp_discharge: VDD 0 -> 3.3 V in 1 ms | <= 10.5 mA / <= 5 uA | 9.99 mA / **26.5 uA for under a microsecond** (out of reach after three attempts; signoff/pending) |
| lost_off: VDD18 or IREF lost while charging | <= 5 us | 1.9 us |
| reconnect_pg / reconnect_settle: cell open 100 us, reconnected | >= -0.3 V / <= 20 us | 0.74 V / 6.3 us |
| reverse_cell / reverse_test: VDD at 0 V or floating | <= 1 uA | 0.0036 uA / 0.0000034 uA |
| step_settle / step_overshoot: code, supply and cell steps | <= 20 us / <= 10 % | 16.6 us / 3.4 % |
| ugf: codes 0 and 15, 16 samples | >= 25 kHz | 48.9 kHz |
| zero_scale: code-0 error, 16 samples | <= 20 % | 8.8 % (one ff_hot sample; 0.02 % nominal) |
| model_charge: 30 F to 1.2 V at code 15, model | 57.1-63.2 min | 60.02-60.05 min |

The drawn core (signoff/core.toml: Magic full DRC and the kit's KLayout deck clean, LVS
matched, its own row met, the layout fault caught; same CI run) covers 875,790 um2 (1121 x 781
um): the 79-unit resistor array with dummies and per-unit Kelvin taps, the 1000-finger pass with
its drain cascodes and the replica and detector fingers in its middle row, the amplifier strip,
and the boost detector and clamp in an island beside the detector finger. Four planted faults
are caught: the guard's hysteresis net (uvlo_trip), a DAC unit lost (model_charge), a 31-cycle
dwell in the sequencer (logic_bench) and a cascode drain moved in the layout (LVS).

![Core layout](doc/img/core_layout.png)
![Current against code, tt](doc/img/codes_tt.png)
![Enable at tt](doc/img/enable_tt.png)
![30 F charge, model](doc/img/model_charge.png)
![Test mode at tt](doc/img/system_tt.png)

The layout picture is drawn by KLayout from build/gds/core.gds (`make layout-png`). The curves
are at tt on the extracted core, nominal, from `make plots` (2026-12-23); the test-mode run is
the main job's (`make`, 2026-12-23); the charge is the real-number model's (`make model`,
2026-12-23). The datasheet has the rest.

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
| real-number model | model/charger.sv (module charger_model); its benches model/tb_fullscale.sv, model/tb_charge.sv | row model_agreement against the transistors at every corner (tools/model_bench.py) |
| sequencer RTL | rtl/test_seq.sv; synthesis rtl/synth.tcl (the netlist the system bench simulates) | tb/tb_seq.sv and tb/tb_seq_reset.sv in Icarus (rows logic_bench, logic_reset) |
| sequencer's routed block (stock OpenROAD flow, sky130hd) | flow/config.mk, flow/constraint.sdc, flow/run.sh -> build/flow | rows flow_violations, flow_setup, flow_hold |
| benches of the locked rows | benches/*.sp (fullscale, inl, linereg, loop, enable, replica, iq, system) | signoff/charger.toml |
| benches of the own rows (power, reverse current, steps, code 0, charge time) | benches/own/*.sp, signoff/charger_own.toml | signoff/charger_own.toml |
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
30 F charge at tt, `make plots` the datasheet's curves and `make flow` the sequencer's routed
block.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every
failing item is on the pending list, as now.

CI (`.ci/run`: `make setup`, then `make test`) runs the three configurations side by side on 8
cores and takes about 33 minutes on the extracted core: the run of 2026-12-23 took 1992 s
(core.toml ~4 minutes, charger_own.toml ~20 minutes, charger.toml 33 minutes). The locked rows'
samples set most of it: 128 inl runs of 16 operating points and 384 enable runs, then the four
whole-circuit runs (about 8 minutes each), which signoff starts last.

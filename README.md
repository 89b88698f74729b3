# lewcell NiMH charger: a programmable constant-current charger on SKY130

A transistor-level constant-current charger for a 1.2 V NiMH cell in a wearable medical patch
chip, on SKY130 with g5v0d10v5 (5 V) devices. A 4-bit code sets the charge current in sixteen
0.625 mA steps, (n + 1) x 0.625 mA, up to 10 mA, from a 3.0-3.6 V supply over -20 to 85 C. The
current is set ratio-metrically: an error amplifier holds the Kelvin-sensed drop across a 25 ohm
sense resistor equal to a code-weighted copy of a 10 uA reference in a set resistor made of the
same poly units, so neither the supply nor the poly's value or temperature coefficient sets the
current. A 1:1000 replica of the pass device reports the current on a test pin, and a small
synthesised sequencer steps the codes in test mode.

State: first cut, schematic only. Every block is transistors and the whole circuit works at
every corner; the core is not drawn yet, and the model, the sequencer's bench and flow, and the
planted faults are still to come (see signoff/pending).

## Block diagram

```
 CODE[3:0], EN --->+--------+  1.8 V  +--------+  VDD   +-----------+  ENH, RSELH
 TM, CLK, RST_N -->|  seq   |-------->| ls_up  |------->|   guard   |--------------------+
 DONE <------------| (sc_hd)| code,EN,|   x6   | EN,    | VDD18 and |   to idac, OTA,     |
                   +--------+  RSEL   +--------+ RSEL   | IREF good |   TEST switch       |
                                          | code        +-----------+                     |
 IREF 10 uA -------------------------> +------+  ISET = (n+1) x 2.5 uA --> SET            |
                                       | idac |  IBOTA = 10 uA --> OTA bias               |
                                       +------+                                           v
 VDD --0.41 ohm-- VDDF ==[ Rsense: 25 x 625 ohm poly units in parallel ]== SNSF --0.041 ohm-- PS
                       top Kelvin taps -> K             bottom Kelvin taps -> SNSK          |
   K --[ Rset: 10 units ]-- SET --> OTA (+)            SNSK --> OTA (-)        pass PMOS, 1000 units
   K --[ Rrep: 40 units ]-- RS -- replica PMOS, 1 unit --[RSELH]-- TEST       gate PG <-- OTA out
                                                                             drain --0.41 ohm-- BAT
   OTA: folded cascode; turn-on boost until a detector finger on PG passes ~0.2 uA (DR1)
```

The OTA forces V(K) - V(SNSK) = Iset x Rset, so Ichg = (n + 1) x Iu x Rset / Rsense with
Rset / Rsense = 250 (architecture A1). The pass is 1000 unit fingers (W = L = 10 um), the
replica one finger on a resistor of 1000 x Rsense, the detector one more finger.

## Results (schematic, every block as transistors)

From `signoff run signoff/charger.toml` in CI (`.ci/run` on a clean clone, 2026-12-22; all four
locked corners; 16 fixed-seed mismatch samples where the row asks for them). Figures are from
the schematic (no layout yet).

| row | limit | tt | all corners | state |
|---|---|---|---|---|
| fs_current: full scale, cell 0-1.2 V | 9.5-10.5 mA | 9.945-10.066 mA (16 samples) | 9.939-10.079 mA | met |
| inl: endpoint fit, 16 codes | <= 0.5 LSB | 0.015 LSB worst of 16 samples | 0.017 LSB | met (stretch 0.25 met) |
| line_reg: 3.0 -> 3.6 V, absolute change / 10 mA | < 1 % | 0.010 % | 0.016 % | met |
| phase_margin: every code and cell voltage | >= 60 deg | 90.4 deg (UGF 65 kHz at code 0, 170 kHz at code 15) | 90.2 deg (code-0 UGF 44.6-91.3 kHz) | met |
| settle: codes 0 and 15, into 1 % | <= 20 us | 12.7 us (code 0), 5.7 us (code 15) | 16.9 us (ff_hot, code 0) | met |
| overshoot after enable | <= 10 % | 0.001 % | 0.002 % | met |
| replica: 1000 x I(TEST) against Ichg | +-3 % | -0.2..+0.8 % at code 15; -3.3..+2.2 % at code 0 | -0.3..+0.9 % at code 15; -3.3..+2.9 % at code 0 | **missed at code 0** (pending) |
| supply_current at full scale (tt only) | < 150 uA | 114.3 uA | - | met |
| function_tt: codes 0-3 in test mode, sequencer as kit cells | <= 0.5 LSB | 0.003 LSB | - | met |
| function: the same at every corner | <= 0.5 LSB | 0.003 LSB | 0.006 LSB (ff_hot) | met |
| model_agreement, logic_bench, logic_reset, flow_* | see the locked file | - | - | not built yet (pending) |

In the whole-circuit run at tt the charge current at the end of the four dwells is 0.6255,
1.2493, 1.8738 and 2.4982 mA. The replica row misses at code 0 because TEST holds the replica's
drain at 1.0 V while the pass drain follows the cell, and the unit's drain conductance at 0.6 uA
does not fall with L (doc/design-notes.md).

![Test mode at tt](doc/img/system_tt.png)
![Enable at tt](doc/img/enable_tt.png)
![INL at tt](doc/img/inl_tt.png)

The plots are made by `make plots` (tools/plot_results.py) from the same `signoff run` at tt
(schematic): the whole charger in test mode over codes 0-3 (the TEST spike at 5 us comes as
RSEL closes at test-mode entry); the enable transient at codes 0 and 15 (a 2 ns spike
of up to -0.67 mA at the EN edge, whose path is not traced yet, is clipped); the INL of the 16
mismatch samples.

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

| view | where |
|---|---|
| top and levels above the leaf blocks (schematic) | cells/charger.spice, cells/charger_analog.spice, cells/core.spice |
| leaf blocks (schematic) | cells/ls_up.spice, guard, idac, ota, rnet, pass |
| sequencer (RTL; synthesised to kit cells by make) | rtl/test_seq.sv, rtl/synth.tcl, tools/seq_spice.py |
| benches of the specification's rows | benches/*.sp (fullscale, inl, linereg, loop, enable, replica, iq, system) |
| block benches (design aids) | benches/blocks/*.sp |
| measurements ngspice can't make (endpoint INL, line regulation, settle, dwell reading) | tools/measure.py, tested by tests/test_measure.py |
| sign-off configuration, locked limits, open items | signoff/charger.toml, signoff/charger.limits.toml, signoff/pending |
| design notes, review table, failures met | doc/design-notes.md, doc/design_review.rst |
| layout, real-number model | not built yet |

## Running it

On a fresh machine of this kind (the kit, ngspice, Yosys, Icarus and signoff come with it):

    make setup && make          # the main job: the whole charger in test mode at tt
    make setup && make test     # the tests: pytest, then signoff run on every configuration

`make` synthesises the sequencer and runs the whole-circuit bench at the typical corner; it
prints the charge current at the end of each dwell. `make test` builds everything from source,
runs the project's tests, runs `signoff run` on each configuration in signoff/, and prints
signoff/pending. `make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every
failing item is on the pending list, as now.

CI (`.ci/run`: `make setup`, then `make test`) took 925 s (15 min) on 8 cores on 2026-12-22, 917 s of it in
the spec check of `signoff run`; the four whole-circuit runs (about 11 minutes each, run side by side) set
its length.

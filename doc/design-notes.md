# Design notes

Two parts: the project's review table (one line for each finding of the plan's design review,
DR1-DR9, with the test or run that covers it and its state now), then the design failures met,
each as what failed, its cause and its fix. The cases of the second review of the plan are in
`doc/design_review.rst`.

Every figure here names its run; "schematic" means the hand-written netlists of cells/ simulated
in ngspice 45 with the kit's models (no layout exists yet).

## Review table

| finding | covered by | state now |
|---|---|---|
| DR1 enable at code 0 | OTA turn-on boost (~98 uA) released by the detector finger, plus slew enhancement; rows settle and overshoot (enable bench: codes 0 and 15, cell 0/0.6/1.2 V, every corner) and the first dwell of the system bench | met at every corner: settle 9.5-16.9 us at code 0 and 5.3-6.8 us at code 15, overshoot < 0.002 % (`signoff run signoff/charger.toml`, 2026-12-22, schematic) |
| DR2 gate capacitance against replica area | C_PG derived from the unit (cells/pass.spice, ~195 pF; 194 pF from the loop bench's gm and UGF at code 15); loop bench prints ugf_khz beside pm_deg; rows settle and supply_current | code-0 UGF 65 kHz at tt, 91 kHz ss_cold, 66 kHz sf_cold, 44.6 kHz ff_hot (under A5's 46 kHz, settle still met); Iq 114 uA at tt (`signoff run signoff/charger.toml`, 2026-12-22, schematic) |
| DR3 replica sizing and drain term | unit W=L=10 (100 um2); row replica (codes 0 and 15, cell 0 and 1.2 V, 16 samples, every corner) | open: code 15 within -0.3..+0.9 %, code 0 -3.3..+2.9 % (`signoff run signoff/charger.toml`, 2026-12-22, schematic); listed in signoff/pending; attempt 1 of 3 recorded below |
| DR4 supplies absent or out of order | guard block (VDD18-good, IREF-good, weak always-on pull-ups); its block bench blk_guard (eight cases, every corner); power bench | guard bench right in all cases at four corners (block bench); power bench not built (signoff/pending: power_bench) |
| DR5 VDD removed with the cell in place | well switch VW = max(VDD, BAT) and PG pull-up to VW in cells/pass.spice; reverse bench | circuit in place, not simulated yet (signoff/pending: reverse_bench) |
| DR6 leaving test mode without the clock | rtl/test_seq.sv clears the test state asynchronously on TM low; sequencer bench cases | one Icarus run by hand of the RTL and gate netlist (not kept) passed these cases; the committed bench is not built (signoff/pending: seqbench) |
| DR7 level shifters' worst case | ls_up sized 8:1 pull-down to latch; locked corner sf_cold in every row; blk_ls_up at sf_cold with VDD18 1.5 V; crossings | every row at sf_cold met except replica at code 0; shifter flips at sf_cold, VDD18 1.5 V, in 2.55 ns (block bench); crossings not run (signoff/pending: crossings) |
| DR8 line-regulation budget | cascoded DAC (632 Mohm at FS, tt, block bench); OTA CMRR and PSRR (blk_ota); row line_reg at every corner | dfs_pct 0.006-0.016 % over all corners (`signoff run signoff/charger.toml`, 2026-12-22, schematic); OTA CMRR/PSRR worst 89/103 dB with mismatch at tt, 91/98 dB at ff_hot (blk_ota, 16 and 8 samples) |
| DR9 wiring inside the Kelvin loop | per-unit Kelvin taps in cells/rnet.spice; 10 mA wiring as kit metal resistors between VDDF, SNSF, PS and BAT in charger_analog; blk_rnet; rows fs_current and replica on the extracted core; doubled-bus run | rnet: Rset/Rsense ratio off by 0.006 % with 4.4 mV across the buses (blk_rnet, tt); fs_current met at every corner (9.94-10.08 mA, 16 samples); extracted core and doubled-bus run wait for the layout (signoff/pending: core_layout) |

## Design failures

Each: what failed, its cause, its fix. Runs are schematic, 2026-12-22, by the command named
(`signoff sim signoff/charger.toml BENCH --corner C` unless stated).

### Replica error at code 0 (attempt 1 of 3 at the replica row)
- What: with an ideal amplifier in the OTA's place (blk_pass, tt) the replica reads -1.89 % at
  code 0 with the cell at 0 V and +0.61 % at 1.2 V (full scale: +0.04 %, +0.54 %). With the real
  OTA and 16 mismatch samples the row spanned -3.9..+4.2 % at code 0 over the four corners in
  the first `signoff run`, and -3.3..+2.9 % in CI after two devices were added to the OTA (the
  fixed-seed draws are dealt in netlist order, so each replica sample changed), against +-3 %.
- Cause: TEST holds the replica's drain at 1.0 V while the pass drain follows the cell (0-1.2 V).
  A DC sweep of the unit (pfet_g5v0d10v5, W = L, drain 0 / 1.0 / 1.2 V, plain ngspice at tt)
  gives -1.13, -1.48, -1.48 % per volt at ~0.65 uA for L = 5, 10, 20 um and -0.45, -0.42,
  -0.41 %/V at ~10 uA: the drain term does not fall with L, so A5's "choose L by a DC sweep"
  cannot close it. Mismatch adds ~1 % a sigma at code 0, as A5 predicted.
- Fix: not yet. Next attempts: a common cascode on the pass and replica drains, so that both
  inner drains sit at one voltage (headroom at ss_cold is the cost), or a larger replica area for
  the mismatch share. The row stays in signoff/pending with its best figure.

### OTA slew at full-scale enable (fixed)
- What: at code 15 the charge current ramped for ~17 us after the boost released: settle 21.0-21.3
  us at tt against 20 us (enable bench).
- Cause: the tail (49 uA) exceeds one fold source (28 uA), so a large error collapses the fold
  node of the side that takes the tail and OUT sinks only 2 x 28 - 49 = 7 uA (8.2 uA seen in
  the output mirror); the first cut's resistor-biased cascode mirror also limited its input.
- Fix: the NMOS cascodes got a fixed gate bias (vcn, 1.25 uA leg), and a slew enhancement turns
  on only while a fold node is collapsed (PMOS gates on f1/f2, far under |Vt| in regulation).
  Settle at code 15: 5.5 us at tt, 5.3-6.8 us over the corners; PM, Iq (114 uA) and code 0
  unchanged.
- Then: with the OTA disabled the fold nodes float low, so the slew-enhancement sensor drew
  61.6 uA from VDD while disabled (blk_ota, tt, ioff_ua; found after the `signoff run` above,
  which has no row on the disabled current) and its pull-up side fought the boost at the enable
  edge (boost release 2.71 us after enable against 2.14 us). Fix: two minimum PMOS hold f1 and f2
  at VDD while disabled: ioff 0.11 uA, release 2.14 us, OTA supply current 70.6 uA (blk_ota, tt).

### Trapezoidal ringing on the charge current (fixed)
- What: the enable bench's current alternated by +-0.6 % from one time point to the next at the
  end of the record, so "within 1 % of final" never held (tt, code 0).
- Cause: the cell's 1 ohm against the pass drain's capacitance is a picosecond time constant; the
  trapezoidal rule rings on it at 20 ns steps.
- Fix: `method=gear` for every simulation ([spice] options in signoff/charger.toml).

### Sequencer miscounts in SPICE (fixed)
- What: with a plain PULSE clock the gate-level sequencer counted wrong: ss_cold showed code 2 at
  the end of dwell 1 and sf_cold never entered test mode (blk_seq); in the system bench at tt the
  dwells were 14, 43 and 33 us long, and worse with a 100 ns step limit.
- Cause: ngspice's step grew to 0.2-0.8 ns inside the 2 ns clock edges and the kit flip-flops'
  master latches resolved wrong (a numerical artefact: the same netlist works with a 50 ps step).
- Fix: benches/common/clock_1mhz.spice writes each edge as 20 ramps of 100 ps, and the system
  bench steps at 5 ns: dwells of 32.0 us at all four corners (blk_seq) and function met at every
  corner (`signoff run`).

### OTA first cut (fixed during the block's own bench, blk_ota)
- No output current at the first operating point: the 40x NMOS mirror gave 58 uA instead of 50
  (Vt depends on total W), so the input pair took all the fold current. Fix: same-finger unit
  families with nf, finger counts tuned, 3.5 uA margin in each output branch.
- Start-up deadlock: the bias leg's cascode gate came from a leg fed by the NMOS bias itself.
  Fix: the cascode bias comes from a poly resistor under the IB diode.
- Gain only 73 dB: the fold sources sat in triode (0.21 V). Fix: lower cascode bias, 0.27-0.3 V.
- Boost started ~2.5 us late: the NMOS bias line charged slowly through L = 4 gates. Fix: NMOS
  bias family at L = 2 and a 2.5 uA bias leg (bias up ~1 us after enable).
- A plain Iu/8 sink on DET released the boost at 0.68 mA (8.6 % overshoot at code 0): DET's
  40-60 fF had to move a volt. Fix: a low-impedance current comparator; release at 0.35-0.52 mA.
- DET was pulled 0.1-0.19 V below ground at enable by coupling. Fix: a small pre-bias device.
- An L = 1 boost source gave 88-128 uA over the corners and sf_cold released at 0.61-0.68 mA.
  Fix: L = 2 matched to the bias family: 94-99 uA.

### Code path (fixed during the blocks' own benches)
- idac: the always-on unit's cascode drain was left on an unconnected net: code 0 gave 37 pA and
  full scale was 6.25 % low (blk_idac). Fix: tie it to the summing node.
- ls_up: the minimum-length 1.8 V inverter PMOS leaked 52 nA from VDD18 at ff_hot. Fix: L = 0.5
  (0.9 nA).
- ls_up bench: deck parameters such as {vdd} are not visible inside .control, so measures failed.
  Fix: read the rails from the supply nodes. guard bench: ngspice has no vector literal; built
  with compose.

### Bench and netlist slips (fixed)
- linereg: a `let` vector is lost across `reset`, so the 3.0 V current was gone by the time it
  was printed. Fix: print each current right after its operating point.
- pass: A3 lists no VSS for the pass block, but the TEST switch is an NMOS whose body is the
  substrate. Fix: VSS added to the block's ports (cells/pass.spice says so).

### Open, noted here for the corners stage
- The guard passes ENH from VDD18 at 0.88-1.03 V, while the level shifter at sf_cold takes 202 ns
  at 1.0 V and gave no result at 0.9 V (blk_ls_up by hand): between about 0.9 and 1.2 V of VDD18
  ENH may be on while the shifters are slow. The power bench must cover it.
- The boost releases at ~0.2 uA of finger current (not Iu/8 = 0.31 uA) so that the release,
  with the comparator's delay, lands below code 0's 0.625 mA; the finger's current (up to
  1.25 uA) also flows through Rsense, ~0.1 % of the charge current at code 0.
- At the EN edge the charge current swings by up to -0.67 mA for about 2 ns (enable bench, tt,
  code 0, cell 0.6 V), while ENH switches; its coupling path is not traced yet.
- The OTA's PG pull-up is a PMOS gated by ENH (A3 says "driven by ENHB"; the logic is the same:
  on while disabled).

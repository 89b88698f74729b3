# Design notes

Each design failure met while building the charger: what failed, its cause and its fix. The
review table, with the test or run that covers each case, is `doc/design_review.rst`.

Every figure names its run. "Schematic" means the hand-written netlists of cells/ simulated in
ngspice 45 with the kit's models; "extracted" means the drawn core's own extracted netlist (the
fingers regrouped, every parasitic capacitor kept) inside the schematic of the rest.

## First cut (2026-12-22)

Runs are schematic, 2026-12-22, by the command named (`signoff sim signoff/charger.toml BENCH
--corner C` unless stated).

### Replica error at code 0 (attempt 1 of 3 at the replica row)
- What: with an ideal amplifier in the OTA's place (blk_pass, tt) the replica reads -1.89 % at
  code 0 with the cell at 0 V and +0.61 % at 1.2 V (full scale: +0.04 %, +0.54 %). With the real
  OTA and 16 mismatch samples the row spanned -3.9..+4.2 % at code 0 over the four corners in
  the first `signoff run`, and -3.3..+2.9 % in CI after two devices were added to the OTA (the
  fixed-seed draws are dealt in netlist order, so each replica sample changed), against +-3 %.
- Cause: TEST holds the replica's drain at 1.0 V while the pass drain follows the cell (0-1.2 V).
  A DC sweep of the unit (pfet_g5v0d10v5, W = L, drain 0 / 1.0 / 1.2 V, plain ngspice at tt)
  gives -1.13, -1.48, -1.48 % per volt at ~0.65 uA for L = 5, 10, 20 um and -0.45, -0.42,
  -0.41 %/V at ~10 uA: the drain term does not fall with L, so the plan's "choose L by a DC sweep"
  cannot close it. Mismatch adds ~1 % a sigma at code 0, as the budget predicted.
- Fix: attempt 2 below (drain cascodes and a four-unit replica), which meets the row.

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

### Open at the end of the first cut (each is taken up below)
- The guard passes ENH from VDD18 at 0.88-1.03 V, while the level shifter at sf_cold takes 202 ns
  at 1.0 V and gave no result at 0.9 V (blk_ls_up by hand): between about 0.9 and 1.2 V of VDD18
  ENH may be on while the shifters are slow. The power bench must cover it.
- The boost releases at ~0.2 uA of finger current (not Iu/8 = 0.31 uA) so that the release,
  with the comparator's delay, lands below code 0's 0.625 mA; the finger's current (up to
  1.25 uA) also flows through Rsense, ~0.1 % of the charge current at code 0.
- At the EN edge the charge current swings by up to -0.67 mA for about 2 ns (enable bench, tt,
  code 0, cell 0.6 V), while ENH switches; its coupling path is not traced yet.
- The OTA's PG pull-up is a PMOS gated by ENH (on while disabled).

## Corners, protection and the drawn core (2026-12-23)

Runs are by `signoff sim CONFIG BENCH --corner C` (`-j 2`, each in its own `--out` folder) on
2026-12-23 unless stated; "schematic" or "extracted" as said.

### Replica error at code 0 (attempt 2 of 3: met)
- What: attempt 1 left the replica at -3.3..+2.9 % at code 0 over 16 samples and four corners.
- Cause: the drain term (TEST at 1.0 V against the cell at 0-1.2 V) and the unit's Vt mismatch,
  both undegenerated at code 0's 15.6 mV source drop.
- Fix: every pass group and the replica get a drain cascode (W=1000 L=1 nf=100 a group, W=10 L=1
  for the replica) with its gate on VSS and its well on VW. The body effect alone lifts both
  inner drains to 1.3-1.8 V, above the cell and the test pin, so pass and replica see one drain
  voltage and need no bias. The replica became W=20 L=20 nf=2: the unit's W/L and finger width
  in four times its area, which halves its Vt sigma.
- Result (schematic): the row's 256 values lie within -1.74..+1.62 %, code-0 sigma 0.59-0.68 %
  (`replica --corner tt,ss_cold,ff_hot,sf_cold`, 16 samples). 200 samples at code 0: none of 400
  values outside +-3 % at ss_cold (-1.40..+1.37 %, sigma 0.53 %) and none at ff, 3.6 V, -20 C
  (-2.27..+0.70 %, mean -0.73 %, sigma 0.56 %), `replica --samples 200 --at code=0`.
- On the way: a 3 x 3 series-parallel stack of unit fingers read -9.5 % at code 0 (a stack with a
  common well is not a longer device: the lower sources lose current to the body effect), and a
  single W=20 L=20 finger fell in another model bin than the W=10 unit (-0.77..-1.74 % at code 0
  over the corners). nf=2 keeps the unit's bin.
- Margin: at the ff, 85 C, 3.0 V crossing the pass cascode sits 8.8 mV into triode at full scale
  with the cell at 1.2 V (blk_pass); the replica moves only +0.09 % there.

### Guard windows (R2, R3, R9)
- What: the first cut's VDD18-good detector (a W=1 L=2 NMOS against a weak pull-up) passed ENH
  from VDD18 at 0.88-1.07 V, where the level shifters are slow or fail, and nothing locked the
  charger out below a working supply: with VDD at 1.0 V, ENH followed VDD and the cell
  discharged into the supply.
- Cause: a bias-free detector spreads by about 10 % over the corners, wider than either window.
- Fix: two five-transistor comparators against the reference diode (VREF, 1.10-1.18 V), their
  tails half units mirrored from it. VDD18 x 16/19 sets VDD18-good; VDD x 13/28 releases the
  lockout and, once good, a PMOS shorts three of the top units so that VDD x 13/25 trips it.
  The dividers are poly units of one size (w=0.35 l=50, about 40 kohm), so only their ratio
  counts. An output reads "good" only when the comparator's mirror pulls it up, so an unbiased
  or starved comparator (no reference, VDD too low) reads "bad".
- First attempt at the default "bad": a W=0.42 L=20 NMOS with its gate on VDD pulled ~3 uA and
  held both outputs low (ENH never rose). The pull-down is now a twentieth of a unit from VREF.
- Result (blk_guard, schematic): lockout release 2.45-2.60 V, trip 2.15-2.28 V, VDD18-good
  1.35-1.43 V over the four corners (limits: release <= 2.8 V, trip >= 1.6 V, VDD18-good
  1.2-1.5 V); static supply current 5.0-6.6 uA (the VDD divider draws ~3 uA).

### DAC's OTA-bias cascodes at ss_cold (R10)
- What: the OTA-bias cascodes kept 0.24 V of VDS at ss_cold.
- Cause: the OTA's bias pin sits only ~1.45 V above ground there, and the cascode's source sits
  at the reference diode's voltage.
- Fix: the four OTA-bias units drop their cascodes; the bare W=8 L=20 units keep over 1.2 V.
  IBOTA reads 10.00 uA at ss_cold and 10.03 uA at ff_hot (blk_idac, schematic).

### Operating points that need the transient fallback
- What: in the first run of signoff/charger_own.toml, 4 of 128 inl runs and 2 of 128 loop runs
  (ss_cold and sf_cold samples) found their operating point only through ngspice's transient
  fallback after gmin and source stepping failed.
- Cause: not traced; the guard's comparators with their hysteresis and the level-shifter latches
  are the likely bistable nodes.
- State: the figures of those runs lie with their neighbours (for example code-0 error 2.0-7.0 %,
  UGF 159-171 kHz), and signoff notes the fallback. Open.

### Amplifier starved under mismatch (R5)
- What: in one of 30 draws at ss_cold the first cut's tail took 57 uA against fold sources of
  28.5 + 28.5 uA, the output branches carried nothing and the loop's UGF fell to 88-345 Hz,
  while phase margin and full scale still passed.
- Cause: the tail and the fold sources came from different mirror families with only ~3.5 uA
  of margin in each output branch.
- Fix: one NMOS reference, and the tail (48 units of W=2 L=8, 60 uA) and each fold source (27
  PMOS units: 24 for its half of the tail and 3, 3.75 uA, for the output branch) are grown from
  the same units, so corners move them together and the margin is six sigma of their mismatch.
- Result (blk_ota, ss_cold, 16 samples, schematic): smallest output-branch current 2.58-3.85 uA,
  every run complete. The own row ugf (16 samples, four corners) has a floor of 25 kHz, which a
  starved amplifier (0.09-0.35 kHz) cannot meet.

### Code-0 settling (R8)
- What: code 0 settled in 18.0-18.4 us at ff_hot (20 samples), 2 us inside the limit before
  extraction.
- Fix: the input pair widened to W=400 L=1.5 on the larger tail: gm 579 uS against 474 uS
  (blk_ota, tt). Enable at code 0, 16 samples, schematic: worst 14.6 us at ff_hot (was 17.7 us).

### Reverse current through the amplifier (R1)
- What: with VDD at 0 V and the cell at 1.2 V, 10 uA (tt) and 21 uA (ff_hot) left the cell
  through the pass's well switch and PG pull-up into the amplifier's PMOS drains on PG
  (MSU, MPC2, MSR5), whose wells sat on VDD.
- Cause: moving only the wells to VW was not enough (24 uA at ff_hot in a trial): MPC2 (gate
  at IB, near 0) and MSR5 (gate at f1, near 0) still conduct from OUT to VDD through their
  channels.
- Fix: every PMOS path up to OUT passes an isolation PMOS (MI) whose well is on VW and whose
  gate inverter runs from VW. The disabled pull-up comes from VDD through a second PMOS (MSU2)
  with its well on VW that opens when VDD is gone; the pass's own pull-up has its gate on ENH.
  A first pull-up on VW drew PG's charge through the well switch at the disable edge (VW fell
  658 mV at tt); the VDD-fed pull-up brings that to 2.6 mV.
- Result (own row reverse_cell, schematic, tt): 3e-5 uA out of the cell in all four cases.

### Surge when the cell is reconnected (R4, P2)
- What: with the cell open for 100 us while charging at code 15 the first cut drove PG to
  -2.3 V, and reconnection gave 65-82 mA.
- First fix, in the amplifier: the detector finger's whole current (Ichg/1000) feeds a diode; a
  clamp pulls OUT up, with a gain of 256, when the finger passes more than ~12 uA, so the pass's
  gate drive never exceeds what ~1.2 x full scale needs. It bounded the drive while the cell
  was open (PG 0.99 V instead of 0), but PG still fell to -1.4 V at reconnection (tt): the open
  pass is a switch of a few ohms, BAT falls ~2.7 V within a nanosecond and PG follows through the
  gate capacitance. A clamp holding OUT above ground did not help and broke the block bench's
  first time step in 6 of 16 draws at ss_cold, so it was removed.
- Second fix, in the guard: an open-cell detector. A PMOS with its source on VDD and its gate on
  BAT sees VDD - BAT, at least 1.8 V while charging and near 0 with the cell open, against half a
  unit from the reference; it draws no current from the cell. With the cell open ENH falls, PG is
  parked at VDD, and at reconnection the charger re-enters through its enable path (boost and
  loop) with no gate charge stored.
- Result (own rows, tt, ss_cold, ff_hot, sf_cold, schematic): PG never below 0.75 V, back within
  1 % in 5.2-6.5 us; the supply's surge 10.1-21.9 mA for a moment; the cell current's own peak
  (124-255 mA) is the pin's capacitance discharging from the supply level into the 1 ohm cell.

### Enable-edge kick (R10)
- What: the charge current swung -0.46..+0.10 mA for ~2 ns at the enable edge (tt).
- Cause: XMB2 charging the boost source's drain from PG.
- Fix: the boost path is held at VDD while disabled (MBP), so it takes no charge from PG:
  -0.17..+0.07 mA at tt (blk_enedge, schematic). A smaller kick remains (PG's fall couples into VW).
- Still open: on a 1 ms supply ramp the enable that follows the lockout's release draws current
  out of the cell for a moment (own row ramp_discharge); see "Discharge at the lockout's release"
  below for the three attempts.

### Layout: the boost release detector (extracted)
- What: the first drawing of the core gave 164.7 % overshoot at enable (tt, code 0, cell 0 V,
  extracted) against 0.0008 % on the schematic.
- Cause: wiring on the detector's nodes: DET carried 322 fF (the schematic estimate was 40-60 fF)
  and dx 135 fF, because the detector sat ~300 um of risers away from the detector finger.
  Removing DET's capacitors from a copy of the extracted netlist gave 0.0008 %.
- Fix: the detector and the clamp in an island inside the pass array beside the detector finger
  (DET 48-53 fF), DET and cy bars short and far from the diffusion (DET-to-dx coupling 6.4 fF):
  3.75 % at tt and 5.8 % at ss_cold (extracted, nominal). Then the release threshold was halved
  (comparator reference 0.45 uA against the finger's current x 4, release at ~0.1 uA), which
  leaves room for the comparator's delay: overshoot under 0.002 % and settle 7.3-13.7 us at code
  0 over the four corners (`enable --samples 0 --at code=0 --at vbat=0,1.2`, extracted).

### Layout: other slips (fixed)
- Port labels landed on other nets' tracks where several nets share one height; a label now
  sits at its own net's track end.
- Kelvin tap resistors extracted at W=0.385-0.485 instead of 0.5 where a tap sat partly off the
  head pad.
- Replica-row bars ran the row's whole length and coupled DET to the replica's drain by 223 fF;
  they are cut to their fingers.
- The new tail (48 fingers of L=8) would have made a 1460 um row; it is drawn as four stacked
  rows, common-centroid by row.

### Simulation time of the extracted core (P5, P6)
- What: an enable run on the extracted core took 46 s against 6 s on the schematic.
- Cause: the default sparse solver spent ~8 ms a factorisation on the extracted core's
  coupling capacitors (33 of the 45 s).
- Fix: KLU (`options = "method=gear klu"`): 5.4 s of analysis. The whole-circuit test-mode run
  on the extracted core took 9 min 17 s at tt (`signoff sim signoff/charger.toml system`).
- The extracted netlist is Magic's with the pass fingers regrouped as the schematic groups them
  (tools/regroup_fingers.py): 2342 fingers become 82 devices and every capacitor is kept.
  On an earlier drawing the replica bench (16 samples, tt) took 92 s regrouped and 360 s one
  device a finger; code-0 replica sigma read 1.52 % and 1.27 %, a difference not explained yet.

### 10 mA wiring from the drawn core (R9's wiring, open)
- What: the drawn core puts the SNSF bus end at (645, 166) um and the foot of the PS spine at
  (463, 233) um, and the PS spine is met3 10 um wide and 562 um long (2.6 ohm end to end),
  tapped evenly by the 20 pass rows. The plan's budget for SNSF to the pass sources is 0.05 ohm.
- Cause: the extraction keeps capacitance only, so the spine's resistance was in no simulation;
  it degenerates the pass and not the replica.
- State: charger_analog now carries a 60 um met5 strap (0.12 ohm) and a third of the spine (187
  um of met3, what an evenly tapped line fed at one end puts in series). The replica reads
  +1.82 % at full scale at tt and +1.88 % at ss_cold (was +0.2 %; `replica --corner tt,ss_cold
  --samples 0 --at code=0,15`, extracted); code 0 moves little (+0.21 %, +0.57 %). The row still
  holds, with less margin. A met4 and met5 mesh over the pass array for PS would bring the spine
  to ~0.1 ohm; not drawn yet.

### Doubled bus resistance
- Run: the rnet schematic's bus segments at half their width (twice their resistance), against
  the nominal, full scale and replica at code 15 with the cell at 0.6 V, tt, ss_cold and ff_hot
  (`signoff sim signoff/charger.toml fullscale replica --schematic --samples 0 --at code=15
  --at vbat=0.6`, a scratch copy of the tree for the doubled case, 2026-12-23).
- Result: full scale 9.9833 / 9.9812 / 9.9866 mA in both cases (no change in the fourth digit,
  far under the 0.2 % allowed): the Kelvin taps keep the buses out of the measured path. The
  replica moves +0.30 %, +0.30 %, +0.29 %, since the buses degenerate the pass and not the
  replica.

### Gate-drive clamp too close to full scale
- What: in the first CI run on the drawn core, line_reg read up to 0.67 % at sf_cold (cell 1.2 V,
  16 samples; 0.016 % in the first cut), and one full-scale sample read 9.91 mA
  (`signoff run signoff/charger.toml`, 2026-12-23, extracted; the run was stopped after its
  linereg, loop, fullscale and inl benches to take the changes below).
- Cause, first suspect: the amplifier's clamp on the detector finger engaged at ~1.2 x full scale
  through a W=1 L=2 mirror whose mismatch moves that threshold by tens of percent.
- Fix: the clamp's reference doubled (W=24 L=4 nf=2): it engages above ~2.4 x full scale. The
  open cell, the case the clamp was made for, is handled by the guard's open-cell detector.
- Result: line_reg at sf_cold, 16 samples, still reads up to 0.55 % (sample 10: 9.904 mA at
  3.0 V against 9.960 mA at 3.6 V; `linereg fullscale --corner sf_cold`, extracted), under the
  1 % limit. Those runs reach their operating point only through gmin stepping. Traced later:
  the operating points themselves (see "Operating points of the charger land on more than one
  solution"); with every operating point found by a 50 us transient, line_reg reads at most
  0.015 % over the four corners and 16 samples (CI run, 2026-12-23).

### Crossings of the ranges
Each block's shortest bench once, nominal, at corners that pair the extremes differently from
the locked four (`signoff sim benches/blocks.toml <benches> --corner C --samples 0`, the loop's
own commands as `make crossings` runs them, 2026-12-23). The blocks are schematics here (ota,
rnet and pass as netlists, not extracted); fullscale, replica, enable and loop run at their
defaults (code 15 for fullscale and replica, code 0 and cell 0 V for enable and loop).

| crossing | lockout trip / release (V) | VDD18-good (V) | shifter up / down (ns) | OTA branch min (uA) | pass VSD margin (V) | full scale (mA) | replica code 15 (%) | enable code 0 (us) | loop PM (deg) / UGF (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| fs, -20 C, 3.0 V, VDD18 1.62 V | 2.33 / 2.64 | 1.46 | 0.61 / 2.15 | 3.51 | 0.59 | 9.980 | +1.53 | 9.28 | 90.4 / 98.6 |
| ff, 85 C, 3.0 V, res low | 2.16 / 2.44 | 1.35 | 0.49 / 2.04 | 4.10 | 0.54 | 9.986 | +1.72 | 15.50 | 90.3 / 52.5 |
| ss, 85 C, 3.0 V, res high | 2.22 / 2.52 | 1.40 | 0.61 / 2.48 | 3.66 | 0.38 | 9.983 | +2.38 | 12.24 | 90.4 / 70.4 |
| ff, -20 C, 3.6 V, res low | 2.22 / 2.52 | 1.39 | 0.35 / 1.42 | 3.92 | 1.09 | 9.984 | +1.32 | 10.23 | 90.3 / 83.8 |
| ff, 27 C, 3.3 V, res high | 2.19 / 2.49 | 1.38 | 0.42 / 1.69 | 3.77 | 0.74 | 9.984 | +1.97 | 9.66 | 90.3 / 90.7 |
| ss, 27 C, 3.3 V, res low | 2.26 / 2.56 | 1.42 | 0.52 / 2.01 | 3.92 | 0.73 | 9.981 | +1.66 | 13.10 | 90.3 / 64.2 |

Every block works at these crossings and every figure lies inside its limit (the guard's
eight static cases read right everywhere). The thinnest margins: VDD18-good at 1.46 V against
1.5 V at fs, -20 C (the reference diode is highest cold); the replica at full scale, +2.38 %
against +-3 % at ss, 85 C, 3.0 V, which the PS spine's resistance sets (see the wiring note);
code-0 settling, 15.5 us against 20 us at ff, 85 C, 3.0 V. No case missed, so none is kept
as a row of its own.

## Model, sequencer bench and flow (2026-12-23)

### Discharge at the lockout's release (own row ramp_discharge, three attempts)
- What: `power_ramp` (VDD 0 -> 3.3 V in 1 ms, enabled, code 15, cell at 1.2 V) reads 24.8 uA out
  of the cell at tt on the extracted core (13-26 uA over the four corners), against <= 5 uA. The
  cell current at the end of the ramp is +9.98 mA and no steady discharge is seen.
- Cause, read from the waveforms (`signoff sim signoff/charger_own.toml power_ramp --corner tt
  --at vbat=1.2`, with v(enh), v(vw) and v(pg) written out; schematic runs with --schematic,
  2026-12-23). Two events, both displacement currents into the pass's drain side, which the cell
  refills through the drain cascodes:
  1. the ENH edge (~2 ns) couples through the VW-well devices' gate overlap: VW moves +-1.5 mV
     and the drains' junction capacitance to VW carries -50..+27 uA for under 1 ns (schematic);
  2. the turn-on boost then slews PG by ~1.3 V/us at a supply of ~2.5 V. The pass's gate-to-well
     capacitance draws ~100 uA from VW, which the well switch XW1 (W=10, ~0.3 V of overdrive with
     the cell at 1.2 V) cannot supply: VW sags by up to 280 mV, and the pass's gate-to-drain
     capacitance (~13 pF) pulls the inner drain down with PG.
- Attempt 1: XW1 8 and 32 times wider (W=80 nf=8, W=320 nf=32; schematic, tt, cell 1.2 V):
  43.3 and 50.5 uA against 49.6 uA as drawn. The nanosecond event (1) sets the figure.
- Attempt 2: ENH's rising edge slowed to ~97 ns (guard's ENH pull-up and ENHB pull-down W=1
  L=8; the disabling edges stay fast): 26.6 uA. Event (1) is gone; event (2) remains, VW at
  2.23 V against VDD 2.51 V.
- Attempt 3: both (XW1 W=80 nf=8 and the slow ENH edge): 16.8 uA. VW sags only 40 mV now, and the
  current is still there while VW recovers: it is the pass's gate-to-drain coupling, C x dPG/dt
  with PG slewing ~1.3 V/us through the turn-on. Below 5 uA needs PG to slew ~3.5 times slower
  during turn-on, which the settling row (<= 20 us; 14.35 us now at code 0) cannot afford.
- State: none of the three is in the product (the best, attempt 3, still misses and would need a
  redrawn well switch). The row stays unmet in signoff/pending with its figure, 24.8 uA at tt on
  the extracted core. A transient of this kind also follows every EN edge while the cell sits at
  1.2 V; it is charge (~10 pC), not a path.

### Operating points of the charger land on more than one solution (fixed)
- What: the op-based benches (inl, fullscale, linereg, replica, zeroscale) read currents that
  the circuit does not settle to. At tt, extracted core, cell at 0 V: code 0 read 0.62077 mA by
  `op` and 0.62553 mA at the end of an 80 us transient; code 1 read 1.2401 mA by `op` and
  1.24929 mA by transient (ngspice runs of the inl bench's deck, 2026-12-23). Code 15 agreed to
  0.1 uA. The system bench (test mode, a transient) agrees with the transient figures.
- Cause: every operating point of the charger fails ngspice's Newton, dynamic and true gmin
  stepping and source stepping, and falls back to a 10 us transient ("transient op"), which
  leaves the loop unsettled at low codes; where gmin stepping does converge it can land on a
  second solution in which the amplifier's slew path (MSR1-MSR4) sinks a few tens of nA from the
  gate (xota_sr1 0.447 V against 0.333 V settled), worth -0.76 % at code 0. Starting Newton from
  the settled transient's 22 amplifier nodes converged at once at codes 0 and 1, but not at
  codes 7 and 15; smaller sets of nodes did not converge; skipping dynamic gmin stepping
  (gminsteps=0) landed on yet another solution at code 1 (1.2402 mA).
- Fix: signoff/charger.toml and charger_own.toml give ngspice `optran 0 0 0 100n 50u 0`: every
  operating point is a 50 us transient from the start, with no homotopy tried first. At tt the
  inl bench then reads 0.62554 mA at code 0 and 1.2493 mA at code 1 (INL 0.00045 LSB against
  0.0094 before), line regulation 0.0038 % against 0.021 %, and the run takes the same time
  (54 s for 17 operating points). A bench whose supply floats on 1 Mohm starts from this 50 us
  state rather than from DC: reverse_cell reads 0.0036 uA at tt against 0.00035 uA before,
  both far inside 1 uA.

### The sequencer's flow
- The stock OpenROAD flow (sky130hd; CORNERS slow and fast, 5 % derate, HOLD_SLACK_MARGIN 0.1 ns,
  1 MHz, port delays of a quarter period) routes the sequencer in about a minute: 0 route
  violations, setup slack 497.78 ns (slow), hold slack 0.106 ns (fast) (`signoff sim
  signoff/charger.toml flow --corner tt`, 2026-12-23). The report hook reads each corner's slack
  through OpenSTA's scene commands, as this OpenROAD's report_worst_slack has no -corner.
- Simulating the flow's own netlist (write_cdl with the kit's cell SPICE) in the system bench was
  tried: the same figures at tt (0.0050 LSB, replica +0.96 %), but the run took 12 min 2 s
  against 7 min 0 s for the synthesised netlist (98 instances against 61: tap cells, port and
  clock buffers). It was not taken; the system bench keeps the synthesised netlist.
- Open, outside every row: Magic's full DRC on the flow's 6_final.gds reports 28 licon.8a errors,
  not traced. The block is not signed off as a layout here; a chip that places it must clear them.

### The whole of CI on the drawn core
- `.ci/run` on a clean clone with an empty HOME, 2026-12-23, before the operating-point fix:
  green in 2947 s on 8 cores (charger.toml on six cores, 48 minutes; its whole-circuit runs
  start last). signoff/core.toml SIGNOFF PASS; signoff/charger.toml SIGNOFF PASS;
  signoff/charger_own.toml SIGNOFF OPEN with ramp_discharge alone failing (listed).
- After the operating-point fix, with charger.toml on all eight cores: green in 1992 s, the
  same three verdicts. The locked rows' worst figures moved where the fallback had read them:
  inl 0.091 -> 0.017 LSB, line_reg 0.55 -> 0.015 %; full scale, replica, settling and the
  whole-circuit runs stayed within a few hundredths of their units.

## Wiring, code-0 enable, ripple, the disabling edge and CI time (2026-12-23)

### Current pushed into the cell at every disable
- What: after EN falls, the charge current rose to +54 % of its set value at code 0 for ~10 ns
  and +4 % at code 15 (`signoff sim signoff/charger_own.toml disable --corner tt`, extracted).
- Cause, read from the OTA's nodes in a copy of the disable bench (schematic, tt): the current
  rises while PG rises, so it is not the channel current but the pass's own channel charge. The
  pull-ups (XMSU W=20 L=0.5 and XPU W=4 L=0.5) lift PG by ~10-20 mV/ns, and the drain's share of
  the 1000-finger pass's channel charge (about a quarter of Cox x W x L x dVPG/dt) leaves through
  the drain cascodes into the cell. A wider supply-side well switch (XW2 W=80) changed nothing.
- Trials (schematic, tt unless stated): both pull-ups W=1 L=8: +1.1 %, but the charger then took
  12.2 us to turn off after IREF was lost (own row lost_off <= 5 us); MSU W=2 L=4 and XPU W=1
  L=4: +1.8..+2.5 %, lost_off 5.06 us.
- Fix: MSU W=4 L=4 and XPU W=2 L=4. Extracted, nominal: +4.9..+6.5 % over the four corners
  (limit 10 %), lost_off 2.7-3.8 us; reverse current, reconnection, brownout and the VDD18
  plateau unchanged within their limits (ff_hot).

### Supply ripple in the charge current
- What: a 50 mV sine on VDD gave 12.7 % peak-to-peak of code 0's current at 1 MHz and 3.2 % at
  100 kHz, 1.9 % at code 15 and 1 MHz (tt, extracted); 4.2 % at code 0 and 1 MHz on the
  schematic core.
- Cause, from an AC run of the same circuit (supply to charge current, extracted): VW, the
  pass's well, followed only 91 % of the ripple at 1 MHz. The well switch from the supply (XW1
  W=10, about 1 kohm) against the well's capacitance let the body-to-source voltage swing, and
  the body effect added to the gate's lag (PG 94 %). A wider XW2 (the switch from the cell) had
  no effect, as it is off while the supply is present.
- Fix 1: XW1 W=80 nf=8. VW follows 99.8 %, and code 0 at 1 MHz fell to 4.5 % (tt) and 5.14 %
  (ss_cold, limit 5 %).
- Cause of the rest: SET lagged the supply by 1.8 degrees at 1 MHz (6.25 kohm of Rset against
  about 0.8 pF of the amplifier's input and the DAC's output), while SNSK, fed by the Kelvin taps,
  did not, so part of the ripple stood between the amplifier's inputs.
- Trials: a 5 pF bypass from SET to VDD, 4.82 % at ss_cold (5.09 % once the wiring change
  landed); 10 pF from PG to PS, 4.92 %, and it would load the loop; 16 pF from SET to VDD, 4.30 %.
- Fix 2: 29 pF (MIM, 120 x 120 um) from SET to VDD in charger_analog: 3.71 % at tt and 3.89 %
  at ss_cold (code 0, 1 MHz); code 15 0.57 % at tt. The set node's time constant (180 ns) is far
  below the loop's. The capacitor sits outside the drawn core and is not drawn yet.

### The model could not fail
- What: the model's full scale is 16 x Iu x Rset / Rsense - Vos / Rsense by construction, so the
  agreement row passed whatever the gain, bandwidth or head-room parameters were; and its
  transistor reference ran under the bench's own start-up file, without the configurations'
  optran, so it fell back to ngspice's 10 us transient operating point.
- Fix: the model bench also compares code 0 (own row model_code0, +-2 %) and the settling after
  enable at codes 0 and 15 (own row model_settle, +-30 %), with the transistor runs under the
  configuration's start-up file. The model gained the turn-on boost (current, release level and
  the gate swing to it), the amplifier's slew current, the detector finger's current and the
  replica and detector ratios; the guard's levels come from the guard's own bench. All are block
  simulations at the run's corner.
- Before the boost was redesigned the model settled 44-46 % slower than the transistors at tt:
  the old boost overshot its release to about 80 % of code 0's current, which the model,
  starting from the release level, does not do.
- With the tapered, latched boost and the doubled bias at codes 0 and 1, a DC sweep could no
  longer read the boost (the latch sits released in a DC solution), so the model bench reads it
  from a transient: the amplifier enabled, the detector current ramped. The model takes the
  lowest codes' own bias (as many codes as share code 0's bias in the DAC's simulation), and the
  amplifier's slew path helps the boost in proportion to the set voltage.
- State (CI run of 2026-12-23, four corners): model_code0 +0.06..+0.43 % (met); model_settle
  +16..+60 % (limit +-30 %, not met). At full scale the transistors rise at about 4 mA/us after
  the release, the model at 1.5-2.3 mA/us: its slew current, read with OUT held at one level,
  is about half what the amplifier gives at turn-on. Listed in signoff/pending.
  Fixed on 2026-12-24: "The model's settling after enable" below.

### Magic's licon.8a errors on the sequencer's routed block
- What: Magic's full DRC on the flow's 6_final.gds reported 28 licon.8a errors.
- Cause: all 28 lie in the 14 instances of sky130_fd_sc_hd__clkdlybuf4s15_1 that hold fixing
  inserts. The flow platform's copy of the cell library has two licon.8a errors in that cell;
  the kit's own copy of the same cell has none (Magic, each cell alone).
- Fix: flow/config.mk keeps the cell out (DONT_USE_CELLS). Magic's full DRC on 6_final.gds: 0
  errors; setup slack 497.50 ns, hold slack 0.1046 ns (`make flow`, 2026-12-23).

### Precision wiring of the drawn core
- What: the set (Rset) and replica (Rrep) chains were linked by single vias and thin risers,
  about 40 ohm a link, which no run saw because the extraction keeps capacitance only. With the
  links added by hand to a copy of the extracted netlist full scale read 10.60 mA at tt (limit
  10.5 mA). Each pass row's met2 source bar, fed at one end, put ~0.8 ohm in series with the pass
  and none with the replica. The 10 mA path's resistance was typed in by hand, with other values
  in benches/core_dc.sp than in cells/charger_analog.spice.
- Fix: every chain link is a via1/via2 array up into a met3 band beyond the unit heads (replica
  links 5 um wide, set links 20 um), marked as the kit's metal resistor (res_generic_m3, 48 of
  them), so the extraction and LVS carry them; the Kelvin legs end in via arrays into met3/met4 K
  and SNSK bars; RS runs in its own 6 um met3 route; a met4 PS sheet feeds every pass row's source
  bar every 30 um. tools/wiring_estimate.py computes the rest from the drawn shapes with the kit's
  sheet and via resistances and writes build/extracted/wiring.spice (the 10 mA path as the kit's
  metal devices, via terms as the kit's via parameters, so each follows the corner), which
  charger_analog, core_dc and the pass block benches include.
- Sums printed by `make layout` (2026-12-23): Rset's links 3.76 ohm at typical, 4.34 ohm at the
  kit's high values (0.069 % of Rset); Rrep's 12.7 and 18.0 ohm (0.072 %); both under 0.1 %.
- Not in any run: the stubs, vias, K network and RS route inside the core (2.8 ohm on Rset and
  9.0 ohm on Rrep at typical, 0.045 % and 0.036 %) are estimated and printed only, because
  signoff refuses a core netlist whose devices differ from the schematic's. The VDD and BAT routes
  to the pads and the SNSF-PS strap are top-level routes that the estimate assumes (met5 20 x 300
  um; met5 60 um with 200 via4 at each end); they are not drawn.
- Check against Magic: its resistance extraction of a test cell with the marked link crashes with
  signal 11 (as the whole core does); unmarked, unit terminal to terminal reads 3.922 ohm, of
  which about 0.6 ohm is link wiring against the estimate's 0.31 ohm (Magic seems to take each
  via array as one contact). If Magic is right the set chain comes to about 0.11 % in the worst
  case.
- `make wiring-doubled` (every metal resistor of the extracted core at scale 2, the 10 mA
  estimate doubled; nominal, 2026-12-23): full scale moved +0.022 % (tt) and +0.020 % (ss_cold),
  limit 0.2 %; the replica error +0.373 and +0.376 point at code 15, +0.149 and +0.156 at code 0,
  limit 0.5 point. At a 30 um bottom sense bus the replica moved 0.53 point; the bus is 60 um.
- Replica error at code 15 fell from +1.82 to +0.12 % (tt, extracted) as the PS spine left the
  pass's path. Core area 927,410 um2 (1121 x 827 um).
- Slips on the way: the PS sheet's via stacks shorted replica_out to PS (LVS; fixed by keep-out
  zones round the risers); via3 outside met3/met4 at the Kelvin bar ends (DRC).

### Overshoot after enable at code 0: the release race
- What: 2 of 32 draws at sf_cold, code 0, overshot by 15.5-15.8 % on a seed other than CI's; on
  seed 7, 3 of 32 above 5 % (5.05, 6.64, 7.54 %; extracted).
- Cause (boost nodes saved for a failing and a passing draw): the current rose from 0.1 to 0.6 mA
  in ~170 ns while the release comparator's output took 177 ns to fall (4 x the finger's current
  less 0.45 uA into ~100 fF). The failing draw released at 105 % of its final current, the
  passing one at 93 %. The cell voltage plays no part.
- Fix: the boost tapers with the detector current (its gate is a diode fed by 1.25 uA less eight
  times the finger's current) and ends by itself as the charge nears 0.16 mA, whatever the
  comparator's delay; the release is latched (set while disabled, cleared by the first trip);
  the amplifier's bias is doubled at codes 0 and 1 (four more DAC bias units), so the code-0
  loop has the margin it lost.
- Attempts on the way: the taper alone slowed code-0 settling to 16.2-16.5 us at the slow-loop
  crossing; the doubled bias first doubled the boost too, and the current ran past the taper's end
  (0.49 mA) in the detector's 50 ns lag, so the taper's mirror ratio was lowered; on the extracted
  core the comparator's and latch's edges coupled into the taper's gate through 147 fF of wire
  (1 of 16 draws at 1.17 %), so the taper's device moved into the island beside its diode.
- Runs (extracted, 2026-12-23): 200 draws at sf_cold (seed 11) and ss_cold (seed 12), codes 0 and
  1, cell 0 V: no overshoot above 0.03 %, settle 4.5-6.4 us. Own row enable_overshoot_draws
  (64 draws at sf_cold, at most 5 %).

### The slowest code-0 loop
- What: at slow process, 85 C, 3.0 V and low-value resistors the own step row (code 15 -> 0)
  settled in 19.94 of 20 us and the code-0 loop's UGF fell to 48 kHz.
- Fix: the doubled amplifier bias at codes 0 and 1 (above): code-0 UGF 103.8 kHz there
  (schematic); 16 draws: enable settle 8.79-9.75 us, step 15 -> 0 10.42-10.89 us (extracted).
  The crossing is corner ss_hot_res_low of signoff/charger_own.toml, with own rows
  settle_slow_loop, step_settle_slow_loop and step_overshoot_slow_loop.

### CI time
- What: CI's runs added up to about 270 CPU-minutes (estimated from single-run times and the run
  counts), most of it in 50 us operating-point transients repeated for every code, sample and
  corner, so a 2-core machine could not finish within 120 minutes.
- Changes: the INL bench steps the 16 codes in one transient (20 us a code; every code within
  0.00027 LSB of a 60 us dwell at the four corners; 15 us would leave 0.0018 LSB); the enable
  record ends 30 us after its edge at 5 us (settling within 0.04 us of the 80 us record at the
  four corners); charger.toml's operating-point transient takes 500 ns steps (the same currents to
  six digits); the steps bench steps at 5 us and stops at 55 us; the Makefile takes its core
  counts from nproc. Estimate after: about 171 CPU-minutes for what existed before, to which the
  new own rows add about 45.
- Measured: the whole `.ci/run` on a clean clone (commit 0079de1, 8 cores, 2026-12-23) took
  2368 s and 272 CPU-minutes (user and system time). The estimate was low: it timed single runs
  on a quieter machine, while CI runs twelve jobs on eight cores. By the runs' own durations the
  largest parts are the locked enable rows (384 runs), the four whole-circuit runs, inl (136
  runs), the own enable and step rows at sf_cold and the slow-loop crossing, and the faults'
  reruns. Still open: CI is above the 180 CPU-minutes that a 2-core machine needs to finish in
  two hours, and no run on 2 cores was made.
- Tried and dropped: skipping the failing Newton iteration before the operating-point transient
  (`optran 1`; the transient then failed at a 3.6 V supply); 500 ns steps in charger_own.toml (the
  VDD18-plateau, floating-supply and reconnect benches moved); line regulation as one transient
  (a 14 us tail needs a 60 us hold); 20 ns steps in the system bench (clock edges were lost);
  40 ns steps in the enable bench (settling moved by up to 0.38 us).

### Records cut short
- What: `measure.py enable` read an enable record cut 5 us after its edge as settled (4.76 us
  against 9.38 us for the whole record) and exited 0; `step` read the same way.
- Fix: every record bench prints its stop time from the same variable that stops its transient,
  and measure.py fails a record that ends before it, or a missing or garbled stop line, with a
  test of each in tests/test_measure.py.

### Crossings and the test-mode run after the wiring change
- `make crossings` (2026-12-23, after the CI run, nominal, schematic blocks around the
  schematic core): at the six crossings full scale read 9.981-9.988 mA, the replica error
  -0.07..+0.32 % (code 15), settling after enable 5.5-8.2 us, the loop's UGF 106-193 kHz with
  90.3-90.4 deg of margin; the level shifter, guard, DAC, pass and resistor benches ran at each.
- blk_ota stopped at every crossing: it probed the boost's old release node (bst), which the
  latched release removed. It now probes the latch (arm) and gets as far as its release
  threshold, which it measures by dropping the detector current to make the boost return; the
  latched boost no longer returns before the next enable, so that figure is not measured. The
  bench is a design aid outside CI and is not yet rewritten.
- `make` (2026-12-23, after the CI run): the whole charger in test mode at tt, codes 0-3: 0.6250,
  1.2489, 1.8735, 2.4973 mA at the dwells' ends, worst 0.0043 LSB, in 535 s.


## The model's settling, the disabled supply current and CI time (2026-12-24)

### The model's settling after enable (fixed)
- What: the model settled +16..+60 % slower than the transistors after enable (own row
  model_settle, +-30 %; CI run of 2026-12-23).
- Causes, found by laying the model's current over the whole charger's enable record (tt and
  ss_cold, codes 0 and 15) and probing the amplifier's nodes in copies of the enable deck:
  - the slew current was read with the wrong inputs: the amplifier deck put the error on top of
    code 0's level, the sense input 0.23 V above the supply, so the fold node did not collapse
    fully (1.96 V, against 1.77 V in the enable run) and the pull-down read 36 uA; at the
    turn-on inputs (sense input at the supply, set input 0.25 V below) it reads 63.8 uA, and
    the enable run's gate slews at 0.40 V/us, about 68 uA through the strap;
  - the model went linear from an input error of about 112 mV, while the amplifier keeps its
    full slew current down to about 19 mV, where its fold node recovers;
  - the pass's gm as the square root of its current gave 4.89 mS at code 0, against 5.95 mS on
    the pass's own DC curve: code 0 settled ~20 % slow;
  - the model had neither the amplifier's bias start-up after enable (~1.2 us at tt) nor the
    boost's release delay after the detector passes its threshold (~0.1 us), which had hidden
    part of the first two.
- Fix, in the model and its block simulations only (tools/model_bench.py, model/decks/): the
  amplifier deck takes the turn-on inputs and sweeps the error down slowly, giving the slew
  current and the error at which the pull falls to half of it (ESW); a new deck
  (model/decks/ota_turnon.sp) reads the bias start-up (TSTART) and the release delay (TRD); the
  pass's gm follows a power law through its values at codes 0 and 15. Tests of each new reader
  with known answers and wrong inputs in tests/test_model_bench.py.
- Result (CI run of 2026-12-24, extracted core, model against transistors, code 0 / code 15):
  tt +0.4 / +8.9 %, ss_cold -12.9 / +5.8 %, ff_hot -0.6 / +9.0 %, sf_cold -0.7 / +3.5 %
  (limit +-30 %, met); model_code0 +0.06..+0.22 %, model_charge 60.01-60.04 min, and the
  locked model_agreement +0.10..+0.15 %. The model bench takes about 52 s a corner.
- Left as it is: code 15 reads a few per cent slow (the fold node recovers later in the transient
  than in the slow sweep), and the model's gate capacitance before the pass conducts is the
  full-scale one.

### Disabled supply current at ff_hot (fixed)
- What: with EN low the charger drew 10.02 uA from VDD at ff_hot (own row disabled_supply, 10 uA;
  CI run of 2026-12-23). signoff/pending had blamed the reference's sense and the cascode bias;
  a probe in series with each VDD connection of the disabled bench (ff_hot, reference present,
  2026-12-24) put the guard's VDD divider first, at 3.1 uA.
- Fix: the divider's 28 units are four times longer (w=0.35 l=200, ~200 kohm each at tt), the
  ratio unchanged, so it draws 0.66 uA at 3.3 V.
- Result (CI run of 2026-12-24, extracted core): 7.31 uA at tt and 7.70 uA at ff_hot with the
  reference present, 0.59 and 0.90 uA without it (limit 10 uA); disabled_cell unchanged.
  The divider's node is slower: a step of VDD to 2.0 V trips the lockout in 388 ns instead of
  143 ns (tt; 381 and 395 ns at ss_cold and ff_hot), and the release follows in 219 ns instead
  of 75 ns (guard alone, schematic). On the guard bench's ramp the trip moved 9-10 mV down and the
  release 4 mV up (about 7 mV of the trip is static: the hysteresis switch's on-resistance is a
  smaller part of the longer units). With VDD floating on 1 Mohm the supply now floats higher
  (30 mV instead of 2.4 mV at ff_hot): reverse_cell 0.114 uA worst (1 uA limit).
- Not done here: switching the DAC's cascode bias and the guard's comparators off with EN low
  (2.47 uA and ~4 uA at ff_hot).

### CI time (continued)
- Changes: the INL transient takes steps up to 1 us (every code the same to six digits as 100
  ns, about 5.8 s a run instead of 11.5 s at tt, single run); the enable and step records take steps
  up to 50 ns (settling within 0.04 us and 0.05 us of 20 ns steps at ss_cold, ff_hot, sf_cold and
  ss_hot_res_low, codes 0 and 15, cell 0 and 1.2 V, nominal); charger_own.toml's operating-point
  transient takes 500 ns steps like charger.toml's, and the three benches that moved with them
  (power_v18, reverse, power_reconnect) set 100 ns in their own decks; every other own row read
  the same to four or more digits at ss_cold and ff_hot (ramp_discharge, a sub-microsecond spike,
  27.42 -> 26.47 uA at ff_hot). `make test` prints each configuration's wall and CPU time.
- The whole-circuit run: with steps up to 50 ns the sequencer lost counts at ss_cold and
  sf_cold (dwells of 42 and 46 us, three complete dwells), as an earlier try at 20 ns had. The
  clock's waveform in that run showed why: at some edges (12.5 and 13.5 us at ss_cold) ngspice
  stepped from the start of the edge 5 ns on, over all twenty of its 100 ps corners, so the
  flip-flops saw a step on their clock; the breakpoints of a PWL repeated with r= are lost now
  and then with the longer steps (the 5 ns run at tt has points inside every edge). The clock is
  now written edge by edge (tools/clock_pwl.py, to 150 us) and the run steps up to 50 ns between
  edges: the four
  corners read the CI figures to four digits (function 0.0043, 0.0064, 0.0027, 0.0024 LSB at tt,
  ss_cold, ff_hot, sf_cold). It saves little time: every edge is now resolved, which costs what
  the longer steps save (520 s against 535 s at tt, single runs).
- Tried and dropped: line regulation as a DC sweep of the supply from the 3.0 V operating point
  (the 3.6 V current 4e-8 A off the independent operating point, 10 % of the figure, for 1.2 s a run);
  the loop's second injection by `alter` without reparsing (no time saved); fewer Newton
  iterations before the operating-point transient (itl1 20 or 5: the same 1,872 iterations).
- Measured (`.ci/run` on clean clones with an empty HOME, 2026-12-24; CPU is user and system
  time):
  - commit 755a354 on 8 cores: green, 1990 s, 224 CPU-minutes (charger.toml 146.8, charger_own.toml
    71.6, core.toml 4.0), the same verdicts and figures as the 6-core run below.
  - commit 54a8a7f on 6 cores (`taskset -c 2-7`): green, 2844 s, 235 CPU-minutes: charger.toml
    154.8 (SIGNOFF PASS), charger_own.toml 74.6 (SIGNOFF OPEN, ramp_discharge alone), core.toml
    4.3 (SIGNOFF PASS). An earlier run of commit dda1e67 beside the 2-core run: 2596 s, 219
    CPU-minutes, the same figures in every row, but charger_own.toml failed its faults: the
    guard's planted fault no longer applied after the divider's change (mended in 54a8a7f).
  - commit dda1e67 on 2 cores (`taskset -c 0,1`, while the 6-core runs used the other cores):
    7304 s, 242 CPU-minutes, not green: besides the guard fault, the ss_cold whole-circuit run
    (5 ns steps, repeated clock) passed signoff's default 30 minutes of wall time, four jobs
    sharing two cores. The whole-circuit bench now allows 90 minutes a run, and its ss_cold run
    took 930 s against 1171 s on 6 cores. No 2-core run of the mended commit was made.
  - Where the time goes: about 2,000 ngspice runs, each spending 1-1.5 s reading and expanding
    the kit's models and the netlist and about 1.3 s on the operating-point transient (1,872
    Newton iterations at tt, full scale) before its own analysis, which is 80-90 CPU-minutes
    before any row's own transient; the four whole-circuit runs take 9-16 minutes each. Still
    open: CI is above 180 CPU-minutes, and would take about two hours on 2 cores.

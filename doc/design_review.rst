Design review
=============

This is the charger's review table. Each row is a case in which the design, as planned or as
first built, failed or could fail, with its severity, the fix, the test or run that covers it and
its state now. The cases come from three readings of the plan (D1-D9, S1 and P1-P6), from the
runs of the first cut outside CI (R1-R11), from building the model, sequencer bench and flow
(M1-M6) and from the runs of the second landing outside CI (W1-W11). States name the run that shows them; "schematic" and
"extracted" say which netlist was simulated.

Plan, first reading
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - D1
     - Enable at code 0 took ~27 us: PG must fall ~1.2 V before the pass conducts, and the OTA
       pulls it with gm x 15.6 mV.
     - high
     - Turn-on boost on PG until the detector finger passes ~0.2 uA, below every code's target.
     - Rows settle and overshoot (codes 0 and 15, three cell voltages, 16 samples, four corners);
       the first dwell of the system bench.
     - Met on the extracted core: rows settle and overshoot (README, CI run). The release threshold was halved after the drawn comparator gave up to 5.8 % overshoot.
   * - D2
     - The replica's area makes the pass gate ~200 pF, not 60 pF, and the code-0 loop too slow.
     - high
     - Gate capacitance derived from the unit; OTA gm sized from it; Iq re-budgeted.
     - Loop bench prints the UGF beside the phase margin; own row ugf; rows settle and
       supply_current.
     - Met: loop UGF 75 kHz at code 0 at tt on the extracted core; own row ugf over four corners with 16 samples (README).
   * - D3
     - Replica sized for one sigma, and the drain difference (TEST 1.0 V against the cell) left out.
     - high
     - Drain cascodes on pass and replica with their gates on VSS, so both inner drains sit at
       one voltage; replica of four unit areas (W=20 L=20 nf=2).
     - Row replica (codes 0 and 15, cell 0 and 1.2 V, 16 samples, four corners); a 200-sample
       run at code 0.
     - Met: attempt 2 of the replica row (doc/design-notes.md); 200 samples at code 0, none of 400 values outside +-3 % at ss_cold and at ff, 3.6 V, -20 C (schematic).
   * - D4
     - With VDD18 or IREF absent the latches power up at random and the OTA is unbiased: up to
       40 mA into the cell.
     - high
     - Guard: VDD18-good and IREF-good detectors force ENH and RSELH low; PG held at VW.
     - Own rows v18_plateau, lost_off, guard_logic.
     - Met: own rows v18_plateau and lost_off (README, CI run).
   * - D5
     - VDD removed with the cell in place: the pass and the replica conduct backwards.
     - high
     - Wells of pass and replica on VW = max(VDD, BAT); PG held at VW while disabled.
     - Own rows reverse_cell and reverse_test.
     - Met: own rows reverse_cell and reverse_test (README, CI run).
   * - D6
     - Leaving test mode needed the clock.
     - medium
     - TM low clears the test state asynchronously; the test path is TM and its synchronised copy.
     - Sequencer bench cases (TM falling with the clock stopped, re-entry at code 0).
     - Met: row logic_bench (tb/tb_seq.sv, TM falling mid-sequence and after DONE with the clock
       running and stopped, re-entry at code 0; 0 failures in 5,827 checks) and the logic fault
       (a 31-cycle dwell) caught.
   * - D7
     - The level shifters' worst case (slow N from 1.62 V against fast P at 3.6 V, cold) was never
       simulated.
     - medium
     - Corner sf_cold in every row; the shifter sized to flip there at VDD18 1.5 V.
     - Every row at sf_cold; blk_ls_up; the crossings.
     - Met at sf_cold in every locked row; the six crossings run with every block working and inside its limits (doc/design-notes.md).
   * - D8
     - Line regulation budget added up to ~1 %.
     - medium
     - Cascoded DAC (>= 30 Mohm at full scale); OTA CMRR and PSRR >= 72 dB.
     - Row line_reg (16 samples, four corners); blk_idac; blk_ota.
     - Met: line_reg over four corners and 16 samples, worst 0.015 % (CI run, README); the
       0.55 % read earlier at sf_cold was the operating-point fallback (case M4).
   * - D9
     - Wiring inside the Kelvin loop was in no budget and no simulation.
     - medium
     - Per-unit Kelvin taps averaged into K and SNSK; the 10 mA path leaves the core at VDDF,
       SNSF, PS and BAT with its resistance added by hand.
     - Rows fs_current and replica on the extracted core; the doubled-bus run.
     - Met: fs_current on the extracted core; the doubled-bus run moves full scale by under 0.01 %. The PS spine inside the drawn core costs the replica ~1.6 % at full scale (doc/design-notes.md, open).

Plan, second reading
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - S1
     - A line-regulation error computed with its sign passes a lone maximum when the current
       falls: -1.5 % meets "at most 1.0".
     - medium
     - ``linereg.dfs_pct`` is the absolute change against the 10 mA nominal.
     - tests/test_measure.py reads a rising and a falling current of the same size as the same
       figure.
     - Fixed (pytest in CI).

First cut, runs outside CI
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - Cell at 1.2 V, VDD at 0 V: 10 uA (tt) and 21 uA (ff_hot) leave the cell through the OTA's
       PMOS drains on PG, whose wells sit on VDD.
     - high
     - Every device on PG has its well on VW and no channel path to VDD: the OTA's output
       isolation and pull-up switch on VW wells, the pass's pull-up gated by ENH.
     - Own row reverse_cell (VDD at 0 V and floating, VDD18 on and off, four corners).
     - Met: own row reverse_cell (README, CI run).
   * - R2
     - VDD floating: the cell back-powers it to 1.19 V through the fully-on pass.
     - high
     - Under-voltage lockout on VDD, referred to the reference diode: release 2.46 V, trip
       2.19 V (nominal).
     - Own rows reverse_cell (float 1), uvlo_release, uvlo_trip.
     - Met: own rows uvlo_release 2.45-2.60 V and uvlo_trip 2.15-2.28 V over four corners (blk_guard, schematic); the floating-VDD cases of reverse_cell.
   * - R3
     - VDD held at 1.0 V with everything present: 0.8-1.3 mA from the cell; a 1 ms VDD ramp draws
       0.6-1.6 mA from the cell.
     - high
     - The lockout of R2.
     - Own rows brownout, ramp_discharge, ramp_peak.
     - brownout and ramp_peak met; ramp_discharge out of reach after three recorded attempts
       (doc/design-notes.md): 13-26 uA for under a microsecond at the enable after the lockout's
       release, the pass gate's displacement current (signoff/pending).
   * - R4
     - Cell reconnected after 100 us open: 65-82 mA peak, PG driven to -1.16 V.
     - high
     - The OTA clamps the pass's gate drive, referred to its source, through the detector finger,
       and holds OUT above VSS.
     - Own rows reconnect_pg and reconnect_settle; the peak is printed.
     - Met: PG never below 0.75 V, back within 1 % in 5.2-6.8 us over four corners (schematic core); the clamp alone had left PG at -1.4 V.
   * - R5
     - Under mismatch the tail exceeded both fold sources: the output branches starved and the
       UGF fell to 88-345 Hz while PM and full scale still passed.
     - high
     - Fold sources grown from the same units as the tail with a margin of six sigma of their
       mismatch.
     - Own row ugf (codes 0 and 15, 16 samples, four corners, at least 25 kHz); blk_ota prints
       the output branch currents.
     - Met by design (blk_ota: smallest output branch 2.58 uA over 16 samples at ss_cold); own row ugf (README, CI run).
   * - R6
     - The loop bench voided sound loops whose dominant pole lies below 10 Hz.
     - medium
     - The sweep starts at 10 mHz; the positive-feedback check stays.
     - Rows phase_margin and ugf.
     - Fixed: the loop bench sweeps from 10 mHz; phase_margin met at every code and corner (CI).
   * - R7
     - Replica at code 0 about 1.2 sigma from its limit: 9-12 % of 200 samples outside +-3 %.
     - high
     - As D3 (drain cascodes, four-unit replica).
     - Row replica; a 200-sample run at ss_cold and at ff, 3.6 V, -20 C.
     - Met: as D3.
   * - R8
     - Code-0 settling had 2 us left at ff_hot; a code step 15 -> 0 settled in 19.2 us.
     - medium
     - More OTA gm at low codes.
     - Rows settle (16 samples); own rows step_settle and ugf; the crossings.
     - Met: code-0 settle 7.3-13.7 us nominal over four corners on the extracted core; own row step_settle (code 15 -> 0 within 20 us).
   * - R9
     - VDD18-good tripped at 0.88-1.07 V, where the shifters are slow or fail.
     - medium
     - A comparator against the reference diode: VDD18 x 16/19 against 1.10-1.18 V, trip
       1.35-1.43 V.
     - Own rows vdd18_good and v18_plateau (0.9, 1.05, 1.2 V with the latches started high).
     - Met: VDD18-good 1.35-1.43 V over four corners (own row vdd18_good); v18_plateau met at 0.9, 1.05 and 1.2 V.
   * - R10
     - An EN-edge kick on the charge current; pass junction perimeters far below the kit's rule;
       the DAC's OTA-bias cascodes kept 0.24 V at ss_cold; no figure guarded the absolute current
       at low codes.
     - low
     - Kick traced and removed in the OTA's enable path; perimeters by the rule; the OTA-bias
       units without cascodes keep over 1.2 V; own row zero_scale.
     - Own rows ramp_discharge (instantaneous current), zero_scale; blk_idac.
     - Perimeters and DAC bias fixed; zero_scale met (now from its own one-point bench); the
       enable kick reduced (-0.17 mA for ~2 ns at tt) and its remainder under ramp_discharge.
   * - R11
     - Decks run outside signoff without the kit's init read multi-finger widths differently.
     - process
     - Every deck runs through ``signoff sim`` (make sim, make crossings).
     - The Makefile's targets.
     - Done.

Plan, third reading
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - P1
     - Sampled rows with no corner list ran at tt alone.
     - high
     - settle, overshoot and line_reg name all four corners; phase_margin runs nominal at each.
     - The locked limits (signoff lock).
     - Done (the locked file, copied exactly).
   * - P2
     - A clamp on PG's level cannot bound the reconnection surge: the gate charge in deep triode.
     - high
     - The clamp acts on the pass's gate drive, measured by the detector finger at the pass's
       source.
     - As R4.
     - Met: as R4.
   * - P3
     - A starved OTA passes every planned row.
     - high
     - Margin by design and the own ugf row.
     - As R5.
     - Met: as R5.
   * - P4
     - The guard's new windows do not fit a bias-free detector.
     - medium
     - Comparators against the reference diode, resistor dividers of one poly unit.
     - Own rows uvlo_release, uvlo_trip, vdd18_good at four corners; the crossings.
     - Met: as R2 and R9.
   * - P5
     - CI time with the corners restored and the core extracted.
     - medium
     - Configurations run side by side; samples only where matching moves a row.
     - The CI run's duration.
     - 1992 s on 8 cores (CI run of 2026-12-23), against the 30 minutes aimed at; the README
       says where the time goes.
   * - P6
     - The extracted pass (one device a finger) stalls CI, and Magic's merge gives it one
       mismatch draw.
     - high
     - The project's own extracted netlist with the fingers regrouped as in the schematic.
     - tools/regroup_fingers.py and its tests; signoff's pex check of that netlist.
     - Done: signoff accepts the regrouped netlist (core.toml pex); per-finger comparison run on an earlier drawing only (doc/design-notes.md).

Third stage: model, sequencer bench, flow
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - M1
     - The model's first cut settled with the pass's gain taken at the DAC's current (2.5 uA a
       step): 4.67 mA left 32 us after EN fell; and its default UGF (100 kHz) made code 0 settle
       in 52 us.
     - medium
     - The pass's gain at the set point, both directions; defaults from the typical corner's
       block figures.
     - Row logic_bench (the model's current checked at the end of every dwell); tests of the
       model in tests/test_model_bench.py.
     - Fixed: 0 failures.
   * - M2
     - A model fitted to the figure it is judged on would agree whatever the circuit does.
     - high
     - Parameters only from block simulations (idac, rnet, pass, ota) at the run's corner; full
       scale judged against the whole charger simulated in the same run.
     - Row model_agreement at every corner; the DAC fault moves the model's charge time.
     - Met: +0.10..+0.15 % at the four corners (CI run of 2026-12-23, extracted core).
   * - M3
     - A DAC unit lost from the netlist moves the transistors and the model alike, so the
       agreement row cannot see it.
     - medium
     - Own row model_charge: the model's 30 F charge time within the time that the full-scale
       limits give.
     - Fault tests/faults/dac_unit_missing.patch (64.3 min at tt against 57.1-63.2).
     - Caught (signoff/charger_own.toml).
   * - M4
     - The charger's DC operating points fail every homotopy and fall back to a 10 us transient,
       or land on a second solution: up to -0.76 % at code 0 and -0.7 % at code 1 (tt).
     - medium
     - Every operating point by a 50 us transient (ngspice's optran, set in the configurations),
       with no homotopy tried first; the datasheet's curves settle each point by transient.
     - The locked op-based rows and zero_scale; doc/design-notes.md.
     - Fixed: inl 0.00045 LSB and code 0 +0.086 % at tt, as the settled transients read; in CI
       inl 0.017 LSB and line_reg 0.015 % worst (0.091 LSB and 0.55 % before).
   * - M5
     - Simulating the flow's own netlist made each system run 72 % slower.
     - low
     - The system bench keeps the synthesised netlist.
     - doc/design-notes.md.
     - Decided.
   * - M6
     - Magic's full DRC on the flow's GDS reports 28 licon.8a errors.
     - medium
     - All 28 lie in the flow platform's copy of sky130_fd_sc_hd__clkdlybuf4s15_1 (the kit's own
       copy of the cell has none); flow/config.mk keeps that cell out.
     - A run of Magic's full DRC on build/flow's 6_final.gds (no row; the block's layout is not
       signed off here).
     - Fixed: 0 errors (`make flow`, then Magic, 2026-12-23); hold slack 0.1046 ns.

Second landing, runs outside CI
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - W1
     - The set and replica chains' links (single vias and thin risers, ~40 ohm each) were in no
       run; with them full scale read 10.60 mA at tt.
     - high
     - Via-rich met3 links marked as the kit's metal resistors (in the extraction and LVS); the
       rest of the wiring estimated from the drawn shapes by tools/wiring_estimate.py.
     - `make layout` prints the link sums; rows fs_current and replica on the extracted core;
       `make wiring-doubled` at tt and ss_cold.
     - Met: Rset's links 0.069 %, Rrep's 0.072 % of their chains at the kit's high values; the
       doubled run moves full scale 0.022 % and the replica 0.38 point (doc/design-notes.md).
       The estimated part inside the core (0.045 % of Rset) is printed, not simulated.
   * - W2
     - The pass rows' source bars (~0.8 ohm, fed at one end) degenerated the pass and not the
       replica, in no run.
     - high
     - A met4 PS sheet feeds every row's source bar every 30 um.
     - Row replica (16 samples, four corners); `make wiring-doubled`.
     - Met: replica error at code 15 +0.12 % at tt (was +1.82 %); row replica -2.22..+0.95 %
       in CI, -1.87..+0.44 % over 100 draws at ff_hot, code 0 (seed 4242).
   * - W3
     - The model's agreement could not fail: its full scale holds by construction, and its
       transistor reference missed the configurations' operating-point transient.
     - high
     - The model compared at code 0 and on the enable settling; boost, slew, ratios and guard
       levels from block simulations; whole-charger decks under the configuration's start-up file.
     - Own rows model_code0 (+-2 %) and model_settle (+-30 %), four corners; tests/test_model_bench.py.
     - Met: model_code0 +0.06..+0.22 %, model_settle -12.9..+9.0 % (CI run of 2026-12-24),
       after the model took the amplifier's slew at its turn-on inputs, its bias start-up and
       the boost's release delay from block simulations (doc/design-notes.md). The first CI
       run (2026-12-23) read model_settle +16..+60 %, not met.
   * - W4
     - Hand wiring differed between files and the datasheet.
     - medium
     - One generated wiring file, build/extracted/wiring.spice, included everywhere.
     - `make layout`; every bench that includes charger_analog or core_dc.
     - Done.
   * - W5
     - 50 mV of supply ripple gave 12.8 % peak-to-peak at code 0 and 1 MHz (1.9 % at code 15).
     - medium
     - The supply-side well switch eight times wider (VW follows the ripple); 29 pF from SET to
       VDD (Rset's corner well below 1 MHz).
     - Own rows ripple_code0, ripple_code15, ripple_average (tt, ss_cold).
     - Met: 4.11 % at code 0 and 0.61 % at code 15 worst, average moved 0.013 % (CI run of
       2026-12-23).
   * - W6
     - Every disable pushed +48..+54 % of code 0's current into the cell for ~11 ns.
     - low
     - Weak gate pull-ups: the pass's channel charge no longer leaves fast through its drain.
     - Own row disable_overshoot (codes 0 and 15, ss_cold and ff_hot); own row lost_off.
     - Met: +5.6 % worst; lost_off 4.0 us worst (CI run of 2026-12-23).
   * - W7
     - A measurement read an enable record cut short as settled.
     - medium
     - Record benches print their stop time; measure.py fails a shorter record.
     - tests/test_measure.py (enable, step and system records cut short; missing and garbled stop).
     - Fixed (pytest in CI).
   * - W8
     - Documents: stale curves and figures, no ratings or operating conditions, no disabled
       current, area or list of what remains to be drawn; ramp_discharge called out of reach
       without records; the licon.8a errors in no list.
     - low
     - Datasheet sections added; ramp_discharge carries three attempt records; M6 traced.
     - doc/datasheet.md; signoff/attempts/ramp_discharge; M6.
     - Done in part: the datasheet's curves were not regenerated in this landing.
   * - W9
     - `make` was silent for minutes and hid a failing log.
     - low
     - A line before each step with its runs and time, the failing log's tail, a verdict.
     - The Makefile's main target.
     - Done.
   * - W10
     - Overshoot after enable at sf_cold, code 0: up to 15.8 % in a few draws, a race between the
       boost's slew and its release.
     - high
     - The boost tapers with the detector current and ends by itself below every code's target;
       its release is latched.
     - Locked rows settle and overshoot; own row enable_overshoot_draws (64 draws, sf_cold, codes
       0 and 1, at most 5 %); 200-draw runs at sf_cold and ss_cold.
     - Met: no draw above 0.03 % in 800 design-run draws (doc/design-notes.md); 0.012 % worst
       of CI's 128; locked overshoot 0.017 % worst.
   * - W11
     - Code-0 settling had 0.06 us left at slow process, 85 C, 3.0 V, low-value resistors.
     - medium
     - Twice the amplifier's bias at codes 0 and 1.
     - Corner ss_hot_res_low with own rows settle_slow_loop, step_settle_slow_loop,
       step_overshoot_slow_loop (16 samples).
     - Met: settle 9.6 us and step 11.2 us worst (CI run of 2026-12-23).


Fourth stage: the second landing's open rows and CI time
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 25 15

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - N1
     - With EN low the charger drew 10.02 uA from VDD at ff_hot, over the project's 10 uA; the
       guard's VDD divider took 3.1 uA of it.
     - low
     - The divider's units four times longer, the same ratio (0.66 uA at 3.3 V).
     - Own row disabled_supply (tt, ff_hot, reference present and absent); the guard's own rows.
     - Met: 7.70 uA worst (CI run of 2026-12-24); lockout trip 2.14-2.27 V, release 2.45-2.60 V.
   * - N2
     - ngspice lost the breakpoints of the repeated PWL clock now and then and stepped over a
       whole 2 ns edge; with steps above 5 ns the kit flip-flops then missed counts (dwells of
       42-46 us at ss_cold and sf_cold).
     - medium
     - The clock written edge by edge (tools/clock_pwl.py), its corners forcing 100 ps steps
       through every edge; the whole-circuit run steps up to 50 ns between edges.
     - Rows function_tt and function; tests/test_clock_pwl.py.
     - Fixed: at the four corners the same figures as 5 ns steps to four digits (2026-12-24).
   * - N3
     - CI took 272 CPU-minutes, more than a 2-core machine finishes in two hours.
     - medium
     - Longer steps where the records read the same (INL 1 us, enable and step records 50 ns,
       own operating points 500 ns); each configuration's CPU time printed.
     - `make test`'s last lines; doc/design-notes.md.
     - Not met: 224 CPU-minutes on 8 cores, 242 and 7304 s on 2 cores (CI runs of 2026-12-24);
       see doc/design-notes.md.
   * - N4
     - Datasheet and README stated the reverse-current, step-excursion and code-0 figures under
       more conditions than their runs hold.
     - low
     - Conditions named; two failing cases written down.
     - doc/datasheet.md; README.md.
     - No bench runs the two failing cases.

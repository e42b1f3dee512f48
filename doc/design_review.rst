Design review
=============

The plan was reviewed before design work began, in readings that worked concrete cases
through it by hand and by arithmetic on the kit's data. A second reading of the plan
added two cases (C1 and C2). Reviews of the first whole circuit (D1 to D10) and of the
drawn core, the model, the flow and the datasheet (E1 to E8) followed. Each finding below names the run
or test that covers it in this project. Where the circuit moved away from the plan, the Design failures page says why.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ten sequencer flip-flops leak about 0.9 nA each at 1.32 V, and the kit's latch
       clock gate draws 13 nA from its clock pin at 1 MHz, so the logic alone breaks the
       20 nA power-down limit at ff, 70 C.
     - blocks pdown
     - The sequencer runs on a local supply behind a PMOS header that EN turns off.
       Always-on AND gates clamp its outputs, CLK enters through a NAND with EN, and the
       count stops through a plain gate.
     - pdown row, whole circuit with the logic at transistor level and CLK running
   * - R2
     - Opening the reference path in power-down while the bench still drives 10 nA drags
       IREF outside the rails.
     - blocks pdown
     - IREF flows into a cascoded NMOS reference diode that stays biased in every mode.
     - pdown row; the pdown bench prints ``iref_pin_v``
   * - R3
     - A reference line loaded by the whole unit array charges from 10 nA in 40 to
       54 us, so the servo starts late at ss, 0 C.
     - likely misses wakeup and startup
     - The unit array hangs on a reference that never discharges, branches are cut by
       series switches, and the PMOS lines are small and fed at 20 nA.
     - startup and wakeup rows
   * - R4
     - The supply table left out the feed branches, which took the total near 0.6 uA.
     - likely misses supply
     - Every branch is listed, one 20 nA feed makes the PMOS lines.
     - supply row
   * - R5
     - A boost sink on a live bias line pulls VB and VA toward VSS before the follower
       conducts.
     - costs wake-up margin
     - BOOST_BIAS turns the 2 uA sink on at cycle 32 only.
     - wakeup row at both offsets; the sequencer bench and the mixed-signal bench
       (mixed_bench row, sequencer RTL driving the model) check the windows
   * - R6
     - With the gate line referred to VB the stack's current is
       I_F (1 - exp(-(VA - VB)/U_T)), giving about -36 dB of second harmonic at 100 mVpp.
     - misses the THD stretch row
     - The figure is measured first. Three buffers that copy the stack's middle node onto
       the replica's source were built and measured on the schematic, and VB was kept
       (Design failures, "Gate reference for distortion").
     - thd stretch row and ``baseline_shift_mv``
   * - R7
     - A replica sized by W/L does not give K = 76, because the narrow-width terms move
       V_th by about 100 mV between 0.15 and 11 um.
     - likely misses fc_nominal
     - The replica is 76 fingers of exactly the stack device.
     - fc_nominal and fc_steps rows; the model bench prints the fitted K at every corner
       and code (83.6 at tt at the middle code, 81.8 to 88.1 over the codes)
   * - R8
     - At ff, 70 C the replica diode's V_DS falls to 2 to 6 mV at 13 pA a device,
       whatever its length, so it is not saturated.
     - costs fc_ratio
     - A source follower from the replica's drain drives the gate line, which puts one
       V_GS between drain and gate.
     - fc_ratio row at ff_hot; the ac bench prints ``replica_vds_lowest_v`` and
       ``feed_headroom_highest_v``
   * - C1
     - At the lowest code and 70 C, 1 pA of leakage into VA holds it about 8 mV off VB
       for good. A 120 us transient cannot see that drift.
     - misses the 2 mV wake-up band after the bench ends
     - Leakage into VA is budgeted at 0.2 pA at 70 C, and the operating point is checked.
     - va_rest row (project's own): abs(VA - VB) at the operating point, lowest code,
       at most 2 mV at every corner
   * - C2
     - If the servo never starts, VA and VB sink to VSS together and a settle measure
       that compares VA with VB alone still passes. A flat dead supply current passes
       the start-up measure too.
     - a dead servo passes two rows
     - Both measures fail unless VB ends within 15 mV of VCM.
     - wakeup and startup benches (``--final-ref`` of the settle measure, and the
       start-up post script); tests in tests/test_settle.py

Review of the first whole circuit
---------------------------------

The first whole circuit was read again, netlists, benches and a clean-clone CI run,
and ten cases came out (D1 to D10). Most misses at ff_hot shared one cause: at ff,
70 C an lv NMOS near V_GS = 0 conducts about as much as a unit. The figures below are
from ``signoff sim`` runs of each bench on the schematic at tt, ss_cold and ff_hot on
2026-12-25. The same rows on the extracted core, from the CI run of 2026-12-25 on commit
b153b29, stand beside them in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The reference cascode was a diode on top of the unit diode, so every unit ran
       high by 1 / (1 - exp(-V(IREF)/U_T)), 46% at ff, 70 C with V(IREF) at 34 mV, and
       each off branch switch leaked 0.27 nA into the mirror.
     - blocked fc_ratio at ff_hot
     - Units and cascodes are strings of two w=0.15u l=10u devices, which hold V(IREF)
       at 88 mV at ff_hot. An off branch draws its unit current from a dump line, so its
       switch into the mirror sits at a negative V_GS. The ac bench now gives 1.09 to
       70.1 nA for the five codes at ff_hot and fc_ratio 54.5 there (59.3 at tt).
     - fc_ratio and fc_mid at every corner; the ac bench prints ``v_iref_mv`` and
       ``i_code0_na`` to ``i_code4_na``; the splitter's own bench
       (``benches/splitter_op.sp``) in the range crossings
   * - D2
     - At the highest code each stack device carried 0.84 nA at l=10u, an inversion
       coefficient near 0.1, and code 4 read 56.2 Hz at tt.
     - cost fc_ratio margin
     - Stack devices and replica fingers are l=5u, which halves the inversion
       coefficient. Code 4 reads 54.6 Hz at tt with the new splitter, and the worst
       code error at tt is 14.6%.
     - fc_ratio and fc_nominal rows
   * - D3
     - With EN low, five paths were held off only by an NMOS at V_GS = 0, and pdown read
       101.5 nA at ff_hot.
     - blocked pdown at ff_hot
     - The follower has a PMOS drain header, the OTA's mirror is pulled up and its
       cascode cut, the cascode lines and branch cascodes have EN switches. The pdown
       bench gives 10.9 nA at ff_hot (logic 2.9, pseudo-resistor 5.1, splitter 1.5, OTA
       0.9, follower 0.4 nA) and 0.67 nA at tt.
     - pdown row at every corner, on the extracted core; the pdown bench prints the
       logic's and the core's current, and the pdown_blocks bench each core block's
       current from the blocks' schematics (the extracted core has one VDD): 1.51, 5.14,
       0.90 and 0.41 nA at ff_hot (signoff sim, 2026-12-25)
   * - D4
     - Three of six wake-up runs stopped with 'timestep too small'.
     - blocked wakeup
     - The sequencer's own deck reproduced the stop at a clock edge with the logic alone,
       so the cause is the transistor-level flip-flops under a 50 ns step cap. A run with
       strict tolerances traced IREF through the ss_cold failure at 10.04 us and found it
       moving only 12 mV in 0.6 us, so the reference line does not jump there and the
       case's guess is wrong for this circuit. The benches now carry a step grid of
       breakpoints around each clock edge, and abstol is 1e-14, below VA's 0.2 pA
       leakage budget, with trtol=1. All six runs settle: 70.35 us at tt, 70.46 us at
       ss_cold and 69.11 us at ff_hot, at both offsets.
     - wakeup row, six runs; the Design failures page, "Solver stalls at clock edges"
   * - D5
     - VB peaked 95 mV above VA 0.6 us after BOOST_BIAS fell together with BOOST, and the
       release step sat outside the 2 mV band.
     - cost wakeup margin
     - Ending BOOST_BIAS at cycle 48 was tried and was worse: VB rang with a 12 us period
       and VA stayed 7.8 mV off after release. The window stays at cycles 32 to 63. The
       release step (about 96 mV on VB) settles in 6 us on VB's own small capacitance, and
       the runs settle 30 us inside the limit.
     - wakeup row at both offsets
   * - D6
     - The OTA's fold sinks had only 50 to 80 mV of V_DS at ff, 70 C, the gain fell to
       about 120 and the offset reached 18.0 mV at ff_hot.
     - blocked offset at ff_hot
     - A weak cascode-bias diode (VNBC) holds the fold nodes near 0.18 V at ff, 70 C and
       0.33 V at ss, 0 C, and the sinks are 20 strings of two fingers, 40 um2 a side.
       The offset row (30 samples, mean plus three sigma) reads 4.3 mV at tt, 4.7 mV at
       ss_cold and 4.9 mV at ff_hot.
     - offset row at every corner
   * - D7
     - The gate loop (IG, follower, gate line, replica) had about 23 deg of margin at
       the highest code, and nothing measured it.
     - threatened wakeup and code changes
     - The gate follower runs at about 40 nA from three bias fingers. The gateloop bench
       breaks the loop at the replica's gate and gives at least 60.4 deg at tt, 64.8 deg
       at ss_cold and 62.5 deg at ff_hot over the lowest code, the highest code, BOOST
       alone and BOOST with BOOST_BIAS.
     - project rows gate_pm_low, gate_pm_high, gate_pm_boost and gate_pm_boost_alone
       (at least 45 deg, every corner)
   * - D8
     - The servo bench never measured cycles 0 to 31, where BOOST runs alone and the
       follower drives 20.6 pF through the switch.
     - servo_pm could pass while the loop failed
     - The boost run measures BOOST alone and BOOST with BOOST_BIAS under their own
       names. BOOST alone gave 45 deg at tt, so a small sink (about 130 nA) now loads the
       follower while BOOST is high. BOOST alone reads 59.8 deg at tt, 67.1 at ss_cold
       and 62.4 at ff_hot.
     - servo_pm row (``pm_boost_deg`` and ``pm_boost_bias_deg``)
   * - D9
     - Each whole-circuit transient took 20 to 23 minutes on one core.
     - threatened the CI budget
     - The step grid lets the step grow to 200 ns between clock edges, and the wake-up
       run ends at 132 us and the supply run at 125 us. A wake-up run at tt took 376 s on
       one core with two short runs beside it, on the schematic. With the core extracted
       (675 device instances, one a finger), the CI run of 2026-12-25 on commit 1a3fcd1
       took 1534 s in all on 8 cores, under the 30-minute aim, but each of its seven
       whole-circuit runs took 1126 to 1204 s side by side, and 1036 to 1186 s in the CI
       run on commit edc2745, against 300 s, so the
       per-run part of this case is still open (see the Design failures page,
       "Whole-circuit run time").
     - CI time in the README; the project's pending row whole_circuit_time
   * - D10
     - Two devices lay outside the lv model's range (xppc at l=20u, the boost sink at
       21 um fingers).
     - model used outside its fit
     - xppc is two l=10u devices in series and the boost sink has seven 10 um fingers.
     - tests/test_model_range.py reads every lv device of the cells
   * - E1
     - The wake-up figure judged only VA - VB and VB's level, so a sequencer that stopped
       counting, with BOOST stuck high, would have read as a fast wake-up. The gate-level
       sequencer's 64 and 96 cycles were checked at no corner in CI.
     - the wake-up row could not see a dead sequencer
     - Every wake-up run writes CLK, BOOST and READY, and its figure counts only when
       BOOST lasts 64 cycles and READY rises 96 cycles after the first counted edge,
       within one cycle. The sequencer's transistor bench runs at every corner, with a
       planted slip in the gate netlist's SPICE wrapper (BOOST and BOOST_BIAS swapped).
     - project rows wakeup_boost_cycles and wakeup_ready_cycles (every wake-up run),
       seq_boost_cycles, seq_ready_cycles, seq_bias_start_cycles and seq_bias_end_cycles
       (seq_tran, every corner); fault boost_ports_swapped
   * - E2
     - With EN high while VDD ramps, RST = NAND(VDDL, EN) never asserted and the
       flip-flops kept their power-up states.
     - READY over a dead output after some power-ups
     - A latch on VDDL holds the reset until VDDL passes 0.68 to 0.82 V, whatever EN
       does. The datasheet gives the power-up rule.
     - project rows powerup_boost_cycles and powerup_ready_cycles (powerup bench, 100 us
       ramp from the worst flip-flop state, every corner)
   * - E3
     - The model's K was fitted at the middle code, where the model row judges it, and
       the wiring was a typed constant.
     - the model row could not fail where it was judged
     - K is a law of the code current fitted at codes 0, 1, 3 and 4, and the wiring on
       OUT is read from the netlists. The f_c budget names each term as fitted or
       predicted.
     - model row; project rows model_code0 to model_code4 and model_fc_ratio (at most 5 %,
       every corner)
   * - E4
     - fc_ratio carries one unit's mismatch, and 100 samples at ff_hot gave mean - 3 sigma
       of 48.9.
     - fc_ratio yield about 99 %
     - Units, reference units and feed units at four times the area (w=0.6u). The core
       grew to 10056 um2.
     - ``make mismatch``, the Mismatch page (100 samples at each of tt, ss_cold and ff_hot)
   * - E5
     - The seven whole-circuit transients took 950 to 1070 s each on 8 cores, over half of
       sign-off's 30 minutes a run.
     - threatened every landing on a 2-core machine
     - A DC operating point with VA held at its offset, EN at 2 us, two breakpoints ahead
       of each clock edge instead of 24 a cycle, and trtol 3 once the header is up. KLU
       gave 5.5 % and was not taken.
     - run times and CI times on 8 and 2 cores in the README; Design failures page,
       "Whole-circuit run time with the core extracted"
   * - E6
     - VA falls toward VSS in power-down, in about 20 ms at ff_hot by the review's estimate,
       and no wake-up case started from VSS.
     - a patch wakes from VA near VSS
     - The wake-up bench sets VA at the operating point, so one deck covers +-200 mV and
       VA at VSS. The drift bench measures VA's leakage in power-down, and the datasheet
       gives the drift at each corner.
     - project row wakeup_vss (every corner); drift bench
   * - E7
     - The THD bench drove a fixed 77 Hz, the wake-up step set VA about 197 mV off, the
       pdown bench copied the top cell by hand, and the datasheet gave two IREF voltages.
     - figures at the wrong condition
     - THD is driven at ten times the corner's measured f_c, VA is set exactly by ``.ic``,
       a test holds the pdown bench's copy to the top cell, and the datasheet gives one
       IREF figure.
     - thd stretch row; wakeup rows (``va_start``); tests/test_pdown_copy.py; datasheet
   * - E8
     - The power-up rule let a wake-up start before 10 nA charged the reference line,
       leaving VA off VB after READY at ss_cold.
     - output off for seconds
     - EN low 2 ms after VDD is in range (arithmetic).
     - datasheet, Modes; no bench

Review of the fast-restore plan
-------------------------------

The plan for the fast restore was reviewed before design, and five cases came out (G1 to
G5). The rows named below are project rows in signoff/hpf.toml, and their figures are in
the README's table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A comparator gate on VA leaks into VA's rest budget: an lv gate of 0.25 um2 leaks
       0.18 to 0.66 pA biased and up to 32 pA unbiased at ff, 70 C, against about 0.07 pA
       that the lowest code leaves.
     - blocks va_rest and offset
     - Both pairs are thick-oxide PMOS devices, which carry no gate current in the kit's
       model, so the comparator senses VA itself and needs no coupled node. Every inner
       node is pulled to a rail while the enable is low.
     - restore_gate_va (enabled, disabled and power-down, every corner); va_rest and offset
       with the comparator on, va_rest_fr_low and offset_fr_low with it off
   * - G2
     - The window ignored the stack's rectification: a 100 mVpp sine at ten times f_c puts
       49 mV across the stack and shifts the baseline by about 20 mV.
     - false restores on in-band signals
     - Trips near +125 and -115 mV at tt, set by finger ratios in weak inversion, with
       4 to 6 mV of hysteresis.
     - trip_pos and trip_neg (mean +- 3 sigma of 30 samples, every corner); restore_need
       on the thd bench, which with trip_pos bounds the false-restore margin; the
       false-restore record on the model
   * - G3
     - With the clock running only while OUTW is high, no edge samples OUTW low, so two
       short excursions add up to four samples; an OUTW edge late in CLK's high phase
       sends runts to every flop.
     - restores on glitches; clock runts
     - OUTW, qualified by FR, requests the clock through a latch that passes the request
       only while CLK is low. The sequencer samples OUTW through two flops and holds its
       request until a low sample has cleared the count. A restore runs to its end.
     - the sequencer's self-checking bench (entry, four samples, a low sample clearing the
       count, two short excursions, repeat, READY low, FR low, FR and EN falling
       mid-restore, no gated edge off a CLK edge); restore_boost_cycles,
       restore_ready_cycles, restore_detect_cycles
   * - G4
     - A wake-up run continued through a step and 150 us would pass sign-off's 30 minutes
       a run, and the false-restore case needs about 0.5 s of circuit time.
     - breaks CI
     - The restore rows have runs of their own, 82 us long, which start in Run with the
       sequencer's flops set at the operating point. The false-restore case runs on the
       Verilog-A model.
     - restore rows; ``make records``; a test holds the presets to the gate netlist
   * - G5
     - An unbiased comparator leaves OUTW undefined, and if it drifts high the clock runs
       in Run; power-down has about 9 nA left at ff_hot.
     - supply with FR low; pdown
     - The comparator sits on the sequencer's switched supply, so it has none in
       power-down. Its bias is cut at the foot, where the bias string sits at a negative
       V_GS, and OUTW is clamped low by the inverted enable.
     - supply (FR low) and supply_fr_high at tt; pdown (FR high) and pdown_fr_low at every
       corner; restore_idd; seq_run_clock and restore_after_clock

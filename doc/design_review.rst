Design review
=============

The plan was reviewed before design work began, in readings that worked concrete cases
through it by hand and by arithmetic on the kit's data. A second reading of the plan
added two cases (C1 and C2). Each finding below names the run or test that covers it
in this project. Where the circuit moved away from the plan, doc/failures.rst says why.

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
     - wakeup row at both offsets; the sequencer bench checks the windows
   * - R6
     - With the gate line referred to VB the stack's current is
       I_F (1 - exp(-(VA - VB)/U_T)), giving about -36 dB of second harmonic at 100 mVpp.
     - misses the THD stretch row
     - The figure is measured first. Referring the gate line to the stack's middle node
       is decided on that measurement before the core is drawn.
     - thd stretch row and ``baseline_shift_mv``
   * - R7
     - A replica sized by W/L does not give K = 76, because the narrow-width terms move
       V_th by about 100 mV between 0.15 and 11 um.
     - likely misses fc_nominal
     - The replica is 76 fingers of exactly the stack device.
     - fc_nominal and fc_steps rows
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

ranged-cutoff-highpass datasheet
================================

The IP is a first-order AC-coupling high-pass for a duty-cycled ECG and EMG front end
on IHP SG13G2. The input cap Cin (20 pF cap_cmim, bottom plate on IN) couples IN to the
output VA. Four series sg13_lv_nmos devices (w=0.15u l=5u) run in weak inversion
between VA and the far node VB. Each device conducts I_F = I_code / K forward, where
I_code is the code current and K is nominally 76, the finger count of the replica, so the
stack's small-signal resistance is R = 4 K U_T / I_code, about 7.8 GOhm at 1 nA and 27 C.
With C_total = Cin + 200 fF load + wiring, f_c = 1 / (2 pi R C_total).

A servo made of a PMOS-input folded-cascode OTA and an NMOS source follower holds VB
at VCM. The replica's drain is fed by a PMOS 1:1 mirror, and an NMOS follower from that
drain drives the gate line of the stack, so the replica stays saturated where a plain
diode would not (see the Design failures page, "Replica diode not saturated at ff, 70 C").
A small sequencer clocked at 1 MHz runs the wake-up, in which a boost switch of about
80 kOhm ties VA to VB, so the output is usable about 70 us after EN rises.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - one supply for analog and logic
   * - IN
     - input
     - around VCM
     - filter input, bottom plate of Cin
   * - OUT
     - output
     - VA
     - filter output, loaded by 200 fF
   * - VCM
     - input
     - 0.35 V
     - servo reference, gate load only
   * - IREF
     - input
     - 10 nA
     - sourced into the pin, returns to VSS in every mode (pin at 0.278 V, tt)
   * - EN
     - input
     - logic
     - high runs the IP, low powers it down
   * - CLK
     - input
     - 1 MHz
     - sequencer clock, may run in power-down
   * - CTRL[2:0]
     - input
     - logic
     - code 0 to 4, codes 5 to 7 act as 4
   * - FR
     - input
     - logic
     - fast restore enable, static; low leaves the IP as without the restore
   * - READY
     - output
     - logic
     - high from cycle 96 after EN rises, low during a restore

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Cycles after EN rises
     - BOOST
     - BOOST_BIAS
     - BR[4:1]
     - VA
   * - Power-down
     - EN low
     - 0
     - 0
     - 0000
     - isolated, held by Cin
   * - Boost
     - 0 to 31
     - 1
     - 0
     - 1111
     - tied to VB through the switch while the servo starts
   * - Boost with bias
     - 32 to 63
     - 1
     - 1
     - 1111
     - pulled to VCM by a stiff VB
   * - Settle
     - 64 to 95
     - 0
     - 0
     - code
     - held by the pseudo-resistor
   * - Run
     - 96 on, READY high
     - 0
     - 0
     - code
     - filter output
   * - Restore pull
     - 0 to 31 after a restore starts
     - 1
     - 1
     - code
     - pulled to VB through the switch
   * - Restore settle
     - 32 to 63 after a restore starts
     - 0
     - 0
     - code
     - held by the pseudo-resistor, READY low

BOOST, BOOST_BIAS and BR are internal to the IP. In power-down the supply current is
below 20 nA at every corner with CLK running. VA keeps the charge of Cin only for a
while, because the stack and the boost switch leak toward VSS with VB near VSS. The
table gives the drift from VCM and the time for VA to fall from VCM to 50 mV, from the
drift bench (signoff sim, 2026-12-25, commit c3f53cd), which holds VA with a source and
reads its current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance on VA
     - Drift at VCM
     - Drift at 50 mV
     - VCM to 50 mV
   * - tt
     - 20.3 pF
     - 2.24 mV/ms
     - 1.80 mV/ms
     - 141 ms
   * - ss_cold
     - 22.3 pF
     - 0.030 mV/ms
     - 0.024 mV/ms
     - 10.6 s
   * - ff_hot
     - 18.3 pF
     - 135 mV/ms
     - 103 mV/ms
     - 2.3 ms

A wake-up therefore starts from wherever the input and the leakage have left VA. The
wake-up rows cover VA 200 mV above and below VCM and VA at VSS at every corner.

At power-up EN must be low while VDD ramps and stay low after VDD is within its range
until the 10 nA reference has charged the reference line: IREF and VN, the gates of the
unit array, its cascodes and the reference diodes. Hold EN low for at least 2 ms after VDD
is within its range and 10 nA flows into IREF, and 45 us longer for each pF that the board
puts on the IREF pin. In power-down nothing but the 10 nA charges the line, and it stays
charged there, so a wake-up from a settled power-down needs no wait.

The wait is arithmetic, not a run. By the splitter's netlist the line carries 1410 um2 of
lv NMOS gate (282 um2 on IREF and 1128 um2 on VN). By the kit's model cards that is at
most 20.9 pF at the ss oxide's 14.8 fF/um2, with about 0.2 pF of overlap and fringe, and
at most the drawn core's whole 1.93 pF of extracted wiring (CI run of 2026-12-26 on commit
8c61518): 23.0 pF in all. Charging it to V(IREF) at ss_cold, 0.448 V (Results section),
which VN stays below, takes at most 1.03 ms from 10 nA (0.66 ms at tt and 0.23 ms at
ff_hot). A gate in weak inversion holds well below its oxide capacitance, so this bounds
the charge from above. Near the end the reference diodes take over the current. Taking the
slope factor n as 1.5, above the model card's 1.15, the stack of two gives n U_T (1 + n),
88 mV of V(IREF) for each e-fold of current at 0 C, so the line's last time constant is at
most 23 pF times 88 mV over 10 nA, 0.20 ms, and the second millisecond of the wait is
about five of them.

A wake-up started earlier, with EN tied high through a fast VDD ramp or raised just after
it, leaves VA off VB after READY at ss_cold, outside the 2 mV band. No bench of the
project starts a wake-up with the line still charging; this was seen in runs of the whole
circuit from every node at 0 V made outside the project's benches, whose folders are not
kept. VNB, which sets the servo's sinks and the 2 uA boost sink, follows the line, so at
the end of the boost VB is not yet held at VCM and VA is left where VB was. At the lowest
code the stack's time constant is about 0.18 s (1 / (2 pi f_c), with f_c near 0.9 Hz at
ss_cold in the Results section), so the output stays off for up to seconds.

In a supply ramp a supply detector on the sequencer's switched supply holds the sequencer
in reset until that supply passes 0.68 to 0.82 V, whatever the level of EN, and the
sequencer's count starts at the first clock edge after the release. In the powerup bench,
which runs the sequencer alone through a 100 us ramp to 1.2 V with EN tied high, the reset
releases at 0.76, 0.82 and 0.68 V of the switched supply, 63.9, 76.8 and 51.7 us into the
ramp, at tt, ss_cold and ff_hot, and BOOST lasts 64 cycles with READY at cycle 96. These
are the sequencer's lines only, not a settled output. On a wake-up from power-down the
reset releases 50, 94 and 64 ns after EN at tt, ss_cold and ff_hot. These figures come
from the powerup and seq_tran benches in the CI run of 2026-12-25 on commit c3f53cd.

Codes
-----

.. list-table::
   :header-rows: 1

   * - CTRL
     - BR[4:1]
     - Units
     - Nominal f_c
   * - 0
     - 0000
     - 1
     - 1 Hz
   * - 1
     - 0001
     - 3
     - 3 Hz
   * - 2
     - 0011
     - 8
     - 8 Hz
   * - 3
     - 0111
     - 24
     - 24 Hz
   * - 4 to 7
     - 1111
     - 64
     - 64 Hz

A code change after READY takes effect without the clock and needs no new wake-up. The
filter then settles with the new code's time constant.

Wake-up
-------

When EN rises, the header powers the sequencer and the PMOS bias lines charge. At the
first clock edge BOOST closes the 80 kOhm switch across the stack with every branch on,
so the gate line charges with 64 nA. From cycle 32 BOOST_BIAS adds about 2 uA of sink on
VB, which pulls VA to VCM through the switch. At cycle 64 both fall and the branches
take the code. VB steps up by about 0.1 V when the extra sink lets go, and VA - VB is
back within 2 mV 5 to 6 us later. READY rises at cycle 96, and the same gate that raises
it stops the clock.

.. figure:: wakeup.png

   Wake-up at the lowest code with VA set 0.2 V above and below VCM before EN. Top: the
   sequencer's outputs, drawn from its cycle counts. Middle: VA and VB at tt. Bottom:
   VA - VB at every corner, with the 2 mV band. Transistors with the extracted core, from
   the wakeup bench's data of the CI run of 2026-12-26 on commit 8c61518.

Fast restore
------------

An electrode step moves VA by up to several hundred millivolts. At the lowest code the
stack then brings VA back in seconds (2.4 s for +300 mV and 0.45 s for -300 mV on the
model, Model records page), which would cost a duty-cycled patch its whole burst. With
FR high the IP restores by itself. A window comparator on the sequencer's switched
supply flags OUTW while VA - VB lies outside its window, and the sequencer samples the
flag through two flops on its gated clock. Four high samples in a row start a restore:
the sequencer sets its count back to 32 and drops READY, so BOOST and BOOST_BIAS pull VA
to VB through the switch for 32 cycles and the filter settles for 32 more, while the
branches keep the code. READY returns 64 cycles after the restore starts, and a restore
that finds VA still outside the window (an open electrode, say) starts again after
another four samples. Once started a restore runs to its end whatever FR does; EN
falling resets it with the rest of the logic.

The clock reaches the sequencer only while it has work. In Run with FR high, a latch in
front of the always-on clock gate passes the sequencer's clock request while CLK is low,
so an asynchronous OUTW edge never cuts a clock pulse short. The request stays up from
OUTW's first high sample until a low sample has cleared the count, so two short
excursions far apart never add up to a restore. With FR low the comparator's bias is cut
at its foot, OUTW is clamped low and the IP behaves as without the restore.

The comparator needs 40 to 80 us after EN (or FR) rises before OUTW is valid, as its
tails charge its sources from VSS. After a wake-up with FR high it is ready long before
READY; after FR rises in Run a step within that time is not flagged.

.. figure:: restore.png

   Restore after a +300 mV and a -300 mV electrode step at the lowest code. Top: OUTW,
   BOOST, BOOST_BIAS and READY in the +300 mV run at tt. Middle: VA and VB at tt.
   Bottom: VA - VB at tt and ss_cold with the 2 mV band (the ff_hot runs stop in the
   solver). The first two microseconds are the bench's start, where FR rises and the
   comparator's sources are let go. Transistors with the extracted core, from the
   restore bench's data of the CI run of 2026-12-26 on commit 8c61518.

The comparator's trip points come from the restore_trip bench (the comparator alone, VB
at VCM, VNB from a bias finger): the nominal run, and mean +- 3 sigma of 30 mismatch
samples. The margin is the lowest positive trip less what a 100 mVpp sine at ten times
f_c puts across the stack (49 mV), less the thd bench's baseline shift and less the 2 mV
that VA may sit off VB at rest. The flag delay is OUTW's response to an ideal +300 or
-300 mV step of VA in the same bench, and the current off is the comparator's VDDL current
with its enable FRE low. Figures from the CI run of 2026-12-26 on commit 8c61518.

.. list-table::
   :header-rows: 1

   * - Corner
     - Positive trip, nominal / -3 sigma / +3 sigma
     - Negative trip, nominal / -3 sigma / +3 sigma
     - Hysteresis, positive / negative
     - Flag delay, +-300 mV step
     - Current on / off
     - False-restore margin
   * - tt
     - +122.8 / +113.9 / +130.7 mV
     - -113.8 / -123.1 / -105.5 mV
     - 4.5 / 5.5 mV
     - 41 / 43 ns
     - 9.0 nA / 0.8 pA
     - 43.5 mV
   * - ss_cold
     - +111.3 / +102.7 / +119.3 mV
     - -103.3 / -112.6 / -95.1 mV
     - 3.5 / 5.0 mV
     - 35 / 38 ns
     - 7.9 nA / 0.07 pA
     - 31.3 mV
   * - ff_hot
     - +145.8 / +136.8 / +154.6 mV
     - -135.3 / -145.3 / -126.9 mV
     - 4.5 / 6.0 mV
     - 57 / 58 ns
     - 12.4 nA / 25 pA
     - 67.7 mV

The gate current that the comparator draws from VA is below 1e-5 pA in every state (the
kit's thick-oxide model has none; the figure is numerical residue).

A restore at the lowest code, from the restore bench, with the step on IN at 2.2 us:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step to BOOST
     - BOOST / READY low
     - VA within 2 mV of VB for good, +300 / -300 mV
   * - tt
     - 5.30 cycles
     - 32 / 64 cycles
     - 42.2 / 42.2 us
   * - ss_cold
     - 5.30 cycles
     - 32 / 64 cycles
     - 42.4 / 42.4 us
   * - ff_hot
     - no figure
     - no figure
     - no figure

At ff_hot the restore runs stop in the solver and give no figure; the rows stay open (see
the Design failures page, "Restore bench at ff_hot"). The mixed-signal bench, with the
model's comparator, restores at every corner in 39.5 us from the step (same CI run), and
the model's records give 44 us with a step that takes 10 us to rise (Model records page,
``make records`` on commit 58754fb).

Results
-------

Each cell gives the schematic, extracted and model figures, in that order. The schematic
figures come from the CI run of 2026-12-25 on commit 60b7b3f, before the core was drawn.
The extracted and model figures come from the CI run of 2026-12-25 on commit b153b29, in
which every bench simulates the core's extracted netlist (C-only) with the boost switch
and the sequencer as schematics, and the model and mixed benches fit the model's card at
each corner from the same netlists. The CI run on commit edc2745 gave the same figures. A dash marks a figure that the model does not make.
Since then the splitter's units grew to four times their area, the sequencer got its
supply detector, and the fast restore came in with its comparator, latch and larger
sequencer. The README's results table gives every row from the CI run of 2026-12-26 on
commit 8c61518, which includes all of these, and the new rows (wake-up from VSS, the
sequencer's windows, the power-up and the fast restore). Corners are
tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C,
passives bcs).

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 18 18

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - f_c ratio, highest to lowest code
     - at least 50
     - 59.3 / 59.3 / 63.9
     - 58.4 / 58.4 / 62.7
     - 54.5 / 54.8 / 61.1
   * - middle-code f_c over its tt value
     - 0.5 to 2
     - 1.00 / 1.00 / 1.00
     - 0.95 / 0.95 / 0.95
     - 1.14 / 1.14 / 1.14
   * - model f_c against transistors, middle code
     - at most 10 %
     - - / - / 0.08 %
     - - / - / 0.08 %
     - - / - / 0.11 %
   * - f_c error against 1, 3, 8, 24, 64 Hz, worst code
     - at most 20 % (tt)
     - 14.6 / 14.6 / 10.2 %
     -
     -
   * - smallest step between codes
     - at least 1.5
     - 2.58 / 2.58 / 2.66
     - 2.54 / 2.54 / 2.62
     - 2.57 / 2.57 / 2.65
   * - passband at 10 f_c, worst code, 200 fF (no comparator then; FR high now, below)
     - at least -1 dB
     - -0.17 / -0.17 / -
     - -0.16 / -0.16 / -
     - -0.19 / -0.19 / -
   * - wake-up from EN, lowest code, worse of VA 0.2 V high or low
     - at most 100 us
     - 70.35 / 70.52 / 66.55 us
     - 70.46 / 70.52 / 66.54 us
     - 69.11 / 69.27 / 66.58 us
   * - offset, mean plus 3 sigma, 30 samples, middle code
     - at most 15 mV
     - 4.29 / 4.82 / - mV
     - 4.71 / 4.53 / - mV
     - 4.93 / 6.01 / - mV
   * - supply current, highest code after READY
     - at most 0.6 uA (tt)
     - 0.536 / 0.537 / - uA
     -
     -
   * - power-down, CLK running
     - at most 20 nA
     - 0.67 / 0.67 / - nA
     - 0.19 / 0.09 / - nA
     - 10.86 / 10.77 / - nA
   * - servo phase margin, worst of run, BOOST alone and boost
     - at least 45 deg
     - 59.8 / 58.7 / - deg
     - 67.1 / 64.6 / - deg
     - 62.4 / 61.4 / - deg
   * - start-up, I(VDD) within 5 %
     - at most 30 us
     - 12.0 / 13.6 / - us
     - 18.3 / 24.9 / - us
     - 10.6 / 18.4 / - us
   * - VA at rest against VB, lowest code
     - at most 2 mV
     - 0.027 / 0.028 / - mV
     - 0.014 / 0.019 / - mV
     - 1.43 / 1.43 / - mV
   * - gate-loop phase margin, worst state
     - at least 45 deg
     - 60.4 / 54.5 / - deg
     - 64.8 / 59.0 / - deg
     - 62.5 / 57.3 / - deg
   * - THD at 10 f_c, 100 mVpp, middle code (stretch)
     - at most -40 dB
     - -37.0 / -37.0 / -37.3 dB
     - -37.2 / -37.2 / - dB
     - -36.3 / -36.3 / - dB
   * - output noise, 1 Hz to 10 kHz, from .noise (stretch)
     - at most 60 uVrms
     - 20.0 / 20.0 / - uVrms
     - 18.2 / 18.2 / - uVrms
     - 25.0 / 25.0 / - uVrms

The passband row predates the comparator. The ac bench now runs with FR high, and in the
README's table (CI run of 2026-12-26 on commit 8c61518) the extracted core's worst code
gives -0.19, -0.17 and -0.20 dB at tt, ss_cold and ff_hot. That figure holds for FR high
only. By the comparator's netlist, with FR low its sources and wells are pulled to VSS, so
the 80 um2 of the high pair's VA fingers, which ride with VA while FR is high, load it to
ground: with the low pair's 4 um2, 0.42 pF at the thick oxide's 5.0 fF/um2, and a little
overlap. The loss at ten times f_c is then larger. No bench measures it; by arithmetic,
0.45 pF against the 18 pF of Cin at bcs costs about 0.2 dB more, well inside the limit.

The model's wake-up is the mixed-signal bench's time for VA to settle within 2 mV of VB
for good, measured from EN as the wakeup bench does on the transistors. Its THD at tt
comes from the Model records page (``make records`` on commit 7386750). The sequencer's
own bench passes every check with no unknown output after reset, and the mixed-signal
bench, in which the sequencer's RTL in Icarus drives the model, finds no failure at any
corner: BOOST stays high for 64 cycles, BOOST_BIAS for the last 32 of them, READY rises
at cycle 96, and VA stays within 0.1 mV of VB at every code after READY.

.. list-table:: Corner frequency by code, extracted / model
   :header-rows: 1

   * - Corner
     - code 0
     - code 1
     - code 2
     - code 3
     - code 4
   * - tt
     - 0.92 / 0.90 Hz
     - 2.73 / 2.70 Hz
     - 7.19 / 7.19 Hz
     - 21.2 / 21.6 Hz
     - 54.7 / 57.5 Hz
   * - ss_cold
     - 0.88 / 0.86 Hz
     - 2.60 / 2.57 Hz
     - 6.86 / 6.85 Hz
     - 20.1 / 20.5 Hz
     - 51.1 / 53.8 Hz
   * - ff_hot
     - 1.12 / 1.07 Hz
     - 3.13 / 3.09 Hz
     - 8.18 / 8.19 Hz
     - 24.0 / 24.5 Hz
     - 61.5 / 65.2 Hz

In that run the model took one K, fitted at the middle code, so it read up to 6 % high at
code 4 and up to 5 % low at code 0, while K from the block runs went from 81.8 at code 0 to
88.1 at code 4 at tt. The card now carries K as a law of the code current, and the section
"Behavioural model" gives the model against the transistors at every code. The code currents are 0.99, 2.98, 7.94, 23.8 and 63.5 nA at tt in that run. V(IREF) is 278, 448 and 92 mV at tt, ss_cold and ff_hot, alike in power-down and running (ac and pdown benches, CI run of 2026-12-25 on commit c3f53cd, with the larger units).

THD misses its -40 dB stretch aim because the stack conducts I_F (1 - exp(-(VA - VB)/U_T)),
which is not odd in VA - VB. The THD runs show a baseline shift of 18.1 to 20.4 mV on the
transistors and 19.5 mV on the model. The Design failures page ("Gate reference for
distortion") gives the three middle-node references that were built and measured, and
why none was kept.

.. figure:: ac_corners.png

   Response of every code at tt, ss_cold and ff_hot into 200 fF, FR high, extracted core,
   from the ac bench's data of the CI run of 2026-12-26 on commit 8c61518.

Corner frequency error budget
-----------------------------

The middle code's f_c is I_code / (2 pi 4 K U_T C_total), so its spread over corners is
the product of five ratios, each taken against tt. The model bench takes each of them at
each corner from block runs and the netlists, and the table below splits the measured
spread term by term. Its Source column says where each term comes from. The code current
and Cin are simulated at the middle code itself, and the wiring is read from the netlists.
K and the leakage are fitted at other codes and predicted at the middle code, so the
product of the terms is a prediction that the simulated spread can contradict.

.. include:: fc_budget.rst

The terms are read as follows.

- Code current is the splitter's output at the middle code against its tt value. The
  reference (10 nA) comes from outside, so only the unit mirror's error moves it. At
  ff_hot the units run 10 % high. About half of that is the exp(-V(IREF)/U_T) term of the
  cascode strings, with V(IREF) at 88 mV there, and the rest was not split further.
- K is the ratio of the replica's current to one stack device's forward current, taken
  from the splitter driving a pseudo-resistor at VA = VB plus and minus 5 mV. It is 83.6
  at tt rather than 76 and rises with the code (81.8 at code 0, 88.1 at code 4). The bench
  fits a law of the code current to codes 0, 1, 3 and 4 and reads the middle code's K from
  the law (section "Behavioural model"). Which part of the rise comes from the replica's
  finite V_DS and which from the device model's difference between one finger and 76 was
  not split.
- The slope factor adds nothing to first order, because the replica and the stack share
  gate and source and are fingers of one device, so n cancels between them. The fit
  gives n = 1.152, 1.152 and 1.147 at tt, ss_cold and ff_hot. Any difference between the
  replica's and the stack's n in the real devices shows up in the fitted K.
- Thermal voltage is T(tt) / T, +9.9 % at 0 C and -12.5 % at 70 C.
- Capacitor is the kit's cap_cmim corner, 1.1 times the area capacitance at wcs and 0.9
  times at bcs, diluted a little by the 0.2 pF load and the 0.1 pF of wiring on OUT.
- Hot leakage is the stack's conductance at rest with the leakage into VA against that
  without, 1 - i_leak / I_F. The leakage is fitted from VA's rest offset at the lowest code
  and applied at the middle code. At the middle code it stays below 1 %, and at the lowest code
  at ff_hot it is about 5 %, where 0.18 pA flows against a 3.6 pA forward current.

In the model bench runs of 2026-12-25 on commit e6c9d49 (signoff sim, one run a corner),
with the middle code left out of the fit, the product of the terms gave -4.7 % and
+14.0 % against -4.7 % and +13.8 % on the transistors. Mirror mismatch is random and is not in the corner spread:
over 200 mismatch samples at tt on the extracted core as first drawn (``make mismatch``,
commit 5ae4c66), the middle code's f_c has a sigma of 8.3 %, so three sigma (25 %) is the
largest term of the budget.

Behavioural model
-----------------

veriloga/hpf.va holds one Verilog-A module, hpf_model, for system simulation. It is
compiled with OpenVAF (``make model`` writes build/model/hpf.osdi) and loaded in ngspice
with ``pre_osdi``. Its pins are IN, OUT, VB, VCM, EN, BOOST, BOOST_BIAS, BR1 to BR4, FR,
OUTW, VDD and VSS, and the sequencer's outputs drive BOOST, BOOST_BIAS and BR as voltages
(the mixed-signal bench takes them from the RTL through d_cosim, and feeds OUTW back to
it). The card holds the 200 fF load, so a bench must not add its own.

It contains Cin, the stack law written from the replica's gate line, the code current
from the branch pins, U_T from the simulator's temperature, VB following VCM plus the
servo offset through the servo's time constant, the boost switch as a conductance, the
follower's sink current in each boost state, the leakage into VA, power-down, and the
fast restore's window comparator. The model bench writes the card (hpf_model.params) at
each corner.

The comparator drives OUTW from 0 to VDD while VA - VB lies above trip_pos or below
trip_neg, with EN and FR both high, and holds it low otherwise. Its flag follows through
a first-order lag (restore_tau, 0.5 us), and while it is high both trips move inward by
the hysteresis, so it latches as the transistor block does. The model bench finds the
trips on cells/hpf_restore.spice at each corner, from a triangle of VA 200 mV either side
of VB at 20 mV/ms, with VNB from a diode-connected sg13_lv_nmos finger fed 10 nA. The
card's hysteresis is the mean of the two sides. Without that cell the card leaves the
trips out and the model's defaults hold (+125 and -115 mV, 3 mV of hysteresis). The
model bench prints the trips and releases it found. With FR low the comparator changes
nothing in the filter.

K is not one number. It rises with the code current, slowly over the low codes and faster
at the top, where the replica's fingers come near moderate inversion. The card gives it
as::

    K = k_ratio (I_code / i_zero)^k_power exp(I_code / i_moderate)

with i_zero = 1 nA. The exponential is the first-order term of the moderate-inversion
factor (1 + sqrt(1 + 4 I_code / i_moderate)) / 2 of the EKV model. ln K is linear in the
three parameters, so the model bench fits them by least squares to K from the block runs
at codes 0, 1, 3 and 4. The middle code, which the locked model row judges, is never
fitted. At tt, for example, the law gives 83.66 there and the block run 83.64. With the
replica's fingers halved (the planted fault, in a copy with its patch applied, signoff sim
of 2026-12-25 at tt) i_moderate falls from 1.64 to 0.90 uA, because each finger then
carries twice the current.

The wiring on OUT (c_wire) is read from the netlists. It is the capacitance on VA in the
extracted core that signoff passes to the bench (1.16 fF) plus the wire load that the top
cell hpf places on OUT until its own wiring is drawn (100 fF), which the transistor benches
carry as well. VB's capacitance (c_vb) is fitted from the servo's response on the
extracted core, so its wiring is already in it.

.. list-table:: Fitted parameters (model bench, signoff sim of 2026-12-25 on commit e6c9d49)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - cin, pF
     - 20.03
     - 22.03
     - 18.03
   * - code currents, codes 0 to 4, nA
     - 0.99, 2.98, 7.94, 23.8, 63.5
     - 0.99, 2.98, 7.92, 23.7, 62.2
     - 1.09, 3.27, 8.75, 26.3, 70.1
   * - k_ratio, k_power, i_moderate (uA)
     - 81.74, 0.0089, 1.64
     - 85.89, 0.0075, 1.50
     - 75.06, 0.0233, 7.81
   * - K at the middle code, law and block run
     - 83.66, 83.64
     - 87.70, 87.68
     - 79.03, 79.05
   * - c_wire, fF
     - 101.16
     - 101.16
     - 101.16
   * - n
     - 1.152
     - 1.152
     - 1.147
   * - servo_offset, mV
     - 0.32
     - -0.05
     - 0.99
   * - servo_tau, us
     - 0.82
     - 0.83
     - 0.77
   * - g_boost, uS
     - 12.8
     - 9.2
     - 13.9
   * - follower sink in run, boost, boost with bias, nA
     - 141, 269, 2364
     - 129, 245, 2444
     - 198, 380, 2901
   * - i_leak into VA, pA
     - -0.004
     - 0.002
     - -0.181

The same runs simulate the extracted core at every code and compare the model with it.
The middle code is judged by the locked model row (at most 10 %), and every code and
fc_ratio by project rows (at most 5 % each). The table gives the model's error with its
sign.

.. list-table:: Model f_c against the extracted transistors, percent (model bench, same runs)
   :header-rows: 1

   * - Corner
     - code 0
     - code 1
     - code 2
     - code 3
     - code 4
     - fc_ratio
   * - tt
     - -0.08
     - -0.10
     - -0.11
     - -0.10
     - -0.18
     - -0.10
   * - ss_cold
     - -0.10
     - -0.11
     - -0.11
     - -0.12
     - -0.21
     - -0.11
   * - ff_hot
     - -0.48
     - +0.95
     - +0.13
     - -0.45
     - +0.16
     - +0.64

At tt and ss_cold the model reads about 0.1 % low at every code, as it did at the middle
code when K was fitted there, so that part is not the law's. At ff_hot the law misses the
block runs' K by up to 0.9 % (at code 1), and the f_c errors follow it.

Long records run on the model and stay outside CI. At the lowest code at tt, a 300 mV
electrode step with FR low is back within 2 mV of the baseline after 2.40 s when positive
and 0.45 s when negative, because the stack conducts far more with VA below VB. With FR
high one restore brings it back after 44 us at either sign (the records' step takes 10 us
to rise). With FR high a 100 mVpp sine at ten times f_c for 0.5 s starts no restore at the
lowest or the highest code, and VA - VB stays between -44.6 and +68.7 mV against trips of
+122.9 and -113.9 mV. These figures come from the Model records page (``make records`` on
commit 58754fb).

.. figure:: electrode_step.png

   Baseline after a 300 mV electrode step at the lowest code with FR low and high, and
   VA - VB in the false-restore runs, tt, model (``make records`` on commit 58754fb).

The model draws only the code current and the follower's current from VDD, so it does not
give the IP's supply current. It has no mismatch and no noise, and its servo is a
first-order loop with one more pole at VB.

Layout
------

The core is one drawn cell, hpf_core, 82.2 x 97.6 um (8023 um2). The splitter's unit
array (reference, feed and the 1, 2, 5, 16 and 40 unit branches, each unit a string of two
devices with its cascode string) is common-centroid with dummy rows at its edges. The
replica's 76 fingers sit in rows around the four stack devices, in the same orientation,
and the OTA's input pair and fold sinks are common-centroid. The select and branch lines
run on Metal3 over the top rows of the unit array. In the CI run on commit edc2745 the
kit's KLayout DRC deck finds no error, LVS matches (93 devices and 13 ports), and our own
rule check finds no LU.b or wide-line spacing violation.

.. figure:: hpf_core_layout.png

   The drawn core: splitter (left, unit array), OTA and follower (right), pseudo-resistor
   and replica (bottom).

Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix.

Replica diode not saturated at ff, 70 C
---------------------------------------
The plan made the replica a diode whose source sits on VB, with long units keeping its
V_DS above 4 U_T. An operating-point sweep of one diode-connected stack device (w=0.15u,
source at 0.35 V) at 13 pA, ff, 70 C gave a V_GS of 2 mV at l=10u and only 6 mV at
l=80u, because the lv NMOS conducts about 13 pA at V_GS = 0 there. No practical length
reaches 0.12 V. We now drive the gate line with an NMOS source follower from the
replica's drain (``xmf`` in hpf_pseudores), so the replica sees V_GS plus one follower
V_GS as its V_DS. In the CI run of 2026-12-24 the ac bench prints 0.21 V at the lowest
code at tt, but only 0.044 V at ff_hot, so the follower needs a larger V_GS there
without costing the mirror's headroom at ss, 0 C (0.19 V left at the highest code).

Gate leakage of a MOS compensation cap
--------------------------------------
In an operating-point run of the splitter and stack at tt, a 200 um2 NMOS gate used as
compensation on the replica's drain leaked 0.55 nA at 0.53 V, half the lowest code's 1
nA, and the lowest corner fell to 0.48 Hz. The MOS cap was removed, and the drain now
carries a 0.6 pF cap_cmim, which has no gate leakage.

Leaking branch switches
-----------------------
In the same operating-point setup, lengthening the branch switches from 0.13 um to 1 um
raised the lowest code's current from 1.07 nA to 1.52 nA at tt. The halo implant gives
the shortest lv NMOS the highest V_th, so an off switch at l=1u leaks 93 pA against 6 pA
at l=0.13u (one device, V_GS = 0, V_DS = 0.5 V, tt). The switches are back at minimum
length. At ff, 70 C even those leak 0.27 nA each in that one-device run, which is what
holds the lowest code at 4.6 Hz at ff_hot in the CI run. Off branches need a negative
V_GS on their switch, for example by steering the unit current away while the branch is
off. The splitter now does that: an off branch draws its unit current from a dump line,
and its switch sits at a negative V_GS. The reference cascode was a diode stacked on the
unit diode, which ran every unit 46% high at ff, 70 C, and the units and cascodes are now
strings of two w=0.15u l=10u devices, which hold V(IREF) at 88 mV there. The ac bench at
ff_hot (signoff sim, 2026-12-25) gives 1.09 nA for the lowest code and fc_ratio 54.5.

Supply current with the clock running
-------------------------------------
The first whole-circuit supply run (signoff sim, supply bench at tt) gave 0.85 uA at the
highest code after READY, against 0.6 uA. The count had stopped, but CLK still toggled
the nine flip-flops, and the 24 pF PMOS decap on the logic supply leaked 158 nA of gate
current. READY now gates the clock in the always-on NAND (a three-input NAND of CLK, EN
and the inverted READY), and the decap is 5 pF. The supply bench then gave 0.526 uA at
tt, and the sequencer's own deck shows VDDL dipping by 80 mV on the worst clock edge,
with the windows still exact.

Always-on clamps
----------------
The first plan held the sequencer outputs low with always-on AND gates. In the
sequencer's own deck one sg13g2_and2_1 leaked 3.3 to 3.6 nA at ff, 70 C, 1.32 V, so
seven of them alone would pass the 20 nA power-down limit. The clamps are NMOS pull-
downs driven by the reset line. They conduct in power-down with no voltage across them,
so they draw nothing.

Solver stalls at clock edges
----------------------------
The whole-circuit decks stopped with 'timestep too small' at clock edges. The first
remedy (tighter abstol and vntol, trtol=1, a 5 ns step cap) carried tt through but cost
20 minutes a run, and three of six wake-up runs still stopped. The sequencer's own deck
(benches/seq_tran.sp, logic alone) showed the cause: with a plain 50 ns cap it stops at
a clock edge at every tolerance we tried, with one flip-flop it runs, and the core
without the logic runs 160 us at a 50 ns cap in 7 s. The transistor-level flip-flops
need short steps at each edge, and ngspice's least step is tied to the largest one.
The benches now carry a step grid, a 1 mV source on 1 GOhm whose corners are
breakpoints every 5 ns from 15 ns before to 40 ns after each clock edge, with a 200 ns
cap between edges.

With the grid and default tolerances the ss_cold wake-up runs stopped again, now 38 ns
after EN, naming node iref. A run with strict tolerances traced IREF through that
instant, and it moves only 12 mV in 0.6 us, with no step. The review's guess that the
reference line jumps there does not hold for this circuit. Re-running the first 14 us
with one tolerance changed at a time showed that abstol decides it there: the default
1 pA current tolerance is larger than the leakage budget of VA (0.2 pA). With
abstol=1e-14 alone the ss_cold runs then stopped at READY (106.5 us), and with trtol=1
added all six runs went through. The wake-up run at tt, +0.2 V settled at 70.35 us in
every setting we compared (default or strict tolerances, 50 or 200 ns cap), so the
tolerances move the solver's path and not the result.

OTA offset
----------
The offset bench gives 12.7 mV for mean plus three sigma at tt, where the plan expected
about 5 mV. A block run with the fold sinks' mismatch switched off dropped the OTA's
random offset from 3.5 mV to 0.85 mV sigma. The sinks carry twice the pair's current on
10 um2 each, so they need more area or a lower share of the current. At ff, 70 C the
fold nodes also sat only 28 mV above VNB, so the sinks left saturation and the gain fell
to about 120, which gave 18.0 mV at ff_hot. A weak cascode-bias diode now makes a
separate cascode line (VNBC) that holds the fold nodes near 0.18 V at ff, 70 C, and
each sink is 20 strings of two fingers, 40 um2. The offset bench (30 samples) then gave
4.3 mV at tt, 4.7 mV at ss_cold and 4.9 mV at ff_hot (signoff sim, 2026-12-25).

Leakage in power-down at ff, 70 C
---------------------------------
The pdown bench read 101.5 nA at ff_hot in the CI run of 2026-12-24. Five paths were held
off only by an NMOS at V_GS = 0 under the full supply, which at ff, 70 C conducts about 7
nA a square. The follower now has a PMOS drain header, the OTA's mirror is pulled up with
its cascode cut, and the cascode lines and every branch cascode have an EN switch. The
bench now prints each block's current and gives 10.9 nA at ff_hot.

Servo margin with BOOST alone
-----------------------------
For cycles 0 to 31 BOOST is high without BOOST_BIAS, and the follower drives VA's 20 pF
through the switch on about 86 nA. Measured on its own, that state had 45 deg of margin
at tt. A small sink of about 130 nA, enabled by BOOST, raises it to 59.8 deg at tt, 67.1
deg at ss_cold and 62.4 deg at ff_hot. The sink is far too weak to pull VB down before
the servo runs, which is what the 2 uA BOOST_BIAS sink would do.

Gate loop margin
----------------
The gate loop (IG, gate follower, gate line, replica) had its second pole at the gate line,
biased by 10 nA, and the design review estimated about 23 deg of margin at the highest
code. Nothing measured it. The gateloop bench breaks the loop at the replica's gate. With three bias fingers (about 40
nA) in the follower it gives at least 60.4 deg at tt over the lowest code, the highest
code and both boost states.

Boost bias released early
-------------------------
In the tt wake-up run VB jumps about 96 mV above VA when BOOST and BOOST_BIAS fall
together at 74.5 us, and VA - VB re-enters the 2 mV band about 6 us later, at 80.4 us.
We tried ending BOOST_BIAS at cycle 48 instead of 64, so that VB would settle while the
switch still ties VA to it. VB then jumped 30 mV at 58.5 us and rang with a period near
12 us, because the servo drives VA's 20 pF through the switch. It was still 5.5 mV off
at release, and VA stayed 7.8 mV from VB after it (wake-up run at tt, +0.2 V, with the
step grid). The window is back at cycles 32 to 63. The release step stays outside the
band, but it settles within 6 us on VB's own small capacitance.

Gate reference for distortion
-----------------------------
With the replica's source on VB the stack conducts I_F (1 - exp(-(VA - VB)/U_T)), which
is not odd in VA - VB, and the thd bench gives -37.0 dB at tt, -37.2 dB at ss_cold and -36.3 dB at
ff_hot, with about 19 mV of baseline shift. We built the alternative, a five-device
buffer (PMOS pair, about 6.5 nA) that copies the stack's middle node onto the
replica's source. It needed Miller compensation into the copy node and a 13 nA standing
sink, because the gate loop makes that node look like a capacitor. The thd bench then
gave -56.3, -55.6 and -56.3 dB, under 1 mV of baseline shift, and the ac and gateloop
rows still held at the three corners. Its own loop had only about 45 deg at the lowest
code, and its offset moves f_c by about 4% a millivolt. Thirty mismatch samples of the
ac bench at tt gave a middle-code f_c sigma of 0.89 Hz (11.1%) with the buffer against
0.56 Hz (6.9%) without it. We keep VB as the reference, because the corner frequency
is a binding figure and THD is a stretch row.

The third attempt was a buffer with a much larger input pair, sized from the kit's A_VT
(2.2 mV um for the lv PMOS) for about 0.5 mV of offset sigma. A PMOS pair that large
leaks gate current into the stack's middle node, and about 1 pA there moved VA by 4 mV at
the lowest code, so we used one narrow l=10u device a side (50 um2) on a 2.5 nA tail.
With the pair's well on the tail the buffer's own loop had only 6 deg at the lowest code,
because the well capacitance dragged the middle node along, and a quiet copy of the tail
now biases the well. The thd bench gave -55.5, -55.0 and -56.1 dB at tt, ss_cold and
ff_hot, the buffer's loop had at least 57 deg, and every ac row held at the three
corners (signoff sim, 2026-12-25, schematic core). Thirty mismatch samples of the ac
bench at tt gave a middle-code f_c sigma of 8.1 % against 7.7 % without the buffer, and 5
of the 30 put VA more than 2 mV off VB. The replica's current now flows to VSS instead
of into VB, so an operating point at the highest code draws 89 nA more, which would put
the supply near 0.62 uA against 0.6 uA. The gateloop bench at ss_cold gave no boost
figures, because its operating point did not solve in either boost state. We keep VB as
the reference. The THD row needs a gate reference whose current returns to VB and whose
input draws no gate current, which none of the three attempts found.

Whole-circuit run time
----------------------
Each whole-circuit transient should take at most 5 minutes on one core. We recorded
four attempts, all at tt, +0.2 V unless noted. A 5 ns step cap with strict tolerances
took 20 to 23 minutes in the CI run of 2026-12-24. The step grid with default
tolerances and a 200 ns cap took 344 s with four runs sharing the cores, but stopped at
ss_cold. With abstol=1e-14 and trtol=1 all six runs went through, and one run of 160 us
took 376 s with two short runs beside it. A grid of half as many breakpoints stopped at
15.5 us at tt. The runs now end at 132 us (wake-up) and 125 us (supply). About 300
time points a microsecond fall in the stretch where the sequencer counts, and most of
the time goes into the flip-flops' PSP devices, so the logic, not the core, sets this
figure. The CI time in the README is the record.

With the core drawn and extracted, each finger of the unit arrays, the replica and the
OTA's sinks is a device of its own: the extracted core has 675 device instances where
the schematic, with its ng= devices, has about 95. One supply run at tt then took 1155 s
and one wake-up run at tt about 19 minutes, each with six other runs sharing the eight
cores (signoff sim, 2026-12-25). In the CI run of 2026-12-25 on commit 5ae4c66 the six
wake-up runs and the supply run took 1015 to 1123 s each, side by side on eight cores, and
the whole CI run 1388 s. With the 1 ms transient operating point (see "Reference not
settled at wake-up") the CI run of 2026-12-25 on commit 1a3fcd1 took 1126 to 1204 s a run
and 1534 s in all. The aim of 5 minutes a run stays unmet and is listed as pending.

Wire loads of the drawn core
----------------------------
The schematic carried wire-load estimates of 20 fF on IG, 40 fF on VG, 20 fF on GF and
30 fF on VB. The extracted core has 138.8 fF on IG, 126 fF on VG and 126.5 fF on VB.
Most of it lies inside the pseudo-resistor, where the IG and VB rails of each replica
row run side by side (87 fF) and the gate line runs over grounded poly and the VSS
strips (97 fF). The signoff sim runs of 2026-12-25 on the extracted core show the cost:
start-up went from 12.0 to 14.3 us at tt, 18.3 to 25.8 us at ss_cold and 10.6 to 21.1 us
at ff_hot, against 30 us; the gate loop's margin at the highest code went from 60.4 to
54.1 deg at tt; the servo's margin with BOOST alone from 59.8 to 58.7 deg at tt. Every
row still holds, so the drawing stands; a redraw that spaces the IG and VB rails is the
first thing to try if start-up at ss_cold needs more margin.

Core area over its aim
----------------------
The core aims at 0.006 mm2. As first drawn it was 82.2 x 113.36 um, 9318 um2 (signoff
run of signoff/hpf_core.toml, 2026-12-25). The splitter alone was 67.88 x 86.76 um,
because its 94 unit rows are strings of two l=10u devices with their cascodes, each in a
common-centroid row with dummies, and a channel for the select lines ran above them.

In a second attempt we moved the splitter's select and branch tracks out of the channel
above the unit array and onto Metal3 over the array's top rows. Nets that leave the
array on the right take the upper tracks, above the OTA's bias lines, and the NMOS row's
stubs keep clear of the array's Metal2 columns. The splitter shrank to 71.0 um in height
and the core to 82.2 x 97.6 um, 8023 um2 (signoff run of signoff/hpf_core.toml, 2026-12-25),
with DRC, LVS and our rule check clean. On the extracted core at tt the ac figures held
(fc_ratio 59.3, f_c error 14.6 %, fc_steps 2.58) and the core started up in 10.5 us
(signoff sim, 2026-12-25). This drawing is the one we keep.

The third attempt halved the unit array's gate area on the schematic, each unit and
cascode string as one l=10u device instead of two in series. At tt and ss_cold the ac
figures barely moved, and thirty mismatch samples at tt gave a middle-code f_c sigma of
8.8 % against 7.7 % for the unchanged schematic. Both runs used the same seeds, but the
variant has fewer devices, so the draws do not pair, and at 30 samples the two sigmas
are within each other's spread. At ff and 70 C, though,
V(IREF) fell from 88 mV to 53 mV, the lowest code's current rose from 1.09 nA to 1.31 nA
and the codes' f_c error from nominal reached 32 % at ff_hot, against 13 % with the
strings of two (signoff sim, 2026-12-25, schematic core). That error is a row at tt only,
so no row failed, but the f_c error at ff_hot more than doubles. We keep the
strings of two. Drawn, the change would have freed about 1200 um2 of
array (two 10.44 um device pitches on each of the array's 57.42 um of rows), and the
pseudo-resistor's 72 um width would still hold the core near 7000 um2. The 0.006 mm2 aim
stays open, with the unit strings' area set by leakage at ff and 70 C.

Planted circuit fault after drawing
-----------------------------------
The first circuit fault changed only the splitter's netlist (the 40-unit branch with 4
units). Once the benches simulate the extracted core, a netlist-only change reaches
only the ac bench's printed code currents, which come from the splitter's netlist, and
no row. Making the same change in the drawing script broke the assembly, whose wiring follows the
splitter's drawn height: the ac bench at tt on that copy read 13.2 Hz for all five codes. The fault is now a slip made in the netlist and the drawing
alike, the select lines of the 2-unit and 5-unit branches swapped. On that copy the
kit's DRC and LVS still pass, and the ac bench at tt reads 5.42 Hz for code 1 and an
f_c error of 80.7 % (signoff sim, 2026-12-25).

Sequencer deck at the range crossings
-------------------------------------
In the first crossings run (``make crossings``, 2026-12-25) the sequencer's own deck
stopped with 'timestep too small' on node clk at ss_cold (1.08 V, 0 C) and at ff_hot_low
(ff, 1.08 V, 70 C). It still had the solver settings of the first whole-circuit decks.
With abstol=1e-14 and trtol=1, as in the whole-circuit decks (see "Solver stalls at clock
edges"), both corners ran through in ``signoff sim`` runs of the same day, with every
window at its cycle count (BOOST 64 cycles, READY at 96).

Reference not settled at wake-up
--------------------------------
After the select tracks moved over the unit array, the CI run of 2026-12-25 on commit
c2f2d08 gave no wake-up figure at ss_cold. VA never settled at either offset, because VB
simply followed VA through the boost switch until BOOST_BIAS. A copy of the deck that
also wrote out VN, VP, VNB and the follower gate, run to 80 us, showed VN at 15 mV in
power-down instead of 0.235 V, VP stuck at the supply after EN, and VN climbing about 3
mV a microsecond, so the servo had no bias for most of the boost window. The first
drawing's extracted core, run the same way, woke normally. An operating point of the
core alone gave the same node voltages for both drawings to eight digits, so the
circuits agree and the start state did not. The whole-circuit decks reach their
operating point only through ngspice's transient fallback, whose default 10 us is far
too short for the 10 nA reference to charge IREF's gates, and where it ends up depends
on the solver's path. The wake-up and supply decks now run that fallback for 1 ms. The
probed copy with that change, run to 30 us at ss_cold, started from VN at 0.234 V with
VNB and the follower gate rising within 5 us of EN (signoff sim, 2026-12-25). In the CI
run of 2026-12-25 on commit 1a3fcd1 the worse wake-up at ss_cold settled in 70.64 us.

Model fit deck with tight tolerances
------------------------------------
The model bench's first block deck (the splitter feeding the replica, ten pairs) ran with
reltol=1e-6, abstol=1e-16 and vntol=1e-9. Its operating point failed with NaN on every
splitter node after 9 minutes at tt. The nanoamp cascode mirror does not converge that
tightly, so the deck now keeps the header's reltol=1e-4. It converges in 3.5 s, and its
stack and code currents agree to four or five digits with a run in which the splitter was
driven at fixed IG levels.

Model fit on five extracted cores
---------------------------------
The first fit ran five copies of the extracted core, one a code, in one deck with an
operating point and the servo's AC run. It took 60 s a corner, about 4 s a copy for the
operating point and 0.75 s an AC point. The fit now runs one copy, changes the code with
``alter`` and takes each code's IG level from the block runs, and the whole bench takes
about 35 s a corner.

Misspelt model card parameters
------------------------------
ngspice only warns about a ``.model`` parameter that the compiled model does not have,
and then runs on the default. A card with a misspelt name passed the mixed-signal bench in
its first version. The model benches now treat "unrecognized parameter" in the log as a
failed run.

Repeated time points in the mixed-signal records
------------------------------------------------
The first mixed-signal run stopped in our edge measure with 'time not strictly
increasing'. wrdata prints time to nine digits, and the short steps that d_cosim forces at
each digital edge repeat a printed time. The decks now ``linearize`` onto a 5 ns step
before ``wrdata``, as do the model records' decks.

Model wake-up with VB set at the start
--------------------------------------
A model wake-up deck with ``.ic`` on VB as well as VA held VB away from its target
through the operating point, so the servo's integrator node ran to the supply and VB
jumped at the first step. A real OTA saturates the same way. The model benches set only
VA and start with EN low.

Slack at one corner in OpenROAD
-------------------------------
The flow bench first asked one OpenROAD session for the worst slack at each corner with
``report_worst_slack -corner``. The installed OpenROAD rejects that option (STA-0562),
because its timer now groups corners differently. The bench opens the routed design once
a corner, each session with only that corner's Liberty.

Supply pins in the sequencer's SPICE netlist
--------------------------------------------
Kit cells read from Liberty carry no supply pins, so Yosys's write_spice first wrote each
cell's VDD and VSS as new floating nodes, and a cell input left unconnected became a
floating node with no warning. flow/sg13g2_supply_cells.v now gives every cell that
synthesis may use as a blackbox whose VDD and VSS are inputs tied by default, and the
build stops on any floating node. A module still marked as top is written without its
``.SUBCKT`` line, so the script clears that mark first.

Core area snapped below the power ring's minimum
------------------------------------------------
With CORE_AREA 20 20 120 120 the flow snapped the core to about 99.4 x 94.5 um, below the
100 um that the kit's power ring wants. The core's corners now lie on the 0.48 x 3.78 um
site grid, and the core is 100.8 x 102.06 um.

Planted sequencer slip read as no figure
----------------------------------------
In the CI run of 2026-12-25 on commit b153b29 the planted slip with READY one cycle early
was not counted as caught. The sequencer's bench ended with ``$fatal`` whenever a check
failed, so its command exited non-zero and signoff took the run as giving no figure,
rather than as a failure count above 0. The bench now prints its counts and ends with
``$finish``. In the CI run on commit edc2745 the slip was caught with 21 failures.

Model judged at its own fitting point
-------------------------------------
The model bench fitted one K at the middle code, and the model's conductance at VA = VB is
I_code / (4 K U_T), so the locked model row compared the model with the very slope it had
been fitted to. K from the block runs rises with the code (81.8 at code 0 to 88.1 at code 4
at tt), and the model bench on commit 052cb05 (signoff sim, 2026-12-25) gave 57.51 Hz at
code 4 at tt and 1.067 Hz at code 0 at ff_hot, against 54.67 Hz and 1.123 Hz on the
transistors in the runs on commit e6c9d49 (5.2 % high and 4.9 % low). Its fc_ratio at
ff_hot was 61.1 against 54.8. The bench now fits K as a law of the code current at codes
0, 1, 3 and 4 only, and compares model and transistors at every code and on fc_ratio in
project rows. In the runs on e6c9d49 every code is within 0.22 % at tt and ss_cold and
within 0.96 % at ff_hot. The card's wiring on OUT was also a typed 100 fF. The extracted
core has 1.16 fF on VA, and the rest is the top cell's wire load, so both are now read
from the netlists.

Whole-circuit run time with the core extracted
----------------------------------------------
Each whole-circuit transient should take at most 5 minutes on one core, and the runs of
the CI run on commit edc2745 took 1036 to 1186 s. One tt wake-up run spent 87 % of its
time loading the devices, over 44,163 time points, so we went after time points and the
lead-in. Each attempt below ran the wake-up deck as ``signoff sim`` writes it, by hand with
ngspice on one thread, while other runs shared the machine (four to eleven busy cores), so
the times compare only within a group.

The 1 ms transient operating point cost about 70 s a run. It was only there because
``optran 1 1 1`` skips the plain operating point. Without it the DC operating point
converged by itself in 472 iterations (3 s) once VA alone is held by ``.ic``. The old
``.ic`` on VB forced the follower's output to 0.35 V in power-down, which pulled IREF from
0.299 V to 0.241 V and took 4,621 iterations. The DC solution is the state after an
unbounded power-down, which is what the patch sees, and it leaves VA exactly at its
offset. The tt, +0.2 V wake-up gave 70.47 us against 70.52 us with the transient
operating point, where VA had started 192 mV off rather than 200 mV.

Without the step grid every run stopped with 'timestep too small' within 20 us: at tt and
at ss_cold, with gear or trap, reltol 1e-4 or 1e-3, trtol 1 or 7, abstol 1e-14 or
1e-12, itl4 raised to 100, gmin at 1e-15, clock edges of 0.1, 0.2, 1 or 5 ns, a
clock made from a smoothed sine with no breakpoints, and the KLU solver. The same
stops came with the sequencer's gate netlist alone on an ideal supply, without the
header or its decap, so they belong to the kit's standard cells in these solver
settings and not to the core. Two inverters on the clock already took 50 time points an
edge at reltol 1e-4 and trtol 1, against 15 at the defaults.

The grid's 24 breakpoints a cycle cost about 100 time points a microsecond even before
EN. Two breakpoints 10 and 5 ns ahead of each clock edge carried the runs through, and the
tt, +0.2 V run, with EN at 2 us and 124 us long, then took 24,801 time points and 674 s,
against 35,539 and 936 s for the full grid with EN at 10 us and 132 us (settling in 70.471
us both). With trtol=3 it took 17,856
time points and 480 s, settling in 70.472 us, and the tt and ff_hot runs went through at
both offsets, but both ss_cold runs stopped 35 ns after EN, while the header brought the
sequencer's supply up. The decks now run at trtol=1 until 1 us after EN and at 3 from
there (``stop``, ``option``, ``resume``); the ss_cold, +0.2 V run then settled in 70.52 us
in 518 s. With 4, 5 or 7 for the count, or trtol=3 with reltol 2e-4, or trap, the
ss_cold run stopped again at a clock edge. EN now rises at 2 us instead of 10 us and the
wake-up run ends at 124 us.

We did not measure the supply in the tt wake-up run. The locked supply row reads the
supply bench's figure, and benches share no results, so one run cannot give both.

f_c ratio under mismatch
------------------------
The lowest code is one unit branch, so the f_c ratio carries that unit's mismatch. In
100 mismatch samples of the ac bench at ff_hot on the extracted core (signoff sim, seeds
1 to 100) the ratio had a mean of 55.2 and a sigma of 2.09, so mean - 3 sigma was 48.9,
below the 50 that the ratio must hold. Thirty samples at tt on the same core gave a sigma
of 3.34 (5.6 %), with ratios from 53.3 to 66.7 (signoff sim, 2026-12-25, commit 052cb05).

To rank the levers we used a proxy deck outside the project: the splitter, pseudo-resistor
and boost schematics with VB held at 0.35 V by a source, the kit's mismatch sections, and
each code's stack conductance taken from an AC current into VA. A sample takes under a
second, and without mismatch the proxy gives ratios of 59.26, 58.38 and 54.42 at tt,
ss_cold and ff_hot, against 59.27, 58.40 and 54.83 from the ac bench on the extracted
core. With seeds 1 to 100 at each corner (ngspice, 2026-12-25) it gave mean - 3 sigma of
47.2 at tt, 45.1 at ss_cold and 47.3 at ff_hot. The spread is largest at ss_cold and tt
(7.5 and 6.8 % of the mean, against 4.2 % at ff_hot), because there the cascodes hold the
units well in saturation and a unit's V_th error shows in full. Turning off the mismatch of
one group of devices after another put 6.6 % of the spread at tt in the unit strings (5.6 %
in the lowest code's own unit), 1.0 % in the PMOS code mirror, 0.5 % in the pseudo-resistor
and its gate follower, and under 0.1 % in the reference, switches and bias lines. At ff_hot
the shares were 4.1, 0.8 and 0.7 %, plus 0.8 % from the bias lines. Most of the last two
comes from the gate follower and the sink bias line (0.7 and 0.6 % alone), which set the
replica's V_DS, and at ff_hot that V_DS is too small to saturate the replica at code 0.

The three levers compared as follows.

- Hot leakage into code 0. The splitter delivers the codes in ratio at ff_hot (64.3
  against 63.9 at tt), so no leakage reaches code 0 there. Code 0's f_c at ff_hot is still
  about 10 % high for its current. Leakage into VA holds it 1.43 mV below VB, which raises
  the stack's conductance by exp(1.43 mV / U_T), about 5 %, and the replica's 89 mV of V_DS
  (3 U_T) leaves it 5 % short of saturation. Both sit in the pseudo-resistor and the boost
  switch and move ff_hot alone, so this lever was not taken.
- Inversion level at the highest code. Stack and replica at l=2.5u (half the inversion
  coefficient) moved the proxy's ratio by +0.6 at tt, +0.8 at ss_cold and -0.1 at ff_hot,
  where the replica's V_DS fell to 77 mV. At w=0.3u the moves were -1.4, 0 and 0.
- Unit area. Units and cascodes at 2, 3, 4 and 6 times the area (wider fingers, strings of
  two) gave mean - 3 sigma of 50.2, 51.6, 52.5 and 53.6 at tt, 48.2, 49.7, 50.7 and 51.8 at
  ss_cold, and 48.6, 49.4, 50.0 and 50.8 at ff_hot. Four times the area on the units alone,
  cascodes unchanged, gave 52.5, 50.7 and 49.9.

Only the unit area moves every corner, so we took it. In the first attempt the units,
reference units and feed units are w=0.6u (four times the area) with the cascodes kept at
w=0.15u, and the array's row pitch grows from 0.54 to 0.81 um. The nominal ac figures on
the extracted core hardly moved (fc_ratio 59.27, 58.39 and 54.74, f_c error 14.3 % at tt,
signoff sim, 2026-12-25). With 100 samples at each corner on commit da85367
(``python3 scripts/mismatch.py --samples 200 --fc-samples 100``, 2026-12-25) the ratio had
mean - 3 sigma of 53.19 at tt (mean 59.23, sigma 2.01), 51.32 at ss_cold (58.21, 2.30) and
50.56 at ff_hot (54.56, 1.33), with no sample below 51. We keep this attempt. The margin
at ff_hot is thin, and the next step there would be the pseudo-resistor's leakage and
replica V_DS rather than more unit area, since the other groups leave a floor near 1.3 %.

The change costs area and start-up time. The core grew from 82.2 x 97.6 um to
82.2 x 122.33 um (10056 um2) and its wiring from 1527 to 1933 fF. The VN line carries four
times the gate area. In a copy of the startup deck at ff_hot that also wrote out IREF and
VN, EN's rising edge kicked IREF up by 27 mV against 20 mV before, and both lines were
still 2.4 mV (VN) and 4.1 mV (IREF) above their final levels 25 us after the edge, against
1.7 and 3.1 mV before. The supply current's last 5 % follows them, so at ff_hot the startup
bench took 23.8 us against 18.4 us before, and the core alone 23.4 us against 17.9 us
(signoff sim and signoff run of signoff/hpf_core.toml, 2026-12-25), against 30 us.

Reset lost with EN high at power-up
-----------------------------------
The sequencer's reset was RST = NAND(VDDL, EN). With EN already high while VDD ramps,
VDDL follows VDD through the header and RST never asserts, so the flip-flops keep
whatever state they powered up in. The powerup bench (VDD from 0 in 100 us, EN tied to
VDD, CLK running, flip-flops preset to a finished wake-up) shows it on that design at
tt, ss_cold and ff_hot (signoff sim, 2026-12-25). RST_N rose with VDDL at 50.1 us, READY
was already high there and stopped the clock, and BOOST never rose, so the bench printed
no cycle count at any corner. A supply detector on VDDL now holds RST until VDDL is up,
and the NAND takes its output in place of VDDL. The same bench then gives BOOST 64
cycles and READY at cycle 96 at every corner, with the reset released at 0.76 V (tt),
0.82 V (ss_cold) and 0.68 V (ff_hot) of VDDL.

Flip-flop preset by .ic
-----------------------
The powerup bench first set the flip-flops' storage nodes with .ic. With VDD at 0 at
that instant the preset is only charge on the nodes. In hand ngspice runs of the first
40 us of the ramp on the old reset (2026-12-25) the state held at tt, but at ff_hot the
charge leaked off, READY had fallen by 26 us and the count moved. The bench now holds
both storage nodes of every latch through 10 kOhm switches while VDD ramps. Released at
20 us, the state held at tt and ff_hot but not at ss_cold, where READY had fallen by the
time the reset released and the counter ran from its power-up state, giving READY after
85 cycles (signoff sim, 2026-12-25). Released at 30 us (about 0.3 V) it holds at all
three corners.

Supply detector tipped at the start of a ramp
---------------------------------------------
The first detector was a latch whose PMOS pull-up fought a stack of two lv NMOS. Driven
alone by a 100 us ramp (hand ngspice runs, 2026-12-25), it flipped at VDDL 0.31 V at tt
and 0.12 V at ff_hot, long before the logic is reliable. The lv NMOS threshold sits
about 0.14 V below the lv PMOS's, so in weak inversion the pull-down won, and an lv hold
device on the latch tipped it before it had gain. With a single hv NMOS as the sense
device and an hv hold device the same runs flipped at 0.77 V (tt), 0.85 V (ss_cold) and
0.68 V (ff_hot). An lv hold device of 0.15 x 10 um had also leaked 1.4 nA of gate
current at tt once the latch had flipped.

In the powerup bench at ss_cold that detector still came up flipped (signoff sim,
2026-12-25). There the devices leak so little that POR_N rose with the NAND's output RST
to about 0.18 V while the header was still off, which we read as coupling through the
NAND's overlap capacitance, and when VDDL came up the latch went the wrong way. The
reset released at VDDL 0.54 V with the flip-flops not reset, and READY came after 90
cycles. 20 fF MIM caps from POR_X to VDDL and from POR_N to VSS now set the start state,
and the bench passes at all three corners.

Solver stops at the detector's flip
-----------------------------------
The first powerup runs with the detector stopped with 'timestep too small' as the latch
began to flip, at 67.8 us at tt and 54.9 us at ff_hot (signoff sim, 2026-12-25). ngspice
named node en, which is tied to VDD through 1 kOhm, and in other variants node clk or a
node inside a driver of EN, all of them nodes behind a resistor with only gate load.
Default abstol or trtol, trap, itl4=100, gmin=1e-10, KLU, maxord=2, vntol=1e-5 and a
grid of breakpoints every 20 ns around the flip all stopped there (hand ngspice runs at
tt and ff_hot, 2026-12-25). Removing the decap or the flip-flops let the run through,
and so did rshunt=1e10, which we do not use because its 0.1 nA a volt on every node
would swamp the leakage that sets the latch's start state at ss, 0 C. A cap on the
largest step of 20 ns or 10 ns ran through where 50 ns still stopped, so the powerup
bench first capped the step at 10 ns, at about three times the run time of a 200 ns cap.
"Sequencer and power-up benches at the wake-up's settings" below says what replaced it.

The pull-up and sense devices were first 0.5 x 0.5 um and 2 x 0.5 um. Near the trip they
fought with up to 8.5 uA (detector alone at ss, 0 C), and in the powerup bench at ff_hot
VDDL sat 0.1 V below VDD at the flip, the drop of that current in the header. At 0.15 x
5 um and 0.3 x 2 um the fight stays under 0.7 uA, with the trip at 0.76 V (tt), 0.83 V
(ss_cold) and 0.68 V (ff_hot) in the same runs of the detector alone.

Sequencer and power-up benches at the wake-up's settings
--------------------------------------------------------
With the full step grid the sequencer's own deck took about 5 minutes a corner and the
power-up bench, with its 10 ns step cap, about 7, and the planted gate-level slip reruns
the sequencer's deck at three corners. Both decks now use the wakeup bench's two
breakpoints ahead of each clock edge, 5 ns breakpoints around EN, and trtol 3 after the
header is up. The sequencer's deck then took about 3 minutes a corner with every window at
its cycle count (signoff sim, 2026-12-25, three corners side by side). Its averaged logic
current moved, 311.9 nA at tt against 323.3 nA at trtol 1 with the full
grid, and its standby figure went from 0.223 to 0.183 nA, so the looser truncation error
shows in a current averaged over clock edges. Neither figure is a row. The wake-up settling
times agreed to 1 ns and the supply row, which averages a stopped clock, to 0.1 nA.

In the power-up bench a 10 ns cap carried the detector's flip, and without a cap the tt run
went through too (ngspice, 2026-12-25, 6 minutes). With no cap and the two-breakpoint grid
at all three corners, ff_hot stopped where the flip-flop preset lets go at 30 us. A 1 MHz
sine on a capacitor of its own now holds the step short from 25 to 90 us by truncation
error, and a second, opposite sine cancels it from 90 us on. The three corners then gave
BOOST 64 and READY 96 cycles in about 4.5 minutes each (signoff sim, 2026-12-25).

CI on two cores
---------------
The whole CI run should take at most 60 minutes on two cores. From a clean clone of commit
324bc90 with an empty HOME, pinned with ``taskset -c 0,1``, ``.ci/run`` took 4697 s on
2026-12-25: 3974 s for the hpf configuration's rows and 641 s for its planted faults,
with every figure equal to the 8-core run on c3f53cd. The ten whole-circuit runs took 464
to 542 s each, 84 CPU-minutes in all; the sequencer's transistor bench 9.5 for its rows and
17 for the planted BOOST and BOOST_BIAS swap (207 to 409 s a corner), and the power-up
bench 13. A first attempt at this run, on the same commit, was cut off by a restart of the machine
before it ended. Reaching 60 minutes needs about a quarter of the CPU time back, and the
whole-circuit runs hold most of it, so this aim stands with whole_circuit_time: the levers
tried on them are in "Whole-circuit run time with the core extracted" above. In a tt
wake-up run of the CI run on c3f53cd, about 160 time points fall in each microsecond
while the sequencer counts, about 70 of them at 10 to 30 ps steps inside the nanosecond after
each rising clock edge, against 65 a microsecond once READY has stopped the count.

Restore comparator
------------------
The comparator's inputs are thick-oxide PMOS pairs, because the kit's hv model carries
no gate current and an lv gate of 0.25 um2 on VA leaks 0.2 to 2 pA at ff, 70 C. The
first cuts failed as follows (``signoff sim`` of the restore_trip bench, 2026-12-26):

- An lv NMOS gain stage leaked 0.9 nA a device at V_GS = 0 at ff, 70 C, more than its
  1.8 nA load, so the shared node stayed low and nothing tripped. Thick-oxide gain
  devices leak pA there.
- lv PMOS tails and bias mirror held all of VDDL with the enable low and drew 0.24 nA at
  ff, 70 C. An hv mirror draws 25 pA.
- lv mirror diodes at w=4u l=4u sat at 15 mV of V_GS at ff, 70 C, and at w=1u l=16u at
  74 mV, both partly out of saturation, which put the ff trips at +169 and -156 mV.
  Strings of three w=0.5u l=10u devices (the model's longest lv length) hold about
  90 mV and bring the ff trips to about +150 and -140 mV.
- Hysteresis from a switched narrow mirror device gave 10 mV at tt, 3.5 mV at ss_cold
  and 27 mV at ff_hot, because narrow long lv devices track the main device badly over
  corners. Two unit input fingers that drop out when the comparator flips give 4 to 6 mV
  at every corner.
- With the pairs' wells on VDDL the enable time fell to 12 to 22 us, but a +300 mV step
  took 3.2 us to flip the flag, as the step no longer coupled onto the sources. The wells
  stay on the pairs' sources, and the enable time is 40 to 80 us.
- Three-unit tails drew up to 19.6 nA in one ff_hot sample against the 20 nA budget;
  two-unit tails draw at most 15.2 nA.
- In 2 of 30 ss_cold samples the trip sweep's first point converged only through
  ngspice's transient fallback. The bench now raises itl1 and itl2.

Restore in the model and its records
------------------------------------
- Adding hpf_restore to the model bench's cell list stopped sign-off while the cell was
  not yet in the library. The model bench reads the cell's schematic, as it reads the
  splitter's.
- An analog pulse clock in the model records forced a time point at every edge, about
  5.6 ms of CPU a microsecond, hours for an 8 s record. A clock made inside Icarus, and a
  digital oscillator feeding d_cosim directly, both stopped with 'time reversal' errors
  when the solver stepped back. The records keep the free clock, its latch and gate in
  XSPICE digital models and bring only the gated clock back through a bridge pair.
- The first smooth flag (0.3 mV tanh width) tipped 0.6 mV ahead of each trip; at 0.1 mV
  it tips 0.25 mV ahead, which the model's comment states.
- Resampling the records onto 100 us would have blurred a 44 us restore, and had turned
  the -300 mV step's peak into -194 mV where it is -280 mV; the records keep every point.

Restore logic and its clock at transistor level
-----------------------------------------------
The first cut of the restore logic was a machine of its own beside the wake-up count: 21
flops and 91 cells against the wake-up's 9 and 41. The sequencer's transistor deck took
three times as long for its first 30 us at tt (about 150 s against 50 s, ngspice,
2026-12-26). The restore now reuses the count: a restore sets it back to 32, so the
wake-up's decode gives the 32 cycles of pull and 32 of settle, and in Run the count's two
low bits count the high samples. One flop (settled) keeps the branches at the code through
a restore. The netlist has 12 flops and 65 cells.

The kit's latch clock gate (sg13g2_lgcp_1) between CLK and the flops stopped the
sequencer's deck with 'timestep too small' at clock edges at trtol 3 (tt, 6.5 to 9.5 us),
and a wake-up run at tt the same way at 8.5 us. An AND gate in its place stopped alike,
while the same latch gate clocked beside a plain inverter that drove the flops ran
through. The flops again take their clock from the always-on NAND and its inverter, as in
the wake-up-only sequencer, and the enable latch sits ahead of the NAND. A latch gated by
READY as well as FR closed just as the clock request fell at READY, and the sequencer's
deck stopped at tt at that edge; gated by FR alone the latch closes only with CLK. With FR
low it stays open, so the wake-up runs see no latch activity. The sequencer's deck then ran
at every corner (signoff sim, 2026-12-26, 330 to 346 s a corner with eight runs side by
side).

The sequencer deck's first clock check in Run began at 102 us, on the falling edge that
ends the last wake-up pulse, and read that pulse; it now begins at 102.2 us.

Restore bench
-------------
- With EN high at the operating point, ngspice's default ordering filled the matrix with
  about 19,000 nonzeros against about 3,000 in the wake-up deck, and factoring took a
  quarter of the run. KLU brought the first 20 us at tt from 296 to 166 s.
- At ss_cold the operating point with the comparator on did not converge (gmin and
  source stepping failed), and the transient fallback left the comparator's bias off, so
  OUTW never rose, and every restart of the integration (the switch to trtol 3) stopped
  on node iref. Nodesets and a longer fallback did not help. The operating point is now
  taken with FR low, which converges, FR rises 10 ns into the run, and the pairs' sources
  are held near their working level for the first microsecond. At ss_cold the flag then
  rose 49 ns after the step and the restore started 5.3 cycles after it (ngspice,
  2026-12-26).
- With the operating point fixed, the runs at trtol 3 after the step stopped on node
  iref 10 to 15 us into the restore at tt and ss_cold, while BOOST_BIAS pulled VB, and at
  ff_hot 0.13 us into the run; the same decks without KLU stopped at the same instant.
  The restore decks with the wake-up-only logic had run through at tt. At trtol 1
  throughout the first 20 us ran through at tt, so the restore deck stays at trtol 1.
- The supply bench first raised FR after READY and measured 5 us later, while the
  comparator was still biasing itself. FR is now high from the start, and falls for the
  FR-low figure.
- The first restore deck wrote OUTW and BOOST_BIAS into the windows file, which the
  windows measure refuses; they go to a file of their own for the datasheet's plot.

Restore bench at ff_hot
-----------------------
The restore runs at ff_hot stop with 'timestep too small' on node iref, and their five
rows stay open. Each attempt below is a plain ngspice run of the restore deck at ff_hot,
+300 mV step, on 2026-12-26:

- With the comparator on at the operating point (as at tt), the operating point did not
  converge and the transient fallback stopped at its first point.
- With the operating point taken with FR low and the pairs' sources held at 0.75 V for
  the first microsecond (as at tt and ss_cold), the run stopped 0.13 us in. The pairs'
  sources sit at 0.54 V at ff_hot (restore_trip bench), and held there the run went
  past the start but stopped 76 ns after the step, as the comparator flipped.
- With the flipping comparator's OUTW cut from the logic the run went through; with it
  connected it stopped at the same instant with 10 pF instead of 1 pF on IREF, with
  abstol 1e-13, with two inverters between OUTW and the logic, with the comparator on VDD
  instead of VDDL, and with the enable latch replaced by a buffer.

So the stop comes where the flag first reaches the sequencer's gates at ff_hot, with the
comparator and the logic both switching, and none of the solver and bench changes tried
moves it. At tt and ss_cold the same deck meets every restore row.

CI on two cores with the fast restore
-------------------------------------
From a clean clone of commit 8c61518 with an empty HOME, pinned with ``taskset -c 0,1``,
``.ci/run`` took 8807 s on 2026-12-26 (8801 s for ``make test``, 16,975 CPU-seconds), over
the 120 minutes that a two-core machine allows and over the project's aim of 60. It ended
with exit status 0, and the figures compared with the eight-core CI run on commit 58754fb
(wake-up, restore, trips, offset, supply, power-down) came out the same. The hpf
configuration's rows took 7646 s and its faults 1068 s. By their run folders' times the
nine wake-up runs took 643 to 700 s each, the supply run 802 s, the four restore runs that
finish 699 to 740 s, the power-up bench 512 to 524 s and the sequencer's transistor bench
314 to 326 s a corner: about 12,200 of the rows' 15,300 CPU-seconds. Before the fast
restore (commit 324bc90) the whole run took 4697 s there, with wake-up runs of 464 to 542 s.

Profiles of the tt, +0.2 V wake-up deck as ``signoff sim`` writes it, run by hand with
ngspice on one thread, four runs side by side on eight cores (2026-12-26):

- Before the fast restore (commit af3111c): 507 s, 23,170 time points, 82,161 Newton
  iterations, 442 s loading the devices. With it (commit 04e60f3): 638 s, 23,933 time
  points, 84,894 iterations, 555 s loading. So the time points hardly moved; each
  iteration costs a quarter more, with the sequencer's 12 flops and 65 cells against 9
  and 41.
- The same deck with the restore comparator taken out: 634 s. Its 40 devices are not the
  cost.
- The sequencer's transistor bench alone at tt (about 745 devices) took 316 s, 93,766
  iterations and 283 s loading: 3.0 ms an iteration, against 6.5 ms for the whole
  circuit's 1,460 devices. Every device costs about the same, the core and the logic
  about half each, and the iterations come from the clock edges: about 160 time points a
  microsecond while the sequencer counts, most of them within 2 ns of each edge, against
  about 70 once READY has closed the clock gate. 22 % of the time points are rejected for their
  truncation error.
- KLU instead of the default solver: 606 s for the wake-up deck (factoring 26 s against
  50 s) and 290 s for the sequencer's bench; both ss_cold wake-up runs went through. A
  5 to 8 % gain, not taken for this change.
- itl4=40: the same iterations and time points to the count, so the rejections come from
  the truncation error and not from Newton.
- reltol 1e-3 instead of the project's 1e-4 (with KLU) from the start: the sequencer's
  bench stopped 5.06 us in, just after EN, with 'timestep too small, trouble with node
  clk', with or without 20 fF on CLK. Switching to reltol 1e-3 1 us after EN, it stopped
  at the rising clock edge at 8.5 us (trtol 3) or 9.5 us (trtol 1) on the same node, and
  at 7.5 or 8.5 us with a 1 Ohm clock source, abstol 1e-12, itl4=100, vntol 1e-4 or trap.
  Driving CLK from the ideal source moved the stop to the next resistor-driven input,
  OUTW, at 7.0 us. Both wake-up runs at reltol 1e-3 from the start (tt and ss_cold,
  +0.2 V) stopped within 2 us of EN.

So the cost lies in the sequencer's clock edges at reltol 1e-4, times the whole circuit's
device count, and no solver setting tried both keeps the runs going and saves more than
a few per cent. The levers left are a sequencer with fewer cells and the stop at the
clock edges at looser tolerances, which would bring every whole-circuit run down by an
order of magnitude if it could be cured.

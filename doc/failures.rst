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
off.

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
The whole-circuit decks stopped with 'timestep too small' at the first clock edge after
EN. We tightened abstol and vntol, set trtol=1, capped the step at 5 ns and gave the
bench's reference source 1 pF of output capacitance. That carries tt through, and
ss_cold at +0.2 V. The ss_cold run at -0.2 V and both ff_hot runs still stop at a clock
edge, with the reference line at 34 mV in the ff corner, so the reference needs more
V_GS there.

OTA offset
----------
The offset bench gives 12.7 mV for mean plus three sigma at tt, where the plan expected
about 5 mV. A block run with the fold sinks' mismatch switched off dropped the OTA's
random offset from 3.5 mV to 0.85 mV sigma. The sinks carry twice the pair's current on
10 um2 each, so they need more area or a lower share of the current.

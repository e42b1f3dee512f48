Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix.

Replica diode not saturated at ff, 70 C
---------------------------------------
The plan made the replica a diode whose source sits on VB, with long units keeping its
V_DS above 4 U_T. A sweep of one stack device (w=0.15u) at 13 pA, ff, 70 C gave a V_GS of
2 mV at l=10u and only 6 mV at l=80u, because the lv NMOS conducts about 13 pA at
V_GS = 0 there. No practical length reaches 0.12 V. We now drive the gate line with an
NMOS source follower from the replica's drain (``xmf`` in hpf_pseudores), so the replica
sees V_GS plus one follower V_GS as its V_DS. At tt that is 0.21 V at the lowest code.
At ff, 70 C it is still only 0.04 V, so the follower needs a larger V_GS there without
costing the mirror's headroom at ss, 0 C (0.19 V left at the highest code).

Gate leakage of a MOS compensation cap
--------------------------------------
A 200 um2 NMOS gate used as compensation on the replica's drain leaked 0.55 nA at
0.53 V, half the lowest code's 1 nA, and the lowest corner fell to 0.48 Hz. The cap was
removed. The follower loop settles within 10 us on the node's own capacitance.

Leaking branch switches
-----------------------
Lengthening the branch switches from 0.13 um to 1 um raised the lowest code's current
from 1.07 nA to 1.52 nA at tt. The halo implant gives the shortest lv NMOS the highest
V_th, so an off switch at l=1u leaks 93 pA against 6 pA at l=0.13u. The switches are
back at minimum length. At ff, 70 C even those leak 0.27 nA each, which is what holds
the lowest code at 4.3 Hz in that corner. Off branches need a negative V_GS on their
switch, for example by steering the unit current away while the branch is off.

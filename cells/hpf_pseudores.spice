* hpf_pseudores: four-device weak-inversion stack and its replica
.subckt hpf_pseudores VA VB IG VG VDD VSS VNB EN

* stack, VA to VB
* Every stack device sees the replica's gate and nearly its source, so each carries
* I_code / 76 forward. At l=5u the highest code (0.84 nA a device) sits near an inversion
* coefficient of 0.05, where l=10u put it near 0.1. Longer devices, or l=10u devices
* in series, would raise it.
xr1 VA VG m1 VSS sg13_lv_nmos w=0.15u l=5u ng=1
xr2 m1 VG m2 VSS sg13_lv_nmos w=0.15u l=5u ng=1
xr3 m2 VG m3 VSS sg13_lv_nmos w=0.15u l=5u ng=1
xr4 m3 VG VB VSS sg13_lv_nmos w=0.15u l=5u ng=1

* replica, 76 fingers of the stack device
xrep IG VG VB VSS sg13_lv_nmos w=11.4u l=5u ng=76

* gate-line follower
* A diode-connected replica has only 2 to 6 mV of V_DS at 13 pA a device at ff and 70 C,
* so it would not be saturated. The follower puts one V_GS between the replica's drain
* and the gate line instead. A long follower is used because its V_GS moves about 0.17 V
* from ss, 0 C to ff, 70 C, against 0.22 V at l=1u, so the replica keeps more V_DS at
* ff, 70 C for the same mirror headroom at ss, 0 C.
xmf VDD IG VG VSS sg13_lv_nmos w=0.5u l=10u ng=1
xmfs VG VNB VSS VSS sg13_lv_nmos w=3u l=1u ng=3              ; three bias fingers, about 40 nA
xgoff VG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1         ; holds the stack off in power-down

* gate loop compensation
* MIM, because a MOS cap here leaked 0.55 nA of gate current at 0.53 V, half the
* lowest code. It also halves the gate line's overshoot when the code steps up.
* The loop's second pole is the gate line, so its margin rests on the follower's bias.
xcig IG VSS cap_cmim w=20u l=20u                              ; 0.6 pF

* power-down inverter
xenp ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xenn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends hpf_pseudores

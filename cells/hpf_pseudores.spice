* hpf_pseudores: four-device weak-inversion stack and its replica
.subckt hpf_pseudores VA VB IG VG VDD VSS VNB EN

* stack, VA to VB
* w=0.15u l=10u keeps the gate line light. Every stack device sees the replica's
* gate and nearly its source, so each carries I_code / 76 forward.
xr1 VA VG m1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xr2 m1 VG m2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xr3 m2 VG m3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xr4 m3 VG VB VSS sg13_lv_nmos w=0.15u l=10u ng=1

* replica, 76 fingers of the stack device
xrep IG VG VB VSS sg13_lv_nmos w=11.4u l=10u ng=76

* gate-line follower
* A diode-connected replica has only 2 to 6 mV of V_DS at 13 pA a device at ff and 70 C,
* so it would not be saturated. The follower puts one V_GS between the replica's drain
* and the gate line instead.
xmf VDD IG VG VSS sg13_lv_nmos w=1u l=1u ng=1                ; V_GS near 0.1 V at ff, 70 C
xmfs VG VNB VSS VSS sg13_lv_nmos w=1u l=1u ng=1              ; one bias finger, 10 nA
xgoff VG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1         ; holds the stack off in power-down

* gate loop compensation
* MIM, because a MOS cap here leaked 0.55 nA of gate current at 0.53 V, half the
* lowest code. It also halves the gate line's overshoot when the code steps up.
xcig IG VSS cap_cmim w=20u l=20u                              ; 0.6 pF

* power-down inverter
xenp ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xenn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends hpf_pseudores

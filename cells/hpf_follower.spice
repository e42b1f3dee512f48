* hpf_follower: VB source follower
.subckt hpf_follower VDD VSS G VB VNB EN

* drain header
* In power-down G and VB both sit near 0 V, where the follower alone leaks about 0.2 uA at
* ff, 70 C. A PMOS header off at V_GS = 0 leaks far less than any NMOS there.
xheader drain ENB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1       ; tens of mV at 3 uA of boost
xsource drain G VB VSS sg13_lv_nmos w=20u l=0.5u ng=4           ; W/L 40

* sink, about 150 nA
* A VNB finger at V_DS = 0.35 V carries about 13 nA rather than 10 nA, so we use
* 11 fingers instead of 15.
xsink VB VNB VSS VSS sg13_lv_nmos w=11u l=1u ng=11

* enable inverter
xinvp ENB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xinvn ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends hpf_follower

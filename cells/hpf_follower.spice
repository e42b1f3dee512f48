* hpf_follower: VB source follower
.subckt hpf_follower VDD VSS G VB VNB
xsource VDD G VB VSS sg13_lv_nmos w=20u l=0.5u ng=4              ; W/L 40

* sink, about 150 nA
* A VNB finger at V_DS = 0.35 V carries about 13 nA rather than 10 nA, so we use
* 11 fingers instead of 15.
xsink VB VNB VSS VSS sg13_lv_nmos w=11u l=1u ng=11
.ends hpf_follower

* hpf_follower: VB driver
.subckt hpf_follower VDD VSS G VB VNB
xsrc VDD G VB VSS sg13_lv_nmos w=20u l=0.5u ng=4
xsink VB VNB VSS VSS sg13_lv_nmos w=11u l=1u ng=11
.ends hpf_follower

* hpf_core: splitter, pseudo-resistor and VCM servo, the drawn part
.subckt hpf_core VDD VSS IREF EN BR1 BR2 BR3 BR4 VCM VA VB VFB VNB

xsplit VDD VSS IREF EN BR1 BR2 BR3 BR4 IG VN VP VPC VNB VNBC hpf_splitter
xres   VA VB IG VG VDD VSS VNB EN hpf_pseudores
xota   VDD VSS VCM VFB GF VP VPC VNB VNBC EN hpf_ota
xfol   VDD VSS GF VB VNB EN hpf_follower

.ends hpf_core

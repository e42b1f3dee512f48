* extracted cell with wiring on VA: 150 fF to other nets, 1 fF inside VA itself
.subckt other VA VSS
C0 VA VSS 1p
.ends other

.subckt core VDD VSS VA
+ VB
X0 VA vg VB VSS sg13_lv_nmos w=0.15u l=5u
Cw0 VA VSS 100f
Cw1 vg VA 2e-14 $ coupling to the gate line
cw2 va__1 VB 0.03p
Cw3 VA VA__1 1f
Cw4 VB VSS 1p
* C9 VA VSS 1p
.ends core

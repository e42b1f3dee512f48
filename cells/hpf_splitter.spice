* hpf_splitter: nanoamp code current and bias lines
.subckt hpf_splitter VDD VSS IREF EN BR1 BR2 BR3 BR4 IG VN VP VPC VNB VNBC

* reference, biased in every mode
* IREF (10 nA) runs through a cascode diode on top of a diode of 10 units, so the
* cascode line sits one cascode V_GS above VN, and every unit drain below a matched cascode
* is held at VN. IREF is the cascode line.
xnrefc IREF IREF VN VSS sg13_lv_nmos w=10u l=2u ng=10       ; 10 cascode fingers at 1 nA each
xnref  VN VN VSS VSS sg13_lv_nmos w=10u l=10u ng=10         ; 10 units, w=1u l=10u, 1 nA each

* code branches: units, cascode, switch
* Units are w=1u l=10u fingers (3.7 % sigma each at 1 nA). Cascodes match the
* reference cascode finger for finger, so each unit drain sits at VN.
* Switches are minimum length on purpose: the halo implant gives 0.13 um devices the
* highest V_th, so an off branch leaks 6 pA at tt where an l=1u switch leaks 90 pA.
xn1  d1 VN VSS VSS sg13_lv_nmos w=1u l=10u ng=1
xc1  s1 IREF d1 VSS sg13_lv_nmos w=1u l=2u ng=1
xs1  NS EN s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1            ; base branch, on with EN

xn2  d2 VN VSS VSS sg13_lv_nmos w=2u l=10u ng=2
xc2  s2 IREF d2 VSS sg13_lv_nmos w=2u l=2u ng=2
xs2  NS BR1 s2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

xn5  d5 VN VSS VSS sg13_lv_nmos w=5u l=10u ng=5
xc5  s5 IREF d5 VSS sg13_lv_nmos w=5u l=2u ng=5
xs5  NS BR2 s5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

xn16 d16 VN VSS VSS sg13_lv_nmos w=16u l=10u ng=16
xc16 s16 IREF d16 VSS sg13_lv_nmos w=16u l=2u ng=16
xs16 NS BR3 s16 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

xn40 d40 VN VSS VSS sg13_lv_nmos w=40u l=10u ng=40
xc40 s40 IREF d40 VSS sg13_lv_nmos w=40u l=2u ng=40
xs40 NS BR4 s40 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PMOS 1:1 code mirror, low-voltage cascode
* Both mirror drains sit one cascode V_SG below VPC, so input and output see the same V_DS.
xpm1  a1 NS VDD VDD sg13_lv_pmos w=8u l=2u ng=4              ; weak inversion up to 64 nA
xpm1c NS VPC a1 VDD sg13_lv_pmos w=8u l=1u ng=4
xpm2  a2 NS VDD VDD sg13_lv_pmos w=8u l=2u ng=4
xpm2c IG VPC a2 VDD sg13_lv_pmos w=8u l=1u ng=4
xpmof NS EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1          ; mirror off in power-down

* PMOS line from 20 units
xnf  df VN VSS VSS sg13_lv_nmos w=20u l=10u ng=20
xcf  sf IREF df VSS sg13_lv_nmos w=20u l=2u ng=20
xsf  VP EN sf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd  VP VP VDD VDD sg13_lv_pmos w=2u l=4u ng=2               ; 2 PMOS fingers, 10 nA each
xpof VP EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1  

* NMOS bias line for sinks, 10 nA
* The OTA and follower sinks use short fingers to keep VNB light. They are referred to
* VP rather than VN because short and long NMOS track poorly over corners.
xpb  VNBC VP VDD VDD sg13_lv_pmos w=1u l=4u ng=1               ; one PMOS finger, 10 nA
xnbc VNBC VNBC VNB VSS sg13_lv_nmos w=0.15u l=10u ng=1       ; weak cascode diode
xnb  VNB VNB VSS VSS sg13_lv_nmos w=1u l=1u ng=1             ; bias finger, 10 nA

* PMOS cascode line, 10 nA
* xnpc sits at V_GS = 0 under the full supply in power-down, so an EN switch cuts it.
xnpce VPC EN npc VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xnpc npc VNB VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xppc  VPC VPC ppc2 VDD sg13_lv_pmos w=0.15u l=10u ng=1        ; weak diode as two in series, about 0.15 V above VP
xppc2 ppc2 VPC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xpcof VPC EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1  
.ends hpf_splitter

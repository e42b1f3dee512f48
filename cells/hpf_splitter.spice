* hpf_splitter: nanoamp code current and bias lines
.subckt hpf_splitter VDD VSS IREF EN BR1 BR2 BR3 BR4 IG VN VP VPC VNB VNBC

* reference, biased in every mode
* IREF (10 nA) is the cascode line. It runs through 10 cascode fingers on top of 10 unit
* fingers, so a branch unit runs high against the reference by about exp(-V(IREF)/U_T).
* Units and cascodes are strings of two l=10u devices, which hold V(IREF) near 90 mV at
* ff and 70 C, where short wide fingers left it at 34 mV. Longer strings raise it further
* but carry more channel charge, which kicks VN and IREF at wake-up.
* The lowest code is one unit, so the unit's own mismatch sets the spread of the f_c
* ratio. Units at w=0.6u (12 um2 a string) keep its mean - 3 sigma above 50 at every
* corner (Design failures, "f_c ratio under mismatch"). Cascodes stay at w=0.15u, since
* their share of that spread is small and a larger IREF line would charge more slowly
* from 10 nA.
xnrefc_a IREF IREF nrefc1 VSS sg13_lv_nmos w=1.5u l=10u ng=10
xnrefc_b nrefc1 IREF VN VSS sg13_lv_nmos w=1.5u l=10u ng=10
xnref_a VN VN nref1 VSS sg13_lv_nmos w=6u l=10u ng=10
xnref_b nref1 VN VSS VSS sg13_lv_nmos w=6u l=10u ng=10

* code branches: units, EN cut, cascodes, switch, dump
* An off branch draws its current from DUMP, so its cascode drain stays high and the
* switch into NS is held off at a negative V_GS. A switch whose source fell to VSS leaked
* 0.27 nA into the mirror at ff and 70 C.
* The EN cut lets each cascode source float up in power-down. A cascode pulled down to
* VSS there sat at the whole V(IREF) of V_GS, and at wake-up its channel charge kicked
* IREF up by as much as 0.2 V.

xn1_a d1 VN n11 VSS sg13_lv_nmos w=0.6u l=10u ng=1
xn1_b n11 VN VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
xe1 e1 EN d1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xc1_a s1 IREF c11 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xc1_b c11 IREF e1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xs1 NS EN s1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; base branch, on with EN

xn2_a d2 VN n21 VSS sg13_lv_nmos w=1.2u l=10u ng=2
xn2_b n21 VN VSS VSS sg13_lv_nmos w=1.2u l=10u ng=2
xe2 e2 EN d2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xc2_a s2 IREF c21 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xc2_b c21 IREF e2 VSS sg13_lv_nmos w=0.3u l=10u ng=2
xs2 NS BR1 s2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xd2 s2 BR1 DUMP VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

xn5_a d5 VN n51 VSS sg13_lv_nmos w=3u l=10u ng=5
xn5_b n51 VN VSS VSS sg13_lv_nmos w=3u l=10u ng=5
xe5 e5 EN d5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xc5_a s5 IREF c51 VSS sg13_lv_nmos w=0.75u l=10u ng=5
xc5_b c51 IREF e5 VSS sg13_lv_nmos w=0.75u l=10u ng=5
xs5 NS BR2 s5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xd5 s5 BR2 DUMP VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

xn16_a d16 VN n161 VSS sg13_lv_nmos w=9.6u l=10u ng=16
xn16_b n161 VN VSS VSS sg13_lv_nmos w=9.6u l=10u ng=16
xe16 e16 EN d16 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xc16_a s16 IREF c161 VSS sg13_lv_nmos w=2.4u l=10u ng=16
xc16_b c161 IREF e16 VSS sg13_lv_nmos w=2.4u l=10u ng=16
xs16 NS BR3 s16 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xd16 s16 BR3 DUMP VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

xn40_a d40 VN n401 VSS sg13_lv_nmos w=24u l=10u ng=40
xn40_b n401 VN VSS VSS sg13_lv_nmos w=24u l=10u ng=40
xe40 e40 EN d40 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xc40_a s40 IREF c401 VSS sg13_lv_nmos w=6u l=10u ng=40
xc40_b c401 IREF e40 VSS sg13_lv_nmos w=6u l=10u ng=40
xs40 NS BR4 s40 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xd40 s40 BR4 DUMP VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* dump supply, cut with EN low
xdump_a VDD EN dumpm VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdump_b dumpm EN DUMP VSS sg13_lv_nmos w=1u l=0.13u ng=1

* PMOS 1:1 code mirror, low-voltage cascode
* Both mirror drains sit one cascode V_SG below VPC, so input and output see the same V_DS.
* Long mirror devices keep V_SG near 0.14 V at 1 nA at ff and 70 C.
xpm1  a1 NS VDD VDD sg13_lv_pmos w=2u l=10u ng=2
xpm1c NS VPC a1 VDD sg13_lv_pmos w=8u l=1u ng=4
xpm2  a2 NS VDD VDD sg13_lv_pmos w=2u l=10u ng=2
xpm2c IG VPC a2 VDD sg13_lv_pmos w=8u l=1u ng=4
xpmof NS EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1                 ; mirror off in power-down

* PMOS line from 20 units
xnf_a df VN nf1 VSS sg13_lv_nmos w=12u l=10u ng=20
xnf_b nf1 VN VSS VSS sg13_lv_nmos w=12u l=10u ng=20
xef ef EN df VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcf_a sf IREF cf1 VSS sg13_lv_nmos w=3u l=10u ng=20
xcf_b cf1 IREF ef VSS sg13_lv_nmos w=3u l=10u ng=20
xsf VP EN sf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xpd VP VP VDD VDD sg13_lv_pmos w=2u l=4u ng=2                     ; 2 PMOS fingers, 10 nA each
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

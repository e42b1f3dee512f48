* hpf_ota: servo amplifier, PMOS-input folded cascode
.subckt hpf_ota VDD VSS INP INN OUT VP VPC VNB VNBC EN

* tail
xtail tail VP VDD VDD sg13_lv_pmos w=10u l=4u ng=10             ; 10 VP fingers, 100 nA

* input pair
xinp foldp INP tail VDD sg13_lv_pmos w=20u l=2u ng=2            ; 40 um2, 0.35 mV sigma a side
xinn foldn INN tail VDD sg13_lv_pmos w=20u l=2u ng=2

* fold sinks
* The sinks carry twice the pair's current, so their mismatch counts double at the input.
* Each is 20 strings of two VNB fingers in series, 40 um2 where 10 single fingers gave
* 3.5 mV sigma for the OTA. The strings also hold the current within 4 % from 0.15 to
* 0.35 V of V_DS, where a single finger moves by 26 %.
xsinkp  foldp VNB sinkp VSS sg13_lv_nmos w=20u l=1u ng=20       ; 5 nA a string, 100 nA
xsinkp2 sinkp VNB VSS VSS sg13_lv_nmos w=20u l=1u ng=20
xsinkn  foldn VNB sinkn VSS sg13_lv_nmos w=20u l=1u ng=20
xsinkn2 sinkn VNB VSS VSS sg13_lv_nmos w=20u l=1u ng=20

* NMOS cascodes
* A weak diode on VNB makes VNBC, and these wide cascodes sit at a small V_GS under it,
* so the fold nodes stay near 0.18 V at ff, 70 C and 0.33 V at ss, 0 C. A 1 um square
* diode left them only 28 mV above VNB at ff, 70 C, with the sinks out of saturation.
* A stack of weak diodes would reach further, but its inner nodes float in power-down
* and stall the operating point at ss, 0 C.
xcasp casp VNBC foldp VSS sg13_lv_nmos w=20u l=0.5u ng=4
xcasn OUT VNBC foldn VSS sg13_lv_nmos w=20u l=0.5u ng=4

* PMOS cascode mirror, diode on the INP side
xtopp topp mirror VDD VDD sg13_lv_pmos w=5u l=4u ng=5           ; VP density, gate sits near VP
xtopn topn mirror VDD VDD sg13_lv_pmos w=5u l=4u ng=5
xctopp mirror VPC topp VDD sg13_lv_pmos w=1u l=1u ng=1          ; narrow, leaves about 0.18 V on the mirror device
xctopn OUT VPC topn VDD sg13_lv_pmos w=1u l=1u ng=1

* mirror cut-off in power-down
* Left low, the mirror gates draw about 11 nA of gate current at ff, 70 C, which the
* cascode passes to VSS. We pull the mirror up and cut the cascode's drain instead. The
* switch sits outside the signal path and drops only tens of uV in operation.
xmirof mirror EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
xcaspe mirror EN casp VSS sg13_lv_nmos w=0.15u l=0.13u ng=1      ; minimum length for the lowest leakage

* compensation, 1 pF
xcomp OUT VSS cap_cmim w=26u l=26u
.ends hpf_ota

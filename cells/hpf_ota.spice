* hpf_ota: servo amplifier, PMOS-input folded cascode
.subckt hpf_ota VDD VSS INP INN OUT VP VPC VNB VNBC

* tail
xtail tail VP VDD VDD sg13_lv_pmos w=10u l=4u ng=10             ; 10 VP fingers, 100 nA

* input pair
xinp foldp INP tail VDD sg13_lv_pmos w=20u l=2u ng=2            ; 40 um2, 0.35 mV sigma a side
xinn foldn INN tail VDD sg13_lv_pmos w=20u l=2u ng=2

* fold sinks
* The sinks carry twice the pair's current in 10 um2 each, so they set most of the
* random offset (about 3.5 mV sigma for the OTA, against 0.85 mV without them).
xsinkp foldp VNB VSS VSS sg13_lv_nmos w=10u l=1u ng=10          ; 10 VNB fingers, 100 nA
xsinkn foldn VNB VSS VSS sg13_lv_nmos w=10u l=1u ng=10

* NMOS cascodes
* We use one wide finger to keep VNBC light for start-up. It also holds the fold
* nodes near 0.16 V, so the sinks stay saturated.
xcasp mirror VNBC foldp VSS sg13_lv_nmos w=5u l=0.5u ng=1
xcasn OUT VNBC foldn VSS sg13_lv_nmos w=5u l=0.5u ng=1

* PMOS cascode mirror, diode on the INP side
xtopp topp mirror VDD VDD sg13_lv_pmos w=5u l=4u ng=5           ; VP density, gate sits near VP
xtopn topn mirror VDD VDD sg13_lv_pmos w=5u l=4u ng=5
xctopp mirror VPC topp VDD sg13_lv_pmos w=1u l=1u ng=1          ; narrow, leaves about 0.18 V on the mirror device
xctopn OUT VPC topn VDD sg13_lv_pmos w=1u l=1u ng=1

* compensation, 1 pF
xcomp OUT VSS cap_cmim w=26u l=26u
.ends hpf_ota

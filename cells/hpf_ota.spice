* hpf_ota: servo amplifier, PMOS-input folded cascode
.subckt hpf_ota VDD VSS INP INN OUT VP VPC VNB VNBC

* tail, 10 VP fingers
xtail tail VP VDD VDD sg13_lv_pmos w=10u l=4u ng=10

* input pair
* 40 um2 a side keeps the pair near 0.35 mV sigma each.
xinp foldp INP tail VDD sg13_lv_pmos w=20u l=2u ng=2
xinn foldn INN tail VDD sg13_lv_pmos w=20u l=2u ng=2

* fold sinks, 10 VNB fingers each
xsinkp foldp VNB VSS VSS sg13_lv_nmos w=10u l=1u ng=10
xsinkn foldn VNB VSS VSS sg13_lv_nmos w=10u l=1u ng=10

* NMOS cascodes
xcasp mirror VNBC foldp VSS sg13_lv_nmos w=10u l=1u ng=10
xcasn OUT VNBC foldn VSS sg13_lv_nmos w=10u l=1u ng=10

* PMOS cascode mirror, diode on the INP side
xtopp topp mirror VDD VDD sg13_lv_pmos w=5u l=4u ng=5
xtopn topn mirror VDD VDD sg13_lv_pmos w=5u l=4u ng=5
xctopp mirror VPC topp VDD sg13_lv_pmos w=5u l=4u ng=5
xctopn OUT VPC topn VDD sg13_lv_pmos w=5u l=4u ng=5

* compensation
xcomp OUT VSS cap_cmim w=26u l=26u
.ends hpf_ota

* hpf_restore: VA - VB window comparator for the fast restore
.subckt hpf_restore VDDL VSS VA VB VNB FRE FRE_N OUTW

* bias line, about 2.6 nA
* We cut the stack at its foot. With FRE low the finger sources float up to about
* 0.25 V, so the fingers sit at a negative V_GS and the thick-oxide foot has almost no
* V_DS; the block then draws about 25 pA at ff, 70 C.
xstack_a pbias VNB stack1 VSS sg13_lv_nmos w=1u l=1u ng=1        ; four VNB fingers in series
xstack_b stack1 VNB stack2 VSS sg13_lv_nmos w=1u l=1u ng=1
xstack_c stack2 VNB stack3 VSS sg13_lv_nmos w=1u l=1u ng=1
xstack_d stack3 VNB foot VSS sg13_lv_nmos w=1u l=1u ng=1
xfoot foot FRE VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* PMOS bias mirror
xpdiode pbias pbias VDDL VDDL sg13_hv_pmos w=2u l=2u ng=2         ; two units; thick oxide, lv tails leaked 0.24 nA when off at ff, 70 C
xpbias_off pbias FRE VDDL VDDL sg13_hv_pmos w=0.3u l=0.4u ng=1

* high comparator, trips near VA - VB = +125 mV
* Two of the 20 VA fingers drop out when it flips, for about 4 mV of hysteresis at
* every corner. Each pair's well sits on its sources, so an input step couples onto
* them and flips the narrow side within 60 ns; with the wells on VDDL a +300 mV step
* took 3.2 us.
xtail_hi source_hi pbias VDDL VDDL sg13_hv_pmos w=2u l=2u ng=2    ; two units, about 2.6 nA
xpa_hi diode_hi VA source_hi source_hi sg13_hv_pmos w=72u l=1u ng=18
xpx_hi extra_hi VA source_hi source_hi sg13_hv_pmos w=8u l=1u ng=2
xsx_hi extra_hi inside diode_hi VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpb_hi out_hi VB source_hi source_hi sg13_hv_pmos w=4u l=1u ng=1   ; 4 um2, 2.3 mV sigma
xnd_hi_a diode_hi diode_hi nd_hi_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1    ; three l=10u in series, 15 um2, 1 mV sigma; long, so the diode stays saturated at ff, 70 C
xnd_hi_b nd_hi_1 diode_hi nd_hi_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xnd_hi_c nd_hi_2 diode_hi VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xno_hi_a out_hi diode_hi no_hi_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xno_hi_b no_hi_1 diode_hi no_hi_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xno_hi_c no_hi_2 diode_hi VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1

* low comparator, trips near VA - VB = -115 mV
xtail_lo source_lo pbias VDDL VDDL sg13_hv_pmos w=2u l=2u ng=2
xpa_lo out_lo VA source_lo source_lo sg13_hv_pmos w=4u l=1u ng=1
xpb_lo diode_lo VB source_lo source_lo sg13_hv_pmos w=56u l=1u ng=14
xpx_lo extra_lo VB source_lo source_lo sg13_hv_pmos w=8u l=1u ng=2 ; 16 fingers while inside
xsx_lo extra_lo inside diode_lo VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnd_lo_a diode_lo diode_lo nd_lo_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xnd_lo_b nd_lo_1 diode_lo nd_lo_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xnd_lo_c nd_lo_2 diode_lo VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xno_lo_a out_lo diode_lo no_lo_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xno_lo_b no_lo_1 diode_lo no_lo_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xno_lo_c no_lo_2 diode_lo VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1

* held low while disabled
* OUTW is valid only about 60 us after FRE rises (80 us at ss, 0 C), while the tails
* charge the sources up from VSS.
xsrc_off_hi source_hi FRE_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xout_off_hi out_hi FRE_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xsrc_off_lo source_lo FRE_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xout_off_lo out_lo FRE_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* wired-OR gain stage
xgain_hi inside out_hi VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1    ; thick oxide, an lv device leaked 0.9 nA at ff, 70 C
xgain_lo inside out_lo VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xload inside pbias VDDL VDDL sg13_hv_pmos w=1u l=2u ng=1           ; one unit
xinside_on inside FRE VDDL VDDL sg13_hv_pmos w=0.3u l=0.4u ng=1    ; inside while disabled, so no flag at enable

* output
xout_p OUTW inside VDDL VDDL sg13_hv_pmos w=0.6u l=0.4u ng=1
xout_n OUTW inside VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xout_clamp OUTW FRE_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends hpf_restore

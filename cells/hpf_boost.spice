* hpf_boost: wake-up switch and extra VB sink
.subckt hpf_boost VA VB BOOST BOOST_BIAS VNB VSS

* VA to VB switch
xswitch VA BOOST VB VSS sg13_lv_nmos w=0.15u l=2.5u ng=1         ; about 80 kOhm at V_GS = 0.85 V

* extra sink, about 2 uA
* Two wide 0.5 um fingers replace about 150 reference fingers and add only 75 fF
* to VNB instead of about 420 fF. The ratio rests on width and length effects, so
* the current moves with corner (2.0 uA tt, 2.1 uA ss at 0 C, 3.2 uA ff at 70 C).
xenable VB BOOST_BIAS sink VSS sg13_lv_nmos w=0.5u l=0.5u ng=1   ; 11 mV drop at 2 uA, small leakage when off
xsink sink VNB VSS VSS sg13_lv_nmos w=42u l=0.5u ng=2
.ends hpf_boost

* hpf_boost: wake-up switch and extra VB sinks
.subckt hpf_boost VA VB BOOST BOOST_BIAS VNB VSS

* VA to VB switch
xswitch VA BOOST VB VSS sg13_lv_nmos w=0.15u l=2.5u ng=1         ; about 80 kOhm at V_GS = 0.85 V

* follower sink while BOOST alone, about 130 nA
* In cycles 0 to 31 the follower drives 20 pF through the switch with only about 86 nA,
* and the servo margin fell to 45 deg at tt. This small sink raises it to 60 deg. It is
* far too weak to drag VB down before the servo runs, unlike the 2 uA sink below.
xboosten  VB BOOST boostsink VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum length for the lowest leakage
xboostsink boostsink VNB VSS VSS sg13_lv_nmos w=10u l=1u ng=10   ; 10 VNB fingers

* extra sink with BOOST_BIAS, about 2 uA
* Seven 10 um fingers replace about 200 reference fingers. The lv model's current per
* width still climbs steeply up to 10 um, and the former 21 um fingers lay outside its
* fitted range, so the ratio was read from the model at each corner (2.1 uA tt, 2.2 uA
* ss at 0 C, 2.3 uA ff at 70 C).
xenable VB BOOST_BIAS sink VSS sg13_lv_nmos w=0.5u l=0.5u ng=1   ; 11 mV drop at 2 uA, small leakage when off
xsink sink VNB VSS VSS sg13_lv_nmos w=70u l=0.6u ng=7
.ends hpf_boost

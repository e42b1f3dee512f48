* hpf_boost: wake-up switch and extra VB sink
.subckt hpf_boost VA VB BOOST BOOST_BIAS VNB VSS
xswitch VA BOOST VB VSS sg13_lv_nmos w=0.15u l=1.5u ng=1
xbias VB BOOST_BIAS sink VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xsink sink VNB VSS VSS sg13_lv_nmos w=40u l=0.5u ng=2
.ends hpf_boost

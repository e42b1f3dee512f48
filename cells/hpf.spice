* hpf: ranged-cutoff high-pass, core, boost, restore comparator, input cap and logic
.subckt hpf VDD VSS IN OUT VCM IREF EN CLK CTRL0 CTRL1 CTRL2 FR READY

xlogic VDD VSS EN CLK CTRL0 CTRL1 CTRL2 FR OUTW BOOST BOOST_BIAS BR1 BR2 BR3 BR4 READY
+ FRE FRE_N VDDL hpf_logic
xcore  VDD VSS IREF EN BR1 BR2 BR3 BR4 VCM OUT VB VB VNB hpf_core
xboost OUT VB BOOST BOOST_BIAS VNB VSS hpf_boost
xrestore VDDL VSS OUT VB VNB FRE FRE_N OUTW hpf_restore

* input cap, 20 pF
* Bottom plate on IN, so its substrate capacitance hangs on the driven side.
xcin OUT IN cap_cmim w=115.5u l=115.5u

* wire loads, until extraction
cwout OUT VSS 100f
cwin IN VSS 60f
cwbst BOOST VSS 10f
.ends hpf

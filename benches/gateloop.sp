* gateloop bench: gate-line loop of the pseudo-resistor, lowest code, highest code and boost
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2 code4=0 boost=0 bias=0 inject_ig=1 inject_vg=0
.option method=gear reltol=1e-4 gmin=1e-15

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

* all branches on in boost
ven ensrc 0 {vdd}
ren ensrc en 1k
vbr1 br1src 0 {vdd * max(boost, code4)}
rbr1 br1src br1 1k
vbr2 br2src 0 {vdd * max(boost, code4)}
rbr2 br2src br2 1k
vbr3 br3src 0 {vdd * max(boost, code4)}
rbr3 br3src br3 1k
vbr4 br4src 0 {vdd * max(boost, code4)}
rbr4 br4src br4 1k
vboost boostsrc 0 {vdd * boost}
rboost boostsrc boost 1k
vbias biassrc 0 {vdd * bias}
rbias biassrc boostbias 1k

vin insrc 0 0.35
rin insrc in 1k

xcore vdd 0 iref en br1 br2 br3 br4 vcm out vb vb vnb hpf_core
xboost out vb boost boostbias vnb 0 hpf_boost
xcin out in cap_cmim w=115.5u l=115.5u
cload out 0 200f

* test currents on the replica drain (IG) and the gate line (VG)
* The loop is left closed. One run drives IG and one drives VG, and the loop gain
* is T = -z12 z21 / (z11 z22) from the four transfer impedances. T is the loop gain
* of the follower and replica between these two nets, with every load in place.
iig 0 xcore.ig dc 0 ac {inject_ig}
ivg 0 xcore.vg dc 0 ac {inject_vg}

.control
* lowest code
alterparam code4=0
alterparam boost=0
alterparam bias=0
alterparam inject_ig=1
alterparam inject_vg=0
reset
ac dec 20 0.1 100meg
set low_ig = $curplot
let z11 = v(xcore.ig)
let z21 = v(xcore.vg)
alterparam inject_ig=0
alterparam inject_vg=1
reset
ac dec 20 0.1 100meg
let z12 = v(xcore.ig)
let z22 = v(xcore.vg)
let loop_low = -z12 * {$low_ig}.z21 / ({$low_ig}.z11 * z22)
let mag_low = mag(loop_low)
let deg_low = 180 / pi * cph(loop_low)
meas ac ugf_low_hz when mag_low=1 fall=1
meas ac phase_low_deg find deg_low at=ugf_low_hz
let pm_low_deg = 180 + phase_low_deg
print pm_low_deg

* highest code
alterparam code4=1
alterparam inject_ig=1
alterparam inject_vg=0
reset
ac dec 20 0.1 100meg
set high_ig = $curplot
let z11 = v(xcore.ig)
let z21 = v(xcore.vg)
alterparam inject_ig=0
alterparam inject_vg=1
reset
ac dec 20 0.1 100meg
let z12 = v(xcore.ig)
let z22 = v(xcore.vg)
let loop_high = -z12 * {$high_ig}.z21 / ({$high_ig}.z11 * z22)
let mag_high = mag(loop_high)
let deg_high = 180 / pi * cph(loop_high)
meas ac ugf_high_hz when mag_high=1 fall=1
meas ac phase_high_deg find deg_high at=ugf_high_hz
let pm_high_deg = 180 + phase_high_deg
print pm_high_deg

* boost before BOOST_BIAS, cycles 0 to 31
alterparam code4=0
alterparam boost=1
alterparam bias=0
alterparam inject_ig=1
alterparam inject_vg=0
reset
ac dec 20 0.1 100meg
set alone_ig = $curplot
let z11 = v(xcore.ig)
let z21 = v(xcore.vg)
alterparam inject_ig=0
alterparam inject_vg=1
reset
ac dec 20 0.1 100meg
let z12 = v(xcore.ig)
let z22 = v(xcore.vg)
let loop_alone = -z12 * {$alone_ig}.z21 / ({$alone_ig}.z11 * z22)
let mag_alone = mag(loop_alone)
let deg_alone = 180 / pi * cph(loop_alone)
meas ac ugf_boost_alone_hz when mag_alone=1 fall=1
meas ac phase_alone_deg find deg_alone at=ugf_boost_alone_hz
let pm_boost_alone_deg = 180 + phase_alone_deg
print pm_boost_alone_deg

* boost with BOOST_BIAS, cycles 32 to 63
alterparam bias=1
alterparam inject_ig=1
alterparam inject_vg=0
reset
ac dec 20 0.1 100meg
set boost_ig = $curplot
let z11 = v(xcore.ig)
let z21 = v(xcore.vg)
alterparam inject_ig=0
alterparam inject_vg=1
reset
ac dec 20 0.1 100meg
let z12 = v(xcore.ig)
let z22 = v(xcore.vg)
let loop_boost = -z12 * {$boost_ig}.z21 / ({$boost_ig}.z11 * z22)
let mag_boost = mag(loop_boost)
let deg_boost = 180 / pi * cph(loop_boost)
meas ac ugf_boost_hz when mag_boost=1 fall=1
meas ac phase_boost_deg find deg_boost at=ugf_boost_hz
let pm_boost_deg = 180 + phase_boost_deg
print pm_boost_deg
.endc
.end

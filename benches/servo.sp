* servo bench: VCM loop broken between VB and VFB, in run and in both boost states
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2 boost=0 code4=0 bias=0
.csparam boost_run={boost}
.option method=gear reltol=1e-4 gmin=1e-15

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

* all branches on in boost
* Cycles 0 to 31 run with BOOST alone, cycles 32 to 63 with BOOST_BIAS too.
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
vbias biassrc 0 {vdd * boost * bias}
rbias biassrc boostbias 1k

vin insrc 0 0.35
rin insrc in 1k

* loop break: closed at DC, open for the test signal
xcore vdd 0 iref en br1 br2 br3 br4 vcm out vb vfb vnb hpf_core
xboost out vb boost boostbias vnb 0 hpf_boost
xcin out in cap_cmim w=115.5u l=115.5u
cload out 0 200f
lbreak vb vfb 1e9
cinject vfb vtest 1
vtest vtest 0 dc 0 ac 1

* Each state has its own measure names, so a measure that fails leaves no stale value
* behind and the let that reads it stops the run.
.control
if boost_run = 0
  alterparam code4=0
  reset
  ac dec 20 1 100meg
  let loop_low = -v(vb) / v(vfb)
  let mag_low = mag(loop_low)
  let deg_low = 180 / pi * cph(loop_low)
  meas ac ugf_run_low_hz when mag_low=1 fall=1
  meas ac phase_run_low_deg find deg_low at=ugf_run_low_hz
  let pm_run_low_deg = 180 + phase_run_low_deg
  let pm_deg = pm_run_low_deg
  print pm_run_low_deg pm_deg

  alterparam code4=1
  reset
  ac dec 20 1 100meg
  let loop_high = -v(vb) / v(vfb)
  let mag_high = mag(loop_high)
  let deg_high = 180 / pi * cph(loop_high)
  meas ac ugf_run_high_hz when mag_high=1 fall=1
  meas ac phase_run_high_deg find deg_high at=ugf_run_high_hz
  let pm_run_high_deg = 180 + phase_run_high_deg
  let pm_deg = pm_run_high_deg
  print pm_run_high_deg pm_deg
else
  alterparam bias=0
  reset
  ac dec 20 1 100meg
  let loop_boost = -v(vb) / v(vfb)
  let mag_boost = mag(loop_boost)
  let deg_boost = 180 / pi * cph(loop_boost)
  meas ac ugf_boost_hz when mag_boost=1 fall=1
  meas ac phase_boost_deg find deg_boost at=ugf_boost_hz
  let pm_boost_deg = 180 + phase_boost_deg
  let pm_deg = pm_boost_deg
  print pm_boost_deg pm_deg

  alterparam bias=1
  reset
  ac dec 20 1 100meg
  let loop_bias = -v(vb) / v(vfb)
  let mag_bias = mag(loop_bias)
  let deg_bias = 180 / pi * cph(loop_bias)
  meas ac ugf_boost_bias_hz when mag_bias=1 fall=1
  meas ac phase_boost_bias_deg find deg_bias at=ugf_boost_bias_hz
  let pm_boost_bias_deg = 180 + phase_boost_bias_deg
  let pm_deg = pm_boost_bias_deg
  print pm_boost_bias_deg pm_deg
end
.endc
.end

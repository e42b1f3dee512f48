* thd bench: middle code, 100 mVpp at ten times f_c
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.option method=gear reltol=1e-4 gmin=1e-15

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

ven ensrc 0 {vdd}
ren ensrc en 1k
vbr1 br1src 0 {vdd}
rbr1 br1src br1 1k
vbr2 br2src 0 {vdd}
rbr2 br2src br2 1k
rbr3 br3 0 1k
rbr4 br4 0 1k
rboost boost 0 1k
rbias boostbias 0 1k

* The sine's frequency is set below, at ten times the corner's measured f_c.
vin insrc 0 dc 0.35 ac 1 sin(0.35 0.05 77)
rin insrc in 1k

xcore vdd 0 iref en br1 br2 br3 br4 vcm out vb vb vnb hpf_core
xboost out vb boost boostbias vnb 0 hpf_boost
xcin out in cap_cmim w=115.5u l=115.5u
cload out 0 200f

* f_c from an ac sweep, then twelve periods at ten times f_c. The start-up step
* decays with tau = 1 / (2 pi f_c), so the last two periods are analysed.
.control
ac dec 40 0.5 10k
meas ac gain_top find vm(out) at=10k
let gain_corner = gain_top / sqrt(2)
meas ac fc_hz when vm(out)=$&gain_corner cross=1
let drive_hz = 10 * fc_hz
let tstop_s = 12 / drive_hz
let tfrom_s = 10 / drive_hz
let tmax_s = 1 / (650 * drive_hz)
print fc_hz drive_hz
set drive = $&drive_hz
set tstop = $&tstop_s
set tfrom = $&tfrom_s
set tmax = $&tmax_s

alter @vin[sin] = [ 0.35 0.05 $drive ]
tran $tmax $tstop 0 $tmax
fourier $drive v(out)
let thd_db = 20 * log10(thd11 / 100)
print thd_db
meas tran baseline_avg avg v(out) from=$tfrom to=$tstop
let baseline_shift_mv = 1000 * (baseline_avg - 0.35)
print baseline_shift_mv

* Restore comparator's need: the stack's 49 mV peak at ten times f_c, the shift,
* and the 2 mV that the va_rest row allows at rest. The lowest positive trip must
* stay above it, so no sine of this size starts a restore.
let restore_need_mv = 49 + baseline_shift_mv + 2
print restore_need_mv
let across = v(out) - v(vb)
meas tran across_max max across from=$tfrom to=$tstop
let va_peak_mv = 1000 * across_max
print va_peak_mv
.endc
.end

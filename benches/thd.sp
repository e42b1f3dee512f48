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

vin insrc 0 sin(0.35 0.05 77)
rin insrc in 1k

xcore vdd 0 iref en br1 br2 br3 br4 vcm out vb vb vnb hpf_core
xboost out vb boost boostbias vnb 0 hpf_boost
xcin out in cap_cmim w=115.5u l=115.5u
cload out 0 200f

* Twelve periods. The start-up step decays with tau near 20 ms, so the last two are analysed.
.tran 10u 155.84m 0 20u

.control
run
fourier 77 v(out)
let thd_db = 20 * log10(thd11 / 100)
print thd_db
meas tran baseline_avg avg v(out) from=129.87m to=155.84m
let baseline_shift_mv = 1000 * (baseline_avg - 0.35)
print baseline_shift_mv
.endc
.end

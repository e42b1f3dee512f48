* offset bench: middle code, VA against VCM, untrimmed, restore comparator on unless fr=0
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.param vdd=1.2 fr=1
.option method=gear reltol=1e-4 gmin=1e-15

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

* code 2, boost off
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

vin insrc 0 0.35
rin insrc in 1k

xcore vdd 0 iref en br1 br2 br3 br4 vcm out vb vb vnb hpf_core
xboost out vb boost boostbias vnb 0 hpf_boost
vfre fre 0 {fr * vdd}
vfre_n fre_n 0 {(1 - fr) * vdd}
xrestore vdd 0 out vb vnb fre fre_n outw hpf_restore
xcin out in cap_cmim w=115.5u l=115.5u
cload out 0 200f

.control
op
let va_mv = 1000 * abs(v(out) - v(vcm))
let vb_mv = 1000 * (v(vb) - v(vcm))
print va_mv vb_mv
.endc
.end

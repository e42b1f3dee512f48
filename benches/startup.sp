* startup bench: core at the lowest code, boost held off, EN rising
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

ven ensrc 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensrc en 1k
rbr1 br1 0 1k
rbr2 br2 0 1k
rbr3 br3 0 1k
rbr4 br4 0 1k
rboost boost 0 1k
rbias boostbias 0 1k

vin insrc 0 0.35
rin insrc in 1k

xcore vdd 0 iref en br1 br2 br3 br4 vcm out vb vb vnb hpf_core
xboost out vb boost boostbias vnb 0 hpf_boost
xcin out in cap_cmim w=115.5u l=115.5u
cload out 0 200f

.ic v(out)=0.35
.tran 0.02u 80u

.control
* With EN low most nodes hang on leakage, and at ss, 0 C the plain operating point can
* fail. The fallback pseudo-transient then needs far longer than its default 10 us,
* because the reference line charges from 10 nA.
optran 1 1 1 100n 300u 0
set wr_vecnames
set wr_singlescale
run
let idd = -i(vdd)
wrdata startup.txt idd v(vb)
.endc
.end

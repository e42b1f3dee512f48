* pdown bench: EN low, clock running, FR high unless fr=0, whole circuit with the logic and core supplies apart
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.include ../cells/hpf_restore.spice
.param vdd=1.2
.param fr=1
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-8 trtol=1

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

ren en 0 1k
vclk clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clksrc clk 1k
vc2 ctrl2src 0 {vdd}
rc2 ctrl2src ctrl2 1k
rc0 ctrl0 0 1k
rc1 ctrl1 0 1k
vfr frsrc 0 {fr * vdd}
rfr frsrc fr 1k

vin insrc 0 0.35
rin insrc in 1k

* logic and core on their own supplies
vlogic vdd vdd_logic 0
vcore vdd vdd_core 0

* hpf flattened one level, so that the logic and the core each get a supply.
* A test holds these lines to the instances of cells/hpf.spice.
xlogic vdd_logic 0 en clk ctrl0 ctrl1 ctrl2 fr outw boost boost_bias br1 br2 br3 br4 ready
+ fre fre_n vddl hpf_logic
xcore vdd_core 0 iref en br1 br2 br3 br4 vcm out vb vb vnb hpf_core
xboost out vb boost boost_bias vnb 0 hpf_boost
xrestore vddl 0 out vb vnb fre fre_n outw hpf_restore
xcin out in cap_cmim w=115.5u l=115.5u
cwout out 0 100f
cwin in 0 60f
cwbst boost 0 10f

cload out 0 200f
cready ready 0 10f

* The step may grow to 0.1 us between clock edges, since EN holds the logic still.
.tran 0.1u 60u

.control
* With EN low most nodes hang on leakage, and at ss, 0 C the plain operating point can
* fail. The fallback pseudo-transient then needs far longer than its default 10 us,
* because the reference line charges from 10 nA.
optran 1 1 1 100n 300u 0
run

meas tran idd_avg avg i(vdd) from=20u to=60u
meas tran logic_avg avg i(vlogic) from=20u to=60u
meas tran core_avg avg i(vcore) from=20u to=60u
meas tran iref_pin_v avg v(iref) from=20u to=60u
meas tran vb_pdown_v avg v(vb) from=20u to=60u

let idd_na = -1e9 * idd_avg
let pdown_logic_na = 1e9 * logic_avg
let pdown_core_na = 1e9 * core_avg
print idd_na pdown_logic_na pdown_core_na
.endc
.end

* pdown bench: EN low, clock running, whole circuit with a supply split by block
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.param vdd=1.2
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

vin insrc 0 0.35
rin insrc in 1k

* supply of each block
vlogic vdd vdd_logic 0
vsplit vdd vdd_split 0
vres vdd vdd_res 0
vota vdd vdd_ota 0
vfol vdd vdd_fol 0

* hpf and hpf_core, flattened one level so that each block gets its own supply.
* Keep these lines equal to the instances and wire loads in cells/hpf.spice and
* cells/hpf_core.spice.
xlogic vdd_logic 0 en clk ctrl0 ctrl1 ctrl2 boost boostbias br1 br2 br3 br4 ready hpf_logic
xsplit vdd_split 0 iref en br1 br2 br3 br4 ig vn vp vpc vnb vnbc hpf_splitter
xres   out vb ig vg vdd_res 0 vnb en hpf_pseudores
xota   vdd_ota 0 vcm vb gf vp vpc vnb vnbc en hpf_ota
xfol   vdd_fol 0 gf vb vnb en hpf_follower
xboost out vb boost boostbias vnb 0 hpf_boost
xcin out in cap_cmim w=115.5u l=115.5u
cwig ig 0 20f
cwvg vg 0 40f
cwgf gf 0 20f
cwvb vb 0 30f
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
meas tran splitter_avg avg i(vsplit) from=20u to=60u
meas tran pseudores_avg avg i(vres) from=20u to=60u
meas tran ota_avg avg i(vota) from=20u to=60u
meas tran follower_avg avg i(vfol) from=20u to=60u
meas tran iref_pin_v avg v(iref) from=20u to=60u
meas tran vb_pdown_v avg v(vb) from=20u to=60u

let idd_na = -1e9 * idd_avg
let pdown_logic_na = 1e9 * logic_avg
let pdown_splitter_na = 1e9 * splitter_avg
let pdown_pseudores_na = 1e9 * pseudores_avg
let pdown_ota_na = 1e9 * ota_avg
let pdown_follower_na = 1e9 * follower_avg
print idd_na pdown_logic_na pdown_splitter_na pdown_pseudores_na pdown_ota_na pdown_follower_na
.endc
.end

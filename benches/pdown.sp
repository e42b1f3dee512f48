* pdown bench: EN low, clock running, whole circuit
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.include ../cells/hpf_core.spice
.include ../cells/hpf.spice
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

xdut vdd 0 in out vcm iref en clk ctrl0 ctrl1 ctrl2 ready hpf
cload out 0 200f
cready ready 0 10f

.tran 5n 60u

.control
run
meas tran idd_avg avg i(vdd) from=20u to=60u
let idd_na = -1e9 * idd_avg
meas tran iref_pin_v avg v(iref) from=20u to=60u
print idd_na
.endc
.end

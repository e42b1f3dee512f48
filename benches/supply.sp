* supply bench: highest code after READY, FR high and then low, whole circuit
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.include ../cells/hpf_restore.spice
.include ../cells/hpf.spice
.param vdd=1.2
.option method=gear abstol=1e-14 trtol=1
* solver settings and step grid as in the wakeup bench

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd})
ren ensrc en 1k
vclk clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clksrc clk 1k
vc2 ctrl2src 0 {vdd}
rc2 ctrl2src ctrl2 1k
rc0 ctrl0 0 1k
rc1 ctrl1 0 1k
* FR is high from the start, so the comparator has settled long before READY (it
* needs 40 to 80 us after its enable), and falls between clock edges once the
* FR-high figure is taken.
vfr frsrc 0 pwl(0 {vdd} 122.2u {vdd} 122.201u 0)
rfr frsrc fr 1k

vin insrc 0 0.35
rin insrc in 1k

xdut vdd 0 in out vcm iref en clk ctrl0 ctrl1 ctrl2 fr ready hpf
cload out 0 200f
cready ready 0 10f

vgrid grid 0 pwl(0 0 40n 0 490n 1m 495n 0 990n 1m 995n 0 1040n 0) r=40n
rgrid grid 0 1g
* Breakpoints every 5 ns from 15 ns before EN to 40 ns after it, while the header brings the
* sequencer's supply up. Without them the ss_cold runs stop there.
vgrid_en gridev 0 pwl(0 0 1.985u 0 1.99u 1m 1.995u 0 2u 1m 2.005u 0 2.01u 1m 2.015u 0 2.02u 1m
+ 2.025u 0 2.03u 1m 2.035u 0 2.04u 1m)
rgrid_en gridev 0 1g

.ic v(out)=0.35
.tran 200n 142u

.control
* tolerances through EN and through the count as in the wakeup bench
stop when time > 3u
run
option trtol=3
delete all
resume
meas tran ready_s when v(ready)=0.6 rise=1
meas tran idd_fr_avg avg i(vdd) from=107u to=122u
let idd_fr_ua = -1e6 * idd_fr_avg
print idd_fr_ua
meas tran idd_avg avg i(vdd) from=127u to=142u
let idd_ua = -1e6 * idd_avg
print idd_ua
.endc
.end

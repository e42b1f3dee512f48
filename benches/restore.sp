* restore bench: lowest code, FR high, an electrode step in Run, whole circuit
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.include ../cells/hpf_restore.spice
.include ../cells/hpf.spice
.param vdd=1.2 step=0.3
.option method=gear abstol=1e-14 trtol=1
* KLU: with EN high at the operating point the default solver's ordering filled the
* matrix with about five times the nonzeros of the wake-up's, and factoring took a
* quarter of the run.
.option klu

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

* EN high throughout, FR high from 10 ns, 1 MHz clock, code 0
ven ensrc 0 {vdd}
ren ensrc en 1k
vfr frsrc 0 pwl(0 0 10n 0 11n {vdd})
rfr frsrc fr 1k
vclk clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clksrc clk 1k
rc0 ctrl0 0 1k
rc1 ctrl1 0 1k
rc2 ctrl2 0 1k

* electrode step at 2 us, between clock edges
vin insrc 0 pwl(0 0.35 2.2u 0.35 2.201u {0.35 + step})
rin insrc in 1k

xdut vdd 0 in out vcm iref en clk ctrl0 ctrl1 ctrl2 fr ready hpf
cload out 0 200f
cready ready 0 10f

* step grid
* Two breakpoints ahead of each clock edge, as in the wakeup bench, and 5 ns ones
* around the step, where the comparator switches.
vgrid grid 0 pwl(0 0 40n 0 490n 1m 495n 0 990n 1m 995n 0 1040n 0) r=40n
rgrid grid 0 1g
vgrid_step gridstep 0 pwl(0 0 2.185u 0 2.19u 1m 2.195u 0 2.2u 1m 2.205u 0 2.21u 1m 2.215u 0
+ 2.22u 1m 2.225u 0 2.23u 1m 2.235u 0 2.24u 1m)
rgrid_step gridstep 0 1g

* Run state at the operating point
* The wake-up has ended: active, READY and settled set, the count at 96, the
* detector clear. Each flop's slave latch holds Q (net5) against its complement
* (net2) while CLK is low; the master follows D. A test holds the instances to
* the flops named above them in the gate netlist.
* active
.ic v(xdut.xlogic.xseq.x59.net5)={vdd} v(xdut.xlogic.xseq.x59.net2)=0
* count_0
.ic v(xdut.xlogic.xseq.x57.net5)=0 v(xdut.xlogic.xseq.x57.net2)={vdd}
* count_1
.ic v(xdut.xlogic.xseq.x58.net5)=0 v(xdut.xlogic.xseq.x58.net2)={vdd}
* count_2
.ic v(xdut.xlogic.xseq.x52.net5)=0 v(xdut.xlogic.xseq.x52.net2)={vdd}
* count_3
.ic v(xdut.xlogic.xseq.x53.net5)=0 v(xdut.xlogic.xseq.x53.net2)={vdd}
* count_4
.ic v(xdut.xlogic.xseq.x54.net5)=0 v(xdut.xlogic.xseq.x54.net2)={vdd}
* count_5
.ic v(xdut.xlogic.xseq.x55.net5)={vdd} v(xdut.xlogic.xseq.x55.net2)=0
* count_6
.ic v(xdut.xlogic.xseq.x56.net5)={vdd} v(xdut.xlogic.xseq.x56.net2)=0
* awake
.ic v(xdut.xlogic.xseq.x60.net5)={vdd} v(xdut.xlogic.xseq.x60.net2)=0
* settled
.ic v(xdut.xlogic.xseq.x51.net5)={vdd} v(xdut.xlogic.xseq.x51.net2)=0
* The supply detector has flipped.
.ic v(xdut.xlogic.por_n)={vdd} v(xdut.xlogic.por_x)=0

* Comparator start
* With the comparator on, the operating point did not converge at ss_cold, and the
* transient fallback left its bias off. So the operating point is taken with FR low,
* and the comparator, which needs 40 to 80 us to bias itself from its enable, has its
* pairs' sources held near their working level through 100 kOhm for the first
* microsecond after FR rises.
vhold hold 0 0.75
vrelease release 0 pwl(0 1 1u 1 1.001u 0)
shold_high xdut.xrestore.source_hi hold release 0 hold_switch
shold_low xdut.xrestore.source_lo hold release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100k roff=1e15

* The settle figure counts from the step. READY returns about 74 us after it, and
* the run ends 20 us after a settle at 60 us, so a later one reads as a miss
* although the limit is 150 us.
.tran 200n 82.2u

.control
set wr_vecnames
set wr_singlescale
* trtol=1 throughout. With the enable latch clocked in the restore, runs at trtol 3
* stopped on node iref while BOOST_BIAS pulled VB, 10 to 15 us into the restore.
run
meas tran va_before find v(out) at=2.1u
meas tran vb_before find v(xdut.vb) at=2.1u
let rest_mv = 1000 * abs(va_before - vb_before)
print rest_mv
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2
meas tran t_flag when v(xdut.outw)=$&half rise=1
meas tran t_restore when v(xdut.boost)=$&half rise=1
let detect_cycles = (t_restore - 2.2u) / 1u
let flag_us = (t_flag - 2.2u) / 1u
print detect_cycles flag_us
meas tran after_gclk_v max v(xdut.xlogic.clk_g) from=76u to=82.2u
wrdata restore.txt v(out) v(xdut.vb)
wrdata windows.txt v(clk) v(xdut.boost) v(ready)
wrdata lines.txt v(xdut.outw) v(xdut.boost) v(xdut.boost_bias) v(ready)
.endc
.end

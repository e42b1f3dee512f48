* wakeup bench: lowest code, VA set off during power-down, whole circuit
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.include ../cells/hpf.spice
.param vdd=1.2 va_offset=0.2
.option method=gear abstol=1e-14 trtol=1
* The default abstol of 1 pA is above VA's leakage budget, and with it the ss_cold
* runs stop at clock edges. trtol=1 carries them past READY.

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

* EN at 10 us, 1 MHz clock, code 0
ven ensrc 0 pwl(0 0 10u 0 10.001u {vdd})
ren ensrc en 1k
vclk clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clksrc clk 1k
rc0 ctrl0 0 1k
rc1 ctrl1 0 1k
rc2 ctrl2 0 1k

* input step during power-down sets VA off
vin insrc 0 pwl(0 0.35 2u 0.35 2.1u {0.35 + va_offset})
rin insrc in 1k

xdut vdd 0 in out vcm iref en clk ctrl0 ctrl1 ctrl2 ready hpf
cload out 0 200f
cready ready 0 10f

* step grid
* Its corners are breakpoints every 5 ns from 15 ns before to 40 ns after each
* clock edge, so the step is short only there. With a plain 50 ns cap the solver
* stops at a clock edge with 'timestep too small', and a 5 ns cap is slow.
vgrid grid 0 pwl(0 0 40n 0 485n 1m 490n 0 495n 1m 500n 0 505n 1m 510n 0 515n 1m 520n 0
+ 525n 1m 530n 0 535n 1m 540n 0 985n 1m 990n 0 995n 1m 1000n 0 1005n 1m 1010n 0 1015n 1m
+ 1020n 0 1025n 1m 1030n 0 1035n 1m 1040n 0) r=40n
rgrid grid 0 1g

.ic v(out)=0.35 v(xdut.vb)=0.35
* A settle at the 100 us limit ends at 110 us and still gets its 20 us hold.
.tran 200n 132u

.control
set wr_vecnames
set wr_singlescale
* The operating point needs ngspice's transient fallback here. In its default 10 us the
* 10 nA reference cannot charge IREF (the cascode gates and 1 pF), and at ss_cold the
* splitter then woke from a wrong state and left VB undriven through boost. 1 ms lets
* the reference settle as it does in power-down.
optran 1 1 1 1u 1m 0
run
meas tran va_start find v(out) at=9u
meas tran ready_s when v(ready)=0.6 rise=1
let va_mv = 1000 * (v(out) - 0.35)
wrdata wakeup.txt v(out) v(xdut.vb)
.endc
.end

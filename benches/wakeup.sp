* wakeup bench: lowest code, VA set off during power-down, whole circuit
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.include ../cells/hpf_restore.spice
.include ../cells/hpf.spice
.param vdd=1.2 va_offset=0.2 fr=0
.option method=gear abstol=1e-14 trtol=1
* The default abstol of 1 pA is above VA's leakage budget, and with it the ss_cold
* runs stop at clock edges.

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

* EN at 2 us, 1 MHz clock, code 0
ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd})
ren ensrc en 1k
vclk clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clksrc clk 1k
rc0 ctrl0 0 1k
rc1 ctrl1 0 1k
vfr frsrc 0 {fr * vdd}
rfr frsrc fr 1k
rc2 ctrl2 0 1k

vin insrc 0 0.35
rin insrc in 1k

xdut vdd 0 in out vcm iref en clk ctrl0 ctrl1 ctrl2 fr ready hpf
cload out 0 200f
cready ready 0 10f

* step grid
* Two breakpoints, 10 and 5 ns ahead of each clock edge, so that the solver meets every
* edge from a short step. Without them it stops with 'timestep too small' at an edge
* whatever the tolerances, and a breakpoint every 5 ns around the edges costs twice the
* time points between them.
vgrid grid 0 pwl(0 0 40n 0 490n 1m 495n 0 990n 1m 995n 0 1040n 0) r=40n
rgrid grid 0 1g
* Breakpoints every 5 ns from 15 ns before EN to 40 ns after it, while the header brings the
* sequencer's supply up. Without them the ss_cold runs stop there.
vgrid_en gridev 0 pwl(0 0 1.985u 0 1.99u 1m 1.995u 0 2u 1m 2.005u 0 2.01u 1m 2.015u 0 2.02u 1m
+ 2.025u 0 2.03u 1m 2.035u 0 2.04u 1m)
rgrid_en gridev 0 1g

* VA is held at its offset through the operating point and released at t = 0, so it
* starts exactly va_offset from VCM with the rest of the circuit in its power-down state.
.param va_set={va_offset}
.ic v(out)={0.35 + va_set}
* A settle at the 100 us limit ends at 102 us and still gets its 20 us hold.
.tran 200n 124u

.control
set wr_vecnames
set wr_singlescale
* The header's turn-on at EN needs trtol=1 at ss_cold, or the run stops there with
* 'timestep too small'. The count then runs at trtol=3, which gives the same settling
* time to 1 ns with a third fewer time points; at 4 and above it stops at a clock edge.
stop when time > 3u
run
option trtol=3
delete all
resume
meas tran va_start find v(out) at=1.9u
wrdata wakeup.txt v(out) v(xdut.vb)
wrdata windows.txt v(clk) v(xdut.boost) v(ready)
.endc
.end

* supply bench: highest code after READY, whole circuit
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.include ../cells/hpf.spice
.param vdd=1.2
.option method=gear abstol=1e-14 trtol=1
* solver settings as in the wakeup bench

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

ven ensrc 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensrc en 1k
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

* step grid, as in the wakeup bench
vgrid grid 0 pwl(0 0 40n 0 485n 1m 490n 0 495n 1m 500n 0 505n 1m 510n 0 515n 1m 520n 0
+ 525n 1m 530n 0 535n 1m 540n 0 985n 1m 990n 0 995n 1m 1000n 0 1005n 1m 1010n 0 1015n 1m
+ 1020n 0 1025n 1m 1030n 0 1035n 1m 1040n 0) r=40n
rgrid grid 0 1g

.ic v(out)=0.35 v(xdut.vb)=0.35
.tran 200n 125u

.control
* The operating point needs ngspice's transient fallback here. In its default 10 us the
* 10 nA reference cannot charge IREF (the cascode gates and 1 pF), and at ss_cold the
* splitter then woke from a wrong state and left VB undriven through boost. 1 ms lets
* the reference settle as it does in power-down.
optran 1 1 1 1u 1m 0
run
meas tran ready_s when v(ready)=0.6 rise=1
meas tran idd_avg avg i(vdd) from=110u to=125u
let idd_ua = -1e6 * idd_avg
print idd_ua
.endc
.end

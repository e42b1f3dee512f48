restore comparator: window trips, supply and gate currents, step delays
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/hpf_restore.spice
.param vdd=1.2
.param vddl={vdd - 2m}

* solver
* With the default iteration limits, the sweeps' first points in some ss_cold samples
* fell back to ngspice's transient operating point.
.option method=gear reltol=1e-4 abstol=1e-15 itl1=1000 itl2=200 num_threads=1

* supplies and bias
* VDDL sits 2 mV under VDD, as behind the logic's header. The VNB finger is the
* splitter's, fed 10 nA.
vddl vddl 0 {vddl}
inb 0 vnb 10n
xnb vnb vnb 0 0 sg13_lv_nmos w=1u l=1u ng=1

* inputs
* In the transient VA steps +300 mV at 2 us, returns to VB at 12 us and steps -300 mV
* at 30 us.
vvb vb 0 0.35
vva va 0 dc 0.35 pwl(0 0.35 2u 0.35 2.01u 0.65 12u 0.65 12.01u 0.35 30u 0.35 30.01u 0.05 40u 0.05)
vfre fre 0 {vddl}
vfre_n fre_n 0 0

xdut vddl 0 va vb vnb fre fre_n outw hpf_restore
cout outw 0 10f

.control
* Figures pass between analyses as shell variables, since each analysis opens a new plot.

* enabled: supply and gate current outside and inside the window
alter vva dc = 0.6
op
let supply = v(vddl)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
let idd_worst = -i(vddl)
let gate_worst = abs(i(vva))
set idd_worst = "$&idd_worst"
set gate_worst = "$&gate_worst"
foreach level 0.1 0.35
  alter vva dc = $level
  op
  let idd = -i(vddl)
  let gate = abs(i(vva))
  if idd > $idd_worst
    set idd_worst = "$&idd"
  end
  if gate > $gate_worst
    set gate_worst = "$&gate"
  end
end
let idd_on_na = 1e9 * $idd_worst
print idd_on_na

* trips, sweeping away from VB and back
dc vva 0.35 0.6 0.5m
meas dc va_rise_pos when v(outw)=$half rise=1
set va_rise_pos = "$&va_rise_pos"
dc vva 0.6 0.35 -0.5m
meas dc va_fall_pos when v(outw)=$half fall=1
set va_fall_pos = "$&va_fall_pos"
dc vva 0.35 0.1 -0.5m
meas dc va_rise_neg when v(outw)=$half rise=1
set va_rise_neg = "$&va_rise_neg"
dc vva 0.1 0.35 0.5m
meas dc va_fall_neg when v(outw)=$half fall=1
let trip_pos_mv = 1000 * ($va_rise_pos - 0.35)
let hyst_pos_mv = 1000 * ($va_rise_pos - $va_fall_pos)
let trip_neg_mv = 1000 * ($va_rise_neg - 0.35)
let hyst_neg_mv = 1000 * (va_fall_neg - $va_rise_neg)
print trip_pos_mv trip_neg_mv hyst_pos_mv hyst_neg_mv

* disabled with VDDL up
alter vva dc = 0.35
alter vfre dc = 0
alter vfre_n dc = $supply
op
let idd_off_na = -1e9 * i(vddl)
print idd_off_na
let gate = abs(i(vva))
if gate > $gate_worst
  set gate_worst = "$&gate"
end

* power-down
alter vddl dc = 0
alter vfre_n dc = 0
alter inb dc = 0
op
let gate = abs(i(vva))
if gate > $gate_worst
  set gate_worst = "$&gate"
end
let gate_va_pa = 1e12 * $gate_worst
print gate_va_pa

* step delays
alter vddl dc = $supply
alter vfre dc = $supply
alter inb dc = 10n
tran 20n 40u
meas tran t_pos when v(outw)=$half rise=1 from=2u
meas tran t_release when v(outw)=$half fall=1 from=12u
meas tran t_neg when v(outw)=$half rise=1 from=30u
let delay_pos_us = 1e6 * (t_pos - 2u)
let release_us = 1e6 * (t_release - 12u)
let delay_neg_us = 1e6 * (t_neg - 30u)
print delay_pos_us release_us delay_neg_us
.endc
.end

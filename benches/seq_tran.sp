hpf_logic wake-up sequence at transistor level

* Conventions
* CLK rises at 0.5 us + n us, EN rises at 5 us, so the edge at 5.5 us is
* cycle 0 and cycle k starts at (5.5 + k) us. Expected, relative to EN:
* BOOST 0.5 to 64.5 us, BOOST_BIAS 32.5 to 64.5 us, READY from 96.5 us.
* CTRL is 2 (BR 0011) through the wake-up and steps to 5 (BR 1111) at
* 102.7 us, between clock edges. FR is high and the comparator flag low, so the
* gated clock must stop at READY. EN falls at 104.2 us; standby current is
* averaged over 106 to 118 us with the clock still running.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice

.param vdd=1.2

* Solver
.option method=gear abstol=1e-14 trtol=1
.option num_threads=1

* Step grid
* Two breakpoints ahead of each clock edge, 5 ns steps around EN's rise, the CTRL step
* and EN's fall, and the tolerances switched after EN, all as in the wakeup bench.
Vgrid grid 0 pwl(0 0 40n 0 490n 1m 495n 0 990n 1m 995n 0 1040n 0) r=40n
Rgrid grid 0 1g
Vgrid_events events 0 pwl(0 0 4.985u 0 4.99u 1m 4.995u 0 5u 1m 5.005u 0 5.01u 1m 5.015u 0
+ 5.02u 1m 5.025u 0 5.03u 1m 5.035u 0 5.04u 1m 102.685u 0 102.69u 1m 102.695u 0 102.7u 1m 102.705u 0 102.71u 1m
+ 102.72u 0 102.73u 1m 102.74u 0 104.185u 1m 104.19u 0 104.195u 1m 104.2u 0 104.205u 1m
+ 104.21u 0 104.22u 1m 104.23u 0 104.24u 1m)
Rgrid_events events 0 1g

* Supply and stimulus
Vdd vdd 0 {vdd}
Vsense vdd vdd_logic 0
Ven en 0 pwl(0 0 5u 0 5.001u {vdd} 104.2u {vdd} 104.201u 0)
Vclk clk_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0 1.5u 0) r=0.5u
Rclk clk_source clk 1k
Vctrl0 ctrl0 0 pwl(0 0 102.7u 0 102.701u {vdd})
Vctrl1 ctrl1 0 pwl(0 {vdd} 102.7u {vdd} 102.701u 0)
Vctrl2 ctrl2 0 pwl(0 0 102.7u 0 102.701u {vdd})
Vfr fr 0 {vdd}
Routw outw 0 1k

* Device under test
X1 vdd_logic 0 en clk ctrl0 ctrl1 ctrl2 fr outw boost boost_bias br1 br2 br3 br4 ready
+ fre fre_n vddl hpf_logic

* Output loads
Cboost boost 0 10f
Cbias boost_bias 0 10f
Cbr1 br1 0 10f
Cbr2 br2 0 10f
Cbr3 br3 0 10f
Cbr4 br4 0 10f
Cready ready 0 10f
Cfre fre 0 10f
Cfre_n fre_n 0 10f

.tran 200n 120u

.control
* Every edge time starts at -1 and keeps it if its measure fails, so a missing or
* misplaced edge leaves its cycle count unprinted instead of printing a wrong one.
let t_en = -1
let t_boost_rise = -1
let t_boost_fall = -1
let t_bias_rise = -1
let t_bias_fall = -1
let t_ready_rise = -1
stop when time > 6u
run
option trtol=3
delete all
resume

meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2

* Window edges after EN
meas tran t_en when v(en)=$&half rise=1
if t_en > 0
  meas tran t_boost_rise when v(boost)=$&half rise=1 td=$&t_en
  meas tran t_boost_fall when v(boost)=$&half fall=1 td=$&t_en
  meas tran t_bias_rise when v(boost_bias)=$&half rise=1 td=$&t_en
  meas tran t_bias_fall when v(boost_bias)=$&half fall=1 td=$&t_en
  meas tran t_ready_rise when v(ready)=$&half rise=1 td=$&t_en
end

* Cycle counts from the first edge of BOOST
if (t_en > 0) & (t_boost_rise > t_en)
  let boost_rise = t_boost_rise - t_en
  print boost_rise
  if t_boost_fall > t_boost_rise
    let boost_cycles = (t_boost_fall - t_boost_rise) / 1u
    print boost_cycles
  end
  if t_bias_rise > t_boost_rise
    let bias_start_cycles = (t_bias_rise - t_boost_rise) / 1u
    print bias_start_cycles
  end
  if t_bias_fall > t_bias_rise
    let bias_end_cycles = (t_bias_fall - t_boost_rise) / 1u
    print bias_end_cycles
  end
  if t_ready_rise > t_boost_rise
    let ready_cycles = (t_ready_rise - t_boost_rise) / 1u
    print ready_cycles
  end
end

* Gated clock in Run with FR high and no flag, after the last wake-up pulse ends at 102 us
meas tran run_gclk_v max v(x1.clk_g) from=102.2u to=104u

* Comparator enable in Run and in power-down
let comparator_enable = v(fre) - v(fre_n)
meas tran fre_run_v find comparator_enable at=100u
meas tran fre_pdown_v max v(fre) from=106u to=118u

* Branch enables
meas tran br3_in_boost find v(br3) at=20u
meas tran br2_in_settle find v(br2) at=80u
meas tran br3_in_settle find v(br3) at=80u
meas tran br4_code_step trig v(ctrl2) val=$&half rise=1 targ v(br4) val=$&half td=102u rise=1

* Outputs in power-down
let outputs = v(boost) + v(boost_bias) + v(br1) + v(br2) + v(br3) + v(br4) + v(ready)
meas tran outputs_low_start max outputs from=0.1u to=5u
meas tran outputs_low_end max outputs from=104.5u to=120u

* Wake-up and shut-down
let vddl_high = 0.99 * vdd_level
let vddl_low = 0.1 * vdd_level
meas tran reset_release trig v(en) val=$&half rise=1 targ v(x1.rst_n) val=$&half rise=1
meas tran vddl_settle trig v(en) val=$&half rise=1 targ v(vddl) val=$&vddl_high rise=1
meas tran vddl_off trig v(en) val=$&half fall=1 targ v(vddl) val=$&vddl_low fall=1

* Supply
meas tran vddl_min min v(vddl) from=7u to=104u
let vddl_droop = vdd_level - vddl_min
print vddl_droop
meas tran vddl_run avg v(vddl) from=7u to=104u
let header_drop = vdd_level - vddl_run
print header_drop
meas tran i_run avg i(vsense) from=7u to=104u
meas tran i_supply_peak max i(vsense) from=7u to=104u
meas tran i_standby avg i(vsense) from=106u to=118u
meas tran i_standby_start avg i(vsense) from=0.5u to=4.5u
.endc

.end

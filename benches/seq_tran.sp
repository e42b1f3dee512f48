hpf_logic wake-up sequence at transistor level, tt 27 C 1.2 V

* Conventions
* CLK rises at 0.5 us + n us, EN rises at 5 us, so the edge at 5.5 us is
* cycle 0 and cycle k starts at (5.5 + k) us. Expected, relative to EN:
* BOOST 0.5 to 64.5 us, BOOST_BIAS 32.5 to 64.5 us, READY from 96.5 us.
* CTRL is 2 (BR 0011) through the wake-up and steps to 5 (BR 1111) at
* 102.7 us, between clock edges. EN falls at 104.2 us; standby current is
* averaged over 106 to 118 us with the clock still running.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice

.param supply=1.2
.temp 27

* Solver
* With default tolerances the solver stalls at some clock edges (timestep too
* small, reported on node clk). Tighter abstol and vntol plus trtol=1 get
* through at tt and ff.
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-8 trtol=1
.option num_threads=1

* Supply and stimulus
Vdd vdd 0 {supply}
Vsense vdd vdd_logic 0
Ven en 0 pwl(0 0 5u 0 5.001u {supply} 104.2u {supply} 104.201u 0)
Vclk clk_source 0 pwl(0 0 0.5u 0 0.501u {supply} 1u {supply} 1.001u 0 1.5u 0) r=0.5u
Rclk clk_source clk 1k
Vctrl0 ctrl0 0 pwl(0 0 102.7u 0 102.701u {supply})
Vctrl1 ctrl1 0 pwl(0 {supply} 102.7u {supply} 102.701u 0)
Vctrl2 ctrl2 0 pwl(0 0 102.7u 0 102.701u {supply})

* Device under test
X1 vdd_logic 0 en clk ctrl0 ctrl1 ctrl2 boost boost_bias br1 br2 br3 br4 ready hpf_logic

* Output loads
Cboost boost 0 10f
Cbias boost_bias 0 10f
Cbr1 br1 0 10f
Cbr2 br2 0 10f
Cbr3 br3 0 10f
Cbr4 br4 0 10f
Cready ready 0 10f

* Window edges, relative to EN
.meas tran boost_rise trig v(en) val={supply/2} rise=1 targ v(boost) val={supply/2} rise=1
.meas tran boost_fall trig v(en) val={supply/2} rise=1 targ v(boost) val={supply/2} fall=1
.meas tran bias_rise trig v(en) val={supply/2} rise=1 targ v(boost_bias) val={supply/2} rise=1
.meas tran bias_fall trig v(en) val={supply/2} rise=1 targ v(boost_bias) val={supply/2} fall=1
.meas tran ready_rise trig v(en) val={supply/2} rise=1 targ v(ready) val={supply/2} rise=1
.meas tran boost_cycles param='(boost_fall - boost_rise) / 1u'
.meas tran ready_cycles param='(ready_rise - boost_rise) / 1u'

* Branch enables
.meas tran br3_in_boost find v(br3) at=20u
.meas tran br2_in_settle find v(br2) at=80u
.meas tran br3_in_settle find v(br3) at=80u
.meas tran br4_code_step trig v(ctrl2) val={supply/2} rise=1 targ v(br4) val={supply/2} td=102u rise=1

* Outputs in power-down
.meas tran outputs_low_start max par('v(boost)+v(boost_bias)+v(br1)+v(br2)+v(br3)+v(br4)+v(ready)') from=0.1u to=5u
.meas tran outputs_low_end max par('v(boost)+v(boost_bias)+v(br1)+v(br2)+v(br3)+v(br4)+v(ready)') from=104.5u to=120u

* Wake-up and shut-down
.meas tran reset_release trig v(en) val={supply/2} rise=1 targ v(x1.rst_n) val={supply/2} rise=1
.meas tran vddl_settle trig v(en) val={supply/2} rise=1 targ v(x1.vddl) val={0.99*supply} rise=1
.meas tran vddl_off trig v(en) val={supply/2} fall=1 targ v(x1.vddl) val={0.1*supply} fall=1

* Supply
.meas tran vddl_min min v(x1.vddl) from=7u to=104u
.meas tran vddl_droop param='supply - vddl_min'
.meas tran vddl_run avg v(x1.vddl) from=7u to=104u
.meas tran header_drop param='supply - vddl_run'
.meas tran i_run avg i(vsense) from=7u to=104u
.meas tran i_supply_peak max i(vsense) from=7u to=104u
.meas tran i_standby avg i(vsense) from=106u to=118u
.meas tran i_standby_start avg i(vsense) from=0.5u to=4.5u

.tran 5n 120u

.end

hpf_logic start-up from a supply ramp with EN tied high

* Conventions
* VDD ramps from 0 in 100 us. EN is tied to VDD, FR low, and CLK runs from the start, its
* high level following VDD, with edges at 0.5 us + n us. Cycles are counted from
* the first CLK edge after RST_N rises for the last time.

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
* Two breakpoints ahead of each clock edge, as in the wakeup bench.
Vgrid grid 0 pwl(0 0 40n 0 490n 1m 495n 0 990n 1m 995n 0 1040n 0) r=40n
Rgrid grid 0 1g

* Step limit while the reset detector can flip
* The solver stops with 'timestep too small' as the detector flips, at every tolerance
* tried, unless the step stays short there (a 20 ns cap served, a 50 ns one did not).
* A 1 MHz sine on a capacitor of its own holds the step short by truncation error from
* 25 to 90 us, where the preset lets go and the detector flips at every corner, and a
* second sine cancels it from 90 us on, so the count runs with the usual steps. Neither
* touches the circuit.
Vaid_on aid_on 0 sin(0 1 1meg 25u)
Vaid_off aid aid_on sin(0 -1 1meg 90u)
Caid aid 0 1p

* Supply and stimulus
Vdd vdd 0 pwl(0 0 100u {vdd})
Vsense vdd vdd_logic 0
Ren vdd en 1k
Vphase phase 0 pwl(0 0 0.5u 0 0.501u 1 1u 1 1.001u 0 1.5u 0) r=0.5u
Bclk clk_source 0 v=v(vdd)*v(phase)
Rclk clk_source clk 1k
Rctrl0 ctrl0 0 1k
Rctrl1 ctrl1 0 1k
Rctrl2 ctrl2 0 1k
* With FR high the enable latch clocks through the ramp, and the tt run stopped at a
* clock edge at 93 us; FR high is covered from EN by the sequencer's own deck.
Rfr fr 0 1k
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

* Flip-flop preset
* A flip-flop powers up in whatever state its mismatch favours. We pick the worst
* one, a finished wake-up (active, READY and settled set) about to start a restore, and hold both
* storage nodes of each latch there through 10 kOhm until VDD reaches about
* 0.3 V, when the latches hold it themselves. .ic does not do this: with VDD at 0
* the preset charge leaks off in the first microseconds at ff, 70 C.
* The element names carry the flop's name in the gate netlist; a test holds the
* instances to it. Three high samples are counted (count at 99) and both synchroniser
* flops are high, so the next edge would start a restore.
Spreset_active_m x1.xseq.x59.net4 vdd preset 0 preset_switch
Spreset_active_mb x1.xseq.x59.net6 0 preset 0 preset_switch
Spreset_active_s x1.xseq.x59.net5 vdd preset 0 preset_switch
Spreset_active_sb x1.xseq.x59.net2 0 preset 0 preset_switch
Spreset_count_0_m x1.xseq.x57.net4 vdd preset 0 preset_switch
Spreset_count_0_mb x1.xseq.x57.net6 0 preset 0 preset_switch
Spreset_count_0_s x1.xseq.x57.net5 vdd preset 0 preset_switch
Spreset_count_0_sb x1.xseq.x57.net2 0 preset 0 preset_switch
Spreset_count_1_m x1.xseq.x58.net4 vdd preset 0 preset_switch
Spreset_count_1_mb x1.xseq.x58.net6 0 preset 0 preset_switch
Spreset_count_1_s x1.xseq.x58.net5 vdd preset 0 preset_switch
Spreset_count_1_sb x1.xseq.x58.net2 0 preset 0 preset_switch
Spreset_count_2_m x1.xseq.x52.net4 0 preset 0 preset_switch
Spreset_count_2_mb x1.xseq.x52.net6 vdd preset 0 preset_switch
Spreset_count_2_s x1.xseq.x52.net5 0 preset 0 preset_switch
Spreset_count_2_sb x1.xseq.x52.net2 vdd preset 0 preset_switch
Spreset_count_3_m x1.xseq.x53.net4 0 preset 0 preset_switch
Spreset_count_3_mb x1.xseq.x53.net6 vdd preset 0 preset_switch
Spreset_count_3_s x1.xseq.x53.net5 0 preset 0 preset_switch
Spreset_count_3_sb x1.xseq.x53.net2 vdd preset 0 preset_switch
Spreset_count_4_m x1.xseq.x54.net4 0 preset 0 preset_switch
Spreset_count_4_mb x1.xseq.x54.net6 vdd preset 0 preset_switch
Spreset_count_4_s x1.xseq.x54.net5 0 preset 0 preset_switch
Spreset_count_4_sb x1.xseq.x54.net2 vdd preset 0 preset_switch
Spreset_count_5_m x1.xseq.x55.net4 vdd preset 0 preset_switch
Spreset_count_5_mb x1.xseq.x55.net6 0 preset 0 preset_switch
Spreset_count_5_s x1.xseq.x55.net5 vdd preset 0 preset_switch
Spreset_count_5_sb x1.xseq.x55.net2 0 preset 0 preset_switch
Spreset_count_6_m x1.xseq.x56.net4 vdd preset 0 preset_switch
Spreset_count_6_mb x1.xseq.x56.net6 0 preset 0 preset_switch
Spreset_count_6_s x1.xseq.x56.net5 vdd preset 0 preset_switch
Spreset_count_6_sb x1.xseq.x56.net2 0 preset 0 preset_switch
Spreset_awake_m x1.xseq.x60.net4 vdd preset 0 preset_switch
Spreset_awake_mb x1.xseq.x60.net6 0 preset 0 preset_switch
Spreset_awake_s x1.xseq.x60.net5 vdd preset 0 preset_switch
Spreset_awake_sb x1.xseq.x60.net2 0 preset 0 preset_switch
Spreset_settled_m x1.xseq.x51.net4 vdd preset 0 preset_switch
Spreset_settled_mb x1.xseq.x51.net6 0 preset 0 preset_switch
Spreset_settled_s x1.xseq.x51.net5 vdd preset 0 preset_switch
Spreset_settled_sb x1.xseq.x51.net2 0 preset 0 preset_switch
Spreset_sample_0_m x1.xseq.x61.net4 vdd preset 0 preset_switch
Spreset_sample_0_mb x1.xseq.x61.net6 0 preset 0 preset_switch
Spreset_sample_0_s x1.xseq.x61.net5 vdd preset 0 preset_switch
Spreset_sample_0_sb x1.xseq.x61.net2 0 preset 0 preset_switch
Spreset_sample_1_m x1.xseq.x62.net4 vdd preset 0 preset_switch
Spreset_sample_1_mb x1.xseq.x62.net6 0 preset 0 preset_switch
Spreset_sample_1_s x1.xseq.x62.net5 vdd preset 0 preset_switch
Spreset_sample_1_sb x1.xseq.x62.net2 0 preset 0 preset_switch
Vpreset preset 0 pwl(0 1 30u 1 30.1u 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=10k roff=1e15

.tran 200n 185u

.control
* Each time starts at -1 and keeps it if its measure fails, so a missing edge
* prints no cycle count instead of a wrong one.
let t_release = -1
let t_edge = -1
let t_boost_rise = -1
let t_boost_fall = -1
let t_ready = -1
* trtol=1 throughout. The switch to trtol=3 at 90 us, which the wake-up-only logic
* took, stopped the tt run at a clock edge at 93 or 94 us, with FR high or low.
run

meas tran vdd_end find v(vdd) at=150u
let half = vdd_end / 2

* Reset release and the first clock edge after it
meas tran t_release when v(x1.rst_n)=$&half rise=last
if t_release > 0
  meas tran t_edge when v(clk)=$&half rise=1 td=$&t_release
  meas tran vddl_at_release find v(vddl) at=$&t_release
  meas tran ready_at_release find v(ready) at=$&t_release
  meas tran t_boost_rise when v(boost)=$&half rise=1 td=$&t_release
  meas tran t_boost_fall when v(boost)=$&half fall=1 td=$&t_release
  meas tran t_ready when v(ready)=$&half rise=1 td=$&t_release
  let release_us = t_release / 1u
  print release_us
end

* Cycle counts
if (t_edge > t_release) & (t_boost_rise > t_release) & (t_boost_fall > t_boost_rise)
  let boost_cycles = (t_boost_fall - t_edge) / 1u
  print boost_cycles
end
if (t_edge > t_release) & (t_ready > t_edge)
  let ready_cycles = (t_ready - t_edge) / 1u
  print ready_cycles
end
.endc

.end

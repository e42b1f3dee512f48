* hpf_logic: power-gated wake-up and restore sequencer with its always-on interface
.subckt hpf_logic VDD VSS EN CLK CTRL0 CTRL1 CTRL2 FR OUTW BOOST BOOST_BIAS BR1 BR2 BR3 BR4 READY
+ FRE FRE_N VDDL

* Enable inversion (always on)
Xen_inv EN_N EN VDD VSS sg13g2_inv_1

* Power header
* Long and narrow to hold its off current near 0.4 nA at ff 70 C. It carries
* only the average current, about 0.5 uA and 2 mV drop at tt; the decap below
* supplies the clock-edge peaks.
XMheader VDDL EN_N VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1

* VDDL discharge
* We pull VDDL to ground while EN is low so the logic always restarts from
* zero and standby current settles within microseconds instead of the
* milliseconds the decap would take to leak down. At 0.5 um it brings VDDL
* under 0.12 V in about 0.13 us.
XMdischarge VDDL EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* VDDL decap
* About 5 pF of PMOS gate cap. The worst clock edge (cycle 64) pulls about
* 0.3 pC in under a nanosecond, too fast for the header, so VDDL dips by
* 80 mV at tt on that edge. A 24 pF decap held it under 20 mV but leaked 158 nA of
* gate current at tt for as long as the IP runs, a quarter of the supply limit.
* PMOS for its lower gate leakage; it is off with VDDL in standby.
XMdecap VDDL VSS VDDL VDDL sg13_lv_pmos w=200u l=2u ng=20

* Clock gate
* Only the NAND is always on. Its inverter sits on VDDL, because on VDD it
* would leak about 3 nA at ff 70 C with its input high. The flops take their
* clock from that inverter alone: with the kit's latch gate (sg13g2_lgcp_1)
* between them and CLK, the transistor-level runs stopped at clock edges.
Xclk_nand CLK_N CLK EN CLK_ON VDD VSS sg13g2_nand3_1
Xclk_inv CLK_G CLK_N VDDL VSS sg13g2_inv_1

* Clock enable latch
* With FR high the sequencer's request changes with the asynchronous comparator
* flag, so a latch passes it only while CLK is low and no edge comes out as a runt.
* With FR low the latch stays open, and the request only falls once, at READY,
* while CLK is high, so the clock only falls early there. Gating the latch with
* READY as well made it close as the request fell, and the sequencer's deck
* stopped there.
Xopen_nand CLK_OPEN CLK FR VDDL VSS sg13g2_nand2_1
Xclk_latch CLK_ON CLK_REQ CLK_OPEN VDDL VSS sg13g2_dlhq_1

* Supply detector
* A latch on VDDL that comes up with POR_N low and flips once the hv NMOS beats
* the pull-up, at 0.68 to 0.82 V of VDDL. It looks at VDDL and not at EN, so a
* supply ramp with EN already high still resets the flops. After the flip it
* draws only leakage, and with VDDL off nothing.
* Sense: thick oxide, so its threshold stays well above the lv PMOS and the
* pull-up wins at any VDDL below the trip. Its ratio to the pull-up sets the trip,
* and both are small, so the two draw under 0.7 uA while they fight near it.
XMpor_sense POR_X VDDL VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
* Pull-up: outdrives sense and hold below the trip at ff, 70 C; off after the flip.
XMpor_pullup POR_X POR_N VDDL VDDL sg13_lv_pmos w=0.15u l=5u ng=1
* Hold: thick oxide, because an lv gate of 1.5 um2 leaked 1.4 nA at tt and its
* low threshold tipped the latch before it had gain. Minimum hv width.
XMpor_hold POR_X POR_N VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
* Output inverter: weak PMOS, strong NMOS, so POR_N starts low.
XMpor_inv_p POR_N POR_X VDDL VDDL sg13_lv_pmos w=0.15u l=2u ng=1
XMpor_inv_n POR_N POR_X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Start-up caps, 20 fF each: at ss, 0 C the devices leak so little that the
* NAND's overlap capacitance alone set POR_N during a ramp and the latch came up
* flipped. MIM, so they leak nothing.
XCpor_up POR_X VDDL cap_cmim w=3.65u l=3.65u
XCpor_down POR_N VSS cap_cmim w=3.65u l=3.65u

* Reset qualifier
* RST holds the flops and clamps until EN is high and the detector has flipped.
* The inverter is on VDDL for the same reason as in the clock gate.
Xrst_nand RST POR_N EN VDD VSS sg13g2_nand2_1
Xrst_inv RST_N RST VDDL VSS sg13g2_inv_1

* Sequencer
Xseq VDDL VSS CLK_G RST_N CTRL0 CTRL1 CTRL2 FR OUTW BOOST BOOST_BIAS BR1 BR2 BR3 BR4 READY
+ CLK_REQ hpf_seq

* Comparator enable
* Out of reset and FR high. On VDDL, so both lines are low in power-down and the
* comparator, also on VDDL, has no supply then.
Xfre_nand FRE_N FR RST_N VDDL VSS sg13g2_nand2_1
Xfre_inv FRE FRE_N VDDL VSS sg13g2_inv_1

* Output clamps
* NMOS pull-downs instead of AND gates: in power-down they are on with no
* voltage across them, so they add no standby current. Near-minimum size, as
* they only hold nodes that the reset has already pulled low.
XMclamp_boost BOOST RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMclamp_bias BOOST_BIAS RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMclamp_br1 BR1 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMclamp_br2 BR2 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMclamp_br3 BR3 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMclamp_br4 BR4 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMclamp_ready READY RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends hpf_logic

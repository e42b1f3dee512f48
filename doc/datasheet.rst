ranged-cutoff-highpass datasheet
================================

The IP is a first-order AC-coupling high-pass for a duty-cycled ECG and EMG front end
on IHP SG13G2. The input cap Cin (20 pF cap_cmim, bottom plate on IN) couples IN to the
output VA. Four series sg13_lv_nmos devices (w=0.15u l=5u) run in weak inversion
between VA and the far node VB. Each device conducts I_F = I_code / 76 forward, where
I_code is the code current and 76 is the finger count of the replica, so the stack's
small-signal resistance is R = 4 * 76 * U_T / I_code, about 7.8 GOhm at 1 nA and 27 C.
With C_total = Cin + 200 fF load + wiring, f_c = 1 / (2 pi R C_total).

A servo made of a PMOS-input folded-cascode OTA and an NMOS source follower holds VB
at VCM. The replica's drain is fed by a PMOS 1:1 mirror, and an NMOS follower from that
drain drives the gate line of the stack, so the replica stays saturated where a plain
diode would not (see the Design failures page, "Replica diode not saturated at ff, 70 C").

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - one supply for analog and logic
   * - IN
     - input
     - around VCM
     - filter input, bottom plate of Cin
   * - OUT
     - output
     - VA
     - filter output, loaded by 200 fF
   * - VCM
     - input
     - 0.35 V
     - servo reference, gate load only
   * - IREF
     - input
     - 10 nA
     - sourced into the pin, returns to VSS in every mode (pin at 0.17 V, tt)
   * - EN
     - input
     - logic
     - high runs the IP, low powers it down
   * - CLK
     - input
     - 1 MHz
     - sequencer clock, may run in power-down
   * - CTRL[2:0]
     - input
     - logic
     - code 0 to 4, codes 5 to 7 act as 4
   * - READY
     - output
     - logic
     - high from cycle 96 after EN rises

Codes
-----

.. list-table::
   :header-rows: 1

   * - CTRL
     - BR[4:1]
     - Units
     - Nominal f_c
   * - 0
     - 0000
     - 1
     - 1 Hz
   * - 1
     - 0001
     - 3
     - 3 Hz
   * - 2
     - 0011
     - 8
     - 8 Hz
   * - 3
     - 0111
     - 24
     - 24 Hz
   * - 4 to 7
     - 1111
     - 64
     - 64 Hz

Wake-up
-------

When EN rises, the header powers the sequencer and the PMOS bias lines charge. At the
first clock edge BOOST closes the 80 kOhm switch across the stack with every branch on,
so the gate line charges with 64 nA. From cycle 32 BOOST_BIAS adds about 2 uA of sink on
VB, which pulls VA to VCM through the switch. At cycle 64 both fall and the branches
take the code. READY rises at cycle 96, and the same gate that raises it stops the
clock. After READY, BR follows CTRL without a clock.

Results
-------

All figures are from the CI run of 2026-12-25 on commit 1a3fcd1 (``signoff run signoff/hpf.toml`` in a
clean clone), with the core (splitter, pseudo-resistor, OTA and follower) drawn and
simulated from its extracted netlist (C-only). The corners are tt (1.2 V, 27 C), ss_cold
(ss, 1.08 V, 0 C, passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs).

.. list-table:: Corner frequency by code (ac bench, 200 fF load)
   :header-rows: 1

   * - Corner
     - code 0
     - code 1
     - code 2
     - code 3
     - code 4
   * - tt
     - 0.92 Hz
     - 2.73 Hz
     - 7.19 Hz
     - 21.2 Hz
     - 54.7 Hz
   * - ss_cold
     - 0.88 Hz
     - 2.60 Hz
     - 6.86 Hz
     - 20.1 Hz
     - 51.1 Hz
   * - ff_hot
     - 1.12 Hz
     - 3.13 Hz
     - 8.18 Hz
     - 24.0 Hz
     - 61.5 Hz

The code currents (from the splitter's netlist in the same bench) are 0.99, 2.98, 7.94,
23.8 and 63.5 nA at tt and 1.09 to 70.1 nA at ff_hot, and V(IREF) is 299, 499 and 88 mV
at tt, ss_cold and ff_hot. At tt every code reads 8 to 15 % below its nominal value (code 4
at 54.7 Hz is the worst, 14.6 %); the f_c error budget is not written yet.

.. list-table:: Other figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wake-up settling from EN, lowest code, worse of VA set 0.2 V high or low
     - 70.52 us
     - 70.64 us
     - 69.27 us
   * - offset of VA, mean plus 3 sigma, 30 samples
     - 4.82 mV
     - 4.53 mV
     - 6.01 mV
   * - supply current, highest code after READY
     - 0.533 uA
     -
     -
   * - power-down current, CLK running (logic, core)
     - 0.67 nA (0.27, 0.40)
     - 0.09 nA (0.05, 0.05)
     - 10.77 nA (2.89, 7.88)
   * - power-down, each core block from its netlist (splitter, pseudo-resistor, OTA,
       follower); pdown_blocks bench, signoff sim runs of 2026-12-25, since signoff run
       skips a bench that no row uses
     - 0.14, 0.23, 0.04, 0.01 nA
     - 0.04, 0.02, 0.07, 0.00 nA
     - 1.51, 5.14, 0.90, 0.41 nA
   * - servo phase margin, worst of run, BOOST alone and boost
     - 58.7 deg
     - 64.6 deg
     - 61.4 deg
   * - gate-loop phase margin, worst of lowest code, highest code and boost
     - 54.5 deg
     - 59.0 deg
     - 57.3 deg
   * - start-up, I(VDD) within 5 %
     - 13.6 us
     - 24.9 us
     - 18.4 us
   * - THD at 10 f_c, 100 mVpp, middle code
     - -37.0 dB
     - -37.2 dB
     - -36.3 dB
   * - output noise, 1 Hz to 10 kHz, from .noise
     - 20.0 uVrms
     - 18.2 uVrms
     - 25.0 uVrms

THD misses its -40 dB stretch aim: the stack conducts I_F (1 - exp(-(VA - VB)/U_T)),
which is not odd in VA - VB, and the THD runs show a baseline shift of 18.1 to 20.4 mV. The
Design failures page ("Gate reference for distortion") gives the two middle-node buffers
that were built and measured, and why neither was kept.

.. image:: ac_response.png

The plot (written by scripts/plot_ac.py from the ac bench's data of the same run) shows
the five codes at tt into 200 fF, on the extracted core.

Layout
------

The core is one drawn cell, hpf_core, 82.2 x 97.6 um (8023 um2). The splitter's unit
array (reference, feed and the 1, 2, 5, 16 and 40 unit branches, each unit a string of two
devices with its cascode string) is common-centroid with dummy rows at its edges; the
replica's 76 fingers sit in rows around the four stack devices, in the same orientation;
the OTA's input pair and fold sinks are common-centroid. The select and branch lines run
on Metal3 over the top rows of the unit array. In the same CI run the kit's
KLayout DRC deck finds no error, LVS matches, and our own rule check finds no LU.b or
wide-line spacing violation.

.. image:: hpf_core_layout.png

ranged-cutoff-highpass datasheet
================================

The IP is a first-order AC-coupling high-pass for a duty-cycled ECG and EMG front end
on IHP SG13G2. The input cap Cin (20 pF cap_cmim, bottom plate on IN) couples IN to the
output VA. Four series sg13_lv_nmos devices (w=0.15u l=10u) run in weak inversion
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

All figures are from the schematic, in the CI run of 2026-12-24 (``signoff run
signoff/hpf.toml``). The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives
wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs).

.. list-table:: Corner frequency by code (ac bench, 200 fF load)
   :header-rows: 1

   * - Corner
     - code 0
     - code 1
     - code 2
     - code 3
     - code 4
   * - tt
     - 1.03 Hz
     - 2.95 Hz
     - 7.68 Hz
     - 22.3 Hz
     - 56.2 Hz
   * - ss_cold
     - 0.92 Hz
     - 2.73 Hz
     - 7.16 Hz
     - 20.9 Hz
     - 52.6 Hz
   * - ff_hot
     - 4.64 Hz
     - 7.20 Hz
     - 14.3 Hz
     - 37.7 Hz
     - 92.0 Hz

At ff_hot the lowest codes run fast, because each off branch switch leaks about 0.27 nA
into the mirror and the replica keeps only 44 mV of V_DS. The same bench prints the
headroom left above the replica's drain at the highest code: 0.50 V at tt and 0.19 V at
ss_cold.

.. list-table:: Other figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wake-up settling, lowest code, from EN
     - 69.2 us
     - 67.6 us (+0.2 V), no result (-0.2 V)
     - no result
   * - offset, mean plus 3 sigma, 30 samples
     - 12.7 mV
     - 12.0 mV
     - 18.0 mV
   * - supply current, highest code after READY
     - 0.526 uA
     -
     -
   * - power-down current, CLK running
     - 4.4 nA
     - 0.36 nA
     - 101.5 nA
   * - IREF pin in power-down
     - 0.166 V
     - 0.240 V
     - 0.034 V
   * - servo phase margin, worst of run and boost
     - 62.9 deg
     - 61.8 deg
     - 67.6 deg
   * - start-up, I(VDD) within 5 %
     - 5.9 us
     - 13.7 us
     - 3.7 us
   * - THD at 10 f_c, 100 mVpp, middle code
     - -36.5 dB
     - -36.9 dB
     - -31.7 dB
   * - output noise, 1 Hz to 10 kHz, estimated from .noise
     - 25.1 uVrms
     - 23.4 uVrms
     - 31.7 uVrms

The THD figure is the second-order term that the stack's exponential law predicts, and
the THD run shows a baseline shift of 20.0 mV at tt, 20.7 mV at ss_cold and 20.4 mV at
ff_hot in the same run. The wake-up runs without a result stopped with 'timestep too small' at a
clock edge.

.. image:: ac_response.png

The plot (written by scripts/plot_ac.py from the ac bench's data of the same run) shows
the five codes at tt into 200 fF.

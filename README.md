# ranged-cutoff-highpass

An AC-coupling high-pass filter for a duty-cycled ECG and EMG patch, at transistor level on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 70 C). A 20 pF cap_cmim couples IN to the output VA. A stack of four weak-inversion NMOS pseudo-resistors, about 8 GOhm at the lowest code, ties VA to a far node VB, and a folded-cascode servo with a source follower holds VB at VCM (0.35 V). A switched nanoamp bias current sets the stack's conductance, so the corner moves in five steps of nominally 1, 3, 8, 24 and 64 Hz. At wake-up a boost switch of about 80 kOhm ties VA to VB and the follower gets 2 uA more bias, so the output baseline is back within 2 mV in tens of microseconds instead of seconds. A small sequencer, clocked at 1 MHz, runs the wake-up.

```
 IN --||-- VA (OUT) --[Mr1 Mr2 Mr3 Mr4]-- VB --+----> VFB (-) OTA (+) <-- VCM
      Cin 20 pF  |                         |                  |
                 +------[boost switch]-----+---- follower <---+
 IREF 10 nA -> reference -> units 1,2,5,16,40 -> PMOS 1:1 mirror -> replica x76 -> follower -> gate line
 EN, CLK, CTRL[2:0] -> hpf_logic (header, clock gate, hpf_seq) -> BOOST, BOOST_BIAS, BR[4:1], READY
```

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from the CI run of 2026-12-24 (`.ci/run` in a clean clone, which ran `signoff run signoff/hpf.toml` and ended SIGNOFF OPEN). Rows marked (extracted) in the specification are judged here on the schematic until the core has its layout.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f_c ratio, highest to lowest code | at least 50 | 54.6 | 57.3 | 19.8 | misses at ff_hot, pending |
| middle-code f_c over typical | 0.5 to 2 | 1.00 | 0.93 | 1.86 | met |
| passband at 10 f_c, worst code, 200 fF | at least -1 dB | -0.17 dB | -0.16 dB | -0.19 dB | met |
| f_c error against 1, 3, 8, 24, 64 Hz (tt only) | at most 20 % | 12.2 % | | | met |
| smallest step between codes | at least 1.5 | 2.52 | 2.52 | 1.55 | met |
| wake-up, lowest code, VA set 200 mV off | at most 100 us | 69.2 us (both offsets) | 67.6 us (+0.2 V), no result (-0.2 V) | no result | ss_cold and ff_hot pending |
| offset, mean plus 3 sigma, middle code | at most 15 mV | 12.7 mV | 12.0 mV | 18.0 mV | misses at ff_hot, pending |
| supply at the highest code after READY (tt only) | at most 0.6 uA | 0.526 uA | | | met |
| power-down, CLK running | at most 20 nA | 4.4 nA | 0.36 nA | 101.5 nA | misses at ff_hot, pending |
| servo phase margin, run and boost | at least 45 deg | 62.9 deg | 61.8 deg | 67.6 deg | met |
| start-up, I(VDD) within 5 % | at most 30 us | 5.9 us | 13.7 us | 3.7 us | met |
| VA at rest against VB, lowest code (project's own row) | at most 2 mV | 0.006 mV | 0.041 mV | 0.46 mV | met |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | met |
| model f_c against transistors | at most 10 % | | | | not built, pending |
| sequencer flow: violations, setup and hold slack | 0, 0 ns, 0 ns | | | | not built, pending |
| THD, 100 mVpp at 10 f_c (stretch) | at most -40 dB | -36.5 dB | -36.9 dB | -31.7 dB | misses (stretch) |
| output noise 1 Hz to 10 kHz, from .noise (stretch) | at most 60 uVrms | 25.1 uVrms | 23.4 uVrms | 31.7 uVrms | met (stretch) |

The wake-up runs without a result stopped with 'timestep too small' at a clock edge. The whole CI run took 537 s on 8 cores.

Rows that miss at a corner, and parts not built yet, stand in signoff/pending, which CI prints.

## Using it

The whole circuit at typical, printing every bench's figures:

    make typical

The tests, as CI runs them (pytest on the measurement code, then `signoff run` on each configuration in signoff/):

    make test

`make` alone builds the sequencer's gate netlist (Yosys with the kit's cells, then scripts/gates_to_spice.py) into build/. `make seq-sim` runs the sequencer's self-checking bench in Icarus.

## Tools

The project needs ngspice with the kit's OSDI models, Yosys, Icarus Verilog, Python 3 with numpy and pytest (matplotlib for scripts/plot_ac.py, which draws the datasheet plot), and the sign-off command `signoff`, which judges every bench against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: hpf_splitter, hpf_pseudores, hpf_ota, hpf_follower, hpf_boost, hpf_core, hpf_logic, hpf |
| rtl/, tb/ | the sequencer in SystemVerilog and its Icarus bench |
| flow/, scripts/ | Yosys synthesis script and the gate-netlist-to-SPICE generator |
| benches/ | ngspice decks and the ac command bench |
| measure/ | f_c and settling measurement code, tested in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design failures |

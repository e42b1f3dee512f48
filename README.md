# ranged-cutoff-highpass

An AC-coupling high-pass filter for a duty-cycled ECG and EMG patch, at transistor level on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 70 C). A 20 pF cap_cmim couples IN to the output VA. A stack of four weak-inversion NMOS pseudo-resistors, about 8 GOhm at the lowest code, ties VA to a far node VB, and a folded-cascode servo with a source follower holds VB at VCM (0.35 V). A switched nanoamp bias current sets the stack's conductance, so the corner moves in five steps of nominally 1, 3, 8, 24 and 64 Hz. At wake-up a boost switch of about 80 kOhm ties VA to VB and the follower gets 2 uA more bias, so the output baseline is back within 2 mV in tens of microseconds instead of seconds. A small sequencer, clocked at 1 MHz, runs the wake-up. With FR high the IP also restores by itself after an electrode step: a window comparator flags VA - VB outside about +-120 mV, and the sequencer pulls VA back to VB through the same switch for 32 cycles, so the output is back within tens of microseconds instead of seconds.

```
 IN --||-- VA (OUT) --[Mr1 Mr2 Mr3 Mr4]-- VB --+----> VFB (-) OTA (+) <-- VCM
      Cin 20 pF  |                         |                  |
                 +------[boost switch]-----+---- follower <---+
                 +--> hpf_restore (window on VA - VB) <--+
                          | OUTW
 IREF 10 nA -> reference -> units 1,2,5,16,40 -> PMOS 1:1 mirror -> replica x76 -> follower -> gate line
 EN, CLK, CTRL[2:0], FR, OUTW -> hpf_logic (header, clock gate and enable latch, hpf_seq) -> BOOST, BOOST_BIAS, BR[4:1], READY
```

## Results

The figures come from the CI run of 2026-12-26 on commit 8c61518 (`.ci/run` in a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`; exit status 0). Every bench of signoff/hpf.toml simulates the drawn core's extracted netlist (C-only) with the boost switch, the restore comparator, the sequencer's supply detector, gates and enable latch, and the sequencer's Yosys netlist at transistor level. The hpf configuration ended SIGNOFF OPEN: every failed item is on the pending list (the five restore rows, whose ff_hot runs stop in the solver), and hpf_core ended SIGNOFF PASS. Rows marked model compare the Verilog-A model with the transistors or drive it from the sequencer's RTL. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs), ff_hot (ff, 1.32 V, 70 C, passives bcs).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f_c ratio, highest to lowest code | at least 50 | 59.3 | 58.4 | 54.7 | met |
| middle-code f_c over typical | 0.5 to 2 | 1.00 | 0.95 | 1.12 | met |
| passband at 10 f_c, worst code, 200 fF, FR high | at least -1 dB | -0.19 | -0.17 | -0.20 | met |
| f_c error against 1, 3, 8, 24, 64 Hz (tt only) | at most 20 % | 14.5 | | | met |
| smallest step between codes | at least 1.5 | 2.58 | 2.54 | 2.57 | met |
| wake-up, lowest code, VA 200 mV off, worse offset | at most 100 us | 70.53 | 70.64 | 69.40 | met |
| wake-up from VA at VSS (project row) | at most 100 us | 70.52 | 70.62 | 69.40 | met |
| BOOST and READY in every wake-up run, cycles (project rows) | 64 and 96, each within 1 | 64, 96 | 64, 96 | 64, 96 | met |
| offset, mean plus 3 sigma, 30 samples, middle code, comparator on | at most 15 mV | 4.85 | 4.42 | 6.44 | met |
| offset as above, comparator off (project row) | at most 15 mV | 4.85 | 4.42 | 6.44 | met |
| supply at the highest code after READY, FR low (tt only) | at most 0.6 uA | 0.542 | | | met |
| supply as above, FR high (tt only, project row) | at most 0.6 uA | 0.568 | | | met |
| power-down, CLK running, FR high | at most 20 nA | 0.64 | 0.03 | 10.68 | met |
| power-down as above, FR low (project row) | at most 20 nA | 0.64 | 0.21 | 10.71 | met |
| servo phase margin, worst of run, BOOST alone, boost | at least 45 deg | 58.8 | 64.5 | 61.2 | met |
| start-up, I(VDD) within 5 % | at most 30 us | 13.5 | 25.6 | 23.8 | met |
| VA at rest against VB, lowest code, comparator on and off (project rows) | at most 2 mV | 0.022, 0.021 | 0.024, 0.022 | 1.45, 1.45 | met |
| gate-loop phase margin, worst state (project rows) | at least 45 deg | 54.5 | 59.1 | 57.6 | met |
| gate-level sequencer from EN, FR high: BOOST, READY, BOOST_BIAS start and end, cycles (project rows) | 64, 96, 32, 64, each within 1 | 64, 96, 32, 64 | 64, 96, 32, 64 | 64, 96, 32, 64 | met |
| gate-level sequencer: clock in Run with FR high and no flag (project row) | at most 0.1 V | 0.00006 | 0.00006 | 0.00007 | met |
| power-up, sequencer alone, 100 us ramp with EN tied high, worst flip-flop state: BOOST, READY, cycles (project rows) | 64 and 96, each within 1 | 64, 96 | 64, 96 | 64, 96 | met |
| restore after a 300 mV step, lowest code, FR high: VA within 2 mV of VB, +300 / -300 mV (project row) | at most 150 us | 42.2, 42.2 | 42.4, 42.4 | no figure | pending |
| restore: step to BOOST, BOOST, READY low, cycles; clock after the restore (project rows) | 5 to 7; 32, 64 within 1; at most 0.1 V | 5.30; 32, 64; 0.00003 V | 5.30; 32, 64; 0.00004 V | no figure | pending |
| restore comparator trips, mean -+ 3 sigma, 30 samples (project rows) | +80 to +180 and -180 to -60 mV | +113.9 to +130.7, -123.1 to -105.5 | +102.7 to +119.3, -112.6 to -95.1 | +136.8 to +154.6, -145.3 to -126.9 | met |
| restore comparator: gate current into VA, worst state; current when on (project rows) | at most 0.05 pA; at most 20 nA | 0.000003; 9.0 | 0.000003; 7.9 | 0.000003; 12.4 | met |
| false-restore need: 49 mV + baseline shift + 2 mV, against the trip window's lower end (project row) | at most 80 mV | 70.4 | 71.4 | 69.1 | met |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | met |
| model f_c against transistors, middle code (model) | at most 10 % | 0.16 | 0.12 | 0.43 | met |
| model f_c against transistors, worst code, and fc_ratio (model, project rows) | at most 5 % | 0.19, 0.12 | 0.15, 0.13 | 1.30, 0.67 | met |
| mixed-signal bench failures, sequencer RTL driving the model, wake-up and restores (model, project row) | 0 | 0 | 0 | 0 | met |
| sequencer flow: violations, worst setup and hold slack at slow and fast, 5 % derate | 0, at least 0 ns, at least 0 ns | 0, 598.4, 0.122 | | | met |
| THD, 100 mVpp at 10 f_c (stretch) | at most -40 dB | -36.5 | -36.2 | -36.9 | missed, pending |
| output noise 1 Hz to 10 kHz, from .noise (stretch) | at most 60 uVrms | 20.0 | 18.3 | 25.0 | met |

With the trips above, the lowest positive trip (mean - 3 sigma) stands 43.5, 31.3 and 67.7 mV above the false-restore need at tt, ss_cold and ff_hot. On the model, a 100 mVpp sine at ten times f_c for 0.5 s at the lowest and highest code started no restore (Model records page).

In the same run the drawn core alone (`signoff run signoff/hpf_core.toml`) is clean in the kit's KLayout DRC deck, LVS matches (93 devices and 13 ports), the extraction is C-only (1933 fF of wiring), our own LU.b and wide-line spacing check finds 0 violations, and the core alone starts up in 12.0 us at tt, 20.2 us at ss_cold and 23.4 us at ff_hot, against 30 us. It is 82.2 x 122.3 um, 10056 um2, over the core's 0.006 mm2 aim (pending). All six planted faults were caught: the select lines of the 2-unit and 5-unit branches swapped in netlist and drawing (f_c error), the replica's fingers halved in its netlist (model row), READY one cycle early in the RTL (sequencer bench), BOOST and BOOST_BIAS swapped in the gate netlist's SPICE wrapper (gate-level BOOST 32 cycles), a substrate-tie column dropped from the drawing (our rule check), and the restore comparator's low side wired to VA (trip_neg, no trip).

![Drawn core: splitter (left, unit array), OTA and follower (right), pseudo-resistor and replica (bottom)](doc/hpf_core_layout.png)

The picture is written by `make layout-png` from the GDS that `make` builds.

Under mismatch, 100 samples of the ac bench at each corner (`make mismatch`, 2026-12-25, commit 6d4a2c1) give fc_ratio mean - 3 sigma of 53.2 at tt, 51.3 at ss_cold and 50.6 at ff_hot, against 50, with the lowest sample at 51.1. The Mismatch page gives code 0 and the middle code beside it, and the offset from 200 samples at tt.

### Run time

In that run `.ci/run` took 8807 s (2 h 27 min) on two cores, 8801 s of it in `make test`, and 16,975 CPU-seconds by `/usr/bin/time`: 7646 s for the hpf configuration's rows, 1068 s for its planted faults and about two minutes for hpf_core. By the times of their run folders' files, two runs side by side, each wake-up run took 643 to 700 s, the supply run 802 s, the restore runs at tt and ss_cold 699 to 740 s each (the two at ff_hot stop within 22 s), the power-up bench 512 to 524 s and the sequencer's transistor bench 314 to 326 s a corner. Before the fast restore `.ci/run` took 4697 s there, with wake-up runs of 464 to 542 s (commit 324bc90, 2026-12-25).

So CI on a two-core machine now runs 27 minutes over the 120 that such a machine allows, and over the project's aim of 60 (pending as ci_two_cores); each run stays within the 30 minutes that sign-off allows a run. Profiles of the wake-up deck put the cost in the sequencer's clock edges at reltol 1e-4 times the whole circuit's device count: the time points hardly moved with the fast restore, but each Newton iteration costs a quarter more with the sequencer's 12 flops and 65 cells against 9 and 41, and the restore adds four long runs. Looser tolerances stop the runs at the clock edges, and KLU saves 5 to 8 % (Design failures page, "CI on two cores with the fast restore"); the aim of 5 minutes a whole-circuit run stays pending.

The pdown_blocks bench splits the core's power-down current by block from the blocks' netlists, and the drift bench gives VA's leakage in power-down; `signoff run` skips both, since no row uses them, and `make typical` prints them. The datasheet gives the drift at each corner.

What is not met, and what is not built yet, stands in signoff/pending, which CI prints. Range crossings and mismatch runs are outside CI (`make crossings`, `make mismatch`); their figures are on the Range crossings and Mismatch pages of doc/.

## Using it

The whole circuit at typical, printing every bench's figures:

    make typical

The tests, as CI runs them (pytest on the measurement code, then `signoff run` on each configuration in signoff/):

    make test

Both first install the Python packages that the project imports (pytest, numpy, klayout) with pip, as `make python-packages` does alone; `make records` and `make datasheet` add matplotlib. The tools below must already be on the machine.

`make` alone builds the sequencer's gate netlist (Yosys with the kit's cells, written as SPICE by Yosys's write_spice through flow/spice_seq.ys) and the core's layout (KLayout scripts in layout/, which place the kit's PCells and wire them with straight segments) into build/. Other targets:

| Target | Does |
|---|---|
| `make seq-sim` | the sequencer's self-checking bench in Icarus |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/hpf.osdi |
| `make records` | fits the model at tt and runs the long records (electrode step with FR low and high, false restore, THD and baseline shift at every code) into the Model records page and its plot |
| `make mixed-sim MODEL_CARD=...` | the mixed-signal bench with a given model card |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, as the flow bench runs it |
| `make datasheet SIGNOFF_RUN=... RUN_NAME=...` | the datasheet's plots and f_c budget from the spec folder of a sign-off run |
| `make mismatch`, `make crossings` | mismatch samples (100 of the ac bench at each corner, 200 of the offset bench at tt) and the range crossings, each writing its page in doc/ |
| `make layout-png` | the layout picture |

The behavioural model (veriloga/hpf.va, module hpf_model) is for system simulation. The model bench fits its card at each corner from block runs and writes it as hpf_model.params in its run folder, and the datasheet's section "Behavioural model" gives its pins and fitted parameters.

## Tools

The project needs ngspice with the kit's OSDI models and its d_cosim code model with the Icarus interface (ivlng), OpenVAF, Yosys (with its built-in read_slang), Icarus Verilog, the OpenROAD flow scripts with OpenROAD (FLOW_HOME, default /opt/orfs/flow), KLayout with its Python module (set PYTHON_EXE to a Python that has it), Magic and Netgen (which `signoff` drives for extraction and LVS), Python 3 with numpy and pytest (matplotlib for the plot scripts), and the sign-off command `signoff`, which judges every bench against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: hpf_splitter, hpf_pseudores, hpf_ota, hpf_follower, hpf_boost, hpf_restore, hpf_core, hpf_logic, hpf |
| veriloga/ | the behavioural model of the whole IP |
| rtl/, tb/ | the sequencer in SystemVerilog, its Icarus bench and the wrapper that the mixed-signal bench runs through d_cosim |
| flow/ | Yosys scripts for the sequencer's netlist and SPICE, and the OpenROAD flow script with its configuration and constraints |
| benches/ | ngspice decks (whole circuit, restore, core, restore comparator, sequencer and power-up) and the command benches (ac, pdown_blocks, model, mixed) |
| measure/ | f_c, settling, sequencer windows, fit and flow-report code, tested in tests/ |
| scripts/ | model records, datasheet plots, f_c budget, mismatch and range crossings |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the core's drawing scripts (KLayout Python) and our own LU.b and wide-line spacing check |
| doc/ | datasheet, design review table, design failures, model records, range crossings, mismatch, plots |

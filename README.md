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

Every figure below is from the schematic (no layout is drawn yet) and comes from one run of `signoff run signoff/hpf.toml` on 2026-12-24, the run recorded in doc/datasheet.rst. Rows marked (extracted) in the specification are judged here on the schematic until the core has its layout.

RESULTS_TABLE

Rows that miss at a corner, and parts not built yet, stand in signoff/pending, which CI prints.

## Using it

The whole circuit at typical, printing every bench's figures:

    make typical

The tests, as CI runs them (pytest on the measurement code, then `signoff run` on each configuration in signoff/):

    make test

`make` alone builds the sequencer's gate netlist (Yosys with the kit's cells, then scripts/gates_to_spice.py) into build/. `make seq-sim` runs the sequencer's self-checking bench in Icarus.

## Tools

The project needs ngspice with the kit's OSDI models, Yosys, Icarus Verilog, Python 3 with numpy and pytest, and the sign-off command `signoff`, which judges every bench against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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

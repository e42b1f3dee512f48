* subcircuit cut short
.subckt core VDD VSS VA
Cw0 VA VSS 100f

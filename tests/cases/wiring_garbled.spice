* capacitor value garbled
.subckt core VDD VSS VA
Cw0 VA VSS 1O0f
.ends core

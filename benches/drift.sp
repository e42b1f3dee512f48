* drift bench: VA's leakage in power-down, whole circuit with EN low
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq/hpf_seq.spice
.include ../cells/hpf_logic.spice
.include ../cells/hpf_restore.spice
.include ../cells/hpf.spice
.param vdd=1.2
.param fr=0

vdd vdd 0 {vdd}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

ren en 0 1k
rclk clk 0 1k
rc0 ctrl0 0 1k
rc1 ctrl1 0 1k
vfr frsrc 0 {fr * vdd}
rfr frsrc fr 1k
rc2 ctrl2 0 1k

vin insrc 0 0.35
rin insrc in 1k

xdut vdd 0 in out vcm iref en clk ctrl0 ctrl1 ctrl2 fr ready hpf
cload out 0 200f
cready ready 0 10f

* VA held by a source: its current is the leakage that Cin would otherwise supply
vva out 0 dc 0.35 ac 1

.control
* capacitance on VA, from the source's current at 1 kHz
ac lin 1 1k 1k
let c_va = imag(i(vva)) / (2 * pi * 1k)
let c_va_pf = 1e12 * abs(c_va)
print c_va_pf
set c_va_pf = $&c_va_pf

* leakage from VCM down to 50 mV above VSS
dc vva 0.05 0.35 0.01
let leak = -i(vva)
let rate = leak / ($c_va_pf * 1e-12)
let va_drift_mv_per_ms = rate[30]
let va_drift_low_mv_per_ms = rate[0]

* time to fall from VCM to 50 mV, summed over the 10 mV steps
let step_s = 0.01 / rate
let va_fall_ms = 1e3 * (mean(step_s) * length(step_s) - 0.5 * (step_s[0] + step_s[30]))
print va_drift_mv_per_ms va_drift_low_mv_per_ms va_fall_ms
.endc
.end

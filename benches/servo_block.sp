* servo_block: VB servo with OTA, follower and boost at codes 0 and 4

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/hpf_splitter.spice
.include ../cells/hpf_pseudores.spice
.include ../cells/hpf_ota.spice
.include ../cells/hpf_follower.spice
.include ../cells/hpf_boost.spice

.option num_threads=1 method=gear reltol=1e-4
.temp 27

.param vdd=1.2 vcm=0.35 boost=0
.param t_en=2u
.csparam t_en_ctl={t_en}

* one servo channel
* The loop is broken by a 0 V source between VB and the OTA's INN (VFB). INN is a
* bare PMOS gate, so injecting a voltage there measures the loop gain while DC and
* transient see a closed loop.
.subckt servo_channel VDD EN BR1 BR2 BR3 BR4 BOOST BOOST_BIAS VCM IN
iref 0 iref 10n
ciref iref 0 1p
xsplit VDD 0 iref EN BR1 BR2 BR3 BR4 ig vn vp vpc vnb vnbc hpf_splitter
xres va vb ig vg VDD 0 vnb EN hpf_pseudores

vmeas_ota VDD vdd_ota 0
vmeas_follower VDD vdd_follower 0
rcm VCM inp 10k
xota vdd_ota 0 inp vfb out vp vpc vnb vnbc EN hpf_ota
xfol vdd_follower 0 out vb vnb EN hpf_follower
xboost va vb BOOST BOOST_BIAS vnb 0 hpf_boost

vinj vb vfb dc 0 ac 1

* input coupling cap and load
xcin va IN cap_cmim w=116u l=116u
cload va 0 200f
.ends servo_channel

* supplies
vsup vdd 0 {vdd}
vcmsrc vcm 0 {vcm}
vinsrc in 0 {vcm}

* controls through 1 kOhm
* DC values set the AC operating point. Transient starts with every line low.
ven en_src 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren en_src en 1k
vcode code_src 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
rcode code_src code_hi 1k
vcode0 code0_src 0 dc 0 pwl(0 0 {t_en} 0 {t_en+1n} 0)
rcode0 code0_src code_lo 1k
vboost boost_src 0 dc {boost*vdd} pwl(0 0 {t_en} 0 {t_en+1n} {boost*vdd})
rboost boost_src boost 1k
vbbias bbias_src 0 dc {boost*vdd} pwl(0 0 {t_en} 0 {t_en+1n} {boost*vdd})
rbbias bbias_src boost_bias 1k

* code 0 (base branch) and code 4 (all branches, 64 nA)
x0 vdd en code_lo code_lo code_lo code_lo boost boost_bias vcm in servo_channel
x4 vdd en code_hi code_hi code_hi code_hi boost boost_bias vcm in servo_channel

.control
* DC operating point
dc vcmsrc 0.349 0.351 1m
let offset_code0 = v(x0.vb) - v(vcm)
let offset_code4 = v(x4.vb) - v(vcm)
let vgs_code0 = v(x0.out) - v(x0.vb)
let vgs_code4 = v(x4.out) - v(x4.vb)
let idd_code0 = i(v.x0.vmeas_ota) + i(v.x0.vmeas_follower)
let idd_code4 = i(v.x4.vmeas_ota) + i(v.x4.vmeas_follower)
meas dc vb_offset_code0 find offset_code0 at=0.35
meas dc vout_code0 find v(x0.out) at=0.35
meas dc vgs_follower_code0 find vgs_code0 at=0.35
meas dc isupply_code0 find idd_code0 at=0.35
meas dc vb_offset_code4 find offset_code4 at=0.35
meas dc vout_code4 find v(x4.out) at=0.35
meas dc vgs_follower_code4 find vgs_code4 at=0.35
meas dc isupply_code4 find idd_code4 at=0.35
meas dc iota_code0 find i(v.x0.vmeas_ota) at=0.35
meas dc iota_code4 find i(v.x4.vmeas_ota) at=0.35
meas dc ifollower_code0 find i(v.x0.vmeas_follower) at=0.35
meas dc ifollower_code4 find i(v.x4.vmeas_follower) at=0.35

* loop gain T = -v(vb)/v(vfb)
ac dec 20 1 100meg
let loop_code0 = -v(x0.vb)/v(x0.vfb)
let loop_code4 = -v(x4.vb)/v(x4.vfb)
let loop_db_code0 = db(loop_code0)
let loop_db_code4 = db(loop_code4)
let margin_code0 = 180 + 180/pi*ph(loop_code0)
let margin_code4 = 180 + 180/pi*ph(loop_code4)
meas ac ugf_hz_code0 when loop_db_code0=0
meas ac pm_deg_code0 find margin_code0 when loop_db_code0=0
meas ac dc_gain_db_code0 find loop_db_code0 at=1
meas ac ugf_hz_code4 when loop_db_code4=0
meas ac pm_deg_code4 find margin_code4 when loop_db_code4=0
meas ac dc_gain_db_code4 find loop_db_code4 at=1

* start-up from EN
* With EN low most nodes float and the plain operating point can fail at ss. The
* fallback pseudo-transient runs long enough for the reference line to settle.
optran 1 1 1 100n 300u 0
tran 10n 30u
let error_code0 = abs(v(x0.vb) - v(vcm))
let error_code4 = abs(v(x4.vb) - v(vcm))
meas tran t_start_code0 when error_code0=5m cross=last
meas tran t_start_code4 when error_code4=5m cross=last
let startup_us_code0 = (t_start_code0 - t_en_ctl)*1e6
let startup_us_code4 = (t_start_code4 - t_en_ctl)*1e6
print startup_us_code0 startup_us_code4
let ioff_code0 = i(v.x0.vmeas_ota) + i(v.x0.vmeas_follower)
let ioff_code4 = i(v.x4.vmeas_ota) + i(v.x4.vmeas_follower)
meas tran isupply_off_code0 find ioff_code0 at=1.9u
meas tran isupply_off_code4 find ioff_code4 at=1.9u
meas tran vb_end_code0 find v(x0.vb) at=30u
meas tran vb_end_code4 find v(x4.vb) at=30u
.endc

.end

* splitter_op: code currents into IG, reference lines and power-down current of the splitter
.lib cornerMOSlv.lib mos_tt
.include ../cells/hpf_splitter.spice
.param vdd=1.2
.option gmin=1e-15

vdd vdd 0 {vdd}
ven en 0 {vdd}
vlow low 0 0

* one splitter a code, IG held at 0.6 V
iref0 0 iref0 10n
vig0 ig0 0 0.6
xsplit0 vdd 0 iref0 en low low low low ig0 vn0 vp0 vpc0 vnb0 vnbc0 hpf_splitter

iref1 0 iref1 10n
vig1 ig1 0 0.6
xsplit1 vdd 0 iref1 en en low low low ig1 vn1 vp1 vpc1 vnb1 vnbc1 hpf_splitter

iref2 0 iref2 10n
vig2 ig2 0 0.6
xsplit2 vdd 0 iref2 en en en low low ig2 vn2 vp2 vpc2 vnb2 vnbc2 hpf_splitter

iref3 0 iref3 10n
vig3 ig3 0 0.6
xsplit3 vdd 0 iref3 en en en en low ig3 vn3 vp3 vpc3 vnb3 vnbc3 hpf_splitter

iref4 0 iref4 10n
vig4 ig4 0 0.6
xsplit4 vdd 0 iref4 en en en en en ig4 vn4 vp4 vpc4 vnb4 vnbc4 hpf_splitter

* power-down copy on its own supply
vsupply_off vdd vdd_off 0
iref_off 0 iref_off 10n
vig_off ig_off 0 0.6
xsplit_off vdd_off 0 iref_off low low low low low ig_off vn_off vp_off vpc_off vnb_off vnbc_off hpf_splitter

.control
op
let i_code0_na = 1e9 * i(vig0)
let i_code1_na = 1e9 * i(vig1)
let i_code2_na = 1e9 * i(vig2)
let i_code3_na = 1e9 * i(vig3)
let i_code4_na = 1e9 * i(vig4)
let code_ratio = i(vig4) / i(vig0)
let v_iref_mv = 1000 * v(iref0)
let v_vn_mv = 1000 * v(vn0)
let i_off_na = 1e9 * i(vsupply_off)
print i_code0_na i_code1_na i_code2_na i_code3_na i_code4_na code_ratio v_iref_mv v_vn_mv i_off_na
.endc
.end

startup: whole amplifier, VDD ramps from 0 V to the corner supply
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

* ramp time 1 us unless a crossing run sets ramp
.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 {vddd}
xdut vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cload out 0 10p

.include $ROOT/benches/normal_mode.inc
.include $ROOT/benches/reference.inc

* shunt at mid-supply, its common mode rising with VDD
vcm cm_src 0 pwl(0 0 {ramp} {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1

* the injector's, the core branch's and the output stage's currents from sense copies driven by their
* nets' voltages, since the extracted cells rename their devices
xs_mni s_mni_d s_mni_g 0 0 sg13_hv_nmos w=2u l=2u ng=1
es_mni_d s_mni_d 0 xdut.vbp 0 1
es_mni_g s_mni_g 0 xdut.xbias.su 0 1
xs_r1 s_r1 0 0 rppd w=1u l=53.9u b=0
es_r1 s_r1 0 xdut.xbias.rs 0 1
xs_mno s_mno_d s_mno_g 0 0 sg13_hv_nmos w=40u l=0.5u ng=8
es_mno_d s_mno_d 0 out 0 1
es_mno_g s_mno_g 0 xdut.xopamp.gn 0 1

.save v(vdd) v(xdut.xbias.rs) v(xdut.vbp) v(xdut.vbn) v(xdut.vcp) v(xdut.vcn)
+ @n.xs_mni.nsg13_hv_nmos[ids] i(es_r1)
+ @n.xs_mno.nsg13_hv_nmos[ids]
.csparam ramp={ramp}
.control
* steps of at most 20 ns, 50 ns on a 100 us ramp, 1 % of the 5 us row
let stop = ramp + 23u
let most = 20n*max(1, ramp/40u)
tran 5n $&stop 0 $&most

* core current seen as the drop across the core resistor; the p lines as drives from VDD
let core = v(xdut.xbias.rs)
let vbp = v(vdd) - v(xdut.vbp)
let vbn = v(xdut.vbn)
let vcp = v(vdd) - v(xdut.vcp)
let vcn = v(xdut.vcn)
let output = @n.xs_mno.nsg13_hv_nmos[ids]
let injector = @n.xs_mni.nsg13_hv_nmos[ids]
let branch = -i(es_r1)
settype current output injector branch
write startup.raw v(vdd) core vbp vbn vcp vcn output injector branch
.endc
.end

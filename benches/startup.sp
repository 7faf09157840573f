startup: whole amplifier, VDD ramps from 0 V to the corner supply in 1 us
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 {vddd}
xdut vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cload out 0 10p

* normal mode, every control line low from the logic supply
vlow low 0 0
xbufladder ladder_en low vddd 0 sg13g2_buf_1
xbufshunt shunt_off low vddd 0 sg13g2_buf_1
xbuftie tie_en low vddd 0 sg13g2_buf_1
xbuftap0 tap0 low vddd 0 sg13g2_buf_1
xbuftap1 tap1 low vddd 0 sg13g2_buf_1
xbuftap2 tap2 low vddd 0 sg13g2_buf_1
xbuftap3 tap3 low vddd 0 sg13g2_buf_1

vref refsource 0 1.2
rref refsource ref 10

* shunt at mid-supply, its common mode rising with VDD
vcm cm_src 0 pwl(0 0 1u {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1

.save v(vdd) v(out) v(xdut.xbias.rs) @n.xdut.xbias.xmn2.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xmni.nsg13_hv_nmos[ids]
.control
tran 5n 24u 0 5n

* core current seen as the drop across the core resistor
let core = v(xdut.xbias.rs)
let injector = @n.xdut.xbias.xmni.nsg13_hv_nmos[ids]
let branch = @n.xdut.xbias.xmn2.nsg13_hv_nmos[ids]
write startup.raw v(vdd) core injector branch
.endc
.end

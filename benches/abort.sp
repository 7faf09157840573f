abort: whole amplifier, every control line falls in the middle of tap 4's strobe
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 {vddd}
xdut vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cload out 0 10p

* open at 5 us, tap 4 at 9 us, abort at 27 us; then all lines rise together and fall together
vlow low 0 0
vopen open 0 pwl(0 0 5u 0 5.002u {vddd} 27u {vddd} 27.002u 0 32u 0 32.002u {vddd} 37u {vddd}
+ 37.002u 0)
vselect select 0 pwl(0 0 9u 0 9.002u {vddd} 27u {vddd} 27.002u 0 32u 0 32.002u {vddd} 37u {vddd}
+ 37.002u 0)
xbufladder ladder_en open vddd 0 sg13g2_buf_1
xbufshunt shunt_off open vddd 0 sg13g2_buf_1
xbuftie tie_en select vddd 0 sg13g2_buf_1
xbuftap0 tap0 low vddd 0 sg13g2_buf_1
xbuftap1 tap1 low vddd 0 sg13g2_buf_1
xbuftap2 tap2 low vddd 0 sg13g2_buf_1
xbuftap3 tap3 select vddd 0 sg13g2_buf_1

.include $ROOT/benches/reference.inc

* shunt at mid-supply carrying +10 mV, tap 4 near VDD
vcm cm_src 0 pwl(0 0 1u {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1
isense cm_src inp 0.1

* the abort edge stalls the timestep at the bias node with the default current tolerance
.options abstol=1e-10

* the shunt and tie gates judged by the current of their copies
.include $ROOT/benches/gate_sense.inc
xs_shunt xdut.sh_on xdut.sh_onb vdd sense_tgate
xs_tie xdut.tie_on xdut.tie_onb vdd sense_tgate

.save v(vdd) @n.xs_shunt.xn.nsg13_hv_nmos[ids] @n.xs_shunt.xp.nsg13_hv_pmos[ids]
+ @n.xs_tie.xn.nsg13_hv_nmos[ids] @n.xs_tie.xp.nsg13_hv_pmos[ids]
.control
set noglob
tran 10n 42u 0 50n
let i_shunt = abs(@n.xs_shunt.xn.nsg13_hv_nmos[ids]) + abs(@n.xs_shunt.xp.nsg13_hv_pmos[ids])
let i_tie = abs(@n.xs_tie.xn.nsg13_hv_nmos[ids]) + abs(@n.xs_tie.xp.nsg13_hv_pmos[ids])
unset noglob
write abort.raw v(vdd) i_shunt i_tie
.endc
.end

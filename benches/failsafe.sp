failsafe: whole amplifier with VDD on, VDDD off, stepped, then lost during a test
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

* VDD rises with VDDD absent, so only the shifters' clear sets their latches
* logic supply: off, on, off, low end, then lost with the test lines high
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 15u 0 15.2u {vddd} 25u {vddd} 25.2u 0 35u 0 35.2u 1.08 53u 1.08 54u 0)
xdut vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cload out 0 10p

* control lines, tap 4 selected at 1.08 V, the weakest 1 against the clear
vlow low 0 0
vopen open 0 pwl(0 0 45u 0 45.002u 1.08)
vselect select 0 pwl(0 0 49u 0 49.002u 1.08)
xbufladder ladder_en open vddd 0 sg13g2_buf_1
xbufshunt shunt_off open vddd 0 sg13g2_buf_1
xbuftie tie_en select vddd 0 sg13g2_buf_1
xbuftap0 tap0 low vddd 0 sg13g2_buf_1
xbuftap1 tap1 low vddd 0 sg13g2_buf_1
xbuftap2 tap2 low vddd 0 sg13g2_buf_1
xbuftap3 tap3 select vddd 0 sg13g2_buf_1

.include $ROOT/benches/reference.inc

* shunt at mid-supply, +10 mV then -10 mV after each logic supply step (0.1 A)
vcm cm_src 0 pwl(0 0 1u {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1
vdiff diff_src 0 pwl(0 0.1 10u 0.1 10.1u -0.1 15u -0.1 15.1u 0.1 20u 0.1 20.1u -0.1 25u -0.1
+ 25.1u 0.1 30u 0.1 30.1u -0.1 35u -0.1 35.1u 0.1 40u 0.1 40.1u -0.1 45u -0.1 45.1u 0.1
+ 60u 0.1 60.1u -0.1 65u -0.1)
gsense cm_src inp diff_src 0 1

* a 1 Tohm shunt on every node carries the solver through the shifters' clear at tt and ss_cold, where gear
* stops with 'timestep too small' at VBP; with it the waveforms match a trapezoidal run within 2 mV
.options rshunt=1e12

* the tie, tap and ladder switches judged by the current of their copies
.include $ROOT/benches/gate_sense.inc
xs_tie xdut.tie_on xdut.tie_onb vdd sense_tgate
xs_ladder xdut.ladder xdut.ladderb vdd sense_ladder
xs_tap1 xdut.sel0 xdut.selb0 vdd sense_tgate
xs_tap2 xdut.sel1 xdut.selb1 vdd sense_tgate
xs_tap3 xdut.sel2 xdut.selb2 vdd sense_tgate
xs_tap4 xdut.sel3 xdut.selb3 vdd sense_tgate

.save v(vdd) v(out) v(inp) v(inn) v(diff_src) v(xdut.sh_on) v(xdut.sh_onb)
+ @n.xs_tie.xn.nsg13_hv_nmos[ids] @n.xs_tie.xp.nsg13_hv_pmos[ids]
+ @n.xs_ladder.xn.nsg13_hv_nmos[ids] @n.xs_ladder.xp.nsg13_hv_pmos[ids]
+ @n.xs_tap1.xn.nsg13_hv_nmos[ids] @n.xs_tap1.xp.nsg13_hv_pmos[ids]
+ @n.xs_tap2.xn.nsg13_hv_nmos[ids] @n.xs_tap2.xp.nsg13_hv_pmos[ids]
+ @n.xs_tap3.xn.nsg13_hv_nmos[ids] @n.xs_tap3.xp.nsg13_hv_pmos[ids]
+ @n.xs_tap4.xn.nsg13_hv_nmos[ids] @n.xs_tap4.xp.nsg13_hv_pmos[ids]
.control
set noglob
tran 20n 65u 0 100n
let i_tie = abs(@n.xs_tie.xn.nsg13_hv_nmos[ids]) + abs(@n.xs_tie.xp.nsg13_hv_pmos[ids])
let i_ladder = abs(@n.xs_ladder.xn.nsg13_hv_nmos[ids]) + abs(@n.xs_ladder.xp.nsg13_hv_pmos[ids])
let i_tap1 = abs(@n.xs_tap1.xn.nsg13_hv_nmos[ids]) + abs(@n.xs_tap1.xp.nsg13_hv_pmos[ids])
let i_tap2 = abs(@n.xs_tap2.xn.nsg13_hv_nmos[ids]) + abs(@n.xs_tap2.xp.nsg13_hv_pmos[ids])
let i_tap3 = abs(@n.xs_tap3.xn.nsg13_hv_nmos[ids]) + abs(@n.xs_tap3.xp.nsg13_hv_pmos[ids])
let i_tap4 = abs(@n.xs_tap4.xn.nsg13_hv_nmos[ids]) + abs(@n.xs_tap4.xp.nsg13_hv_pmos[ids])
unset noglob
write failsafe.raw v(vdd) v(out) v(inp) v(inn) v(diff_src) v(xdut.sh_on) v(xdut.sh_onb)
+ i_tie i_ladder i_tap1 i_tap2 i_tap3 i_tap4
.endc
.end

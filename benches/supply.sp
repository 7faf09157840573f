Supply: whole amplifier in normal mode, VDD current from a transient
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

* supply ramped from 0 V, as the operating point at full supply is fragile with the shifters' latches
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 {vddd}
xdut vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cload out 0 10p

.include $ROOT/benches/normal_mode.inc
.include $ROOT/benches/reference.inc

* shunt at 0 V, then VDD/2 and VDD, no load current; the latches and the bias settle in the first 10 us
vcm cm_src 0 pwl(0 0 20u 0 20.5u {vdd/2} 30u {vdd/2} 30.5u {vdd} 40u {vdd})
rwire cm_src inn 10m
rshunt inp inn 0.1

.save i(vdd) @n.xdut.xladder.xmp.nsg13_hv_pmos[ids] @n.xdut.xladder.xmn.nsg13_hv_nmos[ids]
.control
tran 10n 40u 0 100n

* VDD current at each shunt common mode, the largest of the three
meas tran idd_low avg i(vdd) from=15u to=20u
meas tran idd_mid avg i(vdd) from=25u to=30u
meas tran idd_high avg i(vdd) from=35u to=40u
let idd_low_ua = -idd_low*1e6
let idd_mid_ua = -idd_mid*1e6
let idd_high_ua = -idd_high*1e6
let idd_ua = max(max(idd_low_ua, idd_mid_ua), idd_high_ua)
print idd_low_ua idd_mid_ua idd_high_ua idd_ua

* ladder current through its top and bottom switches, the larger of the two
meas tran ladder_top avg @n.xdut.xladder.xmp.nsg13_hv_pmos[ids] from=15u to=40u
meas tran ladder_bottom avg @n.xdut.xladder.xmn.nsg13_hv_nmos[ids] from=15u to=40u
let ladder_ua = max(abs(ladder_top), abs(ladder_bottom))*1e6
print ladder_ua
.endc
.end

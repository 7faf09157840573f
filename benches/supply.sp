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

* shunt at mid-supply, no load current
vcm cm_src 0 pwl(0 0 1u {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1

.save i(vdd) @n.xdut.xladder.xmp.nsg13_hv_pmos[ids] @n.xdut.xladder.xmn.nsg13_hv_nmos[ids]
.control
tran 10n 20u 0 10n

* the latches and the bias settle in the first 10 us
meas tran idd_avg avg i(vdd) from=15u to=20u
let idd_ua = -idd_avg*1e6
print idd_ua

* ladder current through its top and bottom switches, the larger of the two
meas tran ladder_top avg @n.xdut.xladder.xmp.nsg13_hv_pmos[ids] from=15u to=20u
meas tran ladder_bottom avg @n.xdut.xladder.xmn.nsg13_hv_nmos[ids] from=15u to=20u
let ladder_ua = max(abs(ladder_top), abs(ladder_bottom))*1e6
print ladder_ua
.endc
.end

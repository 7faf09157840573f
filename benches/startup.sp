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
meas tran ramp_at when v(vdd)=2.7 rise=1
meas tran core_end avg core from=22u to=24u
meas tran core_before avg core from=20u to=22u

* a core that never started is not settled, whatever the run length
if core_end < 5m
  echo core did not start, settle_us bounded by the run
  let settle_us = (24u - ramp_at)*1e6
  print settle_us
  quit 0
end

* the last 4 us must be flat, or the final value is not final
let drift = abs(core_before/core_end - 1)
if drift > 1e-3
  echo core current still drifting over the last 4 us, settle_us not measured
  quit 1
end

* last time the core current lies outside 1 % of its final value
let outside = abs(core/core_end - 1) gt 0.01
let last_out = vecmax(time*outside)
let settle_us = (last_out - ramp_at)*1e6
if settle_us < 0
  let settle_us = 0
end
print settle_us

* start-up leg after settling, as a share of the core current
meas tran leg_end avg @n.xdut.xbias.xmni.nsg13_hv_nmos[ids] from=22u to=24u
meas tran branch_end avg @n.xdut.xbias.xmn2.nsg13_hv_nmos[ids] from=22u to=24u
let leak_pct = 100*abs(leg_end)/abs(branch_end)
print leak_pct
.endc
.end

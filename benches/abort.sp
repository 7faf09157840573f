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

vref refsource 0 1.2
rref refsource ref 10

* shunt at mid-supply carrying +10 mV, tap 4 near VDD
vcm cm_src 0 pwl(0 0 1u {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1
isense cm_src inp 0.1

* the abort edge stalls the timestep at the bias node with the default current tolerance
.options abstol=1e-10

.save v(vdd) v(xdut.sh_on) v(xdut.sh_onb) v(xdut.tie_on) v(xdut.tie_onb)
.control
tran 10n 42u 0 10n

* both gates must really switch twice each; SH_ON's first rise is the supply ramp
let unmeasured = 1e30
let half = vecmax(v(vdd))/2
let shunt_second_break = unmeasured
let shunt_second_make = unmeasured
let tie_second_make = unmeasured
let tie_second_break = unmeasured
meas tran shunt_second_break when v(xdut.sh_on)=$&half fall=2 > /dev/null
meas tran shunt_second_make when v(xdut.sh_on)=$&half rise=3 > /dev/null
meas tran tie_second_make when v(xdut.tie_on)=$&half rise=2 > /dev/null
meas tran tie_second_break when v(xdut.tie_on)=$&half fall=2 > /dev/null
if (shunt_second_break = unmeasured) or (shunt_second_make = unmeasured) or (tie_second_make = unmeasured) or (tie_second_break = unmeasured)
  echo shunt or tie gate did not switch twice, run void
  quit 1
end

* conduction of each gate pair, either half, once the supply is up
let high = v(vdd) - 0.5
let shunt_conducts = (v(xdut.sh_on) gt 0.5) or (v(xdut.sh_onb) lt high)
let tie_conducts = (v(xdut.tie_on) gt 0.5) or (v(xdut.tie_onb) lt high)
let both = shunt_conducts and tie_conducts and (time gt 2u)

* overlap time, each sample held to the next
let overlap_ns = unmeasured
let samples = length(time)
let step = time[1,samples-1] - time[0,samples-2]
let held = both[0,samples-2]
let overlap_ns = 1e9*mean(held*step)*length(step)
if overlap_ns = unmeasured
  echo gate conduction not computed, run void
  quit 1
end
print overlap_ns
.endc
.end

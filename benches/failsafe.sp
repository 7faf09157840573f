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

vref refsource 0 1.2
rref refsource ref 10

* shunt at mid-supply, +10 mV then -10 mV after each logic supply step (0.1 A)
vcm cm_src 0 pwl(0 0 1u {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1
vdiff diff_src 0 pwl(0 0.1 10u 0.1 10.1u -0.1 15u -0.1 15.1u 0.1 20u 0.1 20.1u -0.1 25u -0.1
+ 25.1u 0.1 30u 0.1 30.1u -0.1 35u -0.1 35.1u 0.1 40u 0.1 40.1u -0.1 45u -0.1 45.1u 0.1
+ 60u 0.1 60.1u -0.1 65u -0.1)
gsense cm_src inp diff_src 0 1

.save v(vdd) v(out) v(inp) v(inn) v(xdut.sh_on) v(xdut.sh_onb) v(xdut.tie_on) v(xdut.tie_onb)
+ v(xdut.ladder) v(xdut.ladderb) v(xdut.sel0) v(xdut.selb0) v(xdut.sel1) v(xdut.selb1)
+ v(xdut.sel2) v(xdut.selb2) v(xdut.sel3) v(xdut.selb3)
.control
tran 20n 65u 0 20n

* lines in test state
let high = v(vdd) - 0.5
let shunt_open = (v(xdut.sh_on) lt high) or (v(xdut.sh_onb) gt 0.5)
let tie_closed = (v(xdut.tie_on) gt 0.5) or (v(xdut.tie_onb) lt high)
let ladder_on = (v(xdut.ladder) gt 0.5) or (v(xdut.ladderb) lt high)
let tap1_closed = (v(xdut.sel0) gt 0.5) or (v(xdut.selb0) lt high)
let tap2_closed = (v(xdut.sel1) gt 0.5) or (v(xdut.selb1) lt high)
let tap3_closed = (v(xdut.sel2) gt 0.5) or (v(xdut.selb2) lt high)
let tap4_closed = (v(xdut.sel3) gt 0.5) or (v(xdut.selb3) lt high)
let sense = v(inp) - v(inn)

* a failed measurement keeps its preset, and the preset voids the run
let unmeasured = 1e30
let gain_error_pct = 0
let lost_gain_error_pct = 0
let gates_on = 0
let lines_stuck = 0

* five pairs: VDDD off, on, off again, at 1.08 V, lost in a test
compose plus_ends values 10u 20u 30u 40u 60u
compose minus_ends values 15u 25u 35u 45u 65u
let pair = 0
while pair < 5
  let plus_end = plus_ends[pair]
  let minus_end = minus_ends[pair]
  let plus_start = plus_end - 0.5u
  let minus_start = minus_end - 0.5u
  let out_plus = unmeasured
  let out_minus = unmeasured
  let sense_plus = unmeasured
  let sense_minus = unmeasured
  meas tran out_plus avg v(out) from=$&plus_start to=$&plus_end > /dev/null
  meas tran out_minus avg v(out) from=$&minus_start to=$&minus_end > /dev/null
  meas tran sense_plus avg sense from=$&plus_start to=$&plus_end > /dev/null
  meas tran sense_minus avg sense from=$&minus_start to=$&minus_end > /dev/null
  if (out_plus = unmeasured) or (out_minus = unmeasured) or (sense_plus = unmeasured) or (sense_minus = unmeasured)
    echo output or shunt voltage not measured, run void
    quit 1
  end
  let error = 100*abs((out_plus - out_minus)/(10*(sense_plus - sense_minus)) - 1)
  if error > gain_error_pct
    let gain_error_pct = error
  end

  * lines in test state anywhere in either window
  let lines = 0
  foreach line shunt_open tie_closed ladder_on tap1_closed tap2_closed tap3_closed tap4_closed
    let state_plus = unmeasured
    let state_minus = unmeasured
    meas tran state_plus max $line from=$&plus_start to=$&plus_end > /dev/null
    meas tran state_minus max $line from=$&minus_start to=$&minus_end > /dev/null
    if (state_plus = unmeasured) or (state_minus = unmeasured)
      echo control line not measured, run void
      quit 1
    end
    let lines = lines + ((state_plus + state_minus) gt 0)
  end
  if pair < 4
    let gates_on = gates_on + lines
  else
    let lost_gain_error_pct = error
    let lines_stuck = lines
  end
  let pair = pair + 1
end

* the test state must be reached before VDDD is lost
let entered = 0
foreach line shunt_open tie_closed ladder_on tap4_closed
  let state = unmeasured
  meas tran state min $line from=52.5u to=53u > /dev/null
  if state = 1
    let entered = entered + 1
  end
end
let others = unmeasured
let tap_others = tap1_closed + tap2_closed + tap3_closed
meas tran others max tap_others from=52.5u to=53u > /dev/null
if (entered < 4) or (others <> 0)
  echo test state not reached before VDDD loss, run void
  quit 1
end

print gain_error_pct
print lost_gain_error_pct
print gates_on
print lines_stuck
.endc
.end

noise of csa_top at gain 10, referred to the shunt
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.include $ROOT/benches/normal_mode.inc
.include $ROOT/benches/reference.inc

* shunt at mid-range, the sense voltage behind the 0.1 ohm shunt
vcm inn 0 {vdd/2}
vshunt sense inn dc 0 ac 1
rshunt sense inp 0.1

xsense vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cout out 0 10p

* the operating point needs a 1 Tohm shunt on every node to converge; its noise is far below 1 pV/rtHz
.options rshunt=1e12

.control
* a failed operating point leaves the shifters' latches between the rails, so each output must sit at its
* normal-mode rail, the plain ones low and the inverted ones high
op
let rail_error = 0
foreach line ladder soff tie sel0 sel1 sel2 sel3
  let distance = v(xsense.{$line})
  if distance > rail_error
    let rail_error = distance
  end
end
foreach line ladderb soffb tieb selb0 selb1 selb2 selb3
  let distance = v(vdd) - v(xsense.{$line})
  if distance > rail_error
    let rail_error = distance
  end
end
let shifter_rail_mv = rail_error*1e3
print shifter_rail_mv
if rail_error > 0.1
  echo "Error: a shifter output sits $&shifter_rail_mv mV from its rail"
  quit 1
end

noise v(out, ref) vshunt lin 1 10k 10k 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum

* the network's and gates' shares come from the per-device noise in noise.raw, read by csa.post.noise
write noise.raw

* a wrong gain means a wrong operating point, so it may give no figure
if abs(gain - 10) > 0.5
  echo "Error: gain at 10 kHz is $&gain, not 10"
  quit 1
end

let input_nv = inoise_spectrum*1e9
print input_nv
.endc
.end

noise of csa_top at gain 10, referred to the shunt
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.include $ROOT/benches/normal_mode.inc
.include $ROOT/benches/reference.inc

* shunt common mode set in turn to 0 V, VDD/2 and VDD, the ends and middle of the specification's range;
* the sense voltage behind the 0.1 ohm shunt
vcm inn 0 {vdd/2}
vshunt sense inn dc 0 ac 1
rshunt sense inp 0.1

xsense vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cout out 0 10p

* the operating point needs a 1 Tohm shunt on every node to converge; its noise is far below 1 pV/rtHz
.options rshunt=1e12

.control
let low = 0
let mid = @vdd[dc]/2
let high = @vdd[dc]
set low = "$&low"
set mid = "$&mid"
set high = "$&high"
set names = ( low mid high )
set k = 1
foreach level $low $mid $high
  alter vcm dc = $level
  set name = $names[$k]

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
  let shifter_rail_{$name}_mv = rail_error*1e3
  print shifter_rail_{$name}_mv
  if rail_error > 0.1
    echo "Error: a shifter output sits $&rail_error V from its rail with the shunt at $level V"
    quit 1
  end

* run k's spectrum is the plot noise<k>
  noise v(out, ref) vshunt lin 1 10k 10k 1
  setplot noise$k
  let gain = onoise_spectrum/inoise_spectrum

* the level's input noise, and the network's and gates' shares, come from the per-device noise in
* noise_low.raw, noise_mid.raw and noise_high.raw, read by csa.post.noise
  write noise_{$name}.raw

* a wrong gain means a wrong operating point, so it may give no figure
  if abs(gain - 10) > 0.5
    echo "Error: gain at 10 kHz is $&gain, not 10, with the shunt at $level V"
    quit 1
  end
  let next = $k + 1
  set k = "$&next"
end
.endc
.end

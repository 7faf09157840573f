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

* network resistors
let network = 0
foreach side p n
  foreach k 1 2
    let network = network + onoise_n.xsense.xnetwork.xr1{$side}{$k}.nr1^2
  end
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let network = network + onoise_n.xsense.xnetwork.xr2{$side}{$k}.nr1^2
  end
end

* shunt gates and the always-on gates in R2
let gates = onoise_n.xsense.xnetwork.xmnp.nsg13_hv_nmos^2 + onoise_n.xsense.xnetwork.xmpp.nsg13_hv_pmos^2
let gates = gates + onoise_n.xsense.xnetwork.xmnn.nsg13_hv_nmos^2 + onoise_n.xsense.xnetwork.xmpn.nsg13_hv_pmos^2
foreach gate xshuntp xshuntn
  let gates = gates + onoise_n.xsense.{$gate}.xmn.nsg13_hv_nmos^2 + onoise_n.xsense.{$gate}.xmp.nsg13_hv_pmos^2
end

* the drawn core's units carry no schematic names, so the amplifier's share is the remainder
let amplifier = onoise_spectrum^2 - network - gates

* a wrong gain means a wrong operating point, and a silent rppd a wrong model, so neither may give a figure
if abs(gain - 10) > 0.5
  echo "Error: gain at 10 kHz is $&gain, not 10"
  quit 1
end
if sqrt(network)/gain < 10n
  echo "Error: the network resistors make almost no noise"
  quit 1
end
if amplifier < 0
  echo "Error: the network and gates make more noise than the whole"
  quit 1
end

let input_nv = inoise_spectrum*1e9
let network_nv = sqrt(network)/gain*1e9
let gates_nv = sqrt(gates)/gain*1e9
let amplifier_nv = sqrt(amplifier)/gain*1e9
print input_nv network_nv gates_nv amplifier_nv
.endc
.end

drift: whole amplifier in normal mode at -40 C, 27 C and 125 C, offset, gain and input current with the shunt from 0 V to VDD
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xdut vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cload out 0 10p

.include $ROOT/benches/normal_mode.inc
.include $ROOT/benches/reference.inc

* the shunt's common mode on INN and the sense voltage above it on INP, each pin through an ammeter
vcm cm 0 dc 0
vsense sense cm dc 0
vmeterp sense inp 0
vmetern cm inn 0

* reads the simulation's temperature, so a stale sweep shows
btemp thermometer 0 v = temper
rtemp thermometer 0 1k

* the operating point needs a 1 Tohm shunt on every node to converge
.options rshunt=1e12

.csparam supply={vdd}

.control
* The temperature changes inside the run, so that a mismatch sample keeps its one draw at all three. Each
* temperature is one sweep of the shunt from 0 V to VDD in steps of VDD/32, each point starting from the last.
* A fresh operating point with the shunt at VDD failed at -40 C or 27 C for 12 of 20 mismatch samples, and a step
* of VDD/2 for 3 of 20, where gmin and source stepping then lose the bias.
let step = supply/32
foreach temperature -40 27 125
  option temp=$temperature
  dc vsense -0.05 0.1 0.05 vcm 0 $&supply $&step
  let temperature = $temperature
  write drift_{$temperature}.raw temperature v(thermometer) v(inp) v(inn) v(out) v(ref) v(vdd)
  + i(vmeterp) i(vmetern) v(xdut.ladder) v(xdut.soff) v(xdut.tie) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2)
  + v(xdut.sel3) v(xdut.ladderb) v(xdut.soffb) v(xdut.tieb) v(xdut.selb0) v(xdut.selb1) v(xdut.selb2)
  + v(xdut.selb3)
end
.endc
.end

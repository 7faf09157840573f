network: common-mode rejection of the difference network alone, at the amplifier's inputs
vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc

* shunt sides through the shunt gates' on-resistance, OUT held at REF as by the amplifier at zero sense.
* OUT has REF's 10 ohm too, since the 10 ohm on REF alone would read 101 dB for a perfect network.
vsp sp_source 0 dc 0 ac 1
vsn sn_source 0 dc 0 ac 1
rsp sp_source sp 100
rsn sn_source sn 100
vout out_source 0 {ref}
rout out_source out 10

xnetwork sp sn ref out ap am vdd 0 csa_network

* the amplifier's inputs, alike on both sides
cap ap 0 1p
cam am 0 1p

.save v(ap) v(am) v(vdd)

.control
op
let low = 0.1
let mid = v(vdd)/2
let high = v(vdd) - 0.1
set low = "$&low"
set mid = "$&mid"
set high = "$&high"

* AP - AM for 1 V of common mode and for 2 V of differential input, at 10 Hz and 50 kHz;
* each analysis makes a plot of its own, so results pass between them as variables
set worst = 1000
set worst_dc = 1000
foreach level $low $mid $high
  alter vsp dc = $level
  alter vsn dc = $level
  foreach frequency 10 50k
    alter @vsn[acphase] = 0
    ac lin 1 $frequency $frequency
    let common = abs(v(ap) - v(am))
    set common = "$&common"
    alter @vsn[acphase] = 180
    ac lin 1 $frequency $frequency
    let differential = abs(v(ap) - v(am))/2
    if abs(differential - 10/11) > 0.01
      echo "Error: differential gain to the amplifier's inputs is $&differential, not 10/11"
      quit 1
    end

    * a perfectly matched network leaves only rounding, so the rejection is floored at 200 dB
    let common = $common
    let common = common + (differential*1e-10 - common)*(common lt differential*1e-10)
    let rejection = 20*log10(differential/common)
    echo "level $level V, $frequency Hz: rejection $&rejection dB"
    if $frequency eq 10
      let worst = $worst_dc
      let worst = worst + (rejection - worst)*(rejection lt worst)
      set worst_dc = "$&worst"
    else
      let worst = $worst
      let worst = worst + (rejection - worst)*(rejection lt worst)
      set worst = "$&worst"
    end
  end
end

let cmrr_db = $worst
let cmrr_dc_db = $worst_dc
print cmrr_db cmrr_dc_db
.endc
.end

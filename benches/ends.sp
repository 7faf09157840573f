ends: open loop with OUT at 0.1 V and at VDD - 0.1 V, amplifier common mode at 0.1 V, VDD/2 and VDD - 0.1 V
.include $ROOT/benches/openloop.inc
.include $ROOT/benches/reference.inc

* shunt, INN from its source and INP through 0.1 ohm behind the sense voltage
vcm inn 0 dc 0
vsense sense inn dc 0
rshunt sense inp 0.1

.csparam supply={vdd}
.csparam reference={ref}

.save v(out) v(ap) v(am) v(ref) v(vdd) v(inp) v(inn)

* each ac keeps its operating point as a plot of its own, written beside the response, because an ac whose
* operating point fails leaves the previous response current
.options keepopinfo

* The amplifier's inputs are held at the common modes of the open-loop rows. With the inputs at 0.1 V and OUT
* at VDD - 0.1 V, INN sits (VDD - 1.2 V)/10 below 0 V, and with the inputs at VDD - 0.1 V and OUT at 0.1 V
* about as far above VDD, outside the pins' range. Those two points are kept, as the input stage at the edge of
* its range with the output at the far rail; in use, the shunt within 0 V to VDD keeps the inputs nearer mid-range.
.control
set wr_singlescale
let low = 0.1
let mid = supply/2
let high = supply - 0.1
set levels = ( "$&low" "$&mid" "$&high" )
set outputs = ( "$&low" "$&high" )

foreach level $levels
  foreach output $outputs
    let sense = ($output - reference)/10
    let shunt = (11*$level - $output)/10
    alter vcm dc = $&shunt
    alter vsense dc = $&sense
    ac dec 20 0.1 1g
    set response = $curplot
    setplot previous
    set operating = $curplot
    setplot $response
    let a = v(out)/(v(ap) - v(am))
    let vcm = $level
    let vout = $output
    let dc_ap = {$operating}.v(ap)
    let dc_am = {$operating}.v(am)
    let dc_out = {$operating}.v(out)
    let dc_inp = {$operating}.v(inp)
    let dc_inn = {$operating}.v(inn)
    let dc_ref = {$operating}.v(ref)
    let dc_vdd = {$operating}.v(vdd)
    write ends_{$level}_{$output}.raw a vcm vout dc_ap dc_am dc_out dc_inp dc_inn dc_ref dc_vdd
  end
end
.endc
.end

stability: follower loop gain by voltage injection at three common modes
.include $ROOT/spice/csa_opamp.spice

vdd vdd 0 {vdd}
xbias vbp vbn vcp vcn vdd 0 csa_bias
xamp inp x out vbp vbn vcp vcn vdd 0 csa_opamp
cload out 0 10p

* unity feedback, broken for ac between the output and the inverting input
vinj x out dc 0 ac 1
vin source 0 dc 1
rin source inp 10

* a 100 Gohm shunt on every node lets the operating point converge on the extracted input stage at ss_cold
.options rshunt=1e11

.save v(out) v(x) v(vdd)

.control
set wr_singlescale
op
let low = 0.1
let mid = v(vdd)/2
let high = v(vdd) - 0.1
set low = "$&low"
set mid = "$&mid"
set high = "$&high"

set names = ( low mid high )
set k = 1
foreach level $low $mid $high
  alter vin dc = $level
  ac dec 40 0.01 1g
  let t = -v(out)/v(x)
  write pm_{$names[$k]}.raw t
  let next = $k + 1
  set k = "$&next"
end
.endc
.end

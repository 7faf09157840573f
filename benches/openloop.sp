openloop: op-amp with its network load, loop broken at the output by a voltage injection
.include $ROOT/benches/openloop.inc
.include $ROOT/benches/reference.inc

* shunt
vcm inn 0 dc 0
rshunt inp inn 0.1

* only the nodes the figures need, since every sweep keeps its plot and an extracted core has thousands of nodes
.save v(out) v(ap) v(am) v(ref) v(vdd) v(inn)

* each ac keeps its operating point as a plot of its own, written beside the response, because an ac whose
* operating point fails leaves the previous response current
.options keepopinfo

.control
set wr_singlescale
op
let count = floor((v(vdd) - 0.2)/0.05 + 0.5) + 1
let rf = v(ref)
set count = "$&count"
set rf = "$&rf"

* coarse sweep, 50 mV from 0.1 V to vdd - 0.1 V
set k = 0
set levels = ( )
set gbws = ( )
while $k < $count
  let level = 0.1 + 0.05*$k
  set level = "$&level"
  let shunt = (11*$level - $rf)/10
  alter vcm dc = $&shunt
  ac dec 20 1 1g
  set response = $curplot
  setplot previous
  set operating = $curplot
  setplot $response
  let a = v(out)/(v(ap) - v(am))
  let vcm = $level
  let dc_ap = {$operating}.v(ap)
  let dc_am = {$operating}.v(am)
  let dc_out = {$operating}.v(out)
  let dc_shunt = {$operating}.v(inn)
  let dc_ref = {$operating}.v(ref)
  let dc_vdd = {$operating}.v(vdd)
  meas ac coarse_gbw when vdb(a)=0 fall=1
  write ol_coarse_{$k}.raw a vcm dc_ap dc_am dc_out dc_shunt dc_ref dc_vdd
  set levels = ( $levels $level )
  set gbws = ( $gbws "$&coarse_gbw" )
  let next = $k + 1
  set k = "$&next"
end

* 5 mV steps within 50 mV of each local minimum, ends included
setplot new
compose level values $levels
compose gbw values $gbws
let last = length(gbw) - 1
set fine = ( )
let i = 0
while i <= last
  let left = i - 1
  let right = i + 1
  if i = 0
    let left = i
  end
  if i = last
    let right = i
  end
  if gbw[i] <= gbw[left] & gbw[i] <= gbw[right]
    let j = -9
    while j <= 9
      let point = level[i] + 0.005*j
      if j <> 0 & point >= level[0] - 1e-6 & point <= level[last] + 1e-6
        set fine = ( $fine "$&point" )
      end
      let j = j + 1
    end
  end
  let i = i + 1
end
echo refining at $fine

set k = 0
foreach point $fine
  let shunt = (11*$point - $rf)/10
  alter vcm dc = $&shunt
  ac dec 20 1 1g
  set response = $curplot
  setplot previous
  set operating = $curplot
  setplot $response
  let a = v(out)/(v(ap) - v(am))
  let vcm = $point
  let dc_ap = {$operating}.v(ap)
  let dc_am = {$operating}.v(am)
  let dc_out = {$operating}.v(out)
  let dc_shunt = {$operating}.v(inn)
  let dc_ref = {$operating}.v(ref)
  let dc_vdd = {$operating}.v(vdd)
  write ol_fine_{$k}.raw a vcm dc_ap dc_am dc_out dc_shunt dc_ref dc_vdd
  let next = $k + 1
  set k = "$&next"
end
.endc
.end

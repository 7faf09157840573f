open-loop gains at three common modes and both output ends
* regenerate with ngspice -b points.cir in this folder
* gm into r || 5 pF, second pole at 1 GHz, gm and r set at each point, VDD 3.3 V, REF 1.2 V
* each point's operating point as the bench writes it: inputs at vcm, OUT at its level
.param twopi = 6.283185307179586
vx x 0 dc 0 ac 1
vg g 0 dc 100u
b1 0 n1 i = {v(g)*v(x)}
r1 n1 0 10meg
c1 n1 0 5p
g2 0 n2 n1 0 1m
r2 n2 0 1k
c2 n2 0 {1/(twopi*1e3*1e9)}

.control
set num_threads=1
set levels = ( 0.1 0.1 1.65 1.65 3.2 3.2 )
set outputs = ( 0.1 3.2 0.1 3.2 0.1 3.2 )
set gms = ( 80u 90u 100u 110u 95u 70u )
set loads = ( 10meg 5meg 20meg 20meg 3meg 15meg )
set k = 1
while $k <= 6
  alter vg dc = $gms[$k]
  alter r1 = $loads[$k]
  ac dec 10 0.1 100meg
  let a = v(n2)/v(x)
  let vcm = $levels[$k]
  let vout = $outputs[$k]
  let dc_ap = vcm
  let dc_am = vcm
  let dc_out = vout
  let dc_inn = (11*vcm - vout)/10
  let dc_inp = dc_inn + (vout - 1.2)/10
  let dc_ref = 1.2
  let dc_vdd = 3.3
  write ends_{$levels[$k]}_{$outputs[$k]}.raw a vcm vout dc_ap dc_am dc_out dc_inp dc_inn dc_ref dc_vdd
  let next = $k + 1
  set k = "$&next"
end
.endc
.end

open-loop gains with a gm dip against common mode
* regenerate with ngspice -b sweep.cir in this folder
* gm(vcm) = 100 uS (1 - 0.1 exp(-((vcm - 0.212)/20 mV)^2)) into 10 Mohm || 5 pF, second pole at 1 GHz
* each point's operating point as the bench writes it: inputs at vcm, OUT at REF = 1.2 V, VDD 3.3 V
.param twopi = 6.283185307179586
.func gm(vcm) {100u*(1 - 0.1*exp(-((vcm - 0.212)/0.02)**2))}
vx x 0 dc 0 ac 1
vcm cm 0 dc 0.1
b1 0 n1 i = {gm(v(cm))*v(x)}
r1 n1 0 10meg
c1 n1 0 5p
g2 0 n2 n1 0 1m
r2 n2 0 1k
c2 n2 0 {1/(twopi*1e3*1e9)}

.control
set num_threads=1
* 50 mV steps, then 5 mV steps within 50 mV of the coarse minimum at 0.20 V
foreach v 0.10 0.15 0.20 0.25 0.30
  alter vcm dc = $v
  ac dec 4 10 100meg
  let a = v(n2)/v(x)
  let vcm = $v
  let dc_ap = $v
  let dc_am = $v
  let dc_out = 1.2
  let dc_shunt = (11*$v - 1.2)/10
  let dc_ref = 1.2
  let dc_vdd = 3.3
  set name = ol_coarse_{$v}.raw
  write $name a vcm dc_ap dc_am dc_out dc_shunt dc_ref dc_vdd
end
foreach v 0.150 0.155 0.160 0.165 0.170 0.175 0.180 0.185 0.190 0.195 0.200 0.205 0.210 0.215 0.220 0.225 0.230 0.235 0.240 0.245 0.250
  alter vcm dc = $v
  ac dec 4 10 100meg
  let a = v(n2)/v(x)
  let vcm = $v
  let dc_ap = $v
  let dc_am = $v
  let dc_out = 1.2
  let dc_shunt = (11*$v - 1.2)/10
  let dc_ref = 1.2
  let dc_vdd = 3.3
  set name = ol_fine_{$v}.raw
  write $name a vcm dc_ap dc_am dc_out dc_shunt dc_ref dc_vdd
end
.endc
.end

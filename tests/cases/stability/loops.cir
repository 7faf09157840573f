two-pole loop gains of known phase margin
* regenerate with ngspice -b loops.cir in this folder; T = -v(y)/v(x)
* A0 = 1000, p1 = 10 kHz, p2 = 5, 10 and 20 MHz
.param twopi = 6.283185307179586
vx x 0 dc 0 ac 1
g1 n1 0 x 0 1m
r1 n1 0 1meg
c1 n1 0 {1/(twopi*1e6*10e3)}
g2a 0 ya n1 0 1m
r2a ya 0 1k
c2a ya 0 {1/(twopi*1e3*5e6)}
g2b 0 yb n1 0 1m
r2b yb 0 1k
c2b yb 0 {1/(twopi*1e3*10e6)}
g2c 0 yc n1 0 1m
r2c yc 0 1k
c2c yc 0 {1/(twopi*1e3*20e6)}

.control
set num_threads=1
ac dec 10 10 1g
let t = -v(ya)/v(x)
write pm_low.raw t
let t = -v(yb)/v(x)
write pm_mid.raw t
let t = -v(yc)/v(x)
write pm_high.raw t
.endc
.end

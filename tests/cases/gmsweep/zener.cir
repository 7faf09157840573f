planted gm of an ideal weak-inversion zener stage
* regenerate with ngspice -b zener.cir in this folder
* tails I_P = rp I0 and I_N = k rn I0 fade near the rails; the zener carries sqrt(Ip In), so
* gm = gm0 (rp^2 + (k rn)^2)/(rp + k rn), with k = 1.05. The low dip is 2(sqrt2 - 1) gm0 at
* k rn = sqrt2 - 1, placed at 0.600 V, and the largest gm is k gm0 at the top of the range
vcm cm 0 dc 0
r1 cm 0 1k

.control
set num_threads=1
dc vcm 0.1 2.6 0.005
let vdd = 2.7
let k = 1.05
let width = 0.03
let dip = (sqrt(2) - 1)/k
let vn = 0.6 - width*ln(dip/(1 - dip))
let vcm = v(cm)
let rn = 1/(1 + exp(-(vcm - vn)/width))
let rp = 1/(1 + exp((vcm - 2.0)/width))
let gm = 120e-6*(rp*rp + k*k*rn*rn)/(rp + k*rn)
write gm_planted.raw vcm gm vdd
.endc
.end

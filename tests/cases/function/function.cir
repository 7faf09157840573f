difference gain with a known error against common mode
* regenerate with ngspice -b function.cir in this folder
* the pins see 0.9 of diff_src; gain at the pins 10 (1 + 0.002 (cm - 1) - 0.01 exp(-((cm - 2.5)/0.2)^2)),
* so the error is -0.1 % at 0.5 V, +0.1 % at 1.5 V and -0.7 % at 2.5 V
.func gain(cm) {10*(1 + 0.002*(cm - 1) - 0.01*exp(-((cm - 2.5)/0.2)**2))}
vcm cm_src 0 pwl(0 0.5 41u 0.5 42u 1.5 83u 1.5 84u 2.5)
vdiff diff_src 0 pwl(0 0.01 20u 0.01 21u 0.05 41u 0.05 42u 0.01 62u 0.01 63u 0.05
+ 83u 0.05 84u 0.01 104u 0.01 105u 0.05)
vref ref 0 dc 1.25
binp inp 0 v = {v(cm_src) + 0.45*v(diff_src)}
binn inn 0 v = {v(cm_src) - 0.45*v(diff_src)}
* p pair headroom 200 mV on mp1 and 195 mV on mp2 on the lowest plateau (0.5 V, 0.01), more on the others
bvsd1 vsd_mp1 0 v = {0.25 + 0.1*v(cm_src)}
bvsd2 vsd_mp2 0 v = {0.24 + 0.1*v(cm_src) + 0.5*v(diff_src)}
vvdsat1 vdsat_mp1 0 0.1
vvdsat2 vdsat_mp2 0 0.1
* 3 mV of offset, which the slope must not see
bamp amp 0 v = {v(ref) + 0.003 + gain(v(cm_src))*(v(inp) - v(inn))}
rout amp out 1k
cout out 0 1n

.control
set num_threads=1
tran 0.1u 125u 0 0.5u
write function.raw v(out) v(ref) v(inp) v(inn) v(cm_src) v(diff_src) v(vsd_mp1) v(vdsat_mp1) v(vsd_mp2) v(vdsat_mp2)
.endc
.end

bias start-up of known settling time
* VDD reaches 2.7 V at 0.8182 us; the lines start at 1 us, the slowest with tau = 0.3 us,
* so it enters its 1 % band at 1 + 0.3 ln(100) = 2.3816 us, 1.5634 us after the ramp
vramp vdd 0 pwl(0 0 1u 3.3)
bfast fast 0 v = time > 1u ? 0.042*(1 - exp(-(time - 1u)/0.1u)) : 0
bslow slow 0 v = time > 1u ? 0.042*(1 - exp(-(time - 1u)/0.3u)) : 0
babove above 0 v = time > 1u ? 0.042*(1 + exp(-(time - 1u)/0.3u)) : 0
bdrift drift 0 v = time > 1u ? 0.042*(1 - exp(-(time - 1u)/0.2u)) + 1e-4*time/1u : 0
rinjector injector 0 1
rbranch branch 0 1
binjectorsource 0 injector i = 3e-8*exp(-time/1u) + 3e-11
bbranchsource 0 branch i = 3e-6

.control
set num_threads=1
tran 5n 24u 0 5n
let fast = v(fast)
let vbp = 20*v(fast)
let vbn = 15*v(fast)
let vcp = 25*v(fast)
let output = 2e-3*v(fast)
let injector = v(injector)
let branch = v(branch)
settype current output injector branch

* the slowest line is VCN, then the core, then the output current
let core = v(fast)
let vcn = 25*v(slow)
write startup.raw v(vdd) core vbp vbn vcp vcn output injector branch
let vcn = 25*v(fast)
let core = v(slow)
write core.raw v(vdd) core vbp vbn vcp vcn output injector branch
let core = v(fast)
let output = 2e-3*v(slow)
write output.raw v(vdd) core vbp vbn vcp vcn output injector branch

* a line that settles from above, one that never starts and one that still drifts
let output = 2e-3*v(fast)
let vbn = 15*v(above)
write above.raw v(vdd) core vbp vbn vcp vcn output injector branch
let vbn = 15*v(fast)
let vbp = 0*v(fast)
write dead.raw v(vdd) core vbp vbn vcp vcn output injector branch
let vbp = 20*v(fast)
let vcp = 25*v(drift)
write drift.raw v(vdd) core vbp vbn vcp vcn output injector branch
.endc
.end

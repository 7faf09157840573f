bias start-up of known settling time
* VDD reaches 2.7 V at 0.8182 us; the core starts at 1 us with tau = 0.2 us,
* so it enters its 1 % band at 1 + 0.2 ln(100) = 1.9210 us, 1.1029 us after the ramp
vramp vdd 0 pwl(0 0 1u 3.3)
bcore core 0 v = time > 1u ? 0.042*(1 - exp(-(time - 1u)/0.2u)) : 0
babove above 0 v = time > 1u ? 0.042*(1 + exp(-(time - 1u)/0.2u)) : 0
bdrift drift 0 v = time > 1u ? 0.042*(1 - exp(-(time - 1u)/0.2u)) + 1e-4*time/1u : 0
rinjector injector 0 1
rbranch branch 0 1
binjectorsource 0 injector i = 3e-8*exp(-time/1u) + 3e-11
bbranchsource 0 branch i = 3e-6

.control
set num_threads=1
tran 5n 24u 0 5n
let core = v(core)
let injector = v(injector)
let branch = v(branch)
settype current injector branch
write startup.raw v(vdd) core injector branch
let core = v(above)
write above.raw v(vdd) core injector branch
let core = 0*v(core)
write dead.raw v(vdd) core injector branch
let core = v(drift)
write drift.raw v(vdd) core injector branch
.endc
.end

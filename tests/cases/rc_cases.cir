raw file cases from an rc low-pass
* regenerate with ngspice -b rc_cases.cir in this folder
v1 in 0 dc 0 ac 1 pwl(0 0 1u 0 1.1u 1)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1

* one pole at 159.155 kHz
ac dec 2 1k 10meg
write rc_ac_binary.raw v(out) v(in)
set filetype=ascii
write rc_ac_ascii.raw v(out) v(in)
set filetype=binary

tran 0.2u 3u
write rc_tran_binary.raw v(out) v(in)
set filetype=ascii
write rc_tran_ascii.raw v(out) v(in)
set filetype=binary

ac dec 2 1k 10meg
write rc_two_plots.raw v(out)
tran 0.2u 3u
set appendwrite
write rc_two_plots.raw v(out)
.endc
.end

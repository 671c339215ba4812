* RC step for the raw reader tests
vin in 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1n
.option num_threads=1
.control
set num_threads=1
tran 10n 6u
write rc_tran.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out) i(vin)
set filetype=binary
ac dec 20 1k 100meg
write rc_ac.raw v(out)
.endc
.end

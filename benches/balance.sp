pulley-bias detector balance
.include ../cells/pb_core.spice

* Supply and enable
vdd vdd 0 {vdd}

* EN through the same source impedance as every bench
ven en_src 0 {vdd}
ren en_src en 100
cen en 0 5f

* Core with the detector well swept apart from the driven well
xdut vdd 0 en vpw pws vpw pb_core
vpws pws 0 0.2
cwell vpw 0 50p
rwell vpw 0 10meg

.control
set num_threads=1
save v(pws) v(xdut.detect) v(xdut.ref) v(xdut.vlim) v(xdut.bias_ok) v(vdd)
dc vpws 0 0.45 0.005
write balance.raw
.endc
.end

pulley-bias refresh after a hold
.include ../cells/pb_core.spice
.include ../cells/pulley_bias.spice
.include pb_bitcell.spice
.include pb_array.spice

* Supplies, array on its own rail
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* EN high from 1 us, low from 12 us to 17 us, high again
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.001u 0 17u 0 17.001u {vdd})
ren en_src en 100
cen en 0 5f

* Generator and well load
xdut vdd 0 en vpw pulley_bias
xarray vdda 0 vpw pb_array
cwell vpw 0 50p
.ic v(vpw)=0

* Disturbance of the held well, 2 uA for 1 us with 10 ns edges
* The pulse draws charge out of the well (about 40 mV on its 50 pF and the array), so that the
* refresh has to restore it. It pulls down because at fs the well is held at VLIM, where a push up
* would break the 0.40 V peak limit through the testbench alone. At sf it takes the well below 0 V.
idisturb vpw 0 pwl(0 0 13.5u 0 13.51u 2u 14.51u 2u 14.52u 0)

.control
set num_threads=1
save v(vdd) v(vpw) v(en) v(xdut.xcore.detect) v(xdut.xcore.bias_ok)
tran 5n 27u 0 10n
write refresh.raw
.endc
.end

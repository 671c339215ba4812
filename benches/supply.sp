pulley-bias supply current
.include ../cells/pb_core.spice
.include ../cells/pulley_bias.spice
.include pb_bitcell.spice
.include pb_array.spice

* Generator supply, array on its own rail
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* EN high from 1 us to 9 us, then low
ven en_src 0 pulse(0 {vdd} 1u 1n 1n 8u 80u)
ren en_src en 100
cen en 0 5f

* Generator and well load
xdut vdd 0 en vpw pulley_bias
xarray vdda 0 vpw pb_array
cwell vpw 0 50p
.ic v(vpw)=0

.control
set num_threads=1
save v(vdd) v(vpw) v(en) i(vdd) v(xdut.xcore.bias_ok)
tran 5n 21u 0 10n
write supply.raw
.endc
.end

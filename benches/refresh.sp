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

.control
set num_threads=1
save v(vdd) v(vpw) v(en) v(xdut.xcore.detect) v(xdut.xcore.bias_ok)
tran 5n 27u 0 10n
write refresh.raw
.endc
.end

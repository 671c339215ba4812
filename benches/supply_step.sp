pulley-bias well during a supply step
.include ../cells/pb_core.spice
.include ../cells/pulley_bias.spice
.include pb_bitcell.spice
.include pb_array.spice

* Supplies, array on its own rail, both 0.18 V down from 12 us to 14 us with 10 ns edges
vdd vdd 0 pwl(0 {vdd} 12u {vdd} 12.01u {vdd-0.18} 14.01u {vdd-0.18} 14.02u {vdd})
vdda vdda 0 pwl(0 {vdd} 12u {vdd} 12.01u {vdd-0.18} 14.01u {vdd-0.18} 14.02u {vdd})

* EN from logic on VDD, high from 1 us
* EN follows the step because its driver sits on VDD; a fixed EN would stand 0.18 V above the
* generator's own supply during the step.
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.01u {vdd-0.18} 14.01u {vdd-0.18} 14.02u {vdd})
ren en_src en 100
cen en 0 5f

* Generator and well load
xdut vdd 0 en vpw pulley_bias
xarray vdda 0 vpw pb_array
cwell vpw 0 50p
.ic v(vpw)=0

.control
set num_threads=1
save v(vdd) v(vdda) v(vpw) v(en) v(xdut.xcore.detect) v(xdut.xcore.ref) v(xdut.xcore.vlim) v(xdut.xcore.bias_ok)
tran 5n 18.5u 0 10n
write supply_step.raw
.endc
.end

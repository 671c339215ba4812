pulley-bias bias start-up on a supply ramp
.include ../cells/pb_core.spice
.include ../cells/pulley_bias.spice
.include pb_bitcell.spice
.include pb_array.spice
.param ramp_start=1u ramp_time=10u

* Supply ramp to the corner supply, EN tied to VDD through 100 Ohm
vdd vdd 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd})
ren vdd en 100
cen en 0 5f
vdda vdda 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd})

* Generator and well load
xdut vdd 0 en vpw pulley_bias
xarray vdda 0 vpw pb_array
cwell vpw 0 50p
.ic v(vpw)=0

* Bias current through a bench-side mirror, ten unit devices
xmirror sense xdut.xcore.nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
vsense vsense_top 0 0.9
rsense vsense_top sense 1

.control
set num_threads=1
save v(vdd) v(vpw) v(sense) i(vsense) v(xdut.xcore.bias_ok)
tran 5n 24u 0 10n
write startup.raw
.endc
.end

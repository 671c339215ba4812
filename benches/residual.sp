pulley-bias residual at the settled well
.include ../cells/pb_core.spice
.include ../cells/pulley_bias.spice
.include pb_bitcell.spice
.include pb_array.spice

* Supplies, array on its own rail
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* EN through the same source impedance as every bench
ven en_src 0 {vdd}
ren en_src en 100
cen en 0 5f

* Generator and well load
xdut vdd 0 en vpw pulley_bias
xarray vdda 0 vpw pb_array
cwell vpw 0 50p

.control
set num_threads=1
op
let residual = (v(xdut.xcore.detect) - v(vdd) / 2) * 1000
let well = v(vpw)
let bias = v(xdut.xcore.bias_ok)
let half = v(vdd) / 2
echo "bias_ok_v = $&bias"

* print the loop's figures only with the bias running
if bias > half
  echo "residual_mv = $&residual"
  echo "vpw_v = $&well"
end
.endc
.end

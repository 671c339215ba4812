pulley-bias limit loop gain
.include ../cells/pb_core.spice
.include pb_bitcell.spice
.include pb_array.spice
.param cwell=50p

* Supplies, array on its own rail
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* EN through the same source impedance as every bench
ven en_src 0 {vdd}
ren en_src en 100
cen en 0 5f

* Detector well held low, so DETECT sits above REF and the limit stage holds the well
* The loop is opened at the limit stage's sense input. An inductor break left ss_cold
* with no operating point, so a source drives the input instead and is moved until the
* op-amp's output equals it, which is the closed loop's operating point.
xlimit vdd 0 en vpw low lims out pb_core
vlow low 0 -0.8
xarray vdda 0 vpw pb_array
climit vpw 0 {cwell}
vlims lims 0 dc 0.39 ac 1

.control
set num_threads=1
save v(vpw) v(out) v(lims) v(vdd) v(xlimit.detect) v(xlimit.ref) v(xlimit.vlim) v(xlimit.bias_ok)

* bisect the sense input until the output sits on it
* The output falls as the sense input rises.
let low = 0
let high = 0.8
repeat 32
  let middle = (low + high) / 2
  alter vlims dc = middle
  op
  let error = v(out) - middle
  if abs(error) < 0.1m
    break
  end
  if error > 0
    let low = middle
  else
    let high = middle
  end
end
write limloop_op.raw

ac dec 40 100 100meg
write limloop.raw
.endc
.end

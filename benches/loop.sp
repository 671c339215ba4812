pulley-bias loop gain
.include ../cells/pb_core.spice
.include pb_bitcell.spice
.include pb_array.spice
.param cwell=50p target=0.2

* Supplies, arrays on their own rail
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* EN through the same source impedance as every bench
ven en_src 0 {vdd}
ren en_src en 100
cen en 0 5f

* Well target, read by the control block
vtarget target 0 {target}

* Main loop, broken at the detector well
* The source in series with the break inductor moves the detector well so that the
* driven well sits at the target at every corner, including those where the loop rails.
xmain vdd 0 en vpw pws out out pb_core
xarray vdda 0 vpw pb_array
cmain vpw 0 {cwell}
vshift vpw shifted 0
lbreak shifted pws 1meg
cinject pws inject 1
vinject inject 0 0 ac 1

.control
set num_threads=1
save v(vpw) v(pws) v(target) v(vdd) v(xmain.detect) v(xmain.ref) v(xmain.bias_ok)

* bisect the shift until the driven well sits at the target
* The well rises with the shift, and a railed well carries no slope to follow.
let low = -1.5
let high = 1.5
repeat 24
  let middle = (low + high) / 2
  alter vshift dc = middle
  op
  let error = v(target) - v(vpw)
  if abs(error) < 0.2m
    break
  end
  if error > 0
    let low = middle
  else
    let high = middle
  end
end
let shift = middle
echo "shift_v = $&shift"
write loop_op.raw

* Start at 1 Hz, because the dominant pole sits near 100 Hz and the well pole fit needs it in band
ac dec 40 1 100meg
write loop.raw
.endc
.end

pulley-bias loop gain
.include ../cells/pb_core.spice
.include pb_bitcell.spice
.include pb_array.spice
.param cwell=50p

* Supplies, arrays on their own rail
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 {vdd}

* Main loop, broken at the detector well
* The source in series with the break inductor moves the detector well so that the
* driven well sits near 0.2 V at every corner, including those where the loop rails.
xmain vdd 0 en vpw pws vpw pb_core
xarray vdda 0 vpw pb_array
cmain vpw 0 {cwell}
vshift vpw shifted 0
lbreak shifted pws 1meg
cinject pws inject 1
vinject inject 0 0 ac 1

.control
set num_threads=1
save v(vpw) v(pws) v(xmain.detect) v(xmain.ref)

* move the shift until the driven well sits at 0.2 V
set shift = 0
repeat 6
  alter vshift dc = $shift
  op
  let error = 0.2 - v(vpw)
  if abs(error) < 1m
    break
  end
  let next = $shift + error
  set shift = "$&next"
end
let well = v(vpw)
echo "shift_v = $shift"
echo "loop_vpw_v = $&well"

ac dec 40 100 100meg
write loop.raw
.endc
.end

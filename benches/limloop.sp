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
* The detector balances near -0.4 V at sf and ss_cold, so the well is held below that.
* The loop is broken at the limit stage's sense input.
xlimit vdd 0 en vpw low lims pb_core
vlow low 0 -0.8
xarray vdda 0 vpw pb_array
climit vpw 0 {cwell}
lbreak vpw lims 1meg
cinject lims inject 1
vinject inject 0 0 ac 1

.control
set num_threads=1
save v(vpw) v(lims) v(vdd) v(xlimit.detect) v(xlimit.ref) v(xlimit.vlim) v(xlimit.bias_ok)
op
write limloop_op.raw
ac dec 40 100 100meg
write limloop.raw
.endc
.end

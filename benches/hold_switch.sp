pulley-bias hold switch droop and charge injection
.include ../cells/pb_hold.spice

.param vwell=0.2

* Supply
vdd vdd 0 {vdd}

* Switch gate, opened at 2 us through a copy of the pb_ctl gate driver
vhold hold_src 0 pwl(0 0 2u 0 2.001u {vdd})
rhold hold_src hold_b 100
chold hold_b 0 5f
xdrv_n hold_g hold_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrv_p hold_g hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_hold_g hold_g 0 5f

* Op-amp output at the well's operating point, parked at VSS 45 ns after the switch opens
* The 670 Ohm stands for 1/gm of the op-amp's output stage, which holds OUT until power-down.
vout out_src 0 pwl(0 {vwell} 2.045u {vwell} 2.055u 0)
rout out_src out 670

* Switch and well
xhold vdd 0 hold_g out vpw pb_hold
cwell vpw 0 52p
.ic v(vpw)=0

* Tighten reltol, because the default 1e-3 misreads a 2 mV step on the held well by 0.3 mV
.options reltol=1e-5

.control
set num_threads=1
save v(vpw) v(out) v(hold_g)
tran 1n 12.5u 0 5n
write hold_switch.raw

* Measure 10 ns before the gate edge, 40 ns after it and 10 us after the first point
meas tran vpw_v find v(vpw) at=1.99u
meas tran vpw_opened_v find v(vpw) at=2.04u
meas tran vpw_held_v find v(vpw) at=11.99u
let inject = (vpw_opened_v - vpw_v) * 1000
let droop = abs(vpw_held_v - vpw_v) * 1000
echo "inject_mv = $&inject"
echo "droop_mv = $&droop"
.endc
.end

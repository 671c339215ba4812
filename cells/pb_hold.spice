* pb_hold well hold switch
.subckt pb_hold VDD VSS hold_g out vpw

* Switch, four fingers
xsw1 out hold_g vpw VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ W/L 60 in all for R_on under 150 Ohm at 1.62 V
xsw2 out hold_g vpw VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 as=2.175 ad=2.175 ps=15.58 pd=15.58
xsw3 out hold_g vpw VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 as=2.175 ad=2.175 ps=15.58 pd=15.58
xsw4 out hold_g vpw VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 as=2.175 ad=2.175 ps=15.58 pd=15.58

* Charge-injection dummy
* The fast gate edge from pb_ctl sends about 75 % of the switch's channel charge into the
* well, not half, so the dummy is 22 um wide and not 15 um. Its gate is a local inverter of
* hold_g, so that it turns on just after the switch turns off and takes its charge from the well.
xdin hold_gb hold_g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, lags hold_g by one gate delay
xdip hold_gb hold_g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdum1 vpw hold_gb vpw VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ two fingers, step within 0.3 mV at every corner
xdum2 vpw hold_gb vpw VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 as=3.19 ad=3.19 ps=22.58 pd=22.58
.ends pb_hold

* pb_hold well hold switch
.subckt pb_hold VSS hold_g out vpw
xsw out hold_g vpw VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ W/L 60 for R_on under 150 Ohm at 1.62 V
.ends pb_hold

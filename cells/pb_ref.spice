* pb_ref half-supply reference
.subckt pb_ref VDD VSS en en_b ref

* Header and footer, matched on-resistance
xsh top en_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 0.5 kOhm
xsf bot en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 0.5 kOhm

* Upper leg, 4 x 1 x 151 um, 604 um2
xru1 top ru1 VSS sky130_fd_pr__res_high_po w=1 l=151
xru2 ru1 ru2 VSS sky130_fd_pr__res_high_po w=1 l=151
xru3 ru2 ru3 VSS sky130_fd_pr__res_high_po w=1 l=151
xru4 ru3 ref VSS sky130_fd_pr__res_high_po w=1 l=151

* Lower leg, same units
xrl1 ref rl1 VSS sky130_fd_pr__res_high_po w=1 l=151
xrl2 rl1 rl2 VSS sky130_fd_pr__res_high_po w=1 l=151
xrl3 rl2 rl3 VSS sky130_fd_pr__res_high_po w=1 l=151
xrl4 rl3 bot VSS sky130_fd_pr__res_high_po w=1 l=151

* Estimated wire loads
cw_top top VSS 2f
cw_bot bot VSS 2f
cw_ref ref VSS 5f
.ends pb_ref

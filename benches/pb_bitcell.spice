* pb_bitcell 6T bench cell
.subckt pb_bitcell bl blb wl VDD VSS vpw

* Pull-down, body on the driven well
xpd1 q qb VSS vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.168 ps=2.26 pd=1.24 $ cell ratio 2
xpd2 qb q VSS vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.168 ps=2.26 pd=1.24

* Pass gates, body on the driven well
xpg1 bl wl q vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.084 ps=1.42 pd=0.82 $ drain shared with pull-down
xpg2 blb wl qb vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.084 ps=1.42 pd=0.82

* Pull-up
xpu1 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.084 ps=1.42 pd=0.82 $ minimum, pull-up ratio 1
xpu2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.084 ps=1.42 pd=0.82

* Estimated wire loads
cw_q q VSS 0.3f
cw_qb qb VSS 0.3f
.ends pb_bitcell

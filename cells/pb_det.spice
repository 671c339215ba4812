* pb_det Vth-drop skew detector
.subckt pb_det VDD VSS en en_b nbias pbias pw detect

* N0 drop, weak inversion in the driven well
xn0 VDD VDD a pw sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 0.1 uA/um, gm/ID near 25
xi0 a nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 Iu PTAT sink

* P0 drop, own n-well tied to its source
xp0 VSS VSS b b sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 0.05 uA/um, weak inversion
xi1 b pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 Iu PTAT source

* Output pair
* P1 is short so that its threshold sits near the N0 drop; W sets the tt balance at 0.2 V of well
xp1 detect a VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98 $ balance trim
xn1 detect b VSS pw sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ senses well through body

* Load, Thevenin 170k at VDD/2 for k_det near -1.25
xrt1 hdr rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ 4 x 85 um upper leg
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xrt4 rt3 detect VSS sky130_fd_pr__res_high_po w=0.35 l=85
xrb1 detect rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ 4 x 85 um lower leg
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=85
xrb4 rb3 ftr VSS sky130_fd_pr__res_high_po w=0.35 l=85

* Load switches, equal on-resistance
xsh hdr en_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 1 kOhm
xsf ftr en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ about 1 kOhm

* Power-down clamps
xca a en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds P1 off
xcb b en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds N1 off

* Estimated wire loads
cw_a a VSS 3f
cw_b b VSS 3f
cw_detect detect VSS 5f
cw_hdr hdr VSS 2f
cw_ftr ftr VSS 2f
.ends pb_det

* pb_det Vth-drop skew detector
.subckt pb_det VDD VSS en en_b nbias pw detect

* Local current reference
* One nbias unit feeds a degenerated PMOS diode. Its copies set the N0 and P0 currents, so the
* error of the shared reference cancels and only the degenerated copies must match.
xrs pref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 Iu PTAT
xpr pref pref sr VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copies match through their resistors
xrpr VDD sr VSS sky130_fd_pr__res_high_po w=0.35 l=500.8 $ 0.45 V of degeneration
xpb1 b pref sb1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ P0 feed, four units
xrpb1 VDD sb1 VSS sky130_fd_pr__res_high_po w=0.35 l=500.8
xpb2 b pref sb2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrpb2 VDD sb2 VSS sky130_fd_pr__res_high_po w=0.35 l=500.8
xpb3 b pref sb3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrpb3 VDD sb3 VSS sky130_fd_pr__res_high_po w=0.35 l=500.8
xpb4 b pref sb4 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrpb4 VDD sb4 VSS sky130_fd_pr__res_high_po w=0.35 l=500.8
xpn nref pref sn VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ N0 feed
xrpn VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=500.8
xnr nref nref snr VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrnr snr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=249.9 $ 0.22 V, leaves headroom at c
xnc c nref snc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ N0 sink
xrnc snc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=249.9

* N0 drop, in its own p-well pocket tied to its source
xn0 VDD VDD a a sky130_fd_pr__nfet_01v8 w=125 l=0.25 as=36.25 ad=36.25 ps=250.6 pd=250.6 $ deep weak inversion, sets the temperature balance

* P1 drive, N0 drop plus a fraction of the Px drop
xpx c c a a sky130_fd_pr__pfet_01v8 w=100 l=0.35 as=29 ad=29 ps=200.6 pd=200.6 $ own n-well tied to a
xrka1 a rka1 VSS sky130_fd_pr__res_high_po w=0.5 l=313.1 $ tap k = 0.420
xrka2 rka1 rka2 VSS sky130_fd_pr__res_high_po w=0.5 l=313.1
xrka3 rka2 rka3 VSS sky130_fd_pr__res_high_po w=0.5 l=313.1
xrka4 rka3 t VSS sky130_fd_pr__res_high_po w=0.5 l=313.1
xrkb1 t rkb1 VSS sky130_fd_pr__res_high_po w=0.5 l=432.8
xrkb2 rkb1 rkb2 VSS sky130_fd_pr__res_high_po w=0.5 l=432.8
xrkb3 rkb2 rkb3 VSS sky130_fd_pr__res_high_po w=0.5 l=432.8
xrkb4 rkb3 c VSS sky130_fd_pr__res_high_po w=0.5 l=432.8

* P0 drop, own n-well tied to its source, and the N1 drive divider
* The P0 branch is four times the Px branch at the same density. A quarter of the divider
* resistance keeps N1's gate stiff, because the well couples into it through N1's gate-to-body
* capacitance and a 325 kOhm tap left a slow doublet in the loop.
xp0a VSS VSS b b sky130_fd_pr__pfet_01v8 w=100 l=0.35 as=29 ad=29 ps=200.6 pd=200.6 $ each matches P1 and Px
xp0b VSS VSS b b sky130_fd_pr__pfet_01v8 w=100 l=0.35 as=29 ad=29 ps=200.6 pd=200.6
xp0c VSS VSS b b sky130_fd_pr__pfet_01v8 w=100 l=0.35 as=29 ad=29 ps=200.6 pd=200.6
xp0d VSS VSS b b sky130_fd_pr__pfet_01v8 w=100 l=0.35 as=29 ad=29 ps=200.6 pd=200.6
xrrc1 b rrc1 VSS sky130_fd_pr__res_high_po w=0.5 l=61.05 $ tap r = 0.511
xrrc2 rrc1 rrc2 VSS sky130_fd_pr__res_high_po w=0.5 l=61.05
xrrc3 rrc2 rrc3 VSS sky130_fd_pr__res_high_po w=0.5 l=61.05
xrrc4 rrc3 t2 VSS sky130_fd_pr__res_high_po w=0.5 l=61.05
xrrd1 t2 rrd1 VSS sky130_fd_pr__res_high_po w=0.5 l=63.9
xrrd2 rrd1 rrd2 VSS sky130_fd_pr__res_high_po w=0.5 l=63.9
xrrd3 rrd2 rrd3 VSS sky130_fd_pr__res_high_po w=0.5 l=63.9
xrrd4 rrd3 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=63.9

* Output pair
xp1 detect t VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.35 as=29 ad=29 ps=200.6 pd=200.6 $ 35 um2 for about 1 mV of sigma(Vth)
xn1 detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=240 l=1 as=69.6 ad=69.6 ps=480.6 pd=480.6 $ senses the well through its body, 240 um2

* Load, Thevenin 155k at VDD/2
xrt1 hdr rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=76.8
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=76.8
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=76.8
xrt4 rt3 detect VSS sky130_fd_pr__res_high_po w=0.35 l=76.8
xrb1 detect rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=76.8
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=76.8
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=76.8
xrb4 rb3 ftr VSS sky130_fd_pr__res_high_po w=0.35 l=76.8

* Load switches, equal on-resistance
xsh hdr en_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 1 kOhm
xsf ftr en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ about 1 kOhm

* Power-down clamps
xcpr pref en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcnr nref en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xct t en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds P1 off
xct2 t2 en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds N1 off

* Estimated wire loads
cw_pref pref VSS 5f
cw_nref nref VSS 5f
cw_sr sr VSS 2f
cw_sb1 sb1 VSS 2f
cw_sb2 sb2 VSS 2f
cw_sb3 sb3 VSS 2f
cw_sb4 sb4 VSS 2f
cw_sn sn VSS 2f
cw_snr snr VSS 2f
cw_snc snc VSS 2f
cw_a a VSS 10f
cw_c c VSS 5f
cw_t t VSS 5f
cw_b b VSS 5f
cw_t2 t2 VSS 5f
cw_detect detect VSS 5f
cw_hdr hdr VSS 2f
cw_ftr ftr VSS 2f
.ends pb_det

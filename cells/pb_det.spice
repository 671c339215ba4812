* pb_det Vth-drop skew detector
.subckt pb_det VDD VSS en en_b nbias pw detect

* Local current reference
* One nbias unit feeds a degenerated PMOS diode. Its copies set the N0 and P0 currents, so the
* error of the shared reference cancels and only the degenerated copies must match.
* The diode closes through a follower, because pref falls to 0.02 V at ss_cold and a unit hung
* directly from it ran at 0.11 V of drain and 16% below the nbias diode's current. The follower
* lifts the unit's drain to between 0.59 and 0.90 V, near the diode's own 0.61 to 0.70 V.
xrs fb nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 Iu PTAT
xpr fb pref sr VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copies match through their resistors
xrf VDD fb pref VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ follower, W = 4 for a low Vgs, so fb stays near the diode at ff_hot
xrb pref nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ follower bias, near triode at ss_cold, which only slows pref
xrpr_1 VDD rpr_1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74 $ 0.45 V of degeneration, eight segments as drawn
xrpr_2 rpr_1 rpr_2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpr_3 rpr_2 rpr_3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpr_4 rpr_3 rpr_4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpr_5 rpr_4 rpr_5 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpr_6 rpr_5 rpr_6 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpr_7 rpr_6 rpr_7 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpr_8 rpr_7 sr VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xpb1 b pref sb1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ P0 feed, four units
xrpb1_1 VDD rpb1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb1_2 rpb1_1 rpb1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb1_3 rpb1_2 rpb1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb1_4 rpb1_3 rpb1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb1_5 rpb1_4 rpb1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb1_6 rpb1_5 rpb1_6 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb1_7 rpb1_6 rpb1_7 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb1_8 rpb1_7 sb1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xpb2 b pref sb2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrpb2_1 VDD rpb2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb2_2 rpb2_1 rpb2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb2_3 rpb2_2 rpb2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb2_4 rpb2_3 rpb2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb2_5 rpb2_4 rpb2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb2_6 rpb2_5 rpb2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb2_7 rpb2_6 rpb2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb2_8 rpb2_7 sb2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xpb3 b pref sb3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrpb3_1 VDD rpb3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb3_2 rpb3_1 rpb3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb3_3 rpb3_2 rpb3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb3_4 rpb3_3 rpb3_4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb3_5 rpb3_4 rpb3_5 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb3_6 rpb3_5 rpb3_6 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb3_7 rpb3_6 rpb3_7 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb3_8 rpb3_7 sb3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xpb4 b pref sb4 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrpb4_1 VDD rpb4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb4_2 rpb4_1 rpb4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb4_3 rpb4_2 rpb4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb4_4 rpb4_3 rpb4_4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb4_5 rpb4_4 rpb4_5 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb4_6 rpb4_5 rpb4_6 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb4_7 rpb4_6 rpb4_7 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpb4_8 rpb4_7 sb4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xpn nref pref sn VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ N0 feed
xrpn_1 VDD rpn_1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpn_2 rpn_1 rpn_2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpn_3 rpn_2 rpn_3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpn_4 rpn_3 rpn_4 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpn_5 rpn_4 rpn_5 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpn_6 rpn_5 rpn_6 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpn_7 rpn_6 rpn_7 VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xrpn_8 rpn_7 sn VSS sky130_fd_pr__res_high_po w=0.35 l=61.74
xnr nref nref snr VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrnr_1 snr rnr_1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.735 $ 0.22 V, leaves headroom at c
xrnr_2 rnr_1 rnr_2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.735
xrnr_3 rnr_2 rnr_3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.735
xrnr_4 rnr_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=61.735
xnc c nref snc VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ N0 sink
xrnc_1 snc rnc_1 VSS sky130_fd_pr__res_high_po w=0.35 l=61.735
xrnc_2 rnc_1 rnc_2 VSS sky130_fd_pr__res_high_po w=0.35 l=61.735
xrnc_3 rnc_2 rnc_3 VSS sky130_fd_pr__res_high_po w=0.35 l=61.735
xrnc_4 rnc_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=61.735

* N0 drop, in its own p-well pocket tied to its source
xn0a VDD VDD a a sky130_fd_pr__nfet_01v8 w=25 l=0.25 as=7.25 ad=7.25 ps=50.58 pd=50.58 $ five fingers, deep weak inversion, sets the temperature balance
xn0b VDD VDD a a sky130_fd_pr__nfet_01v8 w=25 l=0.25 as=7.25 ad=7.25 ps=50.58 pd=50.58
xn0c VDD VDD a a sky130_fd_pr__nfet_01v8 w=25 l=0.25 as=7.25 ad=7.25 ps=50.58 pd=50.58
xn0d VDD VDD a a sky130_fd_pr__nfet_01v8 w=25 l=0.25 as=7.25 ad=7.25 ps=50.58 pd=50.58
xn0e VDD VDD a a sky130_fd_pr__nfet_01v8 w=25 l=0.25 as=7.25 ad=7.25 ps=50.58 pd=50.58

* P1 drive, N0 drop plus a fraction of the Px drop
xpxa c c a a sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58 $ four fingers, own n-well tied to a
xpxb c c a a sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xpxc c c a a sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xpxd c c a a sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
* The k divider sits in an n-well on VDD, so its capacitance follows a supply step and P1's
* drive does not tilt while the tap catches up.
xrka_1 a rka_1 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76 $ tap k = 0.420; each segment shortened for the heads of the split
xrka_2 rka_1 rka_2 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_3 rka_2 rka_3 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_4 rka_3 rka_4 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_5 rka_4 rka_5 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_6 rka_5 rka_6 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_7 rka_6 rka_7 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_8 rka_7 rka_8 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_9 rka_8 rka_9 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_10 rka_9 rka_10 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_11 rka_10 rka_11 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_12 rka_11 rka_12 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_13 rka_12 rka_13 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_14 rka_13 rka_14 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_15 rka_14 rka_15 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_16 rka_15 rka_16 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_17 rka_16 rka_17 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_18 rka_17 rka_18 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_19 rka_18 rka_19 VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrka_20 rka_19 t VDD sky130_fd_pr__res_high_po w=0.5 l=61.76
xrkb_1 t rkb_1 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_2 rkb_1 rkb_2 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_3 rkb_2 rkb_3 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_4 rkb_3 rkb_4 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_5 rkb_4 rkb_5 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_6 rkb_5 rkb_6 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_7 rkb_6 rkb_7 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_8 rkb_7 rkb_8 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_9 rkb_8 rkb_9 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_10 rkb_9 rkb_10 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_11 rkb_10 rkb_11 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_12 rkb_11 rkb_12 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_13 rkb_12 rkb_13 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_14 rkb_13 rkb_14 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_15 rkb_14 rkb_15 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_16 rkb_15 rkb_16 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_17 rkb_16 rkb_17 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_18 rkb_17 rkb_18 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_19 rkb_18 rkb_19 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_20 rkb_19 rkb_20 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_21 rkb_20 rkb_21 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_22 rkb_21 rkb_22 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_23 rkb_22 rkb_23 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_24 rkb_23 rkb_24 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_25 rkb_24 rkb_25 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_26 rkb_25 rkb_26 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_27 rkb_26 rkb_27 VDD sky130_fd_pr__res_high_po w=0.5 l=60.91
xrkb_28 rkb_27 c VDD sky130_fd_pr__res_high_po w=0.5 l=60.91

* P0 drop, own n-well tied to its source, and the N1 drive divider
* The P0 branch is four times the Px branch at the same density. A quarter of the divider
* resistance keeps N1's gate stiff, because the well couples into it through N1's gate-to-body
* capacitance and a 325 kOhm tap left a slow doublet in the loop.
xp0a1 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58 $ four units of four fingers, each unit matches P1 and Px
xp0a2 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0a3 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0a4 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0b1 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0b2 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0b3 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0b4 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0c1 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0c2 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0c3 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0c4 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0d1 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0d2 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0d3 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp0d4 VSS VSS b b sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xrrc1 b rrc1 VSS sky130_fd_pr__res_high_po w=0.5 l=60.55 $ tap r = 0.515, balance at 0.2 V with the reference at its full current
xrrc2 rrc1 rrc2 VSS sky130_fd_pr__res_high_po w=0.5 l=60.55
xrrc3 rrc2 rrc3 VSS sky130_fd_pr__res_high_po w=0.5 l=60.55
xrrc4 rrc3 t2 VSS sky130_fd_pr__res_high_po w=0.5 l=60.55
xrrd1 t2 rrd1 VSS sky130_fd_pr__res_high_po w=0.5 l=64.35
xrrd2 rrd1 rrd2 VSS sky130_fd_pr__res_high_po w=0.5 l=64.35
xrrd3 rrd2 rrd3 VSS sky130_fd_pr__res_high_po w=0.5 l=64.35
xrrd4 rrd3 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=64.35

* Output pair
xp1a detect t VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58 $ four fingers, 35 um2 for about 1 mV of sigma(Vth)
xp1b detect t VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp1c detect t VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xp1d detect t VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.35 as=7.25 ad=7.25 ps=50.58 pd=50.58
xn1a detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ twelve fingers, senses the well through its body, 240 um2
xn1b detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1c detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1d detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1e detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1f detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1g detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1h detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1i detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1j detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1k detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn1l detect t2 VSS pw sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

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

.ends pb_det

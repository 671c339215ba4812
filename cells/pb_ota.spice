* pb_ota well driver op-amp
.subckt pb_ota VDD VSS run run_b nbias pbias inp inn vlim out sense

* local bias, gated by run
* The pbias and nbias devices are repeated rather than widened, because pfet_01v8 current does not scale with W across the model bins (W=8 gives 2.5 uA, not 4 uA).
xfeedn1 nfeed pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4 uA, unit copies of the pbias device
xfeedn2 nfeed pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfeedn3 nfeed pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfeedn4 nfeed pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgaten nfeed run ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdioden ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L 2 sets the sink output resistance
xparkn ngate run_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfeedp1 pfeed nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 uA, unit copies of the nbias device
xfeedp2 pfeed nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgatep pgate run pfeed VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiodep pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 uA local diode
xparkp pgate run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input stage
xtail1 tail ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 uA tail
xtail2 tail ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdegp src1 tail VSS sky130_fd_pr__res_high_po w=1.41 l=111.5 $ 26 kOhm, Gm near 28 uS for a 0.43 MHz crossover
xdegn src2 tail VSS sky130_fd_pr__res_high_po w=1.41 l=111.5
xinp drive inp src1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ lvt for headroom at 0.81 V common mode, 80 um2 for offset
xinn mirror inn src2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt keeps the input pair out of triode
xload drive mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* output stage
xdrv out drive VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=0.5 as=139.2 ad=139.2 ps=960.58 pd=960.58 $ gm/ID 17 for gm6 near 1.5 mS
xsink out ngate VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=2 as=52.2 ad=52.2 ps=360.58 pd=360.58 $ 90 uA sink

* Miller compensation
xcc drive miller sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF
xrz miller out VSS sky130_fd_pr__res_high_po w=1.41 l=12 $ 3 kOhm, LHP zero near the 100 pF well pole

* limit stage
xltail1 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 25 uA tail, sets the clamp at VLIM
xltail2 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail3 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail4 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail5 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail6 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail7 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail8 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail9 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail10 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail11 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail12 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltail13 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half unit, trims the clamp level
xlout lsink sense ltail ltail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ weak inversion for a sharp knee
xlsink lsink lsink VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ matches the clamp side's drain voltage, so the pair has no built-in offset
xlref clamp vlim ltail ltail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xdead1 clamp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ dead zone, absorbs the first 8 uA
xdead2 clamp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xldiode clamp clamp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlmir fold clamp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfdiode fold fold VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfout1 drive fold VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gain 2 into the output gate
xfout2 drive fold VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* park
* The output gate is held at VDD and OUT at VSS, so the output device cannot conduct on a supply ramp.
xparkd drive run VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xparko out run_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire load
cw_nfeed nfeed VSS 2f
cw_ngate ngate VSS 10f
cw_pfeed pfeed VSS 2f
cw_pgate pgate VSS 5f
cw_tail tail VSS 5f
cw_src1 src1 VSS 3f
cw_src2 src2 VSS 3f
cw_mirror mirror VSS 5f
cw_drive drive VSS 10f
cw_miller miller VSS 5f
cw_out out VSS 20f
cw_ltail ltail VSS 5f
cw_clamp clamp VSS 3f
cw_fold fold VSS 3f
.ends pb_ota

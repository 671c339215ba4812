* pb_ota well driver op-amp
.subckt pb_ota VDD VSS on on_b preset preset_b run run_b nbias pbias inp inn vlim out sense well

* Local bias, 1:4 copies
* Each diode runs at one unit of about 1 uA and every copy repeats the diode's own unit, so
* the feeds cost 2 uA where the branches they set carry 4 to 14 times more.
xfeedn nfeed pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one pbias unit
xgaten nfeed on ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdioden ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NMOS unit, 1 uA
xparkn ngate on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfeedp pfeed ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgatep pgate on pfeed VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiodep pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit, 1 uA
xparkp pgate on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Start-up kick for the PMOS diode
* One unit must pull the gates of every PMOS copy (about 2 pF) down by a volt, which takes a
* microsecond at ss_cold. Until a two-unit copy of pgate overcomes one nbias unit, kgate sits
* low, kickn is high and xkick pulls pgate down; once pgate carries about half its current kgate
* goes to VDD and xkick is off, with no crowbar left. The sink hangs from nbias, which has
* settled at bias_ok, so the kick does not stop early while ngate is still rising. The kick is an
* NMOS with its gate at VDD: a PMOS kick with its source on pgate stalled at its own threshold,
* 0.85 V at fs, 1.62 V, 0 C, and left pgate starting for 0.5 us of the 0.6 us preset.
* kgate is parked low, ready for the next start.
xksense kgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units
xksink kgate nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one nbias unit
xkinvn kickn kgate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkinvp kickn kgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkick pgate kickn kdrain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls pgate down to its level in about 50 ns
xkon kdrain on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ opens the kick while parked, so xparkp meets no pull-down
xkpark kgate on_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Input stage
xtfeed1 tgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 uA into the tail diode
xtfeed2 tgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtdiode1 tgate tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtdiode2 tgate tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail1 tail tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 8 uA tail, 1:4 on the diode
xtail2 tail tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail3 tail tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail4 tail tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail5 tail tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail6 tail tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail7 tail tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail8 tail tgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Degeneration, two segments each, drawn A B B A
xdegp1 src1 dega VSS sky130_fd_pr__res_high_po w=1.41 l=55.135 $ 26 kOhm a side, Gm near 28 uS for a 0.32 MHz crossover on 14 pF
xdegp2 dega tail VSS sky130_fd_pr__res_high_po w=1.41 l=55.135 $ each half 1.2 um short of 55.75 for its extra head
xdegn1 src2 degb VSS sky130_fd_pr__res_high_po w=1.41 l=55.135
xdegn2 degb tail VSS sky130_fd_pr__res_high_po w=1.41 l=55.135
* Input pair, two fingers each, drawn A B B A between dummies
xinp1 left inp src1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ lvt for headroom at 0.81 V common mode, 80 um2 for offset
xinp2 left inp src1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinn1 right inn src2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinn2 right inn src2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* Loads and their copies, two fingers a side, drawn A B B A
* Both input drains sit on equal diodes, so the pair sees the same drain voltage on each side.
xloadl1 left left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt keeps the input pair out of triode
xloadl2 left left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xloadr1 right right VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xloadr2 right right VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopyl1 fold left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopyl2 fold left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopyr1 drive right VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcopyr2 drive right VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfold1 fold fold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ turns the left current round onto the Miller node
xfold2 fold fold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfoldcopy1 drive fold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfoldcopy2 drive fold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Bleeders keep both loads conducting when the pair is fully steered, so the limit stage's
* steering current reaches the Miller node at once instead of first pulling the idle load's
* gate down from near VDD.
xbleedl left ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ a quarter unit each side
xbleedr right ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Miller compensation
* The Miller node is the sink's gate, which sits a threshold above VSS, so Cc holds it against
* ground. The output device's gate hangs from VDD through its mirror and follows a fast supply
* step, so the well keeps its charge when VDD moves.
xcc drive miller sky130_fd_pr__cap_mim_m3_1 w=83.5 l=83.5 $ 14 pF: slew 0.57 V/us, so the limit catches the ramp at fs
xrz miller out VSS sky130_fd_pr__res_high_po w=1.41 l=36 $ nulling resistor, about 8 kOhm
xrzsw miller preset out VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ shorts the nulling resistor during preset

* Output stage, class AB
* The sink is driven straight from the Miller node. A 1:13 copy of the sink is taken from a
* 4 uA feed, and what is left drives the output device through its own mirror, so source and
* sink share 26 uA at rest, source up to 52 uA, sink unlimited. The quiescent current is set
* for a well pole above 3 MHz at ss_cold, where the PTAT bias is lowest.
xsink1 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 13 fingers, weak inversion at 26 uA
xsink2 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink3 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink4 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink5 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink6 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink7 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink8 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink9 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink10 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink11 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink12 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink13 out drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsinkcopy split drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one finger of the sink, 1:13
xsfeed1 split pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4 uA feed
xsfeed2 split pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsfeed3 split pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsfeed4 split pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsplit split split VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ takes what the sink copy leaves
xturn gate split VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgdiode gate gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ one finger of the output device, 1:13
xdrv1 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ 13 fingers, weak inversion at 26 uA
xdrv2 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv3 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv4 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv5 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv6 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv7 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv8 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv9 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv10 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv11 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv12 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
xdrv13 out gate VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58
* Floor of the Miller node
* Source current tops out at 52 uA once the sink copy is off. Below that point the Miller node
* would keep falling under the first stage and cost the limit stage a long recovery, so a
* follower from a two-diode stack at half a unit holds it there.
xflfeed vfloor pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 0.5 uA
xfltop vfloor vfloor flmid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ sink fingers, so the floor tracks the sink's threshold
xflbot flmid flmid VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xfloor VDD vfloor drive VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Limit stage
xltail1 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 14 uA tail
xltail2 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail3 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail4 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail5 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail6 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail7 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail8 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail9 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail10 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail11 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail12 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail13 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xltail14 ltail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlout1 lsink sense lsa ltail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 80 um2 against offset at the clamp
xlout2 lsink sense lsa ltail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlout3 lsink sense lsa ltail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlout4 lsink sense lsa ltail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* Degeneration widens the limit's knee to about 60 mV, so the steering starts early enough for
* the ramp to slow before OUT reaches VLIM, while the settled clamp, where the steering meets
* the first stage's whole tail, stays at VLIM.
xldega lsa ltail VSS sky130_fd_pr__res_high_po w=1.41 l=10.6 $ about 5 kOhm a side
xldegb lsb ltail VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
xlsink1 lsink lsink VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ diode matched to the clamp side's drain voltage
xlsink2 lsink lsink VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlsink3 lsink lsink VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlsink4 lsink lsink VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlref1 clamp vlim lsb ltail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlref2 clamp vlim lsb ltail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlref3 clamp vlim lsb ltail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlref4 clamp vlim lsb ltail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xdead1 clamp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ dead zone, absorbs the first 4.2 uA, so the clamp settles just under VLIM at fs
xdead2 clamp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdead3 clamp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdead4 clamp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdead5 clamp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xldiode1 clamp clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp current into the steering mirror; small, so the clamp node moves fast
xldiode2 clamp clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlsteer1 right clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ takes clamp current from the right load, whose copy lifts the Miller node
xlsteer2 right clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Shunt: a copy of the clamp current straight out of OUT, so the limit brakes the ramp at once,
* without waiting for the first stage's currents to reverse. It idles with the clamp.
xlshunt1 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sixteen fingers, eight times the clamp current
xlshunt2 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt3 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt4 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt5 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt6 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt7 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt8 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt9 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt10 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt11 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt12 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt13 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt14 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt15 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlshunt16 out clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlsub tgate clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the clamp current from the tail's 1:4 bias, so the tail drops by twice the clamp current

* Preset follower
* While preset is asserted the Miller node is driven so that OUT follows the held well
* within the follower's offset, so the switch closes with little charge drawn from the well.
xfollow_tail1 follow_src pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 24 uA while preset is asserted
xfollow_tail2 follow_src pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_tail3 follow_src pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_tail4 follow_src pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_tail5 follow_src pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_tail6 follow_src pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_switch follow_tail preset_b follow_src VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow_well follow_well well follow_tail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ compares the held well with OUT
xfollow_out follow_out out follow_tail VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xfollow_diode_well follow_well follow_well VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow_diode_out follow_out follow_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow_turn follow_up follow_well VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow_diode_up follow_up follow_up VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_down1 drive follow_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units, about 100 uA down on the Miller node
xfollow_down2 drive follow_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow_down3 drive follow_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow_down4 drive follow_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfollow_up1 drive follow_up VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units, about 100 uA up on the Miller node
xfollow_up2 drive follow_up VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_up3 drive follow_up VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_up4 drive follow_up VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xfollow_keep_well follow_well preset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfollow_keep_out follow_out preset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfollow_keep_up follow_up preset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfollow_keep_tail follow_tail preset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Park
xparkf vfloor on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xparkd drive on_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xparkg gate on VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xparks split on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xparko out on_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends pb_ota

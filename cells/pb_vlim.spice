* pb_vlim limit voltage
.subckt pb_vlim VDD VSS en en_b pbias vlim

* VLIM = a (Vbe + I2 R1), a = R2 / (R1 + R2)
* R1 sets the PTAT share that cancels the Vbe slope, and R2 then sets the value.
* I2 R1 is a ratio of res_high_po values times Ut, so sheet and TC of the poly drop out.

* emitter feed, 3 Iu, repeated unit devices to match the pbias reference
xma1 a1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xma2 a1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xma3 a1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmca emit pbias a1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode against CLM

* PTAT injection, 2 Iu
xmb1 b1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb2 b1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmcb vlim pbias b1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cascode against CLM

* The lvt cascodes share the pbias gate, so the mirror drains sit about 0.5 V below
* VDD at every supply.

* Vbe and divider
xq1 VSS VSS emit sky130_fd_pr__pnp_05v5_W3p40L3p40 $ diode, about 1.8 uA
xr1 emit vlim VSS sky130_fd_pr__res_high_po w=1 l=770 $ zero slope at tt
xr2 vlim VSS VSS sky130_fd_pr__res_high_po w=1 l=375 $ 0.39 V at tt


* power-down clamp
xpd vlim en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire load estimates
cw_a1 a1 VSS 2f
cw_b1 b1 VSS 2f
cw_emit emit VSS 3f
cw_vlim vlim VSS 3f
.ends pb_vlim

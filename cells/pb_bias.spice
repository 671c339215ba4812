* pb_bias beta-multiplier bias
.subckt pb_bias VDD VSS en en_b nbias pbias bias_ok

* core, K = 8
* Bulks are at VSS, so I R = Ut ln(K) in weak inversion and n drops out.
* m1 runs at gm/ID 23 and m2 at gm/ID 25 (peak 27), which puts I R at 70 mV.
xm1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ unit input device
xm2 mid2 ngate degen VSS sky130_fd_pr__nfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ K = 8 input device
xr1 degen VSS VSS sky130_fd_pr__res_high_po w=1 l=212 $ sets Iu

* cascodes hold m2 at the drain voltage of m1, so DIBL does not follow VDD
xmc1 ncasc ncasc ngate VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode bias diode
xmc2 pgate ncasc mid2 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ m2 cascode

* PMOS mirror, lvt for headroom under the NMOS stack at 1.62 V
xp1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long L against CLM
xp2 ncasc pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long L against CLM

* pbias output diode, fed by a cascoded copy of m1
xm6 mid6 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=1 as=3.13 ad=3.13 ps=22.18 pd=22.18 $ m1 copy, trimmed for Iu
xmc6 pbias ngate mid6 VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.5 as=6.38 ad=6.38 ps=44.58 pd=44.58 $ low cascode, m6 at 0.12 V
xp6 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pbias reference device

* nbias output diode at 2 Iu
xp3 nbias pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2x p1
xm3a nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nbias reference device
xm3b nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nbias reference device

* half-current detector
* m5 is a 2x copy of m1 over 0.8 R. It sinks more than the Iu copy in xp4 while the
* core runs below 0.41 to 0.47 of its own current, so sense is high only above that.
xm5 mid5 ngate degen5 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 2x m1
xr2 degen5 VSS VSS sky130_fd_pr__res_high_po w=1 l=170 $ sets the threshold
xmc5 sense ncasc mid5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ m5 cascode
xp4 sense pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ Iu from pbias
xcs sense VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds sense low on a supply ramp

* supply detector
* VDD trips vs at the drop of Iu on xr3 and xr4 plus one PMOS threshold. The drop is PTAT
* and a ratio to r1, so it cancels the threshold's fall with temperature, and the trip point
* moves only with the PMOS corner, 1.45 V at fs to 1.55 V at sf.
* Without core current vs reads high, so bias_ok also waits for sense. After the start-up
* kick the core runs above Iu for about 0.2 us, which holds vs low that much longer.
xp7 vref pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ Iu, as p1
xr3 vref vrb VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ sets the trip point, 0.28 V at tt
xr4 vrb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ hysteresis, about 60 mV on a 0.1 V/us ramp
xsh vrb vs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ shorts xr4 while vs is high
xmq vs vref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long L for a small corner shift
xm7 mid7 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=1 as=3.13 ad=3.13 ps=22.18 pd=22.18 $ Iu sink, as m6
xmc7 vs ngate mid7 VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.5 as=6.38 ad=6.38 ps=44.58 pd=44.58 $ low cascode, as mc6
xv1n low vs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xv1p low vs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output gates, bias_ok = sense and not low
* The lvt pull-up makes okb follow VDD from 0.3 V, so bias_ok stays low on a ramp. Sense settles
* up to 80 mV below VDD, so the pull-up is long to keep its leakage near 10 nA at ff_hot.
xi1n okb sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi1p okb sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi2n bias_ok okb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi3n bias_ok low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2p okp okb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi3p bias_ok low okp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26

* start-up injector, on while okb is high and en is high
xms1 pgate okb inj VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 6 uA kick
xms2 inj en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* power-down clamps
xpd1 pgate en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd2 pbias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd3 ngate en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd4 ncasc en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd5 nbias en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd6 sense en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire load estimates
cw_ngate ngate VSS 5f
cw_ncasc ncasc VSS 3f
cw_pgate pgate VSS 3f
cw_degen degen VSS 3f
cw_degen5 degen5 VSS 2f
cw_mid2 mid2 VSS 2f
cw_mid5 mid5 VSS 2f
cw_mid6 mid6 VSS 2f
cw_sense sense VSS 2f
cw_okb okb VSS 2f
cw_vref vref VSS 3f
cw_vrb vrb VSS 1f
cw_vs vs VSS 2f
cw_mid7 mid7 VSS 2f
cw_low low VSS 2f
cw_okp okp VSS 1f
cw_inj inj VSS 1f
cw_pbias pbias VSS 5f
cw_nbias nbias VSS 5f
cw_ok bias_ok VSS 2f
.ends pb_bias

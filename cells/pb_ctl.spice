* pb_ctl enable sequencing
.subckt pb_ctl VDD VSS enable bias_ok nbias en en_b on on_b preset preset_b run run_b hold_g

* EN input buffer
xia_n enb_f enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xia_p enb_f enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib_n en_f enb_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xib_p en_f enb_f VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Falling-edge delay, 2 Iu into 0.1 pF gives about 45 ns
* The delay node charges at once on a rising EN and discharges from the bias on a falling EN,
* so the blocks stay powered until the hold switch has opened.
xdu dly enb_f VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fast charge
xds dly enb_f dsrc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ discharge switch
xdi dsrc nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 Iu sink
xdk dly en_b_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper, holds power-down once bias is gone
xdc dly VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF

* Block enables
xic_n en_b_i dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xic_p en_b_i dly VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xie_n en en_b_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fans out to five blocks
xie_p en en_b_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xif_n en_b en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xif_p en_b en VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Op-amp bias release, en and bias_ok
xon1 on_b en onn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xon2 onn bias_ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xop1 on_b en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xop2 on_b bias_ok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoi_n on on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoi_p on on_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Run delay, RC of about 0.6 us
* VLIM overshoots when the bias starts and needs about 0.35 us after bias_ok to come
* within 5 mV, and DETECT needs up to 0.6 us at fs, 1.62 V and 0 C, so the op-amp stays in
* preset until then. The delay node rises at once
* when on falls, so run falls with it.
xwu wait on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwr wait wr VSS sky130_fd_pr__res_high_po w=0.35 l=860 $ 800 kOhm
xws wr on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xwc wait VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF

* Op-amp run
xri_n run wait VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xri_p run wait VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrb_n run_b run VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrb_p run_b run VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Preset, on and not run
xpn1 preset_b on pn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpn2 pn run_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpp1 preset_b on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpp2 preset_b run_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpi_n preset preset_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpi_p preset preset_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Switch delay after run, RC of about 25 ns
xsu swait run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reset high while not running
xsr swait sr VSS sky130_fd_pr__res_high_po w=0.35 l=323 $ 300 kOhm
xss sr run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsc swait VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF

* Hold switch gate, undelayed EN and the switch delay
xsr_n closed swait VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsr_p closed swait VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhn1 hold_b en_f hn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xhn2 hn closed VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xhp1 hold_b en_f VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhp2 hold_b closed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhi_n hold_g hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the switch gate, about 0.15 pF
xhi_p hold_g hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Estimated wire loads
cw_enb_f enb_f VSS 2f
cw_en_f en_f VSS 2f
cw_dsrc dsrc VSS 1f
cw_en_b_i en_b_i VSS 2f
cw_en en VSS 10f
cw_en_b en_b VSS 10f
cw_onn onn VSS 1f
cw_on_b on_b VSS 2f
cw_on on VSS 5f
cw_wait wait VSS 2f
cw_wr wr VSS 2f
cw_run_b run_b VSS 3f
cw_run run VSS 5f
cw_pn pn VSS 1f
cw_preset_b preset_b VSS 3f
cw_preset preset VSS 5f
cw_swait swait VSS 2f
cw_sr sr VSS 2f
cw_closed closed VSS 2f
cw_hn hn VSS 1f
cw_hold_b hold_b VSS 2f
cw_hold_g hold_g VSS 5f
.ends pb_ctl

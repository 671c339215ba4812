pulley-bias detector balance
.include ../cells/pb_ctl.spice
.include ../cells/pb_bias.spice
.include ../cells/pb_vlim.spice
.include ../cells/pb_ref.spice
.include ../cells/pb_det.spice
.include ../cells/pb_ota.spice

* Supply and enable
vdd vdd 0 {vdd}

* EN through the same source impedance as every bench
ven en_src 0 {vdd}
ren en_src en 100
cen en 0 5f

* Sense blocks as pb_core wires them, with the detector well swept
xctl vdd 0 en bias_ok nbias block_en block_en_b on on_b preset preset_b run run_b hold_g pb_ctl
xbias vdd 0 block_en block_en_b nbias pbias bias_ok pb_bias
xvlim vdd 0 block_en block_en_b pbias vlim pb_vlim
xref vdd 0 block_en block_en_b ref pb_ref
xdet vdd 0 block_en block_en_b nbias pws detect pb_det
vpws pws 0 0.2

* The op-amp is parked and loads DETECT with its input only.
* Running it open loop would flip its output at the balance point, and each sweep point
* would then need gmin stepping.
xota vdd 0 0 vdd 0 vdd 0 vdd nbias pbias detect ref vlim out 0 0 pb_ota

.control
set num_threads=1
save v(pws) v(detect) v(ref) v(vlim) v(bias_ok) v(vdd)
* 10 mV steps: each point needs about 380 Newton iterations in ngspice, and against 5 mV steps
* the interpolated balance moves at most 0.1 mV and k_det 0.1 % over all 99 runs of one sign-off
dc vpws 0 0.45 0.01
write balance.raw
.endc
.end

* pb_core well-bias generator core
.subckt pb_core VDD VSS EN VPW PWS LIMS OUT

* Sequencing and bias
* Block enables are named apart from EN, because SPICE node names ignore case.
xctl VDD VSS EN bias_ok nbias block_en block_en_b on on_b preset preset_b run run_b hold_g pb_ctl
xbias VDD VSS block_en block_en_b nbias pbias bias_ok pb_bias
xvlim VDD VSS block_en block_en_b pbias vlim pb_vlim

* Sense
xref VDD VSS block_en block_en_b ref pb_ref
xdet VDD VSS block_en block_en_b nbias PWS detect pb_det

* Drive
xota VDD VSS on on_b preset preset_b run run_b nbias pbias detect ref vlim OUT LIMS VPW pb_ota
xhold VDD VSS hold_g OUT VPW pb_hold

* Estimated wire loads
cw_nbias nbias VSS 20f
cw_pbias pbias VSS 20f
cw_vlim vlim VSS 10f
cw_ref ref VSS 10f
cw_detect detect VSS 10f
cw_out OUT VSS 20f
cw_bias_ok bias_ok VSS 5f
.ends pb_core

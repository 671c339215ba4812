* pulley_bias adaptive well-bias generator
.subckt pulley_bias VDD VSS EN VPW

* Detector well on the driven well, limit sense on the op-amp output
* The limit stage senses OUT rather than the well, so that its loop stays closed while the
* hold switch is still open after run is asserted.
xcore VDD VSS EN VPW VPW out out pb_core
.ends pulley_bias

* pulley_bias adaptive well-bias generator
.subckt pulley_bias VDD VSS EN VPW

* Detector well and limit sense on the driven well
xcore VDD VSS EN VPW VPW VPW pb_core
.ends pulley_bias

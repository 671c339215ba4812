* pulley_bias model view
.subckt pulley_bias VDD VSS EN VPW
npb VDD VSS EN VPW pulley_bias_fit
.ends pulley_bias

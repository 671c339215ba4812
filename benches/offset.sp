pulley-bias op-amp input offset
.include ../cells/pb_bias.spice
.include ../cells/pb_ota.spice
.include ../cells/pb_hold.spice

.param vwell=0.2

* Supply
vdd vdd 0 {vdd}

* Static controls, running, through the same source impedance as every bench
ven en_src 0 {vdd}
ren en_src en 100
cen en 0 5f
venb enb_src 0 0
renb enb_src en_b 100
cenb en_b 0 5f
von on_src 0 {vdd}
ron on_src on 100
con on 0 5f
vonb onb_src 0 0
ronb onb_src on_b 100
conb on_b 0 5f
vrun run_src 0 {vdd}
rrun run_src run 100
crun run 0 5f
vrunb runb_src 0 0
rrunb runb_src run_b 100
crunb run_b 0 5f
vpre pre_src 0 0
rpre pre_src preset 100
cpre preset 0 5f
vpreb preb_src 0 {vdd}
rpreb preb_src preset_b 100
cpreb preset_b 0 5f
vhold hold_src 0 {vdd}
rhold hold_src hold_g 100
chold hold_g 0 5f

* Bias from the project's own generator
xbias vdd 0 en en_b nbias pbias bias_ok pb_bias

* Reference input and limit
vref inn 0 {vdd/2}
vlim vlim 0 0.39

* Servo on the non-inverting input, bench only
* Gain 1000, bounded to 50 mV, holds OUT within a few uV of the well's operating point.
binp inp 0 v = v(inn) + 0.05 * tanh(2e4 * ({vwell} - v(out)))

* Op-amp, hold switch closed into the well
xota vdd 0 on on_b preset preset_b run run_b nbias pbias inp inn vlim out out vpw pb_ota
xhold vdd 0 hold_g out vpw pb_hold
cwell vpw 0 52p

.control
set num_threads=1
op
let offset = (v(inp) - v(inn)) * 1000
let output = v(out)
let bias = v(bias_ok)
let half = v(vdd) / 2
echo "bias_ok_v = $&bias"

* print the offset only with the bias running and OUT held
if bias > half
  echo "out_v = $&output"
  echo "offset_mv = $&offset"
end
.endc
.end

AMPLE output core: full-scale sink current over the reference current
.param vdd=3.3 vccd=1.8

vvdd vdd 0 {vdd}

* 5 uA into the sink diode, cascodes biased from a divider-like source
iref vdd iref 5u
vbias bias_src 0 1.3
rbias bias_src bias 10k
vout out 0 1.65

* source side parked: PMOS cascodes at the rail, its gate held, trim off
vgate gate_src 0 2.0
rgate gate_src src_gate 10k
rsrcbias src_bias vdd 10k
rtrim trim_ngate 0 10k
vpark park 0 1.65

xcore vdd 0 iref src_gate out bias src_bias bias bias bias bias vdd vdd vdd vdd trim_ngate
+ park park park park park park park park park park ample_core

.control
set num_threads=1
op
let sink_ratio = -i(vout) / 5e-6
echo "sink_ratio = $&sink_ratio"
.endc
.end

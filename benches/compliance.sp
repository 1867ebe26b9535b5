AMPLE output compliance: full-scale sink and source current against the electrode voltage
.param vdd=3.3 vccd=1.8

.include $ROOT/spice/ample_ref.spice

vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vvbg vbg_src 0 1.25
rvbg vbg_src vbg 1k
cvbg vbg 0 10p

* electrode sweep, one sense source for each core
* The ramp is slow enough that the switch's junction charge adds only about
* 2 nA (0.002% of full scale).
velec elec 0 pwl(0 {vdd/2} 30u {vdd/2} 40u 0.8 140u {vdd-0.8})
vsnk elec elec_snk 0
vsrc elec elec_src 0

* static controls through the output resistance of a level shifter
rhigh high vdd 10k
rlow low 0 10k

* power-down released
xrefsnk vdd vccd 0 vbg low high iref_snk ok_snk okh_snk ample_ref
xrefsrc vdd vccd 0 vbg low high iref_src ok_src okh_src ample_ref

* sink core: sink segments on, source off, trim code 32, switch closed
xsnkcore vdd 0 iref_snk gate_snk out_snk snk_bias_snk src_bias_snk snk_casc0_snk snk_casc1_snk
+ snk_casc2_snk snk_casc3_snk src_casc0_snk src_casc1_snk src_casc2_snk src_casc3_snk trim_ngate_snk
+ trim_group1_snk trim_group2_snk trim_group3_snk trim_group4_snk trim_group5_snk trim_group6_snk
+ trim_group7_snk trim_bit0_snk trim_bit1_snk trim_bit2_snk ample_core
xsnksteer vdd 0 iref_snk gate_snk out_snk elec_snk snk_bias_snk src_bias_snk snk_casc0_snk
+ snk_casc1_snk snk_casc2_snk snk_casc3_snk src_casc0_snk src_casc1_snk src_casc2_snk src_casc3_snk
+ trim_ngate_snk trim_group1_snk trim_group2_snk trim_group3_snk trim_group4_snk trim_group5_snk
+ trim_group6_snk trim_group7_snk trim_bit0_snk trim_bit1_snk trim_bit2_snk
+ high high high high low low low low
+ low low low low high high high high
+ low low low low low high high high high high high low
+ high low low high okh_snk ample_steer

* source core: source segments on, sink off, trim code 32, switch closed
xsrccore vdd 0 iref_src gate_src out_src snk_bias_src src_bias_src snk_casc0_src snk_casc1_src
+ snk_casc2_src snk_casc3_src src_casc0_src src_casc1_src src_casc2_src src_casc3_src trim_ngate_src
+ trim_group1_src trim_group2_src trim_group3_src trim_group4_src trim_group5_src trim_group6_src
+ trim_group7_src trim_bit0_src trim_bit1_src trim_bit2_src ample_core
xsrcsteer vdd 0 iref_src gate_src out_src elec_src snk_bias_src src_bias_src snk_casc0_src
+ snk_casc1_src snk_casc2_src snk_casc3_src src_casc0_src src_casc1_src src_casc2_src src_casc3_src
+ trim_ngate_src trim_group1_src trim_group2_src trim_group3_src trim_group4_src trim_group5_src
+ trim_group6_src trim_group7_src trim_bit0_src trim_bit1_src trim_bit2_src
+ low low low low high high high high
+ high high high high low low low low
+ low low low low low high high high high high high low
+ high low low high okh_src ample_steer

.control
set num_threads=1
save v(elec) v(vdd) i(vsnk) i(vsrc)
tran 50n 140u
let sink = i(vsnk)
let source = -i(vsrc)
let half = mean(v(vdd)) / 2
meas tran sink_mid_a find sink when v(elec)=half rise=1 from=40u
meas tran source_mid_a find source when v(elec)=half rise=1 from=40u
let sink_off = abs(sink - sink_mid_a)
let source_off = abs(source - source_mid_a)
meas tran sink_off_a max sink_off from=40u to=140u
meas tran source_off_a max source_off from=40u to=140u
let sink_dev_pct = 100 * sink_off_a / sink_mid_a
let source_dev_pct = 100 * source_off_a / source_mid_a
let sink_ua = 1e6 * sink_mid_a
let source_ua = 1e6 * source_mid_a
echo "sink_dev_pct = $&sink_dev_pct"
echo "source_dev_pct = $&source_dev_pct"
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
set wr_singlescale
set wr_vecnames
wrdata compliance.dat v(elec) sink source
.endc
.end

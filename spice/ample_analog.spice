* ample_analog: reference, output core and its steering, comparator and the switch level shifters

.include $ROOT/spice/ample_ref.spice

.subckt ample_analog vdd vccd vss vbg vmid elec
+ snk_en0 snk_en1 snk_en2 snk_en3 src_en0 src_en1 src_en2 src_en3
+ trim0 trim1 trim2 trim3 trim4 trim5 connect int_rst strobe pd_a comp ref_ok

xref vdd vccd vss vbg pd_ah pd_ahb iref ref_ok ref_okh ample_ref

xcore vdd vss iref src_gate out snk_bias src_bias snk_casc0 snk_casc1 snk_casc2 snk_casc3 src_casc0 src_casc1 src_casc2 src_casc3
+ trim_ngate trim_group1 trim_group2 trim_group3 trim_group4 trim_group5 trim_group6 trim_group7 trim_bit0 trim_bit1 trim_bit2 ample_core

xsteer vdd vss iref src_gate out elec snk_bias src_bias snk_casc0 snk_casc1 snk_casc2 snk_casc3 src_casc0 src_casc1 src_casc2 src_casc3
+ trim_ngate trim_group1 trim_group2 trim_group3 trim_group4 trim_group5 trim_group6 trim_group7 trim_bit0 trim_bit1 trim_bit2
+ snk_en0h snk_en1h snk_en2h snk_en3h snk_en0hb snk_en1hb snk_en2hb snk_en3hb
+ src_en0h src_en1h src_en2h src_en3h src_en0hb src_en1hb src_en2hb src_en3hb
+ trim0h trim1h trim2h trim3h trim4h trim5h trim0hb trim1hb trim2hb trim3hb trim4hb trim5hb
+ connecth connecthb pd_ah pd_ahb ref_okh ample_steer

xcomp vdd vccd vss vmid out strobeh strobehb int_rsth int_rsthb pd_ah pd_ahb comp ample_comp

* level shifters, one for each switch signal
xls_snk0 vdd vccd vss snk_en0 snk_en0h snk_en0hb ample_lshift
xls_snk1 vdd vccd vss snk_en1 snk_en1h snk_en1hb ample_lshift
xls_snk2 vdd vccd vss snk_en2 snk_en2h snk_en2hb ample_lshift
xls_snk3 vdd vccd vss snk_en3 snk_en3h snk_en3hb ample_lshift
xls_src0 vdd vccd vss src_en0 src_en0h src_en0hb ample_lshift
xls_src1 vdd vccd vss src_en1 src_en1h src_en1hb ample_lshift
xls_src2 vdd vccd vss src_en2 src_en2h src_en2hb ample_lshift
xls_src3 vdd vccd vss src_en3 src_en3h src_en3hb ample_lshift
xls_trim0 vdd vccd vss trim0 trim0h trim0hb ample_lshift
xls_trim1 vdd vccd vss trim1 trim1h trim1hb ample_lshift
xls_trim2 vdd vccd vss trim2 trim2h trim2hb ample_lshift
xls_trim3 vdd vccd vss trim3 trim3h trim3hb ample_lshift
xls_trim4 vdd vccd vss trim4 trim4h trim4hb ample_lshift
xls_trim5 vdd vccd vss trim5 trim5h trim5hb ample_lshift
xls_connect vdd vccd vss connect connecth connecthb ample_lshift
xls_int_rst vdd vccd vss int_rst int_rsth int_rsthb ample_lshift
xls_strobe vdd vccd vss strobe strobeh strobehb ample_lshift
xls_pd vdd vccd vss pd_a pd_ah pd_ahb ample_lshift

* wire-load estimates: out runs from the core to the comparator, iref across the block
cw_out out vss 60f
cw_iref iref vss 40f
cw_elec elec vss 80f
.ends ample_analog

* output core and its steering as the reference's load, segments off, trim code 32, switch open

xloadcore vdd 0 iref_load gate_load out_load snk_bias_load src_bias_load
+ snk_casc0_load snk_casc1_load snk_casc2_load snk_casc3_load src_casc0_load src_casc1_load src_casc2_load src_casc3_load
+ trim_ngate_load trim_group1_load trim_group2_load trim_group3_load trim_group4_load trim_group5_load trim_group6_load
+ trim_group7_load trim_bit0_load trim_bit1_load trim_bit2_load ample_core
xloadsteer vdd 0 iref_load gate_load out_load elec_load snk_bias_load src_bias_load
+ snk_casc0_load snk_casc1_load snk_casc2_load snk_casc3_load src_casc0_load src_casc1_load src_casc2_load src_casc3_load
+ trim_ngate_load trim_group1_load trim_group2_load trim_group3_load trim_group4_load trim_group5_load trim_group6_load
+ trim_group7_load trim_bit0_load trim_bit1_load trim_bit2_load
+ low_load low_load low_load low_load high_load high_load high_load high_load
+ low_load low_load low_load low_load high_load high_load high_load high_load
+ low_load low_load low_load low_load low_load high_load high_load high_load high_load high_load high_load low_load
+ low_load high_load pd_a pd_ab ref_okh ample_steer

* static controls through the output resistance of a level shifter
rhigh_load high_load vdd 10k
rlow_load low_load 0 10k

* out parked at mid-supply by the integrator reset, electrode at rest
bmid_load mid_load 0 v=v(vdd)/2
rout_load out_load mid_load 1k
relec_load elec_load mid_load 10meg

* reference: bias, error amplifier, resistor string and copy
.subckt ample_ref vdd vccd vss vbg pd_a pd_ab iref ref_ok ref_okh
xbias vdd vss vbg pd_a pd_ab vbn ample_bias
xamp vdd vss vbg fb vbn vcas pd_ab vgp rtop ample_erramp
xcopy vdd vccd vss vbg vbn vgp pd_a rtop fb vcas iref ref_ok ref_okh ample_iref
.ends

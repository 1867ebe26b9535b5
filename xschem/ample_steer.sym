v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 157.5 -422.5 162.5 -417.5 {name=vdd dir=inout}
B 5 157.5 -402.5 162.5 -397.5 {name=vss dir=inout}
B 5 157.5 -382.5 162.5 -377.5 {name=iref dir=inout}
B 5 157.5 -362.5 162.5 -357.5 {name=src_gate dir=inout}
B 5 157.5 -342.5 162.5 -337.5 {name=out dir=inout}
B 5 157.5 -322.5 162.5 -317.5 {name=elec dir=inout}
B 5 157.5 -302.5 162.5 -297.5 {name=snk_bias dir=out}
B 5 157.5 -282.5 162.5 -277.5 {name=src_bias dir=out}
B 5 157.5 -262.5 162.5 -257.5 {name=snk_casc0 dir=out}
B 5 157.5 -242.5 162.5 -237.5 {name=snk_casc1 dir=out}
B 5 157.5 -222.5 162.5 -217.5 {name=snk_casc2 dir=out}
B 5 157.5 -202.5 162.5 -197.5 {name=snk_casc3 dir=out}
B 5 157.5 -182.5 162.5 -177.5 {name=src_casc0 dir=out}
B 5 157.5 -162.5 162.5 -157.5 {name=src_casc1 dir=out}
B 5 157.5 -142.5 162.5 -137.5 {name=src_casc2 dir=out}
B 5 157.5 -122.5 162.5 -117.5 {name=src_casc3 dir=out}
B 5 157.5 -102.5 162.5 -97.5 {name=trim_ngate dir=inout}
B 5 -162.5 -422.5 -157.5 -417.5 {name=trim_group1 dir=in}
B 5 -162.5 -402.5 -157.5 -397.5 {name=trim_group2 dir=in}
B 5 -162.5 -382.5 -157.5 -377.5 {name=trim_group3 dir=in}
B 5 -162.5 -362.5 -157.5 -357.5 {name=trim_group4 dir=in}
B 5 -162.5 -342.5 -157.5 -337.5 {name=trim_group5 dir=in}
B 5 -162.5 -322.5 -157.5 -317.5 {name=trim_group6 dir=in}
B 5 -162.5 -302.5 -157.5 -297.5 {name=trim_group7 dir=in}
B 5 -162.5 -282.5 -157.5 -277.5 {name=trim_bit0 dir=in}
B 5 -162.5 -262.5 -157.5 -257.5 {name=trim_bit1 dir=in}
B 5 -162.5 -242.5 -157.5 -237.5 {name=trim_bit2 dir=in}
B 5 -162.5 -222.5 -157.5 -217.5 {name=snk_en0 dir=in}
B 5 -162.5 -202.5 -157.5 -197.5 {name=snk_en1 dir=in}
B 5 -162.5 -182.5 -157.5 -177.5 {name=snk_en2 dir=in}
B 5 -162.5 -162.5 -157.5 -157.5 {name=snk_en3 dir=in}
B 5 -162.5 -142.5 -157.5 -137.5 {name=snk_enb0 dir=in}
B 5 -162.5 -122.5 -157.5 -117.5 {name=snk_enb1 dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=snk_enb2 dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=snk_enb3 dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=src_en0 dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=src_en1 dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=src_en2 dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=src_en3 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=src_enb0 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=src_enb1 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=src_enb2 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=src_enb3 dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=trim0 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=trim1 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=trim2 dir=in}
B 5 -162.5 157.5 -157.5 162.5 {name=trim3 dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=trim4 dir=in}
B 5 -162.5 197.5 -157.5 202.5 {name=trim5 dir=in}
B 5 -162.5 217.5 -157.5 222.5 {name=trimb0 dir=in}
B 5 -162.5 237.5 -157.5 242.5 {name=trimb1 dir=in}
B 5 -162.5 257.5 -157.5 262.5 {name=trimb2 dir=in}
B 5 -162.5 277.5 -157.5 282.5 {name=trimb3 dir=in}
B 5 -162.5 297.5 -157.5 302.5 {name=trimb4 dir=in}
B 5 -162.5 317.5 -157.5 322.5 {name=trimb5 dir=in}
B 5 -162.5 337.5 -157.5 342.5 {name=connect dir=in}
B 5 -162.5 357.5 -157.5 362.5 {name=connectb dir=in}
B 5 -162.5 377.5 -157.5 382.5 {name=pd_a dir=in}
B 5 -162.5 397.5 -157.5 402.5 {name=pd_ab dir=in}
B 5 -162.5 417.5 -157.5 422.5 {name=ref_okh dir=in}
L 4 160 -420 140 -420 {}
T {vdd} 135 -426 0 1 0.2 0.2 {}
L 4 160 -400 140 -400 {}
T {vss} 135 -406 0 1 0.2 0.2 {}
L 4 160 -380 140 -380 {}
T {iref} 135 -386 0 1 0.2 0.2 {}
L 4 160 -360 140 -360 {}
T {src_gate} 135 -366 0 1 0.2 0.2 {}
L 4 160 -340 140 -340 {}
T {out} 135 -346 0 1 0.2 0.2 {}
L 4 160 -320 140 -320 {}
T {elec} 135 -326 0 1 0.2 0.2 {}
L 4 160 -300 140 -300 {}
T {snk_bias} 135 -306 0 1 0.2 0.2 {}
L 4 160 -280 140 -280 {}
T {src_bias} 135 -286 0 1 0.2 0.2 {}
L 4 160 -260 140 -260 {}
T {snk_casc0} 135 -266 0 1 0.2 0.2 {}
L 4 160 -240 140 -240 {}
T {snk_casc1} 135 -246 0 1 0.2 0.2 {}
L 4 160 -220 140 -220 {}
T {snk_casc2} 135 -226 0 1 0.2 0.2 {}
L 4 160 -200 140 -200 {}
T {snk_casc3} 135 -206 0 1 0.2 0.2 {}
L 4 160 -180 140 -180 {}
T {src_casc0} 135 -186 0 1 0.2 0.2 {}
L 4 160 -160 140 -160 {}
T {src_casc1} 135 -166 0 1 0.2 0.2 {}
L 4 160 -140 140 -140 {}
T {src_casc2} 135 -146 0 1 0.2 0.2 {}
L 4 160 -120 140 -120 {}
T {src_casc3} 135 -126 0 1 0.2 0.2 {}
L 4 160 -100 140 -100 {}
T {trim_ngate} 135 -106 0 1 0.2 0.2 {}
L 4 -160 -420 -140 -420 {}
T {trim_group1} -135 -426 0 0 0.2 0.2 {}
L 4 -160 -400 -140 -400 {}
T {trim_group2} -135 -406 0 0 0.2 0.2 {}
L 4 -160 -380 -140 -380 {}
T {trim_group3} -135 -386 0 0 0.2 0.2 {}
L 4 -160 -360 -140 -360 {}
T {trim_group4} -135 -366 0 0 0.2 0.2 {}
L 4 -160 -340 -140 -340 {}
T {trim_group5} -135 -346 0 0 0.2 0.2 {}
L 4 -160 -320 -140 -320 {}
T {trim_group6} -135 -326 0 0 0.2 0.2 {}
L 4 -160 -300 -140 -300 {}
T {trim_group7} -135 -306 0 0 0.2 0.2 {}
L 4 -160 -280 -140 -280 {}
T {trim_bit0} -135 -286 0 0 0.2 0.2 {}
L 4 -160 -260 -140 -260 {}
T {trim_bit1} -135 -266 0 0 0.2 0.2 {}
L 4 -160 -240 -140 -240 {}
T {trim_bit2} -135 -246 0 0 0.2 0.2 {}
L 4 -160 -220 -140 -220 {}
T {snk_en0} -135 -226 0 0 0.2 0.2 {}
L 4 -160 -200 -140 -200 {}
T {snk_en1} -135 -206 0 0 0.2 0.2 {}
L 4 -160 -180 -140 -180 {}
T {snk_en2} -135 -186 0 0 0.2 0.2 {}
L 4 -160 -160 -140 -160 {}
T {snk_en3} -135 -166 0 0 0.2 0.2 {}
L 4 -160 -140 -140 -140 {}
T {snk_enb0} -135 -146 0 0 0.2 0.2 {}
L 4 -160 -120 -140 -120 {}
T {snk_enb1} -135 -126 0 0 0.2 0.2 {}
L 4 -160 -100 -140 -100 {}
T {snk_enb2} -135 -106 0 0 0.2 0.2 {}
L 4 -160 -80 -140 -80 {}
T {snk_enb3} -135 -86 0 0 0.2 0.2 {}
L 4 -160 -60 -140 -60 {}
T {src_en0} -135 -66 0 0 0.2 0.2 {}
L 4 -160 -40 -140 -40 {}
T {src_en1} -135 -46 0 0 0.2 0.2 {}
L 4 -160 -20 -140 -20 {}
T {src_en2} -135 -26 0 0 0.2 0.2 {}
L 4 -160 0 -140 0 {}
T {src_en3} -135 -6 0 0 0.2 0.2 {}
L 4 -160 20 -140 20 {}
T {src_enb0} -135 14 0 0 0.2 0.2 {}
L 4 -160 40 -140 40 {}
T {src_enb1} -135 34 0 0 0.2 0.2 {}
L 4 -160 60 -140 60 {}
T {src_enb2} -135 54 0 0 0.2 0.2 {}
L 4 -160 80 -140 80 {}
T {src_enb3} -135 74 0 0 0.2 0.2 {}
L 4 -160 100 -140 100 {}
T {trim0} -135 94 0 0 0.2 0.2 {}
L 4 -160 120 -140 120 {}
T {trim1} -135 114 0 0 0.2 0.2 {}
L 4 -160 140 -140 140 {}
T {trim2} -135 134 0 0 0.2 0.2 {}
L 4 -160 160 -140 160 {}
T {trim3} -135 154 0 0 0.2 0.2 {}
L 4 -160 180 -140 180 {}
T {trim4} -135 174 0 0 0.2 0.2 {}
L 4 -160 200 -140 200 {}
T {trim5} -135 194 0 0 0.2 0.2 {}
L 4 -160 220 -140 220 {}
T {trimb0} -135 214 0 0 0.2 0.2 {}
L 4 -160 240 -140 240 {}
T {trimb1} -135 234 0 0 0.2 0.2 {}
L 4 -160 260 -140 260 {}
T {trimb2} -135 254 0 0 0.2 0.2 {}
L 4 -160 280 -140 280 {}
T {trimb3} -135 274 0 0 0.2 0.2 {}
L 4 -160 300 -140 300 {}
T {trimb4} -135 294 0 0 0.2 0.2 {}
L 4 -160 320 -140 320 {}
T {trimb5} -135 314 0 0 0.2 0.2 {}
L 4 -160 340 -140 340 {}
T {connect} -135 334 0 0 0.2 0.2 {}
L 4 -160 360 -140 360 {}
T {connectb} -135 354 0 0 0.2 0.2 {}
L 4 -160 380 -140 380 {}
T {pd_a} -135 374 0 0 0.2 0.2 {}
L 4 -160 400 -140 400 {}
T {pd_ab} -135 394 0 0 0.2 0.2 {}
L 4 -160 420 -140 420 {}
T {ref_okh} -135 414 0 0 0.2 0.2 {}
P 4 5 -140 -440 140 -440 140 440 -140 440 -140 -440 {}
T {ample_steer} -135 -470 0 0 0.3 0.3 {}
T {@name} -135 445 0 0 0.2 0.2 {}

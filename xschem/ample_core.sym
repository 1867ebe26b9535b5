v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 157.5 -152.5 162.5 -147.5 {name=vdd dir=inout}
B 5 157.5 -132.5 162.5 -127.5 {name=vss dir=inout}
B 5 157.5 -112.5 162.5 -107.5 {name=iref dir=inout}
B 5 157.5 -92.5 162.5 -87.5 {name=src_gate dir=inout}
B 5 157.5 -72.5 162.5 -67.5 {name=out dir=inout}
B 5 -162.5 -152.5 -157.5 -147.5 {name=snk_bias dir=in}
B 5 -162.5 -132.5 -157.5 -127.5 {name=src_bias dir=in}
B 5 -162.5 -112.5 -157.5 -107.5 {name=snk_casc0 dir=in}
B 5 -162.5 -92.5 -157.5 -87.5 {name=snk_casc1 dir=in}
B 5 -162.5 -72.5 -157.5 -67.5 {name=snk_casc2 dir=in}
B 5 -162.5 -52.5 -157.5 -47.5 {name=snk_casc3 dir=in}
B 5 -162.5 -32.5 -157.5 -27.5 {name=src_casc0 dir=in}
B 5 -162.5 -12.5 -157.5 -7.5 {name=src_casc1 dir=in}
B 5 -162.5 7.5 -157.5 12.5 {name=src_casc2 dir=in}
B 5 -162.5 27.5 -157.5 32.5 {name=src_casc3 dir=in}
B 5 157.5 -52.5 162.5 -47.5 {name=trim_ngate dir=inout}
B 5 157.5 -32.5 162.5 -27.5 {name=trim_group1 dir=out}
B 5 157.5 -12.5 162.5 -7.5 {name=trim_group2 dir=out}
B 5 157.5 7.5 162.5 12.5 {name=trim_group3 dir=out}
B 5 157.5 27.5 162.5 32.5 {name=trim_group4 dir=out}
B 5 157.5 47.5 162.5 52.5 {name=trim_group5 dir=out}
B 5 157.5 67.5 162.5 72.5 {name=trim_group6 dir=out}
B 5 157.5 87.5 162.5 92.5 {name=trim_group7 dir=out}
B 5 157.5 107.5 162.5 112.5 {name=trim_bit0 dir=out}
B 5 157.5 127.5 162.5 132.5 {name=trim_bit1 dir=out}
B 5 157.5 147.5 162.5 152.5 {name=trim_bit2 dir=out}
L 4 160 -150 140 -150 {}
T {vdd} 135 -156 0 1 0.2 0.2 {}
L 4 160 -130 140 -130 {}
T {vss} 135 -136 0 1 0.2 0.2 {}
L 4 160 -110 140 -110 {}
T {iref} 135 -116 0 1 0.2 0.2 {}
L 4 160 -90 140 -90 {}
T {src_gate} 135 -96 0 1 0.2 0.2 {}
L 4 160 -70 140 -70 {}
T {out} 135 -76 0 1 0.2 0.2 {}
L 4 -160 -150 -140 -150 {}
T {snk_bias} -135 -156 0 0 0.2 0.2 {}
L 4 -160 -130 -140 -130 {}
T {src_bias} -135 -136 0 0 0.2 0.2 {}
L 4 -160 -110 -140 -110 {}
T {snk_casc0} -135 -116 0 0 0.2 0.2 {}
L 4 -160 -90 -140 -90 {}
T {snk_casc1} -135 -96 0 0 0.2 0.2 {}
L 4 -160 -70 -140 -70 {}
T {snk_casc2} -135 -76 0 0 0.2 0.2 {}
L 4 -160 -50 -140 -50 {}
T {snk_casc3} -135 -56 0 0 0.2 0.2 {}
L 4 -160 -30 -140 -30 {}
T {src_casc0} -135 -36 0 0 0.2 0.2 {}
L 4 -160 -10 -140 -10 {}
T {src_casc1} -135 -16 0 0 0.2 0.2 {}
L 4 -160 10 -140 10 {}
T {src_casc2} -135 4 0 0 0.2 0.2 {}
L 4 -160 30 -140 30 {}
T {src_casc3} -135 24 0 0 0.2 0.2 {}
L 4 160 -50 140 -50 {}
T {trim_ngate} 135 -56 0 1 0.2 0.2 {}
L 4 160 -30 140 -30 {}
T {trim_group1} 135 -36 0 1 0.2 0.2 {}
L 4 160 -10 140 -10 {}
T {trim_group2} 135 -16 0 1 0.2 0.2 {}
L 4 160 10 140 10 {}
T {trim_group3} 135 4 0 1 0.2 0.2 {}
L 4 160 30 140 30 {}
T {trim_group4} 135 24 0 1 0.2 0.2 {}
L 4 160 50 140 50 {}
T {trim_group5} 135 44 0 1 0.2 0.2 {}
L 4 160 70 140 70 {}
T {trim_group6} 135 64 0 1 0.2 0.2 {}
L 4 160 90 140 90 {}
T {trim_group7} 135 84 0 1 0.2 0.2 {}
L 4 160 110 140 110 {}
T {trim_bit0} 135 104 0 1 0.2 0.2 {}
L 4 160 130 140 130 {}
T {trim_bit1} 135 124 0 1 0.2 0.2 {}
L 4 160 150 140 150 {}
T {trim_bit2} 135 144 0 1 0.2 0.2 {}
P 4 5 -140 -170 140 -170 140 170 -140 170 -140 -170 {}
T {ample_core} -135 -200 0 0 0.3 0.3 {}
T {@name} -135 175 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 157.5 -412.5 162.5 -407.5 {name=vdd dir=inout}
B 5 157.5 -392.5 162.5 -387.5 {name=vss dir=inout}
B 5 157.5 -372.5 162.5 -367.5 {name=iref dir=inout}
B 5 157.5 -352.5 162.5 -347.5 {name=src_gate dir=inout}
B 5 157.5 -332.5 162.5 -327.5 {name=out dir=inout}
B 5 157.5 -312.5 162.5 -307.5 {name=elec dir=inout}
B 5 157.5 -292.5 162.5 -287.5 {name=snk_bias dir=out}
B 5 157.5 -272.5 162.5 -267.5 {name=src_bias dir=out}
B 5 157.5 -252.5 162.5 -247.5 {name=snk_casc0 dir=out}
B 5 157.5 -232.5 162.5 -227.5 {name=snk_casc1 dir=out}
B 5 157.5 -212.5 162.5 -207.5 {name=snk_casc2 dir=out}
B 5 157.5 -192.5 162.5 -187.5 {name=snk_casc3 dir=out}
B 5 157.5 -172.5 162.5 -167.5 {name=src_casc0 dir=out}
B 5 157.5 -152.5 162.5 -147.5 {name=src_casc1 dir=out}
B 5 157.5 -132.5 162.5 -127.5 {name=src_casc2 dir=out}
B 5 157.5 -112.5 162.5 -107.5 {name=src_casc3 dir=out}
B 5 157.5 -92.5 162.5 -87.5 {name=trim_ngate dir=inout}
B 5 -162.5 -412.5 -157.5 -407.5 {name=trim_group1 dir=in}
B 5 -162.5 -392.5 -157.5 -387.5 {name=trim_group2 dir=in}
B 5 -162.5 -372.5 -157.5 -367.5 {name=trim_group3 dir=in}
B 5 -162.5 -352.5 -157.5 -347.5 {name=trim_group4 dir=in}
B 5 -162.5 -332.5 -157.5 -327.5 {name=trim_group5 dir=in}
B 5 -162.5 -312.5 -157.5 -307.5 {name=trim_group6 dir=in}
B 5 -162.5 -292.5 -157.5 -287.5 {name=trim_group7 dir=in}
B 5 -162.5 -272.5 -157.5 -267.5 {name=trim_bit0 dir=in}
B 5 -162.5 -252.5 -157.5 -247.5 {name=trim_bit1 dir=in}
B 5 -162.5 -232.5 -157.5 -227.5 {name=trim_bit2 dir=in}
B 5 -162.5 -212.5 -157.5 -207.5 {name=snk_en0 dir=in}
B 5 -162.5 -192.5 -157.5 -187.5 {name=snk_en1 dir=in}
B 5 -162.5 -172.5 -157.5 -167.5 {name=snk_en2 dir=in}
B 5 -162.5 -152.5 -157.5 -147.5 {name=snk_en3 dir=in}
B 5 -162.5 -132.5 -157.5 -127.5 {name=snk_enb0 dir=in}
B 5 -162.5 -112.5 -157.5 -107.5 {name=snk_enb1 dir=in}
B 5 -162.5 -92.5 -157.5 -87.5 {name=snk_enb2 dir=in}
B 5 -162.5 -72.5 -157.5 -67.5 {name=snk_enb3 dir=in}
B 5 -162.5 -52.5 -157.5 -47.5 {name=src_en0 dir=in}
B 5 -162.5 -32.5 -157.5 -27.5 {name=src_en1 dir=in}
B 5 -162.5 -12.5 -157.5 -7.5 {name=src_en2 dir=in}
B 5 -162.5 7.5 -157.5 12.5 {name=src_en3 dir=in}
B 5 -162.5 27.5 -157.5 32.5 {name=src_enb0 dir=in}
B 5 -162.5 47.5 -157.5 52.5 {name=src_enb1 dir=in}
B 5 -162.5 67.5 -157.5 72.5 {name=src_enb2 dir=in}
B 5 -162.5 87.5 -157.5 92.5 {name=src_enb3 dir=in}
B 5 -162.5 107.5 -157.5 112.5 {name=trim0 dir=in}
B 5 -162.5 127.5 -157.5 132.5 {name=trim1 dir=in}
B 5 -162.5 147.5 -157.5 152.5 {name=trim2 dir=in}
B 5 -162.5 167.5 -157.5 172.5 {name=trim3 dir=in}
B 5 -162.5 187.5 -157.5 192.5 {name=trim4 dir=in}
B 5 -162.5 207.5 -157.5 212.5 {name=trim5 dir=in}
B 5 -162.5 227.5 -157.5 232.5 {name=trimb0 dir=in}
B 5 -162.5 247.5 -157.5 252.5 {name=trimb1 dir=in}
B 5 -162.5 267.5 -157.5 272.5 {name=trimb2 dir=in}
B 5 -162.5 287.5 -157.5 292.5 {name=trimb3 dir=in}
B 5 -162.5 307.5 -157.5 312.5 {name=trimb4 dir=in}
B 5 -162.5 327.5 -157.5 332.5 {name=trimb5 dir=in}
B 5 -162.5 347.5 -157.5 352.5 {name=connect dir=in}
B 5 -162.5 367.5 -157.5 372.5 {name=connectb dir=in}
B 5 -162.5 387.5 -157.5 392.5 {name=pd_a dir=in}
B 5 -162.5 407.5 -157.5 412.5 {name=pd_ab dir=in}
L 4 160 -410 140 -410 {}
T {vdd} 135 -416 0 1 0.2 0.2 {}
L 4 160 -390 140 -390 {}
T {vss} 135 -396 0 1 0.2 0.2 {}
L 4 160 -370 140 -370 {}
T {iref} 135 -376 0 1 0.2 0.2 {}
L 4 160 -350 140 -350 {}
T {src_gate} 135 -356 0 1 0.2 0.2 {}
L 4 160 -330 140 -330 {}
T {out} 135 -336 0 1 0.2 0.2 {}
L 4 160 -310 140 -310 {}
T {elec} 135 -316 0 1 0.2 0.2 {}
L 4 160 -290 140 -290 {}
T {snk_bias} 135 -296 0 1 0.2 0.2 {}
L 4 160 -270 140 -270 {}
T {src_bias} 135 -276 0 1 0.2 0.2 {}
L 4 160 -250 140 -250 {}
T {snk_casc0} 135 -256 0 1 0.2 0.2 {}
L 4 160 -230 140 -230 {}
T {snk_casc1} 135 -236 0 1 0.2 0.2 {}
L 4 160 -210 140 -210 {}
T {snk_casc2} 135 -216 0 1 0.2 0.2 {}
L 4 160 -190 140 -190 {}
T {snk_casc3} 135 -196 0 1 0.2 0.2 {}
L 4 160 -170 140 -170 {}
T {src_casc0} 135 -176 0 1 0.2 0.2 {}
L 4 160 -150 140 -150 {}
T {src_casc1} 135 -156 0 1 0.2 0.2 {}
L 4 160 -130 140 -130 {}
T {src_casc2} 135 -136 0 1 0.2 0.2 {}
L 4 160 -110 140 -110 {}
T {src_casc3} 135 -116 0 1 0.2 0.2 {}
L 4 160 -90 140 -90 {}
T {trim_ngate} 135 -96 0 1 0.2 0.2 {}
L 4 -160 -410 -140 -410 {}
T {trim_group1} -135 -416 0 0 0.2 0.2 {}
L 4 -160 -390 -140 -390 {}
T {trim_group2} -135 -396 0 0 0.2 0.2 {}
L 4 -160 -370 -140 -370 {}
T {trim_group3} -135 -376 0 0 0.2 0.2 {}
L 4 -160 -350 -140 -350 {}
T {trim_group4} -135 -356 0 0 0.2 0.2 {}
L 4 -160 -330 -140 -330 {}
T {trim_group5} -135 -336 0 0 0.2 0.2 {}
L 4 -160 -310 -140 -310 {}
T {trim_group6} -135 -316 0 0 0.2 0.2 {}
L 4 -160 -290 -140 -290 {}
T {trim_group7} -135 -296 0 0 0.2 0.2 {}
L 4 -160 -270 -140 -270 {}
T {trim_bit0} -135 -276 0 0 0.2 0.2 {}
L 4 -160 -250 -140 -250 {}
T {trim_bit1} -135 -256 0 0 0.2 0.2 {}
L 4 -160 -230 -140 -230 {}
T {trim_bit2} -135 -236 0 0 0.2 0.2 {}
L 4 -160 -210 -140 -210 {}
T {snk_en0} -135 -216 0 0 0.2 0.2 {}
L 4 -160 -190 -140 -190 {}
T {snk_en1} -135 -196 0 0 0.2 0.2 {}
L 4 -160 -170 -140 -170 {}
T {snk_en2} -135 -176 0 0 0.2 0.2 {}
L 4 -160 -150 -140 -150 {}
T {snk_en3} -135 -156 0 0 0.2 0.2 {}
L 4 -160 -130 -140 -130 {}
T {snk_enb0} -135 -136 0 0 0.2 0.2 {}
L 4 -160 -110 -140 -110 {}
T {snk_enb1} -135 -116 0 0 0.2 0.2 {}
L 4 -160 -90 -140 -90 {}
T {snk_enb2} -135 -96 0 0 0.2 0.2 {}
L 4 -160 -70 -140 -70 {}
T {snk_enb3} -135 -76 0 0 0.2 0.2 {}
L 4 -160 -50 -140 -50 {}
T {src_en0} -135 -56 0 0 0.2 0.2 {}
L 4 -160 -30 -140 -30 {}
T {src_en1} -135 -36 0 0 0.2 0.2 {}
L 4 -160 -10 -140 -10 {}
T {src_en2} -135 -16 0 0 0.2 0.2 {}
L 4 -160 10 -140 10 {}
T {src_en3} -135 4 0 0 0.2 0.2 {}
L 4 -160 30 -140 30 {}
T {src_enb0} -135 24 0 0 0.2 0.2 {}
L 4 -160 50 -140 50 {}
T {src_enb1} -135 44 0 0 0.2 0.2 {}
L 4 -160 70 -140 70 {}
T {src_enb2} -135 64 0 0 0.2 0.2 {}
L 4 -160 90 -140 90 {}
T {src_enb3} -135 84 0 0 0.2 0.2 {}
L 4 -160 110 -140 110 {}
T {trim0} -135 104 0 0 0.2 0.2 {}
L 4 -160 130 -140 130 {}
T {trim1} -135 124 0 0 0.2 0.2 {}
L 4 -160 150 -140 150 {}
T {trim2} -135 144 0 0 0.2 0.2 {}
L 4 -160 170 -140 170 {}
T {trim3} -135 164 0 0 0.2 0.2 {}
L 4 -160 190 -140 190 {}
T {trim4} -135 184 0 0 0.2 0.2 {}
L 4 -160 210 -140 210 {}
T {trim5} -135 204 0 0 0.2 0.2 {}
L 4 -160 230 -140 230 {}
T {trimb0} -135 224 0 0 0.2 0.2 {}
L 4 -160 250 -140 250 {}
T {trimb1} -135 244 0 0 0.2 0.2 {}
L 4 -160 270 -140 270 {}
T {trimb2} -135 264 0 0 0.2 0.2 {}
L 4 -160 290 -140 290 {}
T {trimb3} -135 284 0 0 0.2 0.2 {}
L 4 -160 310 -140 310 {}
T {trimb4} -135 304 0 0 0.2 0.2 {}
L 4 -160 330 -140 330 {}
T {trimb5} -135 324 0 0 0.2 0.2 {}
L 4 -160 350 -140 350 {}
T {connect} -135 344 0 0 0.2 0.2 {}
L 4 -160 370 -140 370 {}
T {connectb} -135 364 0 0 0.2 0.2 {}
L 4 -160 390 -140 390 {}
T {pd_a} -135 384 0 0 0.2 0.2 {}
L 4 -160 410 -140 410 {}
T {pd_ab} -135 404 0 0 0.2 0.2 {}
P 4 5 -140 -430 140 -430 140 430 -140 430 -140 -430 {}
T {ample_steer} -135 -460 0 0 0.3 0.3 {}
T {@name} -135 435 0 0 0.2 0.2 {}

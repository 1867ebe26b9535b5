v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 157.5 -82.5 162.5 -77.5 {name=vdd dir=inout}
B 5 157.5 -62.5 162.5 -57.5 {name=vccd dir=inout}
B 5 157.5 -42.5 162.5 -37.5 {name=vss dir=inout}
B 5 -162.5 -82.5 -157.5 -77.5 {name=vbg dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=vbn dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=vgp dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=pd_a dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=rtop dir=inout}
B 5 157.5 -2.5 162.5 2.5 {name=fb dir=out}
B 5 157.5 17.5 162.5 22.5 {name=vcas dir=out}
B 5 157.5 37.5 162.5 42.5 {name=iref dir=out}
B 5 157.5 57.5 162.5 62.5 {name=ref_ok dir=out}
B 5 157.5 77.5 162.5 82.5 {name=ref_okh dir=out}
L 4 160 -80 140 -80 {}
T {vdd} 135 -86 0 1 0.2 0.2 {}
L 4 160 -60 140 -60 {}
T {vccd} 135 -66 0 1 0.2 0.2 {}
L 4 160 -40 140 -40 {}
T {vss} 135 -46 0 1 0.2 0.2 {}
L 4 -160 -80 -140 -80 {}
T {vbg} -135 -86 0 0 0.2 0.2 {}
L 4 -160 -60 -140 -60 {}
T {vbn} -135 -66 0 0 0.2 0.2 {}
L 4 -160 -40 -140 -40 {}
T {vgp} -135 -46 0 0 0.2 0.2 {}
L 4 -160 -20 -140 -20 {}
T {pd_a} -135 -26 0 0 0.2 0.2 {}
L 4 160 -20 140 -20 {}
T {rtop} 135 -26 0 1 0.2 0.2 {}
L 4 160 0 140 0 {}
T {fb} 135 -6 0 1 0.2 0.2 {}
L 4 160 20 140 20 {}
T {vcas} 135 14 0 1 0.2 0.2 {}
L 4 160 40 140 40 {}
T {iref} 135 34 0 1 0.2 0.2 {}
L 4 160 60 140 60 {}
T {ref_ok} 135 54 0 1 0.2 0.2 {}
L 4 160 80 140 80 {}
T {ref_okh} 135 74 0 1 0.2 0.2 {}
P 4 5 -140 -100 140 -100 140 100 -140 100 -140 -100 {}
T {ample_iref} -135 -130 0 0 0.3 0.3 {}
T {@name} -135 105 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.py from xschem/tables/ample_erramp.txt, which is the source} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p_vbg lab=vbg}
C {devices/ipin.sym} -400 120 0 0 {name=p_fb lab=fb}
C {devices/ipin.sym} -400 160 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -400 200 0 0 {name=p_vcas lab=vcas}
C {devices/ipin.sym} -400 240 0 0 {name=p_pd_ab lab=pd_ab}
C {devices/opin.sym} -400 280 0 0 {name=p_vgp lab=vgp}
C {devices/opin.sym} -400 320 0 0 {name=p_rtop lab=rtop}
T {first stage} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=M1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {same density as M6, no offset} -60 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 100 0 0 {name=M2 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 130 0 1 {name=l5 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 100 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 160 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same density as M6, no offset} 80 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 100 0 0 {name=M3 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 1 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 260 100 0 0 {name=l10 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 300 130 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion keeps the tail} 220 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 100 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 1 {name=l13 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 400 100 0 0 {name=l14 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 440 130 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {saturated at ss, 0 C} 360 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 100 0 0 {name=M5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 100 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {twice the bias, 1 uA} 500 148 0 0 0.2 0.2 {}
T {output stage} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=M6 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l21 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {two units matched to the copy} -60 548 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 500 0 0 {name=M7 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 530 0 1 {name=l25 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 120 500 0 0 {name=l26 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 160 470 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 500 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 500 0 0 {name=M8 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 530 0 1 {name=l29 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 260 500 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 300 470 0 1 {name=l31 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 300 500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {L = 8 keeps impact ionization low} 220 548 0 0 0.2 0.2 {}
T {compensation} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l33 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 0 930 0 1 {name=l34 sig_type=std_logic lab=cz}
T {0.8 pF miller} -60 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 140 900 0 0 {name=R1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 870 0 1 {name=l35 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 140 930 0 1 {name=l36 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 900 0 0 {name=l37 sig_type=std_logic lab=vss}
T {10 kohm nulling} 80 948 0 0 0.2 0.2 {}
T {power-down} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l38 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l39 sig_type=std_logic lab=pd_ab}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {minimum switch} -60 1348 0 0 0.2 0.2 {}
C {devices/capa.sym} 140 1300 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 140 1270 0 1 {name=l42 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 140 1330 0 1 {name=l43 sig_type=std_logic lab=vss}
T {wire-load estimate} 80 1348 0 0 0.2 0.2 {}
C {devices/capa.sym} 280 1300 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l44 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l45 sig_type=std_logic lab=vss}
T {wire-load estimate} 220 1348 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.py from xschem/tables/ample_iref.txt, which is the source} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p_vccd lab=vccd}
C {devices/iopin.sym} -400 80 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p_vbg lab=vbg}
C {devices/ipin.sym} -400 160 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -400 200 0 0 {name=p_vgp lab=vgp}
C {devices/ipin.sym} -400 240 0 0 {name=p_pd_a lab=pd_a}
C {devices/iopin.sym} -400 280 0 0 {name=p_rtop lab=rtop}
C {devices/opin.sym} -400 320 0 0 {name=p_fb lab=fb}
C {devices/opin.sym} -400 360 0 0 {name=p_vcas lab=vcas}
C {devices/opin.sym} -400 400 0 0 {name=p_iref lab=iref}
C {devices/opin.sym} -400 440 0 0 {name=p_ref_ok lab=ref_ok}
C {devices/opin.sym} -400 480 0 0 {name=p_ref_okh lab=ref_okh}
T {resistor string, ten 27.8 kohm units} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {27.78 kohm at tt} -60 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 140 100 0 0 {name=R2 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 70 0 1 {name=l4 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 140 130 0 1 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 120 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 100 0 0 {name=R3 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 70 0 1 {name=l7 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 280 130 0 1 {name=l8 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 260 100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 100 0 0 {name=R4 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 130 0 1 {name=l11 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 400 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 100 0 0 {name=R5 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 70 0 1 {name=l13 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 560 130 0 1 {name=l14 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 540 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=R6 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 1 {name=l16 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 700 130 0 1 {name=l17 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 680 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 100 0 0 {name=R7 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 70 0 1 {name=l19 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 840 130 0 1 {name=l20 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 820 100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 100 0 0 {name=R8 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 70 0 1 {name=l22 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 980 130 0 1 {name=l23 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 960 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 100 0 0 {name=R9 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l25 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l26 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 100 0 0 {name=R10 W=1.41 L=119.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l28 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {copy} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=M1 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l31 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} -20 500 0 0 {name=l32 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {two units matched to the output stage} -60 548 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 500 0 0 {name=M2 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 530 0 1 {name=l35 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 120 500 0 0 {name=l36 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 160 470 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 500 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 500 0 0 {name=M3 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 530 0 1 {name=l39 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 260 500 0 0 {name=l40 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 300 470 0 1 {name=l41 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 300 500 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {cascode as in ample_erramp} 220 548 0 0 0.2 0.2 {}
T {ref_ok, high once rtop is above vbg (current above 90%)} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l43 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l44 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 20 870 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {long for a 0.25 uA mirror} -60 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 900 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 930 0 1 {name=l47 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 120 900 0 0 {name=l48 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 160 870 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 900 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 900 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 1 {name=l51 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 260 900 0 0 {name=l52 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 300 930 0 1 {name=l53 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 300 900 0 1 {name=l54 sig_type=std_logic lab=vss}
T {decides at 139 mV, no matching need} 220 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 900 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 1 {name=l55 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 400 900 0 0 {name=l56 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 440 930 0 1 {name=l57 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 440 900 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 900 0 0 {name=M8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 870 0 1 {name=l59 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 540 900 0 0 {name=l60 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 930 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 900 0 1 {name=l62 sig_type=std_logic lab=vss}
T {half the bias, 0.25 uA} 500 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 900 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l63 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 680 900 0 0 {name=l64 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 720 870 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 900 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {strong, c only falls to 0.6 V} 640 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 900 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 1 {name=l67 sig_type=std_logic lab=ref_okh}
C {devices/lab_pin.sym} 820 900 0 0 {name=l68 sig_type=std_logic lab=pd_a}
C {devices/lab_pin.sym} 860 870 0 1 {name=l69 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 860 900 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {switch in series} 780 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 900 0 0 {name=M11 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l71 sig_type=std_logic lab=ref_okh}
C {devices/lab_pin.sym} 960 900 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 900 0 1 {name=l74 sig_type=std_logic lab=vss}
T {weak sink, 50 nA} 920 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 900 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 870 0 1 {name=l75 sig_type=std_logic lab=ref_okh}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l76 sig_type=std_logic lab=pd_a}
C {devices/lab_pin.sym} 1140 930 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 900 0 1 {name=l78 sig_type=std_logic lab=vss}
T {minimum switch} 1060 948 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 900 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l79 sig_type=std_logic lab=ref_okh}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l80 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 900 0 1 {name=l82 sig_type=std_logic lab=vss}
T {holds ref_okh low while vbn is low} 1200 948 0 0 0.2 0.2 {}
T {down to vccd} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l83 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l84 sig_type=std_logic lab=ref_okh}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l85 sig_type=std_logic lab=vccd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l86 sig_type=std_logic lab=vccd}
T {minimum thick inverters} -60 1348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 1300 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 1270 0 1 {name=l87 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l88 sig_type=std_logic lab=ref_okh}
C {devices/lab_pin.sym} 160 1330 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 1300 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 1300 0 0 {name=M16 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l91 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 260 1300 0 0 {name=l92 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l93 sig_type=std_logic lab=vccd}
C {devices/lab_pin.sym} 300 1300 0 1 {name=l94 sig_type=std_logic lab=vccd}
T {drives one logic input} 220 1348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1300 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l95 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l96 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 1300 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l99 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 560 1330 0 1 {name=l100 sig_type=std_logic lab=vss}
T {wire-load estimate} 500 1348 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1300 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l101 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l102 sig_type=std_logic lab=vss}
T {wire-load estimate} 640 1348 0 0 0.2 0.2 {}

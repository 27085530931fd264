v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} 0 -200 0 0 0.6 0.6 {}
T {vcmi follows the PMOS threshold: about 0.89 V at tt, 1.01 V at ss_cold and 0.73 V at ff_hot.} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -300 140 0 0 {name=p2 lab=vcmi}
C {devices/opin.sym} -300 180 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -300 220 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -300 260 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} -300 300 0 0 {name=p6 lab=vbpc}
C {devices/opin.sym} -300 340 0 0 {name=p7 lab=vbo}
C {devices/iopin.sym} -300 380 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 420 0 0 {name=p9 lab=vss}
T {NMOS and PMOS units} 140 -10 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nmos unit, takes the 10 uA} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M2 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 680 100 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nmos unit, 10 uA} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=M3 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pmos unit, 10 uA} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 100 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l15 sig_type=std_logic lab=vss}
T {11 kohm gate filter} 1760 140 0 0 0.2 0.2 {}
T {Cascode gate biases} 140 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 350 0 0 {name=M4 W=8.0 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 380 0 0 {name=l16 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 180 350 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 320 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 350 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {half unit, 5 uA} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 350 0 0 {name=M5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 0 {name=l20 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 680 350 0 1 {name=l21 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 720 380 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 350 0 0 {name=l23 sig_type=std_logic lab=vss}
T {long diode, about 0.3 V over the sinks} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 350 0 0 {name=M6 W=5.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l27 sig_type=std_logic lab=vss}
T {half unit, 5 uA} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=M7 W=1 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 380 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l29 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {long diode, about 0.3 V under vdd at the fold} 1760 390 0 0 0.2 0.2 {}
T {Input common mode} 140 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=M8 W=8.0 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l32 sig_type=std_logic lab=vres}
C {devices/lab_pin.sym} 180 600 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 570 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {half unit, 5 uA} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 570 0 0 {name=l36 sig_type=std_logic lab=vres}
C {devices/lab_pin.sym} 700 630 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 600 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.33 V at 5 uA, sets vcmi} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M9 W=24.0 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l39 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {1.5 units, 15 uA} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=M10 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 600 0 1 {name=l44 sig_type=std_logic lab=vres}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l45 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l46 sig_type=std_logic lab=vcmi}
T {follower, a few kohm out} 1760 640 0 0 0.2 0.2 {}
T {First-stage output level} 140 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 850 0 0 {name=M11 W=8.0 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 880 0 0 {name=l47 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 180 850 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 820 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 850 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {half unit, 5 uA} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 850 0 0 {name=M12 W=5.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 820 0 0 {name=l51 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 680 850 0 1 {name=l52 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 720 880 0 0 {name=l53 sig_type=std_logic lab=vos}
C {devices/lab_pin.sym} 720 850 0 0 {name=l54 sig_type=std_logic lab=vss}
T {same current density as the second stage} 760 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 850 0 0 {name=R3 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l55 sig_type=std_logic lab=vos}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 850 0 1 {name=l57 sig_type=std_logic lab=vss}
T {0.17 V, headroom for the second-stage tail} 1260 890 0 0 0.2 0.2 {}
T {Decouple the input common mode} 140 990 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l58 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l59 sig_type=std_logic lab=vss}
T {about 22 pF, vcmi back within 0.5 mV of rest at each freeze} 260 1140 0 0 0.2 0.2 {}

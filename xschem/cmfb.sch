v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -300 140 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -300 180 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -300 220 0 0 {name=p4 lab=cmc}
C {devices/ipin.sym} -300 260 0 0 {name=p5 lab=c1}
C {devices/ipin.sym} -300 300 0 0 {name=p6 lab=c1b}
C {devices/ipin.sym} -300 340 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -300 380 0 0 {name=p8 lab=c2b}
C {devices/ipin.sym} -300 420 0 0 {name=p9 lab=rst}
C {devices/ipin.sym} -300 460 0 0 {name=p10 lab=rstb}
C {devices/ipin.sym} -300 500 0 0 {name=p11 lab=vbp}
C {devices/iopin.sym} -300 540 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 580 0 0 {name=p13 lab=vss}
T {Sense capacitors} 140 -10 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=outp}
T {100 fF, twice a refresh capacitor} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l3 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 700 130 0 0 {name=l4 sig_type=std_logic lab=outn}
T {100 fF, twice a refresh capacitor} 760 140 0 0 0.2 0.2 {}
T {Refresh set A, on the outputs in c1} 140 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 350 0 0 {name=C3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 320 0 0 {name=l5 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 200 380 0 0 {name=l6 sig_type=std_logic lab=xap}
T {50 fF, a third of the error each half period} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 350 0 0 {name=C4 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 320 0 0 {name=l7 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 700 380 0 0 {name=l8 sig_type=std_logic lab=xan}
T {50 fF, a third of the error each half period} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 350 0 0 {name=M1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l9 sig_type=std_logic lab=xap}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l10 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l12 sig_type=std_logic lab=vss}
T {near minimum, little injection} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=M1p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 380 0 0 {name=l13 sig_type=std_logic lab=xap}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l14 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 1760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 350 0 0 {name=M3n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l17 sig_type=std_logic lab=xan}
C {devices/lab_pin.sym} 2180 350 0 1 {name=l18 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l20 sig_type=std_logic lab=vss}
T {near minimum, little injection} 2260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 350 0 0 {name=M3p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l21 sig_type=std_logic lab=xan}
C {devices/lab_pin.sym} 2680 350 0 1 {name=l22 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2720 320 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2720 350 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 2760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M5n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l25 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 600 0 1 {name=l26 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l27 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 220 600 0 0 {name=l28 sig_type=std_logic lab=vss}
T {near minimum, little injection} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M5p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l29 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 680 600 0 1 {name=l30 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 720 570 0 0 {name=l31 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 720 600 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M7n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l33 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l34 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l35 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {near minimum, little injection} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=M7p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l37 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1680 600 0 1 {name=l38 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l39 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 1760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=M9n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l41 sig_type=std_logic lab=xap}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l42 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {near minimum, little injection} 2260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 600 0 0 {name=M9p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l45 sig_type=std_logic lab=xap}
C {devices/lab_pin.sym} 2680 600 0 1 {name=l46 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l47 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 2760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 850 0 0 {name=M11n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 0 {name=l49 sig_type=std_logic lab=xan}
C {devices/lab_pin.sym} 180 850 0 1 {name=l50 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 220 880 0 0 {name=l51 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 850 0 0 {name=l52 sig_type=std_logic lab=vss}
T {near minimum, little injection} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 850 0 0 {name=M11p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 880 0 0 {name=l53 sig_type=std_logic lab=xan}
C {devices/lab_pin.sym} 680 850 0 1 {name=l54 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 720 820 0 0 {name=l55 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 720 850 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 760 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 850 0 0 {name=M13n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l57 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1180 850 0 1 {name=l58 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l60 sig_type=std_logic lab=vss}
T {near minimum, little injection} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 850 0 0 {name=M13p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 880 0 0 {name=l61 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1680 850 0 1 {name=l62 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1720 820 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 850 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 1760 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 850 0 0 {name=M15n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 820 0 0 {name=l65 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2180 850 0 1 {name=l66 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 850 0 0 {name=l68 sig_type=std_logic lab=vss}
T {near minimum, little injection} 2260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 850 0 0 {name=M15p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 880 0 0 {name=l69 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2680 850 0 1 {name=l70 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2720 820 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2720 850 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 2760 890 0 0 0.2 0.2 {}
T {Refresh set B, on the outputs in c2} 140 990 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=C5 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l73 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l74 sig_type=std_logic lab=xbp}
T {50 fF, matches set a} 260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1100 0 0 {name=C6 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l75 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l76 sig_type=std_logic lab=xbn}
T {50 fF, matches set a} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1100 0 0 {name=M17n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l77 sig_type=std_logic lab=xbp}
C {devices/lab_pin.sym} 1180 1100 0 1 {name=l78 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l79 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l80 sig_type=std_logic lab=vss}
T {near minimum, little injection} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1100 0 0 {name=M17p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l81 sig_type=std_logic lab=xbp}
C {devices/lab_pin.sym} 1680 1100 0 1 {name=l82 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l83 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 1760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1100 0 0 {name=M19n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l85 sig_type=std_logic lab=xbn}
C {devices/lab_pin.sym} 2180 1100 0 1 {name=l86 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {near minimum, little injection} 2260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1100 0 0 {name=M19p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1130 0 0 {name=l89 sig_type=std_logic lab=xbn}
C {devices/lab_pin.sym} 2680 1100 0 1 {name=l90 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2720 1070 0 0 {name=l91 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 2760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1350 0 0 {name=M21n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l93 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 180 1350 0 1 {name=l94 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l95 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l96 sig_type=std_logic lab=vss}
T {near minimum, little injection} 260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1350 0 0 {name=M21p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1380 0 0 {name=l97 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 680 1350 0 1 {name=l98 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l99 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 760 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1350 0 0 {name=M23n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l101 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1180 1350 0 1 {name=l102 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l103 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l104 sig_type=std_logic lab=vss}
T {near minimum, little injection} 1260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1350 0 0 {name=M23p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1380 0 0 {name=l105 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1680 1350 0 1 {name=l106 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1720 1320 0 0 {name=l107 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1720 1350 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 1760 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1350 0 0 {name=M25n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1320 0 0 {name=l109 sig_type=std_logic lab=xbp}
C {devices/lab_pin.sym} 2180 1350 0 1 {name=l110 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2220 1380 0 0 {name=l111 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2220 1350 0 0 {name=l112 sig_type=std_logic lab=vss}
T {near minimum, little injection} 2260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1350 0 0 {name=M25p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1380 0 0 {name=l113 sig_type=std_logic lab=xbp}
C {devices/lab_pin.sym} 2680 1350 0 1 {name=l114 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2720 1320 0 0 {name=l115 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2720 1350 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 2760 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=M27n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l117 sig_type=std_logic lab=xbn}
C {devices/lab_pin.sym} 180 1600 0 1 {name=l118 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l119 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l120 sig_type=std_logic lab=vss}
T {near minimum, little injection} 260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=M27p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l121 sig_type=std_logic lab=xbn}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l122 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l123 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=M29n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l125 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1180 1600 0 1 {name=l126 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l127 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {near minimum, little injection} 1260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1600 0 0 {name=M29p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1630 0 0 {name=l129 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1680 1600 0 1 {name=l130 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1720 1570 0 0 {name=l131 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 1600 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 1760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1600 0 0 {name=M31n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1570 0 0 {name=l133 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 2180 1600 0 1 {name=l134 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2220 1630 0 0 {name=l135 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l136 sig_type=std_logic lab=vss}
T {near minimum, little injection} 2260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1600 0 0 {name=M31p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1630 0 0 {name=l137 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 2680 1600 0 1 {name=l138 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2720 1570 0 0 {name=l139 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2720 1600 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {near minimum, little injection} 2760 1640 0 0 0.2 0.2 {}
T {Reset tie to vbp} 140 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1850 0 0 {name=M33n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l141 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 180 1850 0 1 {name=l142 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 220 1880 0 0 {name=l143 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l144 sig_type=std_logic lab=vss}
T {near minimum, reset only} 260 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1850 0 0 {name=M33p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1880 0 0 {name=l145 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 680 1850 0 1 {name=l146 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 720 1820 0 0 {name=l147 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 1850 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {near minimum, reset only} 760 1890 0 0 0.2 0.2 {}

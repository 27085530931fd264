v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling and MDAC switches} 0 -400 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vinp}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vinn}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vrefn}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vcmi}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vgp}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vgn}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=csap}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=csan}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=csbp}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=csbn}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=cfbp}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=cfbn}
C {devices/iopin.sym} -400 600 0 0 {name=p15 lab=outp}
C {devices/iopin.sym} -400 640 0 0 {name=p16 lab=outn}
C {devices/iopin.sym} -400 680 0 0 {name=p17 lab=cmpp}
C {devices/iopin.sym} -400 720 0 0 {name=p18 lab=cmpn}
C {devices/ipin.sym} -400 760 0 0 {name=p19 lab=s1e}
C {devices/ipin.sym} -400 800 0 0 {name=p20 lab=s1eb}
C {devices/ipin.sym} -400 840 0 0 {name=p21 lab=pse}
C {devices/ipin.sym} -400 880 0 0 {name=p22 lab=pseb}
C {devices/ipin.sym} -400 920 0 0 {name=p23 lab=pa}
C {devices/ipin.sym} -400 960 0 0 {name=p24 lab=pab}
C {devices/ipin.sym} -400 1000 0 0 {name=p25 lab=s1l}
C {devices/ipin.sym} -400 1040 0 0 {name=p26 lab=s1lb}
C {devices/ipin.sym} -400 1080 0 0 {name=p27 lab=sr}
C {devices/ipin.sym} -400 1120 0 0 {name=p28 lab=srb}
C {devices/ipin.sym} -400 1160 0 0 {name=p29 lab=cfo}
C {devices/ipin.sym} -400 1200 0 0 {name=p30 lab=cfob}
C {devices/ipin.sym} -400 1240 0 0 {name=p31 lab=dacp}
C {devices/ipin.sym} -400 1280 0 0 {name=p32 lab=dacpb}
C {devices/ipin.sym} -400 1320 0 0 {name=p33 lab=dacn}
C {devices/ipin.sym} -400 1360 0 0 {name=p34 lab=dacnb}
C {devices/ipin.sym} -400 1400 0 0 {name=p35 lab=dacz}
C {devices/ipin.sym} -400 1440 0 0 {name=p36 lab=daczb}
C {devices/ipin.sym} -400 1480 0 0 {name=p37 lab=ins}
C {devices/ipin.sym} -400 1520 0 0 {name=p38 lab=insb}
C {devices/iopin.sym} -400 1560 0 0 {name=p39 lab=vdd}
C {devices/iopin.sym} -400 1600 0 0 {name=p40 lab=vss}
T {Side p} 200 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 200 0 0 {name=M2 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l5 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 940 230 0 0 {name=l6 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 900 200 2 0 {name=l7 sig_type=std_logic lab=s1eb}
C {devices/lab_pin.sym} 940 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS alone: an NMOS half opened 0.3 ns after it and the kick settled at signal-dependent rates before the freeze} 980 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 200 0 0 {name=M4 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l13 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l14 sig_type=std_logic lab=csap}
C {devices/lab_pin.sym} 1940 200 2 0 {name=l15 sig_type=std_logic lab=pseb}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS alone: an NMOS half opened 0.3 ns after it and the kick settled at signal-dependent rates before the freeze} 2020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 200 0 0 {name=M5 W=5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l17 sig_type=std_logic lab=csap}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l18 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2460 200 2 0 {name=l19 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Ron 2.5 kohm at vcmi, ss_cold; no larger, for low injection} 2540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=M6 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l21 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l22 sig_type=std_logic lab=csap}
C {devices/lab_pin.sym} 2980 200 2 0 {name=l23 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {Ron 2.5 kohm at vcmi, ss_cold; no larger, for low injection} 3060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 200 0 0 {name=M7 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3540 170 0 0 {name=l25 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 3540 230 0 0 {name=l26 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 3500 200 2 0 {name=l27 sig_type=std_logic lab=s1l}
C {devices/lab_pin.sym} 3540 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 3580 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 200 0 0 {name=M8 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4060 170 0 0 {name=l29 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 4060 230 0 0 {name=l30 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 4020 200 2 0 {name=l31 sig_type=std_logic lab=s1lb}
C {devices/lab_pin.sym} 4060 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 4100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4560 200 0 0 {name=M9 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 170 0 0 {name=l33 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 4580 230 0 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4540 200 2 0 {name=l35 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 4580 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 4620 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 200 0 0 {name=M10 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5100 170 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5100 230 0 0 {name=l38 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 5060 200 2 0 {name=l39 sig_type=std_logic lab=srb}
C {devices/lab_pin.sym} 5100 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 5140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 200 0 0 {name=M11 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 170 0 0 {name=l41 sig_type=std_logic lab=cfbp}
C {devices/lab_pin.sym} 5620 230 0 0 {name=l42 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 5580 200 2 0 {name=l43 sig_type=std_logic lab=s1l}
C {devices/lab_pin.sym} 5620 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 5660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6120 200 0 0 {name=M12 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6140 170 0 0 {name=l45 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 6140 230 0 0 {name=l46 sig_type=std_logic lab=cfbp}
C {devices/lab_pin.sym} 6100 200 2 0 {name=l47 sig_type=std_logic lab=s1lb}
C {devices/lab_pin.sym} 6140 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 6180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 460 0 0 {name=M13 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l49 sig_type=std_logic lab=cfbp}
C {devices/lab_pin.sym} 420 490 0 0 {name=l50 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 460 2 0 {name=l51 sig_type=std_logic lab=cfo}
C {devices/lab_pin.sym} 420 460 0 0 {name=l52 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 460 0 0 {name=M14 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 430 0 0 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 490 0 0 {name=l54 sig_type=std_logic lab=cfbp}
C {devices/lab_pin.sym} 900 460 2 0 {name=l55 sig_type=std_logic lab=cfob}
C {devices/lab_pin.sym} 940 460 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 980 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 460 0 0 {name=M15 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l57 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l58 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1420 460 2 0 {name=l59 sig_type=std_logic lab=dacp}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l60 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 1500 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 460 0 0 {name=M16 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 430 0 0 {name=l61 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1980 490 0 0 {name=l62 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 1940 460 2 0 {name=l63 sig_type=std_logic lab=dacpb}
C {devices/lab_pin.sym} 1980 460 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 2020 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 460 0 0 {name=M17 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l65 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 2500 490 0 0 {name=l66 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2460 460 2 0 {name=l67 sig_type=std_logic lab=dacn}
C {devices/lab_pin.sym} 2500 460 0 0 {name=l68 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 2540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 460 0 0 {name=M18 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l69 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 3020 490 0 0 {name=l70 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 2980 460 2 0 {name=l71 sig_type=std_logic lab=dacnb}
C {devices/lab_pin.sym} 3020 460 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 3060 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 460 0 0 {name=M19 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3540 430 0 0 {name=l73 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 3540 490 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3500 460 2 0 {name=l75 sig_type=std_logic lab=dacz}
C {devices/lab_pin.sym} 3540 460 0 0 {name=l76 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 3580 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 460 0 0 {name=M20 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4060 430 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4060 490 0 0 {name=l78 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 4020 460 2 0 {name=l79 sig_type=std_logic lab=daczb}
C {devices/lab_pin.sym} 4060 460 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 4100 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4560 460 0 0 {name=M21 W=5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 430 0 0 {name=l81 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 4580 490 0 0 {name=l82 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 4540 460 2 0 {name=l83 sig_type=std_logic lab=ins}
C {devices/lab_pin.sym} 4580 460 0 0 {name=l84 sig_type=std_logic lab=vss}
T {comparator load only: Ron 2.5 kohm at ss_cold} 4620 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 460 0 0 {name=M22 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5100 430 0 0 {name=l85 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 5100 490 0 0 {name=l86 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 5060 460 2 0 {name=l87 sig_type=std_logic lab=insb}
C {devices/lab_pin.sym} 5100 460 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {comparator load only: Ron 2.5 kohm at ss_cold} 5140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 460 0 0 {name=M23 W=5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 430 0 0 {name=l89 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 5620 490 0 0 {name=l90 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5580 460 2 0 {name=l91 sig_type=std_logic lab=insb}
C {devices/lab_pin.sym} 5620 460 0 0 {name=l92 sig_type=std_logic lab=vss}
T {comparator load only: Ron 2.5 kohm at ss_cold} 5660 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6120 460 0 0 {name=M24 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6140 430 0 0 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 6140 490 0 0 {name=l94 sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} 6100 460 2 0 {name=l95 sig_type=std_logic lab=ins}
C {devices/lab_pin.sym} 6140 460 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {comparator load only: Ron 2.5 kohm at ss_cold} 6180 410 0 0 0.2 0.2 {}
T {Side n} 200 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 720 0 0 {name=M26 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 690 0 0 {name=l101 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 940 750 0 0 {name=l102 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 900 720 2 0 {name=l103 sig_type=std_logic lab=s1eb}
C {devices/lab_pin.sym} 940 720 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {PMOS alone: an NMOS half opened 0.3 ns after it and the kick settled at signal-dependent rates before the freeze} 980 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 720 0 0 {name=M28 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 690 0 0 {name=l109 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l110 sig_type=std_logic lab=csan}
C {devices/lab_pin.sym} 1940 720 2 0 {name=l111 sig_type=std_logic lab=pseb}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {PMOS alone: an NMOS half opened 0.3 ns after it and the kick settled at signal-dependent rates before the freeze} 2020 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 720 0 0 {name=M29 W=5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 690 0 0 {name=l113 sig_type=std_logic lab=csan}
C {devices/lab_pin.sym} 2500 750 0 0 {name=l114 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2460 720 2 0 {name=l115 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l116 sig_type=std_logic lab=vss}
T {Ron 2.5 kohm at vcmi, ss_cold; no larger, for low injection} 2540 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 720 0 0 {name=M30 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 690 0 0 {name=l117 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 3020 750 0 0 {name=l118 sig_type=std_logic lab=csan}
C {devices/lab_pin.sym} 2980 720 2 0 {name=l119 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 3020 720 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {Ron 2.5 kohm at vcmi, ss_cold; no larger, for low injection} 3060 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 720 0 0 {name=M31 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3540 690 0 0 {name=l121 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 3540 750 0 0 {name=l122 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 3500 720 2 0 {name=l123 sig_type=std_logic lab=s1l}
C {devices/lab_pin.sym} 3540 720 0 0 {name=l124 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 3580 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 720 0 0 {name=M32 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4060 690 0 0 {name=l125 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 4060 750 0 0 {name=l126 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 4020 720 2 0 {name=l127 sig_type=std_logic lab=s1lb}
C {devices/lab_pin.sym} 4060 720 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 4100 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4560 720 0 0 {name=M33 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 690 0 0 {name=l129 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 4580 750 0 0 {name=l130 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4540 720 2 0 {name=l131 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 4580 720 0 0 {name=l132 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 4620 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 720 0 0 {name=M34 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5100 690 0 0 {name=l133 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5100 750 0 0 {name=l134 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 5060 720 2 0 {name=l135 sig_type=std_logic lab=srb}
C {devices/lab_pin.sym} 5100 720 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 5140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 720 0 0 {name=M35 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 690 0 0 {name=l137 sig_type=std_logic lab=cfbn}
C {devices/lab_pin.sym} 5620 750 0 0 {name=l138 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 5580 720 2 0 {name=l139 sig_type=std_logic lab=s1l}
C {devices/lab_pin.sym} 5620 720 0 0 {name=l140 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 5660 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6120 720 0 0 {name=M36 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6140 690 0 0 {name=l141 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 6140 750 0 0 {name=l142 sig_type=std_logic lab=cfbn}
C {devices/lab_pin.sym} 6100 720 2 0 {name=l143 sig_type=std_logic lab=s1lb}
C {devices/lab_pin.sym} 6140 720 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 6180 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 980 0 0 {name=M37 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 950 0 0 {name=l145 sig_type=std_logic lab=cfbn}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l146 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 980 2 0 {name=l147 sig_type=std_logic lab=cfo}
C {devices/lab_pin.sym} 420 980 0 0 {name=l148 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 460 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 980 0 0 {name=M38 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 950 0 0 {name=l149 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 1010 0 0 {name=l150 sig_type=std_logic lab=cfbn}
C {devices/lab_pin.sym} 900 980 2 0 {name=l151 sig_type=std_logic lab=cfob}
C {devices/lab_pin.sym} 940 980 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 980 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 980 0 0 {name=M39 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 950 0 0 {name=l153 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 1460 1010 0 0 {name=l154 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1420 980 2 0 {name=l155 sig_type=std_logic lab=dacp}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l156 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 1500 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 980 0 0 {name=M40 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 950 0 0 {name=l157 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1980 1010 0 0 {name=l158 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 1940 980 2 0 {name=l159 sig_type=std_logic lab=dacpb}
C {devices/lab_pin.sym} 1980 980 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 2020 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 980 0 0 {name=M41 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 950 0 0 {name=l161 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 2500 1010 0 0 {name=l162 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2460 980 2 0 {name=l163 sig_type=std_logic lab=dacn}
C {devices/lab_pin.sym} 2500 980 0 0 {name=l164 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 2540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 980 0 0 {name=M42 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 950 0 0 {name=l165 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 3020 1010 0 0 {name=l166 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 2980 980 2 0 {name=l167 sig_type=std_logic lab=dacnb}
C {devices/lab_pin.sym} 3020 980 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 3060 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 980 0 0 {name=M43 W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3540 950 0 0 {name=l169 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 3540 1010 0 0 {name=l170 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3500 980 2 0 {name=l171 sig_type=std_logic lab=dacz}
C {devices/lab_pin.sym} 3540 980 0 0 {name=l172 sig_type=std_logic lab=vss}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 3580 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 980 0 0 {name=M44 W=12 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4060 950 0 0 {name=l173 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4060 1010 0 0 {name=l174 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 4020 980 2 0 {name=l175 sig_type=std_logic lab=daczb}
C {devices/lab_pin.sym} 4060 980 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {LVT: Ron x 1 pF 2 ns over 0.3-1.3 V at ss_cold} 4100 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4560 980 0 0 {name=M45 W=5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 950 0 0 {name=l177 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 4580 1010 0 0 {name=l178 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 4540 980 2 0 {name=l179 sig_type=std_logic lab=ins}
C {devices/lab_pin.sym} 4580 980 0 0 {name=l180 sig_type=std_logic lab=vss}
T {comparator load only: Ron 2.5 kohm at ss_cold} 4620 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 980 0 0 {name=M46 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5100 950 0 0 {name=l181 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 5100 1010 0 0 {name=l182 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 5060 980 2 0 {name=l183 sig_type=std_logic lab=insb}
C {devices/lab_pin.sym} 5100 980 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {comparator load only: Ron 2.5 kohm at ss_cold} 5140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 980 0 0 {name=M47 W=5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 950 0 0 {name=l185 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 5620 1010 0 0 {name=l186 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5580 980 2 0 {name=l187 sig_type=std_logic lab=insb}
C {devices/lab_pin.sym} 5620 980 0 0 {name=l188 sig_type=std_logic lab=vss}
T {comparator load only: Ron 2.5 kohm at ss_cold} 5660 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6120 980 0 0 {name=M48 W=10 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6140 950 0 0 {name=l189 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 6140 1010 0 0 {name=l190 sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} 6100 980 2 0 {name=l191 sig_type=std_logic lab=ins}
C {devices/lab_pin.sym} 6140 980 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {comparator load only: Ron 2.5 kohm at ss_cold} 6180 930 0 0 0.2 0.2 {}

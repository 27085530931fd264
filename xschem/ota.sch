v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} 0 -200 0 0 0.6 0.6 {}
T {Polarity: outp - outn = +A (inp - inn).} 0 -120 0 0 0.3 0.3 {}
T {A higher cmc cuts the PMOS load current, so cmc must rise with the output common mode.} 0 -90 0 0 0.3 0.3 {}
T {The second stage shares the tail M29 so that its current does not hang on the level of o1p and o1n.} 0 -60 0 0 0.3 0.3 {}
T {The first-stage CM loop holds o1p and o1n at vbo, which leaves 0.1 to 0.2 V on tail2 over the corners.} 0 -30 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 140 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 180 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 220 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 260 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -300 300 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} -300 340 0 0 {name=p7 lab=rstb}
C {devices/ipin.sym} -300 380 0 0 {name=p8 lab=vcm}
C {devices/ipin.sym} -300 420 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -300 460 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} -300 500 0 0 {name=p11 lab=vbnc}
C {devices/ipin.sym} -300 540 0 0 {name=p12 lab=vbpc}
C {devices/ipin.sym} -300 580 0 0 {name=p13 lab=vbo}
C {devices/iopin.sym} -300 620 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -300 660 0 0 {name=p15 lab=vss}
T {Input pair and tail} 140 -10 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {weak inversion, most gm per uA} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M2 W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 680 100 0 1 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 130 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {weak inversion, most gm per uA} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=M0 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {4 nmos units, 40 uA} 1260 140 0 0 0.2 0.2 {}
T {Folding sources} 140 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 350 0 0 {name=M3 W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 380 0 0 {name=l13 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 180 350 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 320 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 350 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2 pmos units, 20 uA fixed} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 350 0 0 {name=M4 W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 380 0 0 {name=l17 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 680 350 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 320 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 350 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2 pmos units, 20 uA fixed} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 350 0 0 {name=M27 W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l21 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l22 sig_type=std_logic lab=pcm}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {1.5x M19, 15 uA at balance} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=M28 W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 380 0 0 {name=l25 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l26 sig_type=std_logic lab=pcm}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1.5x M19, 15 uA at balance} 1760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 350 0 0 {name=M5 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l29 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 2180 350 0 1 {name=l30 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l31 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {long for output resistance} 2260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 350 0 0 {name=M6 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l33 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 2680 350 0 1 {name=l34 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2720 320 0 0 {name=l35 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 2720 350 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {long for output resistance} 2760 390 0 0 0.2 0.2 {}
T {NMOS cascoded sinks} 140 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M7 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l37 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 180 600 0 1 {name=l38 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 220 630 0 0 {name=l39 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 220 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {gm ro about 60} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M8 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l41 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 680 600 0 1 {name=l42 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 720 630 0 0 {name=l43 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 720 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {gm ro about 60} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M9 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l45 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {2 nmos units, 20 uA} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 600 0 0 {name=M10 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l49 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 1680 600 0 1 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {2 nmos units, 20 uA} 1760 640 0 0 0.2 0.2 {}
T {First-stage CM loop} 140 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 850 0 0 {name=M13 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 0 {name=l53 sig_type=std_logic lab=ddap}
C {devices/lab_pin.sym} 180 850 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 880 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 850 0 0 {name=l56 sig_type=std_logic lab=vss}
T {1 nmos unit, 10 uA} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 850 0 0 {name=M14 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 820 0 0 {name=l57 sig_type=std_logic lab=ddan}
C {devices/lab_pin.sym} 680 850 0 1 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 880 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 850 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1 nmos unit, 10 uA} 760 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 850 0 0 {name=M15 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 850 0 1 {name=l62 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l63 sig_type=std_logic lab=ddap}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l64 sig_type=std_logic lab=vss}
T {same as M16, offset moves tail2 only} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 850 0 0 {name=M16 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 820 0 0 {name=l65 sig_type=std_logic lab=pcm}
C {devices/lab_pin.sym} 1680 850 0 1 {name=l66 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 1720 880 0 0 {name=l67 sig_type=std_logic lab=ddap}
C {devices/lab_pin.sym} 1720 850 0 0 {name=l68 sig_type=std_logic lab=vss}
T {weak inversion, gm per uA} 1760 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 850 0 0 {name=M17 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 820 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 850 0 1 {name=l70 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l71 sig_type=std_logic lab=ddan}
C {devices/lab_pin.sym} 2220 850 0 0 {name=l72 sig_type=std_logic lab=vss}
T {same as M18, offset moves tail2 only} 2260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 850 0 0 {name=M18 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 820 0 0 {name=l73 sig_type=std_logic lab=pcm}
C {devices/lab_pin.sym} 2680 850 0 1 {name=l74 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 2720 880 0 0 {name=l75 sig_type=std_logic lab=ddan}
C {devices/lab_pin.sym} 2720 850 0 0 {name=l76 sig_type=std_logic lab=vss}
T {weak inversion, gm per uA} 2760 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=M19 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l77 sig_type=std_logic lab=pcm}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l78 sig_type=std_logic lab=pcm}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {1 pmos unit, 10 uA at balance} 260 1140 0 0 0.2 0.2 {}
T {Second stage} 140 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1350 0 0 {name=M11 W=100 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l81 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 1350 0 1 {name=l82 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l83 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l84 sig_type=std_logic lab=vss}
T {weak inversion, gm for p2} 260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1350 0 0 {name=M12 W=100 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l85 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 680 1350 0 1 {name=l86 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 720 1380 0 0 {name=l87 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l88 sig_type=std_logic lab=vss}
T {weak inversion, gm for p2} 760 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1350 0 0 {name=M29 W=220 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l89 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1180 1350 0 1 {name=l90 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l92 sig_type=std_logic lab=vss}
T {22 nmos units, 200 uA at its low vds} 1260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1350 0 0 {name=M20 W=128 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1380 0 0 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1680 1350 0 1 {name=l94 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1720 1320 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1350 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {8 pmos units, cmc near vbp at balance} 1760 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1350 0 0 {name=M21 W=128 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1380 0 0 {name=l97 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2180 1350 0 1 {name=l98 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 2220 1320 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1350 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {8 pmos units, cmc near vbp at balance} 2260 1390 0 0 0.2 0.2 {}
T {Miller compensation} 140 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=R1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l101 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l102 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 180 1600 0 1 {name=l103 sig_type=std_logic lab=vss}
T {1.7 kohm, zero above the crossover} 260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1600 0 0 {name=R2 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l104 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 700 1630 0 0 {name=l105 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l106 sig_type=std_logic lab=vss}
T {1.7 kohm, zero above the crossover} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=C1 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l107 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l108 sig_type=std_logic lab=outp}
T {0.8 pF, GBW near 48 MHz} 1260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1600 0 0 {name=C2 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l109 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1700 1630 0 0 {name=l110 sig_type=std_logic lab=outn}
T {0.8 pF, GBW near 48 MHz} 1760 1640 0 0 0.2 0.2 {}
T {Reset switches} 140 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1850 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l111 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 180 1850 0 1 {name=l112 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 220 1880 0 0 {name=l113 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l114 sig_type=std_logic lab=vss}
T {small, reset only} 260 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1850 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1820 0 0 {name=l115 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 680 1850 0 1 {name=l116 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 720 1880 0 0 {name=l117 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 720 1850 0 0 {name=l118 sig_type=std_logic lab=vss}
T {small, reset only} 760 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1850 0 0 {name=M24 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1880 0 0 {name=l119 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 1850 0 1 {name=l120 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l121 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {small, reset only} 1260 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1850 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1820 0 0 {name=l123 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1680 1850 0 1 {name=l124 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1720 1880 0 0 {name=l125 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 1850 0 0 {name=l126 sig_type=std_logic lab=vss}
T {small, reset only} 1760 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1850 0 0 {name=M26 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1880 0 0 {name=l127 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2180 1850 0 1 {name=l128 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2220 1820 0 0 {name=l129 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 1850 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {small, reset only} 2260 1890 0 0 0.2 0.2 {}

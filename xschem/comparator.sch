v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor StrongARM comparator} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=trk}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=trkb}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=clk}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=q}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=qb}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=vss}
T {bottom-plate timing} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {first delay stage, drives about 100 fF of switch gates} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {half of M1 for equal edges} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l21 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {second delay stage, same load as M1} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l25 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 280 100 0 0 {name=l26 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 320 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half of M3 for equal edges} 360 80 0 0 0.2 0.2 {}
T {sampling network, positive side} 0 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {LVT minimum: about 30 k at 0.8 V and ss_cold, least injection} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 400 0 0 {name=M12 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 430 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 230 400 0 0 {name=l34 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 270 370 0 1 {name=l35 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 270 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {LVT minimum length, pairs the NMOS injection} 310 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 450 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l37 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 480 0 0 {name=l38 sig_type=std_logic lab=bp}
T {about 100 fF: OTA load against top-plate attenuation} 560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {LVT: Ron C near 1 ns from 0.3 to 1.3 V at ss_cold} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 600 0 0 {name=M14 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 630 0 1 {name=l43 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 230 600 0 0 {name=l44 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 270 570 0 1 {name=l45 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 270 600 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {LVT, carries the upper half of the input range} 310 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=M15 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l47 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -20 750 0 0 {name=l48 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l49 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 750 0 1 {name=l50 sig_type=std_logic lab=vss}
T {low Ron holds the bottom plate through the strobe kick} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 750 0 0 {name=M16 W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 780 0 1 {name=l51 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 230 750 0 0 {name=l52 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 270 720 0 1 {name=l53 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 270 750 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {LVT: at 0.7 to 0.9 V and ss_cold both devices are needed} 310 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 750 0 0 {name=M17 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 1 {name=l55 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 880 750 0 0 {name=l56 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 920 780 0 1 {name=l57 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 920 750 0 1 {name=l58 sig_type=std_logic lab=vss}
T {dummy of M15, gives the tap back its channel charge} 960 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 750 0 0 {name=M18 W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1170 780 0 1 {name=l59 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1130 750 0 0 {name=l60 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 1170 720 0 1 {name=l61 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1170 750 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {dummy of M16, same size} 1210 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 450 0 0 {name=C7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l63 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l64 sig_type=std_logic lab=clk}
T {about 9 fF from clk cancels the tail-edge kick} 1460 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 700 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 500 670 0 0 {name=l65 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 730 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire-load estimate, latch input} 560 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 850 0 0 {name=C5 m=1 value=10f}
C {devices/lab_pin.sym} 500 820 0 0 {name=l67 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 500 880 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire-load estimate, input net} 560 830 0 0 0.2 0.2 {}
T {sampling network, negative side} 1700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 400 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l70 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l71 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {LVT minimum: about 30 k at 0.8 V and ss_cold, least injection} 1760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 400 0 0 {name=M22 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 430 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l74 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1970 370 0 1 {name=l75 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1970 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {LVT minimum length, pairs the NMOS injection} 2010 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 450 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 420 0 0 {name=l77 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l78 sig_type=std_logic lab=bn}
T {about 100 fF: OTA load against top-plate attenuation} 2260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 600 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l79 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l80 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l81 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l82 sig_type=std_logic lab=vss}
T {LVT: Ron C near 1 ns from 0.3 to 1.3 V at ss_cold} 1760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 600 0 0 {name=M24 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 630 0 1 {name=l83 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1930 600 0 0 {name=l84 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 1970 570 0 1 {name=l85 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1970 600 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {LVT, carries the upper half of the input range} 2010 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 750 0 0 {name=M25 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l87 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l88 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l89 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l90 sig_type=std_logic lab=vss}
T {low Ron holds the bottom plate through the strobe kick} 1760 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 750 0 0 {name=M26 W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 780 0 1 {name=l91 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1930 750 0 0 {name=l92 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 1970 720 0 1 {name=l93 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1970 750 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {LVT: at 0.7 to 0.9 V and ss_cold both devices are needed} 2010 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 750 0 0 {name=M27 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 720 0 1 {name=l95 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 2580 750 0 0 {name=l96 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 2620 780 0 1 {name=l97 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 2620 750 0 1 {name=l98 sig_type=std_logic lab=vss}
T {dummy of M25, gives the tap back its channel charge} 2660 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 750 0 0 {name=M28 W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2870 780 0 1 {name=l99 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 2830 750 0 0 {name=l100 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 2870 720 0 1 {name=l101 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 2870 750 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {dummy of M26, same size} 2910 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 450 0 0 {name=C8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 420 0 0 {name=l103 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3100 480 0 0 {name=l104 sig_type=std_logic lab=clk}
T {about 9 fF from clk cancels the tail-edge kick} 3160 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 700 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l105 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l106 sig_type=std_logic lab=vss}
T {wire-load estimate, latch input} 2260 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 850 0 0 {name=C6 m=1 value=10f}
C {devices/lab_pin.sym} 2200 820 0 0 {name=l107 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2200 880 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire-load estimate, input net} 2260 830 0 0 0.2 0.2 {}
T {StrongARM latch} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l109 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l110 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {weak tail slows the kick, still 1 ns to decide at ss_cold} 360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1450 0 0 {name=M32 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l113 sig_type=std_logic lab=dset}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l114 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l115 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l116 sig_type=std_logic lab=vss}
T {LVT for 0.8 V gates at ss_cold, 3 um2 for offset} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1450 0 0 {name=M33 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1420 0 1 {name=l117 sig_type=std_logic lab=dreset}
C {devices/lab_pin.sym} 580 1450 0 0 {name=l118 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 620 1480 0 1 {name=l119 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 1450 0 1 {name=l120 sig_type=std_logic lab=vss}
T {matched to M32} 660 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M34 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l121 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l123 sig_type=std_logic lab=dset}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l124 sig_type=std_logic lab=vss}
T {latch NMOS, 0.6 um2 so its mismatch stays behind the pair gain} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M35 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l125 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l126 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l127 sig_type=std_logic lab=dreset}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {matched to M34} 660 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M36 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l129 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l130 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {latch PMOS, 0.6 um2 like the NMOS} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M37 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l133 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l134 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {matched to M36} 660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l137 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l138 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {precharge, minimum for little load} 360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l141 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l142 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {precharge, minimum for little load} 960 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1350 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l145 sig_type=std_logic lab=dset}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l146 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {precharge, clears memory of the last decision} 360 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1350 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1380 0 1 {name=l149 sig_type=std_logic lab=dreset}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l150 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {precharge, clears memory of the last decision} 960 1330 0 0 0.2 0.2 {}
T {SR latch} 0 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l153 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l154 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {minimum buffer, latch load independent of the held state} 60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l157 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l158 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l160 sig_type=std_logic lab=vss}
T {minimum inverter} 60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=M53 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l161 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l162 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {matched to M51} 660 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l165 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l166 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l168 sig_type=std_logic lab=vss}
T {minimum inverter} 660 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M55 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l169 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l170 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {series pair sized for 20 fF of load} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=M56 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l173 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l174 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l175 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {series pair sized for 20 fF of load} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l177 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 2450 0 0 {name=l178 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l180 sig_type=std_logic lab=vss}
T {NOR for 20 fF of load in under 1 ns} 60 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 2450 0 0 {name=M58 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2420 0 1 {name=l181 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 230 2450 0 0 {name=l182 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 270 2480 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 2450 0 1 {name=l184 sig_type=std_logic lab=vss}
T {NOR for 20 fF of load} 310 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=M59 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l185 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l186 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {series pair sized for 20 fF of load} 660 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2300 0 0 {name=M60 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2330 0 1 {name=l189 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l190 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l191 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 620 2300 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {series pair sized for 20 fF of load} 660 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2450 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2420 0 1 {name=l193 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 2450 0 0 {name=l194 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 620 2480 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2450 0 1 {name=l196 sig_type=std_logic lab=vss}
T {NOR for 20 fF of load in under 1 ns} 660 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 2450 0 0 {name=M62 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 2420 0 1 {name=l197 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 830 2450 0 0 {name=l198 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 870 2480 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 2450 0 1 {name=l200 sig_type=std_logic lab=vss}
T {NOR for 20 fF of load} 910 2430 0 0 0.2 0.2 {}

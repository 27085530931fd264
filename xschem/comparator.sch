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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {delays the bottom plates past the top-plate opening} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum inverter} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l21 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum inverter} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l25 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 280 100 0 0 {name=l26 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 320 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum inverter} 360 80 0 0 0.2 0.2 {}
T {sampling network, positive side} 0 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum: top plate sits at vcm, injection only as mismatch} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 430 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 230 400 0 0 {name=l34 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 270 370 0 1 {name=l35 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 270 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum, pairs the NMOS injection} 310 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 450 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l37 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 480 0 0 {name=l38 sig_type=std_logic lab=bp}
T {about 100 fF: OTA load against top-plate attenuation} 560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Ron C well under 1 ns in 125 ns of tracking} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 630 0 1 {name=l43 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 230 600 0 0 {name=l44 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 270 570 0 1 {name=l45 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 270 600 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {2x NMOS for the 1.3 V end of the input range} 310 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l47 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -20 750 0 0 {name=l48 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l49 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 750 0 1 {name=l50 sig_type=std_logic lab=vss}
T {small: tap kick stays within a few ns} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 750 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 780 0 1 {name=l51 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 230 750 0 0 {name=l52 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 270 720 0 1 {name=l53 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 270 750 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {2x NMOS, taps at 0.7 and 0.9 V} 310 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 700 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 500 670 0 0 {name=l55 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 730 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire-load estimate, latch input} 560 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 850 0 0 {name=C5 m=1 value=10f}
C {devices/lab_pin.sym} 500 820 0 0 {name=l57 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 500 880 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire-load estimate, input net} 560 830 0 0 0.2 0.2 {}
T {sampling network, negative side} 700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 680 400 0 0 {name=l60 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 720 430 0 1 {name=l61 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 720 400 0 1 {name=l62 sig_type=std_logic lab=vss}
T {minimum: top plate sits at vcm, injection only as mismatch} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 400 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 430 0 1 {name=l63 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 930 400 0 0 {name=l64 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 970 370 0 1 {name=l65 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 970 400 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {minimum, pairs the NMOS injection} 1010 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l67 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l68 sig_type=std_logic lab=bn}
T {about 100 fF: OTA load against top-plate attenuation} 1260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l69 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 680 600 0 0 {name=l70 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 720 630 0 1 {name=l71 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 720 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {Ron C well under 1 ns in 125 ns of tracking} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 600 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 630 0 1 {name=l73 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 930 600 0 0 {name=l74 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 970 570 0 1 {name=l75 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 970 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2x NMOS for the 1.3 V end of the input range} 1010 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 1 {name=l77 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 680 750 0 0 {name=l78 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 720 780 0 1 {name=l79 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 720 750 0 1 {name=l80 sig_type=std_logic lab=vss}
T {small: tap kick stays within a few ns} 760 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 750 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 780 0 1 {name=l81 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 930 750 0 0 {name=l82 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 970 720 0 1 {name=l83 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 970 750 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {2x NMOS, taps at 0.7 and 0.9 V} 1010 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 700 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l85 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire-load estimate, latch input} 1260 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 850 0 0 {name=C6 m=1 value=10f}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l87 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire-load estimate, input net} 1260 830 0 0 0.2 0.2 {}
T {StrongARM latch} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l89 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l90 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {fast tail: integration over about 1 ns} 360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1450 0 0 {name=M32 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l93 sig_type=std_logic lab=dset}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l94 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l95 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l96 sig_type=std_logic lab=vss}
T {LVT with 0.8 V gates at ss_cold; area for 4 mV sigma} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1450 0 0 {name=M33 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1420 0 1 {name=l97 sig_type=std_logic lab=dreset}
C {devices/lab_pin.sym} 580 1450 0 0 {name=l98 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 620 1480 0 1 {name=l99 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 1450 0 1 {name=l100 sig_type=std_logic lab=vss}
T {matched to M32} 660 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l101 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l102 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l103 sig_type=std_logic lab=dset}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l104 sig_type=std_logic lab=vss}
T {latch NMOS, offset divided by pair gain} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l105 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l106 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l107 sig_type=std_logic lab=dreset}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l108 sig_type=std_logic lab=vss}
T {matched to M34} 660 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l109 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l110 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {latch PMOS, offset divided by pair gain} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l113 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l114 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {matched to M36} 660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l117 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l118 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {precharge, minimum for little load} 360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l121 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l122 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {precharge, minimum for little load} 960 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1350 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l125 sig_type=std_logic lab=dset}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l126 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {precharge, clears memory of the last decision} 360 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1350 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1380 0 1 {name=l129 sig_type=std_logic lab=dreset}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l130 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {precharge, clears memory of the last decision} 960 1330 0 0 0.2 0.2 {}
T {SR latch} 0 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M51 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l133 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l134 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {NAND for 20 fF of load in well under 1 ns} 60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1900 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1930 0 1 {name=l137 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 230 1900 0 0 {name=l138 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 270 1870 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 1900 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {NAND for 20 fF of load} 310 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2050 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l141 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l142 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l143 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l144 sig_type=std_logic lab=vss}
T {NAND for 20 fF of load} 60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=M54 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l145 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l146 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l148 sig_type=std_logic lab=vss}
T {NAND for 20 fF of load} 60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=M55 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l149 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l150 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {matched to M51 for equal latch loads} 660 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 1900 0 0 {name=M56 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 1930 0 1 {name=l153 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 830 1900 0 0 {name=l154 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 870 1870 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 870 1900 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {NAND for 20 fF of load} 910 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2050 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2020 0 1 {name=l157 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 2050 0 0 {name=l158 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l159 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l160 sig_type=std_logic lab=vss}
T {matched to M53} 660 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2150 0 0 {name=M58 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2120 0 1 {name=l161 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 580 2150 0 0 {name=l162 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 2180 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2150 0 1 {name=l164 sig_type=std_logic lab=vss}
T {NAND for 20 fF of load} 660 2130 0 0 0.2 0.2 {}

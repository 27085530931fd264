v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=vrefp}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=vrefn}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=t38}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=t58}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R1 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l6 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 0 730 0 0 {name=l7 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} -20 700 0 0 {name=l8 sig_type=std_logic lab=vss}
T {8 equal 6 k units: 15 to 19 uA, 11 k seen at a tap} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R2 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l9 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 0 630 0 0 {name=l10 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l11 sig_type=std_logic lab=vss}
T {same unit as R1 for tap ratio matching} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R3 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l12 sig_type=std_logic lab=t38}
C {devices/lab_pin.sym} 0 530 0 0 {name=l13 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l14 sig_type=std_logic lab=vss}
T {same unit as R1 for tap ratio matching} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R4 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l15 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 0 430 0 0 {name=l16 sig_type=std_logic lab=t38}
C {devices/lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=vss}
T {same unit as R1 for tap ratio matching} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R5 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l18 sig_type=std_logic lab=t58}
C {devices/lab_pin.sym} 0 330 0 0 {name=l19 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {same unit as R1 for tap ratio matching} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R6 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l21 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 0 230 0 0 {name=l22 sig_type=std_logic lab=t58}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {same unit as R1 for tap ratio matching} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R7 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l24 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 0 130 0 0 {name=l25 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=vss}
T {same unit as R1 for tap ratio matching} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R8 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l27 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l28 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} -20 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {same unit as R1 for tap ratio matching} 60 -20 0 0 0.2 0.2 {}
T {tap decoupling} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l30 sig_type=std_logic lab=t38}
C {devices/lab_pin.sym} 400 130 0 0 {name=l31 sig_type=std_logic lab=vss}
T {3.6 pF a tap absorbs the strobe kick of both comparators} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l32 sig_type=std_logic lab=t38}
C {devices/lab_pin.sym} 700 130 0 0 {name=l33 sig_type=std_logic lab=vss}
T {second half, 30 um square units} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l34 sig_type=std_logic lab=t58}
C {devices/lab_pin.sym} 400 430 0 0 {name=l35 sig_type=std_logic lab=vss}
T {3.6 pF a tap absorbs the strobe kick of both comparators} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=l36 sig_type=std_logic lab=t58}
C {devices/lab_pin.sym} 700 430 0 0 {name=l37 sig_type=std_logic lab=vss}
T {second half, 30 um square units} 760 380 0 0 0.2 0.2 {}

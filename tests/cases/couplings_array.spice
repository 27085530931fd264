* Coupling check, a small extracted array

.subckt caparray vgp vgn csap csan csbp csbn cfbp cfbn vss
X0 vgp cfbp sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X1 csap csbp sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X2 vgn cfbn sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X3 csan csbn sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
C0 vgp csbp 0.012f
C1 csbp vgp 0.020f
C2 vgp csbp 3e-18
C3 vgn csbn 0.1f
C4 csbn vgp 0.0047f
C5 vgp cfbp 0.423f
C6 vgn VSUBS 0.11f **FLOATING
C7 csap
+ csbp 0.5f
.ends

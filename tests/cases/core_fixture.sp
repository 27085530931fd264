* Two-pole MDAC core fixture for the core bench

.subckt core_fixture vgp vgn csap csan csbp csbn cfbp cfbn outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 brst brstb rst rstb c1 c1b c2 c2b
+ vcm vcmi vbn vbp vbnc vbpc vbo vdd vss
+ gain=1e4 pole1=2k pole2=30meg sense=1 capacitor=1p cm_gain=10 cm_level=1.0 rout=1k

* hold Cs and Cf of each side
ccsp csap csbp {capacitor}
ccsn csan csbn {capacitor}
ccfp vgp cfbp {capacitor}
ccfn vgn cfbn {capacitor}

* form the differential poles, vgn on the non-inverting side as in the core
bfirst vss first i = sense*gain*(v(vgn) - v(vgp))/1k
rfirst first vss 1k
cfirst first vss {1/(6.283185307*pole1*1k)}
bsecond vss second i = v(first)/1k
rsecond second vss 1k
csecond second vss {1/(6.283185307*pole2*1k)}

* set the output common mode from the control node, which only the bench reaches at DC
ccontrol cmc vss 0.5p
boutp drivep vss v = v(vcm) - cm_gain*(v(cmc) - cm_level) + 0.5*v(second)
boutn driven vss v = v(vcm) - cm_gain*(v(cmc) - cm_level) - 0.5*v(second)
routp drivep outp {rout}
routn driven outn {rout}
.ends

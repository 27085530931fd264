* Fixed bias fixture for the stability bench

.subckt stability_bias ibias vcmi vbn vbp vbnc vbpc vbo vdd vss

* sink the bench current
rload ibias vss 50k

* hold every bias net at a fixed voltage
vinput vcmi vss 0.75
vn vbn vss 0.6
vp vbp vss 1.2
vnc vbnc vss 0.9
vpc vbpc vss 0.9
vo vbo vss 0.6
.ends

* Two-pole amplifier fixture for the stability bench

.subckt stability_ota inp inn outp outn cmc rst rstb vcm vbn vbp vbnc vbpc vbo vdd vss
+ gain=1e4 pole1=5k pole2=50meg sense=1 cm_gain=10 cm_pole=100k cm_level=1.0 cmc_load=0.5p rout=1k supply=250u

* draw a fixed supply current
isupply vdd vss {supply}

* form the differential poles
bfirst vss first i = sense*gain*(v(inp) - v(inn))/1k
rfirst first vss 1k
cfirst first vss {1/(6.283185307*pole1*1k)}
bsecond vss second i = v(first)/1k
rsecond second vss 1k
csecond second vss {1/(6.283185307*pole2*1k)}

* form the common-mode response to cmc
bcommon vss common i = -cm_gain*(v(cmc) - cm_level)/1k
rcommon common vss 1k
ccommon common vss {1/(6.283185307*cm_pole*1k)}
cinput cmc vss {cmc_load}

* give the bench's wire loads their internal nodes, tied down so that they float nowhere
ro1p o1p vss 1k
ro1n o1n vss 1k
rzp zp vss 1k
rzn zn vss 1k

* drive both outputs about vcm through the output resistance
boutp drivep vss v = v(vcm) + v(common) + 0.5*v(second)
boutn driven vss v = v(vcm) + v(common) - 0.5*v(second)
routp drivep outp {rout}
routn driven outn {rout}
.ends

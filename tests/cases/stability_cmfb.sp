* Common-mode feedback fixture for the stability bench

.subckt stability_cmfb outp outn vcm cmc c1 c1b c2 c2b rst rstb vbp vdd vss
+ gain=10 pole=20meg level=0.93 rout=10k

* sense the output common mode
bsense vss sense i = gain*((v(outp) + v(outn))/2 - v(vcm))/1k
rsense sense vss 1k
csense sense vss {1/(6.283185307*pole*1k)}

* drive cmc up when the outputs sit high
bcmc drive vss v = level + v(sense)
rcmc drive cmc {rout}
.ends

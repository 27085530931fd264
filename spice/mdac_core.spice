* MDAC core

.subckt mdac_core vgp vgn csap csan csbp csbn cfbp cfbn outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 brst brstb rst rstb c1 c1b c2 c2b
+ vcm vcmi vbn vbp vbnc vbpc vbo vdd vss

* Capacitor array with the trim on Cs, bridges reset with the freeze
xarray vgp vgn csap csan csbp csbn cfbp cfbn trim0 trim1 trim2 trim3 trim4 trim5
+ brst brstb vcmi vcm vdd vss caparray

* Amplifier, side p summing node on the inverting input
xota vgn vgp outp outn cmc rst rstb vcm vbn vbp vbnc vbpc vbo vdd vss ota

* Common-mode feedback
xcmfb outp outn vcm cmc c1 c1b c2 c2b rst rstb vbp vdd vss cmfb

.ends mdac_core

* Converter analog section

.subckt adc_analog vinp vinn vrefp vrefn vcm ibias clk amp samp s1 trk strobe
+ dtop dbot qtop qbot trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* Bias and references
xbias ibias vcmi vbn vbp vbnc vbpc vbo vdd vss bias
xladder vrefp vrefn t38 t58 vss ladder

* MDAC core
xcore vgp vgn csap csan csbp csbn cfbp cfbn outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 brst brstb rst rstb c1 c1b c2 c2b
+ vcm vcmi vbn vbp vbnc vbpc vbo vdd vss mdac_core

* Sampling and MDAC switches
xswitch vinp vinn vrefp vrefn vcm vcmi vgp vgn csap csan csbp csbn cfbp cfbn
+ outp outn cmpp cmpn
+ s1e s1eb pse pseb pa pab s1l s1lb sr srb cfo cfob dacp dacpb dacn dacnb dacz daczb ins insb
+ vdd vss switches

* Phases and drivers
xphase clk amp samp s1 trk strobe dtop dbot
+ pse pseb s1e s1eb s1l s1lb sr srb pa pab dacp dacpb dacn dacnb dacz daczb cfo cfob ins insb
+ rst rstb brst brstb c1 c1b c2 c2b trkc trkcb clkc clkcb
+ vdd vss phasegen

* Comparators at +vref/4 and -vref/4
xtop cmpp cmpn t58 t38 vcm trkc trkcb clkc qtop qtopb vdd vss comparator
xbottom cmpp cmpn t38 t58 vcm trkc trkcb clkc qbot qbotb vdd vss comparator

.ends adc_analog

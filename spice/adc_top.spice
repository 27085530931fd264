* Converter macro

.include mdac_core.spice
.include adc_analog.spice
.include sequencer.spice

.subckt adc_top vinp vinn vrefp vrefn vcm ibias clk rst_n test
+ trim0 trim1 trim2 trim3 trim4 trim5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc vdd vss

* Sequencer, run in Icarus
xsequencer clk rst_n test qtop qbot amp samp s1 trk strobe eoc
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdd vss sequencer

* Analog section, decisions straight to the DAC select
xanalog vinp vinn vrefp vrefn vcm ibias clk amp samp s1 trk strobe
+ qtop qbot qtop qbot trim0 trim1 trim2 trim3 trim4 trim5 vdd vss adc_analog

.ends adc_top

* Macro under test with its output loads

xadc vinp vinn vrefp vrefn vcm ibias clk rst_n test trim0 trim1 trim2 trim3 trim4 trim5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc vdd vss adc_top

* Load the outputs with a few gates
cload0 dout0 0 10f
cload1 dout1 0 10f
cload2 dout2 0 10f
cload3 dout3 0 10f
cload4 dout4 0 10f
cload5 dout5 0 10f
cload6 dout6 0 10f
cload7 dout7 0 10f
cload8 dout8 0 10f
cload9 dout9 0 10f
cloadeoc eoc 0 10f

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd)

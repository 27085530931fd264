* Committed trim code

* Set the production trim, found by the tester's procedure on the model at tt (make trim) on 2026-12-21
.param trim_code = 31

* Split the code into pin levels
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_bit5 = {floor(trim_code/32)}

* Drive the static trim pins through the tester's pin resistance
.subckt trim_pins trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
vbit0 d0 vss {trim_bit0*vdd}
vbit1 d1 vss {trim_bit1*vdd}
vbit2 d2 vss {trim_bit2*vdd}
vbit3 d3 vss {trim_bit3*vdd}
vbit4 d4 vss {trim_bit4*vdd}
vbit5 d5 vss {trim_bit5*vdd}
rpin0 d0 trim0 1k
rpin1 d1 trim1 1k
rpin2 d2 trim2 1k
rpin3 d3 trim3 1k
rpin4 d4 trim4 1k
rpin5 d5 trim5 1k
.ends trim_pins

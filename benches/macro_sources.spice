* Macro bench sources

.include $ROOT/spice/trim_code.spice

* Supply, ramped from supply_start, through its pin resistance
vsupply supply 0 pwl(0 {supply_start} {supply_ramp} {vdd})
rsupply supply vdd 0.5
vground vss 0 0

* References at VCM and VCM +- vref/2, each through its source resistance
vcm_source vcm_drive 0 pwl(0 {supply_start/vdd*0.8} {supply_ramp} 0.8)
rcm vcm_drive vcm 20
vrefp_source vrefp_drive 0 pwl(0 {supply_start/vdd*(0.8+vref/2)} {supply_ramp} {0.8+vref/2})
rrefp vrefp_drive vrefp 20
vrefn_source vrefn_drive 0 pwl(0 {supply_start/vdd*(0.8-vref/2)} {supply_ramp} {0.8-vref/2})
rrefn vrefn_drive vrefn 20

* Bias current of 10 uA from a high-impedance source
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg

* Clock at 8 MHz with 0.2 ns edges, started once the supply is up
vclock clock_drive 0 pulse(0 {vdd} {supply_ramp+10n} 0.2n 0.2n 62.3n 125n)
rclock clock_drive clk 50

* Reset released at reset_release, test pin low
vreset reset_drive 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd})
rreset reset_drive rst_n 1k
vtest test_drive 0 0
rtest test_drive test 1k

* Trim pins at the committed code
xtrim trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_pins

Power at 100 kS/s over a whole conversion frame
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/adc_top.spice
.include $ROOT/benches/macro_sources.spice

* Convert near full scale, where the DAC draws most from the references
.param lsb={2*vref/1024}
.param x={(1000+0.75)*lsb-vref}
vinp_source vinp_drive 0 {0.8+x/2}
vinn_source vinn_drive 0 {0.8-x/2}
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

xadc vinp vinn vrefp vrefn vcm ibias clk rst_n test trim0 trim1 trim2 trim3 trim4 trim5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc vdd vss adc_top

.save v(eoc) v(supply) v(vdd) v(vrefp_drive) v(vrefn_drive) v(vcm_drive)
+ i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source)

.control
* Restore ngspice's own truncation tolerance, which the XSPICE bridges cut from 7 to 1, and
* solve with KLU. The power is no code, and the tolerance study in the design notes gives the
* same power to 0.1 uW at tt, where this row runs. The decks that convert keep the defaults.
set xtrtol=7
option klu
tran 10n 20.6u
meas tran supply_v find v(vdd) at=20u
let eoc = v(eoc)
let v_supply = v(supply)
let i_supply = i(vsupply)
let v_refp = v(vrefp_drive)
let i_refp = i(vrefp_source)
let v_refn = v(vrefn_drive)
let i_refn = i(vrefn_source)
let v_vcm = v(vcm_drive)
let i_vcm = i(vcm_source)
set wr_vecnames
set wr_singlescale
wrdata power.dat eoc v_supply i_supply v_refp i_refp v_refn i_refn v_vcm i_vcm

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

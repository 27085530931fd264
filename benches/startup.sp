First conversion after the supply ramps up from 0 V
.param supply_start=0 supply_ramp=2u reset_release=3u

.include $ROOT/spice/adc_top.spice
.include $ROOT/benches/macro_sources.spice

* Hold the input at the centre of code 700 from power-up
.param lsb={2*vref/1024}
.param x={(700+0.75)*lsb-vref}
vinp_source vinp_drive 0 pwl(0 0 {supply_ramp} {0.8+x/2})
vinn_source vinn_drive 0 pwl(0 0 {supply_ramp} {0.8-x/2})
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

.include $ROOT/benches/macro_instance.spice

* Start every node at 0 V
.control
tran 10n 13.2u uic
meas tran supply_v find v(vdd) at=13u
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

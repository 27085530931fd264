Whole-circuit conversion of three DC inputs
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/adc_top.spice
.include $ROOT/benches/macro_sources.spice

* Apply inputs at code centres, x = (code + 3/4) LSB - vref, at common modes VCM and VCM +- 0.1 V
.param lsb={2*vref/1024}
.param x0={(5+0.75)*lsb-vref}    cm0=0.8
.param x1={(511+0.75)*lsb-vref}  cm1=0.9
.param x2={(1018+0.75)*lsb-vref} cm2=0.7

* Change the input in the idle ticks after each conversion
.param frame=10u first_change={reset_release+11.5u}
vinp_source vinp_drive 0 pwl(0 {cm0+x0/2}
+ {first_change} {cm0+x0/2} {first_change+0.1u} {cm1+x1/2}
+ {first_change+frame} {cm1+x1/2} {first_change+frame+0.1u} {cm2+x2/2})
vinn_source vinn_drive 0 pwl(0 {cm0-x0/2}
+ {first_change} {cm0-x0/2} {first_change+0.1u} {cm1-x1/2}
+ {first_change+frame} {cm1-x1/2} {first_change+frame+0.1u} {cm2-x2/2})
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

.include $ROOT/benches/macro_instance.spice

.control
tran 10n 30.8u
meas tran supply_v find v(vdd) at=30.6u
set wr_vecnames
set wr_singlescale
wrdata convert.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

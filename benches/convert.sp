Whole-circuit conversion of six DC inputs
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/adc_top.spice
.include $ROOT/benches/macro_sources.spice

* Apply inputs at code centres, x = (code + 3/4) LSB - vref, some at common mode VCM +- 0.1 V
.param lsb={2*vref/1024}
.param x0={(5+0.75)*lsb-vref}    cm0=0.8
.param x1={(255+0.75)*lsb-vref}  cm1=0.9
.param x2={(384+0.75)*lsb-vref}  cm2=0.7
.param x3={(511+0.75)*lsb-vref}  cm3=0.8
.param x4={(700+0.75)*lsb-vref}  cm4=0.9
.param x5={(1018+0.75)*lsb-vref} cm5=0.7

* Change the input in the idle ticks after each conversion
.param frame=10u first_change={reset_release+11.5u}
vinp_source vinp_drive 0 pwl(0 {cm0+x0/2}
+ {first_change} {cm0+x0/2} {first_change+0.1u} {cm1+x1/2}
+ {first_change+frame} {cm1+x1/2} {first_change+frame+0.1u} {cm2+x2/2}
+ {first_change+2*frame} {cm2+x2/2} {first_change+2*frame+0.1u} {cm3+x3/2}
+ {first_change+3*frame} {cm3+x3/2} {first_change+3*frame+0.1u} {cm4+x4/2}
+ {first_change+4*frame} {cm4+x4/2} {first_change+4*frame+0.1u} {cm5+x5/2})
vinn_source vinn_drive 0 pwl(0 {cm0-x0/2}
+ {first_change} {cm0-x0/2} {first_change+0.1u} {cm1-x1/2}
+ {first_change+frame} {cm1-x1/2} {first_change+frame+0.1u} {cm2-x2/2}
+ {first_change+2*frame} {cm2-x2/2} {first_change+2*frame+0.1u} {cm3-x3/2}
+ {first_change+3*frame} {cm3-x3/2} {first_change+3*frame+0.1u} {cm4-x4/2}
+ {first_change+4*frame} {cm4-x4/2} {first_change+4*frame+0.1u} {cm5-x5/2})
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

.include $ROOT/benches/macro_instance.spice

.control
tran 10n 62u
meas tran supply_v find v(vdd) at=60u
set wr_vecnames
set wr_singlescale
wrdata convert.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end

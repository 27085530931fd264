Whole-circuit conversion of the model bench's DC inputs
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/adc_top.spice
.include $ROOT/benches/macro_sources.spice

* The command sets frames (1 to 3) and each frame's differential input x0 to x2 and common
* mode cm0 to cm2; inputs past the last frame are never converted.

* Change the input in the idle ticks after each conversion
.param frame=10u first_change={reset_release+11.5u}
vinp_source vinp_drive 0 pwl(0 {cm0+x0/2} {first_change} {cm0+x0/2} {first_change+0.1u} {cm1+x1/2}
+ {first_change+frame} {cm1+x1/2} {first_change+frame+0.1u} {cm2+x2/2})
vinn_source vinn_drive 0 pwl(0 {cm0-x0/2} {first_change} {cm0-x0/2} {first_change+0.1u} {cm1-x1/2}
+ {first_change+frame} {cm1-x1/2} {first_change+frame+0.1u} {cm2-x2/2})
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

.include $ROOT/benches/macro_instance.spice

* Stop in the idle ticks after the last EOC
.param stop={first_change+(frames-1)*frame}
.csparam stop={stop}

.control
tran 10n $&stop
let settled = stop - 0.1u
meas tran supply_v find v(vdd) at=$&settled
set wr_vecnames
set wr_singlescale
wrdata convert.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end

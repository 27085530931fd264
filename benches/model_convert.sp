Whole-circuit conversion of one DC input
.include $ROOT/spice/adc_top.spice
.include $ROOT/benches/macro_sources.spice

* The command sets the differential input x, its common mode cm and the start of the frame
vinp_source vinp_drive 0 pwl(0 {supply_start/vdd*(cm+x/2)} {supply_ramp} {cm+x/2})
vinn_source vinn_drive 0 pwl(0 {supply_start/vdd*(cm-x/2)} {supply_ramp} {cm-x/2})
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

.include $ROOT/benches/macro_instance.spice

* Stop in the idle ticks after the first EOC (tick 38 of the frame that starts after 40 idle ticks)
.param stop={reset_release+10u}
.csparam stop={stop}
.csparam from_zero={from_zero}

* Start every node at 0 V for a power-up frame
.control
if from_zero
  tran 10n $&stop uic
else
  tran 10n $&stop
end
let settled = stop - 0.1u
meas tran supply_v find v(vdd) at=$&settled
set wr_vecnames
set wr_singlescale
wrdata convert.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

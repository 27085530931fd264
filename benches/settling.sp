Residue settling at the end of 250 ns phases
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/adc_analog.spice
.include $ROOT/benches/macro_sources.spice

* Phase grid: ticks of 125 ns, 0.35 ns after each clock edge as the sequencer drives them
.param tick=125n t0=11.45n lsb={2*vref/1024}

* Inputs at common mode VCM + 0.1 V: +-(vref/4 + 2 LSB), then half of it for the recirculating cycle
.param xa={vref/4+2*lsb} xb={-(vref/4+2*lsb)} xc={(vref/4+2*lsb)/2}
vinp_source vinp_drive 0 pwl(0 {0.9+xa/2} {t0+66*tick} {0.9+xa/2} {t0+66*tick+50n} {0.9+xb/2}
+ {t0+130*tick} {0.9+xb/2} {t0+130*tick+50n} {0.9+xc/2})
vinn_source vinn_drive 0 pwl(0 {0.9-xa/2} {t0+66*tick} {0.9-xa/2} {t0+66*tick+50n} {0.9-xb/2}
+ {t0+130*tick} {0.9-xb/2} {t0+130*tick+50n} {0.9-xc/2})
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

* Hold A1 5 us with digit 2, A1 5 us with digit 0, then A1 with digit 1, S2 5 us and A2 5 us with digit 2
vamp amp_drive 0 pwl(0 0 {t0+24*tick} 0 {t0+24*tick+0.2n} {vdd} {t0+64*tick} {vdd}
+ {t0+64*tick+0.2n} 0 {t0+88*tick} 0 {t0+88*tick+0.2n} {vdd} {t0+128*tick} {vdd}
+ {t0+128*tick+0.2n} 0 {t0+152*tick} 0 {t0+152*tick+0.2n} {vdd} {t0+154*tick} {vdd}
+ {t0+154*tick+0.2n} 0 {t0+194*tick} 0 {t0+194*tick+0.2n} {vdd} {t0+234*tick} {vdd}
+ {t0+234*tick+0.2n} 0)
vsamp samp_drive 0 pwl(0 0 {t0+154*tick} 0 {t0+154*tick+0.2n} {vdd} {t0+194*tick} {vdd}
+ {t0+194*tick+0.2n} 0)
vs1 s1_drive 0 pwl(0 {vdd} {t0+24*tick} {vdd} {t0+24*tick+0.2n} 0 {t0+64*tick} 0
+ {t0+64*tick+0.2n} {vdd} {t0+88*tick} {vdd} {t0+88*tick+0.2n} 0 {t0+128*tick} 0
+ {t0+128*tick+0.2n} {vdd} {t0+152*tick} {vdd} {t0+152*tick+0.2n} 0 {t0+234*tick} 0
+ {t0+234*tick+0.2n} {vdd})
ramp amp_drive amp 50
rsamp samp_drive samp 50
rs1 s1_drive s1 50
vtrk trk_drive 0 {vdd}
rtrk trk_drive trk 50
vstrobe strobe 0 0

* Force the digits through the decision inputs
vdtop dtop_drive 0 pwl(0 {vdd} {t0+66*tick} {vdd} {t0+66*tick+0.2n} 0 {t0+160*tick} 0
+ {t0+160*tick+0.2n} {vdd})
vdbot dbot_drive 0 pwl(0 {vdd} {t0+66*tick} {vdd} {t0+66*tick+0.2n} 0 {t0+130*tick} 0
+ {t0+130*tick+0.2n} {vdd})
rdtop dtop_drive dtop 50
rdbot dbot_drive dbot 50

xana vinp vinn vrefp vrefn vcm ibias clk amp samp s1 trk strobe dtop dbot qtop qbot
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss adc_analog

.save v(xana.outp) v(xana.outn) v(vrefp) v(vrefn) v(vdd)

.tran 2n {t0+234*tick+20n}
.csparam tick={tick} t0={t0}

* Read each residue 250 ns into its phase and at the end of the held phase
.control
run
let reference = v(vrefp) - v(vrefn)
let residue = v(xana.outp) - v(xana.outn)
meas tran vr find reference at=1u
meas tran supply_v find v(vdd) at=1u
echo "short long vref" > settling.dat

* Cases: first cycle with digit 2, first cycle with digit 0, the 3/4 vref recirculating step,
* Cs resampling the held residue; each reads the tick 250 ns into its phase and its last tick
compose short_ticks values 26 90 196 156
compose long_ticks values 64 128 234 194
let case = 0
while case < length(short_ticks)
  let at_short = t0 + short_ticks[case]*tick - 1n
  let at_long = t0 + long_ticks[case]*tick - 1n
  meas tran r_short find residue at=$&at_short
  meas tran r_long find residue at=$&at_long
  echo "$&r_short $&r_long $&vr" >> settling.dat
  unlet r_short r_long
  let case = case + 1
end

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

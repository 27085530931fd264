First-cycle residue settling for the model
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/adc_analog.spice
.include $ROOT/benches/macro_sources.spice

* Phase grid: ticks of 125 ns, 0.35 ns after each clock edge as the sequencer drives them
.param tick=125n t0=11.45n lsb={2*vref/1024}

* Inputs at common mode VCM + 0.1 V: +(vref/4 + 2 LSB), then -(vref/4 + 2 LSB)
.param xa={vref/4+2*lsb} xb={-(vref/4+2*lsb)}
vinp_source vinp_drive 0 pwl(0 {0.9+xa/2} {t0+38*tick} {0.9+xa/2} {t0+38*tick+50n} {0.9+xb/2})
vinn_source vinn_drive 0 pwl(0 {0.9-xa/2} {t0+38*tick} {0.9-xa/2} {t0+38*tick+50n} {0.9-xb/2})
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

* Hold A1 1.5 us with digit 2, sample again for 1.5 us, then hold A1 1.5 us with digit 0
vamp amp_drive 0 pwl(0 0 {t0+24*tick} 0 {t0+24*tick+0.2n} {vdd} {t0+36*tick} {vdd}
+ {t0+36*tick+0.2n} 0 {t0+48*tick} 0 {t0+48*tick+0.2n} {vdd} {t0+60*tick} {vdd}
+ {t0+60*tick+0.2n} 0)
vsamp samp_drive 0 0
vs1 s1_drive 0 pwl(0 {vdd} {t0+24*tick} {vdd} {t0+24*tick+0.2n} 0 {t0+36*tick} 0
+ {t0+36*tick+0.2n} {vdd} {t0+48*tick} {vdd} {t0+48*tick+0.2n} 0 {t0+60*tick} 0
+ {t0+60*tick+0.2n} {vdd})
ramp amp_drive amp 50
rsamp samp_drive samp 50
rs1 s1_drive s1 50
vtrk trk_drive 0 {vdd}
rtrk trk_drive trk 50
vstrobe strobe 0 0

* Force the digits through the decision inputs
vdtop dtop_drive 0 pwl(0 {vdd} {t0+38*tick} {vdd} {t0+38*tick+0.2n} 0)
vdbot dbot_drive 0 pwl(0 {vdd} {t0+38*tick} {vdd} {t0+38*tick+0.2n} 0)
rdtop dtop_drive dtop 50
rdbot dbot_drive dbot 50

xana vinp vinn vrefp vrefn vcm ibias clk amp samp s1 trk strobe dtop dbot qtop qbot
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss adc_analog

.save v(xana.outp) v(xana.outn) v(vdd)

.tran 2n {t0+60*tick+20n}
.csparam tick={tick} t0={t0}

* Read each residue 250 ns into A1 and at the end of the held phase. The step starts from 0,
* since the OTA outputs are shorted in S1. The deck prints what is left of the step in uV,
* because a residue printed whole keeps only 1 uV.
.control
run
let residue = v(xana.outp) - v(xana.outn)
meas tran supply_v find v(vdd) at=1u
echo "left_uv step_mv" > model_settling.dat
compose short_ticks values 26 50
compose long_ticks values 36 60
let case = 0
while case < length(short_ticks)
  let at_short = t0 + short_ticks[case]*tick - 1n
  let at_long = t0 + long_ticks[case]*tick - 1n
  meas tran r_short find residue at=$&at_short
  meas tran r_long find residue at=$&at_long
  let left = 1e6*(r_long - r_short)
  let step = 1e3*r_long
  echo "$&left $&step" >> model_settling.dat
  unlet r_short r_long
  let case = case + 1
end

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

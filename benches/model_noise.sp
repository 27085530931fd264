Input-referred noise of the first cycle from .noise
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/adc_analog.spice
.include $ROOT/benches/macro_sources.spice

* Hold the input at VCM through its source resistance; .noise needs an AC value on its input
vinp_source vinp_drive 0 dc 0.8 ac 1
vinn_source vinn_drive 0 0.8
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

* Hold the phase inputs static, S1 first; the amplification run alters them
vamp amp_drive 0 0
vsamp samp_drive 0 0
vs1 s1_drive 0 {vdd}
vtrk trk_drive 0 {vdd}
ramp amp_drive amp 50
rsamp samp_drive samp 50
rs1 s1_drive s1 50
rtrk trk_drive trk 50
vstrobe strobe 0 0

* Hold the digit at 1
vdtop dtop 0 0
vdbot dbot_drive 0 {vdd}
rdbot dbot_drive dbot 50

xana vinp vinn vrefp vrefn vcm ibias clk amp samp s1 trk strobe dtop dbot qtop qbot
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss adc_analog

* Charge that the freeze leaves on the summing nodes, per unit of Cs + Cf, differential.
* Cs and Cf are equal, so each bottom plate weighs one half. The probe is noiseless.
bsampled sampled 0 v = v(xana.vgp) - v(xana.vgn)
+ - 0.5*(v(xana.csbp) + v(xana.cfbp)) + 0.5*(v(xana.csbn) + v(xana.cfbn))

* Give the floating nodes of a static amplification phase their DC levels: the summing nodes at
* VCMI as the freeze leaves them, and the CMFB output at the level that holds the output common
* mode at VCM. The ties are noiseless and their poles lie far below the band. A servo finds the
* level and is then held, since .noise with the servo live reads far more noise (2.7 mV against
* 0.14 mV at ss_cold).
vbase base 0 0.9
vservo servo 0 1
bcmc cmc_level 0 v = v(base) + v(servo)*1000*((v(xana.outp) + v(xana.outn))/2 - v(vcm))
rtie_p xana.vgp xana.vcmi 1g noisy=0
rtie_n xana.vgn xana.vcmi 1g noisy=0
rtie_c xana.xcore.cmc cmc_level 1g noisy=0

.csparam supply={vdd}

.control
* Use the sparse solver, because .noise fails under KLU
option sparse

* Write the spectrum of the sampled charge in S1, input switches and summing-node reset closed
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
noise v(sampled) vinp_source dec 20 10k 100g
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata sampling.dat onoise_spectrum
destroy all

* Switch to A1 with the comparators still tracking, which keeps their input nodes on a DC path
alter vs1 dc = 0
alter vamp dc = $&supply

* Find the CMFB level with the servo, then hold it
op
let level = v(cmc_level)
set held = "$&level"
destroy all
alter vbase dc = $held
alter vservo dc = 0

* Integrate the residue noise at the outputs
op
let cm_error_mv = 1000*((v(xana.outp) + v(xana.outn))/2 - v(vcm))
let offset_mv = 1000*(v(xana.outp) - v(xana.outn))
echo "model_noise: output common mode $&cm_error_mv mV from VCM, differential $&offset_mv mV"
if abs(cm_error_mv) > 5 or abs(offset_mv) > 5
  echo error: the static amplification phase is not at its operating point
  quit 1
end
noise v(xana.outp, xana.outn) vinp_source dec 20 10k 10g
let amplifier_uv = 1e6 * onoise_total
echo "amplifier_noise_uv = $&amplifier_uv"
setplot noise1
wrdata amplifier.dat onoise_spectrum

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

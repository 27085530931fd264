First-cycle interstage gain with the committed trim code
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/adc_analog.spice
.include $ROOT/benches/macro_sources.spice

* Sample +-0.175 V in S1, each amplified in one 250 ns A1
.param tick=125n edge=0.45n
.param a1={11n+24*tick} a2={11n+48*tick}
vinp_source vinp_drive 0 pwl(0 0.8875 {a1+4*tick} 0.8875 {a1+4*tick+50n} 0.7125)
vinn_source vinn_drive 0 pwl(0 0.7125 {a1+4*tick} 0.7125 {a1+4*tick+50n} 0.8875)
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

* Drive the phases 0.35 ns after the clock crosses mid-rise, as the sequencer does
vamp amp_drive 0 pwl(0 0 {a1+edge} 0 {a1+edge+0.2n} {vdd} {a1+2*tick+edge} {vdd} {a1+2*tick+edge+0.2n} 0
+ {a2+edge} 0 {a2+edge+0.2n} {vdd} {a2+2*tick+edge} {vdd} {a2+2*tick+edge+0.2n} 0)
vs1 s1_drive 0 pwl(0 {vdd} {a1+edge} {vdd} {a1+edge+0.2n} 0 {a1+2*tick+edge} 0 {a1+2*tick+edge+0.2n} {vdd}
+ {a2+edge} {vdd} {a2+edge+0.2n} 0 {a2+2*tick+edge} 0 {a2+2*tick+edge+0.2n} {vdd})
ramp amp_drive amp 50
rs1 s1_drive s1 50
vsamp samp 0 0
vtrk trk_drive 0 {vdd}
rtrk trk_drive trk 50
vstrobe strobe 0 0

* Hold the digit at 1 through the decision inputs
vdtop dtop 0 0
vdbot dbot_drive 0 {vdd}
rdbot dbot_drive dbot 50

xana vinp vinn vrefp vrefn vcm ibias clk amp samp s1 trk strobe dtop dbot qtop qbot
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss adc_analog

.save v(vinp) v(vinn) v(xana.outp) v(xana.outn) v(vdd)

* Read the input at the sampling edge and the residue at the end of A1
.tran 5n {a2+2*tick+20n}
.csparam a1={a1} a2={a2} tick={tick}

.control
run
let input = v(vinp) - v(vinn)
let residue = v(xana.outp) - v(xana.outn)
let end1 = a1 + 2*tick - 1n
let end2 = a2 + 2*tick - 1n
meas tran xp find input at=$&a1
meas tran rp find residue at=$&end1
meas tran xn find input at=$&a2
meas tran rn find residue at=$&end2
meas tran supply_v find v(vdd) at=$&end2
echo "xp xn rp rn" > gain.dat
echo "$&xp $&xn $&rp $&rn" >> gain.dat
.endc
.end

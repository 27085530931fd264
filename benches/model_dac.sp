DAC gain of the first and recirculating cycles
.param supply_start={vdd} supply_ramp=1n reset_release=0.5u

.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/adc_analog.spice
.include $ROOT/benches/macro_sources.spice

* Sample +0.5 V with digit 2 and -0.5 V with digit 0, each amplified in A1 and again in A2,
* so every residue stays within +-0.4 V
.param tick=125n edge=0.45n
.param a1={11n+24*tick} a2={11n+48*tick}
vinp_source vinp_drive 0 pwl(0 1.05 {a1+8*tick} 1.05 {a1+8*tick+50n} 0.55)
vinn_source vinn_drive 0 pwl(0 0.55 {a1+8*tick} 0.55 {a1+8*tick+50n} 1.05)
rvinp vinp_drive vinp 100
rvinn vinn_drive vinn 100

* Drive the phases 0.35 ns after the clock crosses mid-rise, as the sequencer does
vamp amp_drive 0 pwl(0 0
+ {a1+edge} 0 {a1+edge+0.2n} {vdd} {a1+2*tick+edge} {vdd} {a1+2*tick+edge+0.2n} 0
+ {a1+4*tick+edge} 0 {a1+4*tick+edge+0.2n} {vdd} {a1+6*tick+edge} {vdd} {a1+6*tick+edge+0.2n} 0
+ {a2+edge} 0 {a2+edge+0.2n} {vdd} {a2+2*tick+edge} {vdd} {a2+2*tick+edge+0.2n} 0
+ {a2+4*tick+edge} 0 {a2+4*tick+edge+0.2n} {vdd} {a2+6*tick+edge} {vdd} {a2+6*tick+edge+0.2n} 0)
vsamp samp_drive 0 pwl(0 0
+ {a1+2*tick+edge} 0 {a1+2*tick+edge+0.2n} {vdd} {a1+4*tick+edge} {vdd} {a1+4*tick+edge+0.2n} 0
+ {a2+2*tick+edge} 0 {a2+2*tick+edge+0.2n} {vdd} {a2+4*tick+edge} {vdd} {a2+4*tick+edge+0.2n} 0)
vs1 s1_drive 0 pwl(0 {vdd}
+ {a1+edge} {vdd} {a1+edge+0.2n} 0 {a1+6*tick+edge} 0 {a1+6*tick+edge+0.2n} {vdd}
+ {a2+edge} {vdd} {a2+edge+0.2n} 0 {a2+6*tick+edge} 0 {a2+6*tick+edge+0.2n} {vdd})
ramp amp_drive amp 50
rsamp samp_drive samp 50
rs1 s1_drive s1 50

* Strobe the comparators in the first half of the tick before each freeze and track in sampling,
* as the sequencer does
.param half={tick/2}
vstrobe strobe_drive 0 pwl(0 0
+ {a1-tick+edge} 0 {a1-tick+edge+0.2n} {vdd} {a1-half+edge} {vdd} {a1-half+edge+0.2n} 0
+ {a1+3*tick+edge} 0 {a1+3*tick+edge+0.2n} {vdd} {a1+3*tick+half+edge} {vdd} {a1+3*tick+half+edge+0.2n} 0
+ {a2-tick+edge} 0 {a2-tick+edge+0.2n} {vdd} {a2-half+edge} {vdd} {a2-half+edge+0.2n} 0
+ {a2+3*tick+edge} 0 {a2+3*tick+edge+0.2n} {vdd} {a2+3*tick+half+edge} {vdd} {a2+3*tick+half+edge+0.2n} 0)
vtrk trk_drive 0 pwl(0 {vdd}
+ {a1-tick+edge} {vdd} {a1-tick+edge+0.2n} 0 {a1+2*tick+edge} 0 {a1+2*tick+edge+0.2n} {vdd}
+ {a1+3*tick+edge} {vdd} {a1+3*tick+edge+0.2n} 0 {a1+6*tick+edge} 0 {a1+6*tick+edge+0.2n} {vdd}
+ {a2-tick+edge} {vdd} {a2-tick+edge+0.2n} 0 {a2+2*tick+edge} 0 {a2+2*tick+edge+0.2n} {vdd}
+ {a2+3*tick+edge} {vdd} {a2+3*tick+edge+0.2n} 0 {a2+6*tick+edge} 0 {a2+6*tick+edge+0.2n} {vdd})
rstrobe strobe_drive strobe 50
rtrk trk_drive trk 50

* Force digit 2 in the first frame and digit 0 in the second through the decision inputs
vdtop dtop_drive 0 pwl(0 {vdd} {a1+8*tick} {vdd} {a1+8*tick+0.2n} 0)
vdbot dbot_drive 0 pwl(0 {vdd} {a1+8*tick} {vdd} {a1+8*tick+0.2n} 0)
rdtop dtop_drive dtop 50
rdbot dbot_drive dbot 50

xana vinp vinn vrefp vrefn vcm ibias clk amp samp s1 trk strobe dtop dbot qtop qbot
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss adc_analog

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(xana.outp) v(xana.outn) v(vdd)

* Read the input at the sampling edge, the residues 1 ns before the ends of A1 and A2,
* and the reference that the pins carry
.tran 5n {a2+6*tick+20n}
.csparam a1={a1} a2={a2} tick={tick}

.control
run
let input = v(vinp) - v(vinn)
let residue = v(xana.outp) - v(xana.outn)
let reference = v(vrefp) - v(vrefn)
let end1 = a1 + 2*tick - 1n
let end2 = a2 + 2*tick - 1n
let again1 = a1 + 6*tick - 1n
let again2 = a2 + 6*tick - 1n
meas tran xp find input at=$&a1
meas tran rp find residue at=$&end1
meas tran qp find residue at=$&again1
meas tran xn find input at=$&a2
meas tran rn find residue at=$&end2
meas tran qn find residue at=$&again2
meas tran vr find reference at=$&end1
meas tran supply_v find v(vdd) at=$&end2
echo "progress: both inputs amplified twice"

echo "xp xn rp rn qp qn vr" > dac.dat
echo "$&xp $&xn $&rp $&rn $&qp $&qn $&vr" >> dac.dat

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

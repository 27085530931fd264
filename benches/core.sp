MDAC core loop gain in the amplification configuration
.param vcm=0.8

.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/trim_code.spice
.include $ROOT/build/xschem/bias.spice

* Supplies, common mode and bias current
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vground vss 0 0
vcm_source vcm_drive 0 {vcm}
rcm vcm_drive vcm 20
ibias_source vdd isrc 10u
rbias_source vdd isrc 20meg
rbias isrc ibias 1k
xbias ibias vcmi vbn vbp vbnc vbpc vbo vdd vss bias
xtrim trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_pins

* Switch gates held in amplification: resets open, CMFB refresh set A on the outputs
vhigh high 0 {vdd}
vlow low 0 0

* Transmission gate of the MDAC's own switch sizes
.subckt gate a b high low wn=6 wp=12
xn a high b low sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xp a low b high sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Comparator input in tracking: switch, 7 um sampling capacitor, top plate held at vcm
.subckt comparator_input in vcm vdd vss
xn in vdd bottom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xp in vss bottom vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xc top bottom sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xtn vcm vdd top vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xtp vcm vss top vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* MDAC core under test
xcore vgp vgn csap csan csbp csbn cfbp cfbn outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 low high low high high low low high
+ vcm vcmi vbn vbp vbnc vbpc vbo vdd vss mdac_core

* Cs from vg to the DAC's zero level, Cf from the output back to vg
xpa_p csap vgp high low gate wn=5 wp=10
xpa_n csan vgn high low gate wn=5 wp=10
xdac_p csbp vcm high low gate
xdac_n csbn vcm high low gate
xcfo_p cfbp feedp high low gate
xcfo_n cfbn feedn high low gate

* Break the differential loop between each output and its Cf switch
vzp feedp outp dc 0 ac 0
vzn feedn outn dc 0 ac 0 180
izp 0 feedp dc 0 ac 0
izn 0 feedn dc 0 ac 0 180

* Load each output with both comparators' inputs
xload_top_p outp vcm vdd vss comparator_input
xload_bottom_p outp vcm vdd vss comparator_input
xload_top_n outn vcm vdd vss comparator_input
xload_bottom_n outn vcm vdd vss comparator_input

* Set the DC levels that the open switches hold in operation: each summing node ties to vcmi
* through about 1 Mohm, and the CMFB control node, which only capacitors reach, through
* about 1 Mohm to a source searched below for an output common mode at vcm.
xrp vgp vcmi vss sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrn vgn vcmi vss sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
vcontrol control 0 0
xrc control xcore.cmc vss sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1

.csparam top_level={vdd}

.control
set num_threads=1

* Search the control level for an output common mode at vcm
echo "core: searching the CMFB control level"
let low_level = 0
let high_level = top_level
let step = 0
while step < 24
  let middle = (low_level + high_level) / 2
  alter vcontrol dc = middle
  op
  let cm = (v(outp) + v(outn)) / 2
  if cm > v(vcm)
    let low_level = middle
  else
    let high_level = middle
  end
  let step = step + 1
end
let cm_error = 1000 * (cm - v(vcm))
echo "cm_error_mv = $&cm_error"
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
if abs(cm_error) > 5
  echo "core: no control level holds the output common mode at vcm"
  quit 1
end

* Inject voltage, then current
echo "core: voltage injection"
alter vzp ac = 0.5
alter vzn ac = 0.5
ac dec 20 10 20g
let b_amp = v(feedp) - v(feedn)
let d_amp = i(vzp) - i(vzn)
set voltage_plot = $curplot
echo "core: current injection"
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = 0.5
ac dec 20 10 20g

* Combine both runs by Tian
let b1 = {$voltage_plot}.b_amp
let d1 = {$voltage_plot}.d_amp
let b2 = v(feedp) - v(feedn)
let d2 = i(vzp) - i(vzn)
let loop_amp = -1 / (1 - 1 / (2 * (d1 * b2 - b1 * d2) + b1 + d2))

* Read the margin at the first unity crossing
let mag_amp = mag(loop_amp)
let phase_amp = 180 + cph(loop_amp) * 180 / pi
meas ac margin_amp find phase_amp when mag_amp=1 fall=1
meas ac unity_amp when mag_amp=1 fall=1
let crossing = unity_amp / 1e6
echo "pm_amp_deg = $&margin_amp"
echo "fu_amp_mhz = $&crossing"

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

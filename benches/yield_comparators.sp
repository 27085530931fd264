Both comparator thresholds by a short bisection
.param vcm=0.8 tick=125n strobe_delay=10n rsource=500 rclock=100 rreference=10

* apply supply and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vcm+vref/2}
rrefp refp_source vrefp {rreference}
vrefn refn_source 0 {vcm-vref/2}
rrefn refn_source vrefn {rreference}
vcommon cm_source 0 {vcm}
rcommon cm_source vcm {rreference}

* clock tracking and strobe at the tick timing
vtrk trk_source 0 pulse({vdd} 0 {tick} 0.2n 0.2n {tick-0.2n} {2*tick})
rtrk trk_source trk {rclock}
vtrkb trkb_source 0 pulse(0 {vdd} {tick} 0.2n 0.2n {tick-0.2n} {2*tick})
rtrkb trkb_source trkb {rclock}
vclk clk_source 0 pulse(0 {vdd} {tick+strobe_delay} 0.2n 0.2n {tick-strobe_delay-0.2n} {2*tick})
rclk clk_source clk {rclock}

* Give each comparator its own input, ramped in from VCM, so that one run strobes both searches
vtop top 0 0
vbottom bottom 0 0
vedge edge 0 pulse(0 1 5n 2n 2n 1 2)
btopp topp_source 0 v = {vcm} + 0.5*v(edge)*v(top)
btopn topn_source 0 v = {vcm} - 0.5*v(edge)*v(top)
bbottomp bottomp_source 0 v = {vcm} + 0.5*v(edge)*v(bottom)
bbottomn bottomn_source 0 v = {vcm} - 0.5*v(edge)*v(bottom)
rtopp topp_source topp {rsource}
rtopn topn_source topn {rsource}
rbottomp bottomp_source bottomp {rsource}
rbottomn bottomn_source bottomn {rsource}

* connect one ladder to both comparators
xladder vrefp vrefn t38 t58 0 ladder
xtop topp topn t58 t38 vcm trk trkb clk qtop qtopb vdd 0 comparator
xbottom bottomp bottomn t38 t58 vcm trk trkb clk qbottom qbottomb vdd 0 comparator

* load each output with about 20 fF of gates
.subckt gate_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xload1 qtop vdd 0 gate_load
xload2 qtopb vdd 0 gate_load
xload3 qbottom vdd 0 gate_load
xload4 qbottomb vdd 0 gate_load

* Hold both latches low at the start, so a rising q marks a fresh decision
.ic v(qtop)=0 v(qtopb)={vdd} v(qbottom)=0 v(qbottomb)={vdd}

.csparam supply={vdd} quarter={vref/4}

.control
option noinit
save v(qtop) v(qbottom) v(vdd)

* Bisect both thresholds over +-50 mV in eight runs. A 1 ns step bound keeps them within about
* 2 mV of a 0.2 ns run, far inside the stage's redundancy of vref/4.
let top_lo = quarter - 0.05
let top_hi = quarter + 0.05
let bottom_lo = -quarter - 0.05
let bottom_hi = -quarter + 0.05
let moved = vector(4)*0
let half = supply/2
let run = 0
repeat 8
  let top_middle = (top_lo + top_hi)/2
  let bottom_middle = (bottom_lo + bottom_hi)/2
  alter vtop dc = top_middle
  alter vbottom dc = bottom_middle
  tran 0.5n 145n 0 1n
  if run = 7
    meas tran supply_v find v(vdd) at=140n
  end

  * halve each span on its comparator's decision
  let top_q = v(qtop)[length(v(qtop))-1]
  let bottom_q = v(qbottom)[length(v(qbottom))-1]
  set top_decided = "$&top_q"
  set bottom_decided = "$&bottom_q"
  destroy all
  if $top_decided > half
    let top_hi = top_middle
    let moved[0] = 1
  else
    let top_lo = top_middle
    let moved[1] = 1
  end
  if $bottom_decided > half
    let bottom_hi = bottom_middle
    let moved[2] = 1
  else
    let bottom_lo = bottom_middle
    let moved[3] = 1
  end
  let run = run + 1
end

* refuse a search whose output never changed
if vecmin(moved) < 1
  echo error: a comparator output stayed constant over its 100 mV span, so no threshold
  quit 1
end

* report both thresholds
let threshold_top = (top_lo + top_hi)/2
let threshold_bottom = (bottom_lo + bottom_hi)/2
echo threshold_top = $&threshold_top
echo threshold_bottom = $&threshold_bottom

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

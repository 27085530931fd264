Comparator thresholds, offset and decision time
.param vcm=0.8 tick=125n strobe_delay=10n rsource=500 rclock=100 rreference=10

* apply supplies and references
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

* ramp the input and its common-mode shift in from VCM
vdiff diff 0 0
vshift shift 0 0
vedge edge 0 pulse(0 1 5n 2n 2n 1 2)
binp inp_source 0 v = {vcm} + v(edge)*(v(shift) + 0.5*v(diff))
binn inn_source 0 v = {vcm} + v(edge)*(v(shift) - 0.5*v(diff))
rinp inp_source inp {rsource}
rinn inn_source inn {rsource}

* connect one ladder to both comparators
xladder vrefp vrefn t38 t58 0 ladder
xtop inp inn t58 t38 vcm trk trkb clk qtop qtopb vdd 0 comparator
xbottom inp inn t38 t58 vcm trk trkb clk qbottom qbottomb vdd 0 comparator

* load each output with about 20 fF of gates
.subckt gate_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xload1 qtop vdd 0 gate_load
xload2 qtopb vdd 0 gate_load
xload3 qbottom vdd 0 gate_load
xload4 qbottomb vdd 0 gate_load

* Hold both latches low at the start, so a rising q marks a fresh decision. A nodeset
* is not enough: the operating point settles on the latch's metastable point.
.ic v(qtop)=0 v(qtopb)={vdd} v(qbottom)=0 v(qbottomb)={vdd}

.csparam supply={vdd} quarter={vref/4}

.control
option noinit
save v(qtop) v(qbottom) v(clk) v(vdd)

* list the searches: comparator, common-mode shift, span, strobes
compose upper values 1 0 1 0 1 0
compose shifts values 0 0 0.1 0.1 (-0.1) (-0.1)
compose spans values 0.1 0.1 0.025 0.025 0.025 0.025
compose strobes values 12 12 9 9 9 9
let thresholds = vector(6)*0
let half = supply/2
let index = 0

* bisect each threshold, the shifted ones about the threshold at VCM
repeat 6
  if index < 2
    let center = (2*upper[index] - 1)*quarter
  else
    let center = thresholds[index - 2*floor(index/2)]
  end
  alter vshift dc = shifts[index]
  let lo = center - spans[index]
  let hi = center + spans[index]
  let lo_moved = 0
  let hi_moved = 0
  let step = 0
  while step < strobes[index]
    let middle = (lo + hi)/2
    alter vdiff dc = middle
    tran 1n 145n 0 5n
    let qend = upper[index]*v(qtop)[length(v(qtop))-1] + (1 - upper[index])*v(qbottom)[length(v(qbottom))-1]
    set decided = "$&qend"
    destroy all
    if $decided > $&half
      let hi = middle
      let hi_moved = 1
    else
      let lo = middle
      let lo_moved = 1
    end
    let step = step + 1
  end

  * refuse a search whose output never changed
  if (lo_moved = 0) or (hi_moved = 0)
    let shown = 1000*center
    echo error: comparator output constant over the span about $&shown mV so no threshold
    quit 1
  end
  let thresholds[index] = (lo + hi)/2
  let shown = 1000*thresholds[index]
  let shown_shift = 1000*shifts[index]
  if upper[index] = 1
    echo upper comparator at common-mode shift $&shown_shift mV: threshold $&shown mV
  else
    echo lower comparator at common-mode shift $&shown_shift mV: threshold $&shown mV
  end
  let index = index + 1
end

* time a 5 mV overdrive on each comparator
let delays = vector(2)*0
let index = 0
repeat 2
  alter vshift dc = 0
  alter vdiff dc = thresholds[index] + 0.005
  tran 0.1n 258n 0 2n
  meas tran clock_edge when v(clk)=$&half rise=1
  meas tran supply_v find v(vdd) at=250n
  if index = 0
    meas tran output_edge when v(qtop)=$&half rise=1
    let held = v(qtop)[length(v(qtop))-1]
  else
    meas tran output_edge when v(qbottom)=$&half rise=1
    let held = v(qbottom)[length(v(qbottom))-1]
  end
  let delay = output_edge - clock_edge
  set delay_text = "$&delay"
  set held_text = "$&held"
  destroy all
  let delays[index] = $delay_text
  if (delays[index] le 0) or ($held_text lt half)
    echo error: comparator $&index gave no decision or lost it in reset
    quit 1
  end
  let shown = 1e9*delays[index]
  echo comparator $&index at 5 mV overdrive: clock to output $&shown ns
  let index = index + 1
end

* report offsets, common-mode shift and decision time
let offset_top = 1000*(thresholds[0] - quarter)
let offset_bottom = 1000*(thresholds[1] + quarter)
let moves = vector(4)*0
let moves[0] = abs(thresholds[2] - thresholds[0])
let moves[1] = abs(thresholds[4] - thresholds[0])
let moves[2] = abs(thresholds[3] - thresholds[1])
let moves[3] = abs(thresholds[5] - thresholds[1])
let cm_shift = 1000*vecmax(moves)
let decide = 1e9*vecmax(delays)
echo offset_top_mv = $&offset_top
echo offset_bottom_mv = $&offset_bottom
echo cm_shift_mv = $&cm_shift
echo decide_ns = $&decide

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

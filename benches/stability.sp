OTA and CMFB loop stability
.param vcm=0.8

* bias, OTA, CMFB, Cf and load
.subckt slice oap oan outp outn vgp vgn cmcf cmc vcmi vcm vdd vota vss
ib vdd isrc 10u
rsource vdd isrc 20meg
rseries isrc ibias 1k
xb ibias vcmi vbn vbp vbnc vbpc vbo vdd vss bias
x1 vgp vgn oap oan cmc vss vdd vcm vbn vbp vbnc vbpc vbo vota vss ota
* CMFB held in c1, with refresh set A on the outputs
x2 outp outn vcm cmcf vdd vss vss vdd vss vdd vbp vdd vss cmfb
* Wiring of the drawn OTA and CMFB, rounded from their extraction, because the schematic OTA
* carries none: first-stage outputs, outputs, and the Miller capacitor's fringe to its resistor
cwire_o1p x1.o1p vss 42f
cwire_o1n x1.o1n vss 40f
cwire_outp oap vss 78f
cwire_outn oan vss 78f
cwire_zp x1.zp oap 36f
cwire_zn x1.zn oan 36f
xcfp vgn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcfn vgp outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xclp outp vss sky130_fd_pr__cap_mim_m3_1 W=13.08 L=13.08 MF=1 m=1
xcln outn vss sky130_fd_pr__cap_mim_m3_1 W=13.08 L=13.08 MF=1 m=1
* Tie each summing node to vcmi through about 1 Mohm, which sets its DC level as the
* reset switch does in operation. An off switch would let junction leakage pull vg to ground.
xrp vgp vcmi vss sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrn vgn vcmi vss sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
.ends

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vota_a vdd vota_a 0
vota_h vdd vota_h 0
vota_c vdd vota_c 0

* amplification, differential loop
xa a_oap a_oan a_outp a_outn a_vgp a_vgn a_cmcf a_cmc a_vcmi vcm vdd vota_a vss slice
xcsap a_vgp vcm sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcsan a_vgn vcm sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
vzap a_outp a_oap dc 0 ac 0
vzan a_outn a_oan dc 0 ac 0 180
izap 0 a_outp dc 0 ac 0
izan 0 a_outn dc 0 ac 0 180
* The cmc sources carry the offset that the refresh capacitors hold in operation,
* since held switches leave cmc with no DC path. It is searched below.
vzac a_cmc a_cmcf dc 0

* hold, differential loop, Cs from the output to vcmi as load
xh h_oap h_oan h_outp h_outn h_vgp h_vgn h_cmcf h_cmc h_vcmi vcm vdd vota_h vss slice
xcshp h_vcmi h_outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcshn h_vcmi h_outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
vzhp h_outp h_oap dc 0 ac 0
vzhn h_outn h_oan dc 0 ac 0 180
izhp 0 h_outp dc 0 ac 0
izhn 0 h_outn dc 0 ac 0 180
vzhc h_cmc h_cmcf dc 0

* amplification, common-mode loop broken at cmc
xc c_oap c_oan c_outp c_outn c_vgp c_vgn c_cmcf c_cmc c_vcmi vcm vdd vota_c vss slice
xcscp c_vgp vcm sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcscn c_vgn vcm sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
vzcp c_outp c_oap dc 0
vzcn c_outn c_oan dc 0
vzcc c_cmc c_cmcf dc 0 ac 0
izcc 0 c_cmc dc 0 ac 0

.control
set num_threads=1

* search the cmc offsets so that each output common mode sits at vcm
echo "stability: searching the cmc offsets"
set low_a = -0.4
set high_a = 0.4
set low_h = -0.4
set high_h = 0.4
set low_c = -0.4
set high_c = 0.4
let step = 0
while step < 24
  let mid_a = ($low_a + $high_a) / 2
  let mid_h = ($low_h + $high_h) / 2
  let mid_c = ($low_c + $high_c) / 2
  set offset_a = "$&mid_a"
  set offset_h = "$&mid_h"
  set offset_c = "$&mid_c"
  alter vzac dc = $offset_a
  alter vzhc dc = $offset_h
  alter vzcc dc = $offset_c
  op
  let cm_a = (v(a_outp) + v(a_outn)) / 2
  let cm_h = (v(h_outp) + v(h_outn)) / 2
  let cm_c = (v(c_outp) + v(c_outn)) / 2
  if cm_a > v(vcm)
    set low_a = $offset_a
  else
    set high_a = $offset_a
  end
  if cm_h > v(vcm)
    set low_h = $offset_h
  else
    set high_h = $offset_h
  end
  if cm_c > v(vcm)
    set low_c = $offset_c
  else
    set high_c = $offset_c
  end
  let step = step + 1
end
let cm_worst = 1000 * abs(cm_a - v(vcm))
if 1000 * abs(cm_h - v(vcm)) > cm_worst
  let cm_worst = 1000 * abs(cm_h - v(vcm))
end
if 1000 * abs(cm_c - v(vcm)) > cm_worst
  let cm_worst = 1000 * abs(cm_c - v(vcm))
end
set cm_worst_mv = "$&cm_worst"
echo "stability: output common mode within $cm_worst_mv mV of vcm"
let supply = 1e6 * i(vota_a)
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
set supply_ua = "$&supply"

* stop when the search has not converged
if cm_worst > 5
  echo "stability: no cmc offset holds the output common mode at vcm"
  quit 1
end

* inject voltage
echo "stability: voltage injection"
alter vzap ac = 0.5
alter vzan ac = 0.5
alter vzhp ac = 0.5
alter vzhn ac = 0.5
alter vzcc ac = 1
ac dec 20 10 20g
let b_amp = v(a_outp) - v(a_outn)
let d_amp = i(vzap) - i(vzan)
let b_hold = v(h_outp) - v(h_outn)
let d_hold = i(vzhp) - i(vzhn)
let b_cm = v(c_cmc)
let d_cm = i(vzcc)
let gain = (v(a_oap) - v(a_oan)) / (v(a_vgp) - v(a_vgn))
set voltage_plot = $curplot

* inject current
echo "stability: current injection"
alter vzap ac = 0
alter vzan ac = 0
alter vzhp ac = 0
alter vzhn ac = 0
alter vzcc ac = 0
alter izap ac = 0.5
alter izan ac = 0.5
alter izhp ac = 0.5
alter izhn ac = 0.5
alter izcc ac = 1
ac dec 20 10 20g

* combine both runs by Tian
let b1 = {$voltage_plot}.b_amp
let d1 = {$voltage_plot}.d_amp
let b2 = v(a_outp) - v(a_outn)
let d2 = i(vzap) - i(vzan)
let loop_amp = -1 / (1 - 1 / (2 * (d1 * b2 - b1 * d2) + b1 + d2))
let b1 = {$voltage_plot}.b_hold
let d1 = {$voltage_plot}.d_hold
let b2 = v(h_outp) - v(h_outn)
let d2 = i(vzhp) - i(vzhn)
let loop_hold = -1 / (1 - 1 / (2 * (d1 * b2 - b1 * d2) + b1 + d2))
let b1 = {$voltage_plot}.b_cm
let d1 = {$voltage_plot}.d_cm
let b2 = v(c_cmc)
let d2 = i(vzcc)
let loop_cm = -1 / (1 - 1 / (2 * (d1 * b2 - b1 * d2) + b1 + d2))
let gain = {$voltage_plot}.gain

* read margins at the first unity crossing
let mag_amp = mag(loop_amp)
let phase_amp = 180 + cph(loop_amp) * 180 / pi
let mag_hold = mag(loop_hold)
let phase_hold = 180 + cph(loop_hold) * 180 / pi
let mag_cm = mag(loop_cm)
let phase_cm = 180 + cph(loop_cm) * 180 / pi
let mag_gain = mag(gain)
meas ac margin_amp find phase_amp when mag_amp=1 fall=1
meas ac margin_hold find phase_hold when mag_hold=1 fall=1
meas ac margin_cm find phase_cm when mag_cm=1 fall=1
meas ac unity_amp when mag_amp=1 fall=1
meas ac unity_hold when mag_hold=1 fall=1
meas ac unity_cm when mag_cm=1 fall=1
let dc_gain = db(mag_gain[0])
let crossing_amp = unity_amp / 1e6
let crossing_hold = unity_hold / 1e6
let crossing_cm = unity_cm / 1e6

echo "pm_amp_deg = $&margin_amp"
echo "pm_hold_deg = $&margin_hold"
echo "pm_cmfb_deg = $&margin_cm"
echo "a0_db = $&dc_gain"

* Skip the GBW when the in-loop gain never falls to 1, as in an unstable loop
if vecmin(mag_gain) < 1
  meas ac unity_gain when mag_gain=1 fall=1
  let gbw = unity_gain / 1e6
  echo "gbw_mhz = $&gbw"
else
  echo "stability: the in-loop gain never falls to 1, so no GBW is given"
end
echo "ota_ua = $supply_ua"
echo "fu_amp_mhz = $&crossing_amp"
echo "fu_hold_mhz = $&crossing_hold"
echo "fu_cmfb_mhz = $&crossing_cm"
echo "cm_search_mv = $cm_worst_mv"

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

Phase generator and switches over one frame

.include $ROOT/spice/sequencer.spice

* Supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vcm_source vcm_s 0 0.8
rcm vcm_s vcm 10
vrefp_source vrefp_s 0 {0.8 + vref/2}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {0.8 - vref/2}
rrefn vrefn_s vrefn 10
vcmi_source vcmi_s 0 0.9
rcmi vcmi_s vcmi 200

* Input, 0.4 V differential
vinp_source vinp_s 0 1.0
rinp vinp_s vinp 50
vinn_source vinn_s 0 0.6
rinn vinn_s vinn 50

* Clock, reset and test pin
* Hold rst_n low across a rising clock edge: Icarus sees no edge in a level that is low from
* time zero, so a reset released before the first clock edge leaves the RTL unknown.
vclk clk_s 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_s rst_n 1k
vtest test_s 0 0
rtest test_s test 1k

* Decisions of nine cycles and the final one
* Digits 2 0 1 1 2 0 1 2 0, the fourth with the upper comparator alone high, then b = 1: code 649.
vqtop qtop_s 0 pwl(0 0 5202.6n 0 5202.8n {vdd} 5702.6n {vdd} 5702.8n 0 6702.6n 0 6702.8n {vdd}
+ 7702.6n {vdd} 7702.8n 0 8702.6n 0 8702.8n {vdd} 9202.6n {vdd} 9202.8n 0 9702.6n 0 9702.8n {vdd})
rqtop qtop_s qtop 1k
vqbot qbot_s 0 pwl(0 0 5202.6n 0 5202.8n {vdd} 5702.6n {vdd} 5702.8n 0 6202.6n 0 6202.8n {vdd}
+ 6702.6n {vdd} 6702.8n 0 7202.6n 0 7202.8n {vdd} 7702.6n {vdd} 7702.8n 0 8202.6n 0 8202.8n {vdd}
+ 9202.6n {vdd} 9202.8n 0)
rqbot qbot_s qbot 1k

* Sequencer, phase generator and switches
xsequencer clk rst_n test qtop qbot amp samp s1 trk strobe eoc
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdd vss sequencer
xphases clk amp samp s1 trk strobe qtop qbot pse pseb s1e s1eb s1l s1lb sr srb pa pab
+ dacp dacpb dacn dacnb dacz daczb cfo cfob ins insb rst rstb c1 c1b c2 c2b trkc trkcb clkc clkcb
+ vdd vss phasegen
xswitches vinp vinn vrefp vrefn vcm vcmi vgp vgn csap csan csbp csbn cfbp cfbn outp outn cmpp cmpn
+ s1e s1eb pse pseb pa pab s1l s1lb sr srb cfo cfob dacp dacpb dacn dacnb dacz daczb ins insb
+ vdd vss switches

* Sampling and feedback capacitors
xcsp csap csbp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcfp vgp cfbp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcsn csan csbn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcfn vgn cfbn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* Stand in for the OTA outputs and comparator inputs
* The OTA is not part of this check: a 1 kohm source at VCM holds each output.
voutp_source outp_s 0 0.8
routp outp_s outp 1k
voutn_source outn_s 0 0.8
routn outn_s outn 1k
xcmpp cmpp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcmpn cmpn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* Gate loads of the reset, CMFB and comparator switches
xload_rst_n vss rst vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_rst_p vdd rstb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_c1_n vss c1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_c1_p vdd c1b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_c2_n vss c2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_c2_p vdd c2b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_trk_n vss trkc vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_trk_p vdd trkcb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_clkc_n vss clkc vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_clkc_p vdd clkcb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Switch copy for the on-resistance check
* Each switch in turn is closed alone while every port follows a slow ramp and its probe port
* sits 10 mV above the rest, so the probe current gives Ron over the signal range.
vron_sweep ron_sweep 0 pwl(0 0.8 50n 0.8 100n 0.8 900n 1.0 940n 1.0 950n 0.8 1000n 0.8 1800n 1.0
+ 1840n 1.0 1850n 0.8 1900n 0.8 2700n 1.0 2740n 1.0 2750n 0.3 2800n 0.3 3600n 1.3 3640n 1.3
+ 3650n 0.3 3700n 0.3 4500n 1.3 4540n 1.3 4550n 0.3 4600n 0.3 5400n 1.3 5440n 1.3 5450n 0.3
+ 5500n 0.3 6300n 1.3 6340n 1.3 6350n 0.3 6400n 0.3 7200n 1.3 7240n 1.3 7250n 0.3 7300n 0.3
+ 8100n 1.3 8140n 1.3 8150n 0.3 8200n 0.3 9000n 1.3 9040n 1.3 9050n 0.3 9100n 0.3 9900n 1.3
+ 9940n 1.3)
vron_vinp ron_vinp ron_sweep 0
vron_vinn ron_vinn ron_sweep 0
vron_vrefp ron_vrefp ron_sweep 0
vron_vrefn ron_vrefn ron_sweep 0
vron_vcm ron_vcm ron_sweep 0
vron_vcmi ron_vcmi ron_sweep 0
vron_vgp ron_vgp ron_sweep pwl(0 0 60n 0 61n 0.01 925n 0.01 926n 0 1860n 0 1861n 0.01 2725n 0.01
+ 2726n 0)
vron_vgn ron_vgn ron_sweep 0
vron_csap ron_csap ron_sweep pwl(0 0 960n 0 961n 0.01 1825n 0.01 1826n 0)
vron_csan ron_csan ron_sweep 0
vron_csbp ron_csbp ron_sweep pwl(0 0 2760n 0 2761n 0.01 3625n 0.01 3626n 0 3660n 0 3661n 0.01
+ 4525n 0.01 4526n 0 5460n 0 5461n 0.01 6325n 0.01 6326n 0 6360n 0 6361n 0.01 7225n 0.01 7226n 0
+ 7260n 0 7261n 0.01 8125n 0.01 8126n 0)
vron_csbn ron_csbn ron_sweep 0
vron_cfbp ron_cfbp ron_sweep pwl(0 0 4560n 0 4561n 0.01 5425n 0.01 5426n 0)
vron_cfbn ron_cfbn ron_sweep 0
vron_outp ron_outp ron_sweep 0
vron_outn ron_outn ron_sweep 0
vron_cmpp ron_cmpp ron_sweep pwl(0 0 8160n 0 8161n 0.01 9025n 0.01 9026n 0 9060n 0 9061n 0.01
+ 9925n 0.01 9926n 0)
vron_cmpn ron_cmpn ron_sweep 0
vgate_s1e ron_s1e 0 pwl(0 0 55n 0 56n {vdd} 930n {vdd} 931n 0)
vgateb_s1e ron_s1eb 0 pwl(0 {vdd} 55n {vdd} 56n 0 930n 0 931n {vdd})
vgate_pse ron_pse 0 pwl(0 0 955n 0 956n {vdd} 1830n {vdd} 1831n 0)
vgateb_pse ron_pseb 0 pwl(0 {vdd} 955n {vdd} 956n 0 1830n 0 1831n {vdd})
vgate_pa ron_pa 0 pwl(0 0 1855n 0 1856n {vdd} 2730n {vdd} 2731n 0)
vgateb_pa ron_pab 0 pwl(0 {vdd} 1855n {vdd} 1856n 0 2730n 0 2731n {vdd})
vgate_s1l ron_s1l 0 pwl(0 0 2755n 0 2756n {vdd} 3630n {vdd} 3631n 0)
vgateb_s1l ron_s1lb 0 pwl(0 {vdd} 2755n {vdd} 2756n 0 3630n 0 3631n {vdd})
vgate_sr ron_sr 0 pwl(0 0 3655n 0 3656n {vdd} 4530n {vdd} 4531n 0)
vgateb_sr ron_srb 0 pwl(0 {vdd} 3655n {vdd} 3656n 0 4530n 0 4531n {vdd})
vgate_cfo ron_cfo 0 pwl(0 0 4555n 0 4556n {vdd} 5430n {vdd} 5431n 0)
vgateb_cfo ron_cfob 0 pwl(0 {vdd} 4555n {vdd} 4556n 0 5430n 0 5431n {vdd})
vgate_dacp ron_dacp 0 pwl(0 0 5455n 0 5456n {vdd} 6330n {vdd} 6331n 0)
vgateb_dacp ron_dacpb 0 pwl(0 {vdd} 5455n {vdd} 5456n 0 6330n 0 6331n {vdd})
vgate_dacn ron_dacn 0 pwl(0 0 6355n 0 6356n {vdd} 7230n {vdd} 7231n 0)
vgateb_dacn ron_dacnb 0 pwl(0 {vdd} 6355n {vdd} 6356n 0 7230n 0 7231n {vdd})
vgate_dacz ron_dacz 0 pwl(0 0 7255n 0 7256n {vdd} 8130n {vdd} 8131n 0)
vgateb_dacz ron_daczb 0 pwl(0 {vdd} 7255n {vdd} 7256n 0 8130n 0 8131n {vdd})
vgate_ins ron_ins 0 pwl(0 0 8155n 0 8156n {vdd} 9030n {vdd} 9031n 0)
vgateb_ins ron_insb 0 pwl(0 {vdd} 8155n {vdd} 8156n 0 9030n 0 9031n {vdd})
xron ron_vinp ron_vinn ron_vrefp ron_vrefn ron_vcm ron_vcmi ron_vgp ron_vgn ron_csap ron_csan
+ ron_csbp ron_csbn ron_cfbp ron_cfbn ron_outp ron_outn ron_cmpp ron_cmpn
+ ron_s1e ron_s1eb ron_pse ron_pseb ron_pa ron_pab ron_s1l ron_s1lb ron_sr ron_srb ron_cfo ron_cfob
+ ron_dacp ron_dacpb ron_dacn ron_dacnb ron_dacz ron_daczb ron_ins ron_insb vdd vss switches

.control
set num_threads=1
save v(vdd) v(clk) v(eoc) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(pse) v(pseb) v(s1e) v(s1eb) v(s1l) v(s1lb) v(sr) v(srb) v(pa) v(pab)
+ v(dacp) v(dacpb) v(dacn) v(dacnb) v(dacz) v(daczb) v(cfo) v(cfob) v(ins) v(insb) v(rst) v(rstb)
+ v(c1) v(c1b) v(c2) v(c2b) v(trkc) v(trkcb) v(clkc) v(clkcb)
+ i(vron_vgp) i(vron_csap) i(vron_csbp) i(vron_cfbp) i(vron_cmpp)
tran 5n 10u
echo "progress: frame simulated"
rusage trantime tranpoints traniter
meas tran supply_v find v(vdd) at=9u

* Treat a switch as closed while either of its gates is past mid-supply
let supply = vecmax(v(vdd))
let vh = supply / 2
set half = "$&vh"
let on_pse = (v(pse) + supply - v(pseb) + abs(v(pse) - supply + v(pseb))) / 2
let on_s1e = (v(s1e) + supply - v(s1eb) + abs(v(s1e) - supply + v(s1eb))) / 2
let on_s1l = (v(s1l) + supply - v(s1lb) + abs(v(s1l) - supply + v(s1lb))) / 2
let on_sr = (v(sr) + supply - v(srb) + abs(v(sr) - supply + v(srb))) / 2
let on_pa = (v(pa) + supply - v(pab) + abs(v(pa) - supply + v(pab))) / 2
let on_dacp = (v(dacp) + supply - v(dacpb) + abs(v(dacp) - supply + v(dacpb))) / 2
let on_dacn = (v(dacn) + supply - v(dacnb) + abs(v(dacn) - supply + v(dacnb))) / 2
let on_dacz = (v(dacz) + supply - v(daczb) + abs(v(dacz) - supply + v(daczb))) / 2
let on_cfo = (v(cfo) + supply - v(cfob) + abs(v(cfo) - supply + v(cfob))) / 2
let on_c1 = (v(c1) + supply - v(c1b) + abs(v(c1) - supply + v(c1b))) / 2
let on_c2 = (v(c2) + supply - v(c2b) + abs(v(c2) - supply + v(c2b))) / 2
let on_trkc = (v(trkc) + supply - v(trkcb) + abs(v(trkc) - supply + v(trkcb))) / 2
let on_clkc = (v(clkc) + supply - v(clkcb) + abs(v(clkc) - supply + v(clkcb))) / 2
* Only one DAC select closes in a cycle, so their sum crosses mid-supply with it
let on_dac = on_dacp + on_dacn + on_dacz

* Start of tick 0 of the frame and one tick
let frame = 5062.6e-9
let tick = 125e-9
let missing = 0
let lead_min = 1
let lead_max = -1
let pa_min = 1
let pa_max = -1
let dac_min = 1
let dac_max = -1
let pse_pa_min = 1
let cfo_min = 1
let cfo_max = -1
let sr_s1l_min = 1
let cmfb_min = 1
let cmfb_max = -1
let clkc_min = 1
let clkc_max = -1
let dac_errors = 0
let ins_gap = -1

* Open sampling, close amplification: ticks 2, 6, ..., 34
foreach t 2 6 10 14 18 22 26 30 34
  let start = frame + $t * tick - 1e-9
  set td = "$&start"
  let early = 0
  let late = 0
  let closes = 0
  let dac_closes = 0
  meas tran early when on_pse=$half fall=1 td=$td
  if $t = 2
    meas tran late when on_s1l=$half fall=1 td=$td
  else
    meas tran late when on_sr=$half fall=1 td=$td
  end
  meas tran closes when on_pa=$half rise=1 td=$td
  meas tran dac_closes when on_dac=$half rise=1 td=$td
  if early = 0 | late = 0 | closes = 0 | dac_closes = 0
    let missing = missing + 1
  end
  let lead = late - early
  let gap = closes - late
  let dac_gap = dac_closes - late
  let pse_gap = closes - early
  if lead lt lead_min
    let lead_min = lead
  end
  if lead gt lead_max
    let lead_max = lead
  end
  if gap lt pa_min
    let pa_min = gap
  end
  if gap gt pa_max
    let pa_max = gap
  end
  if dac_gap lt dac_min
    let dac_min = dac_gap
  end
  if dac_gap gt dac_max
    let dac_max = dac_gap
  end
  if pse_gap lt pse_pa_min
    let pse_pa_min = pse_gap
  end
  if $t = 2
    let early = 0
    let closes = 0
    meas tran early when on_s1e=$half fall=1 td=$td
    meas tran closes when on_cfo=$half rise=1 td=$td
    if early = 0 | closes = 0
      let missing = missing + 1
    end
    let lead = late - early
    let gap = closes - late
    if lead lt lead_min
      let lead_min = lead
    end
    if lead gt lead_max
      let lead_max = lead
    end
    if gap lt cfo_min
      let cfo_min = gap
    end
    if gap gt cfo_max
      let cfo_max = gap
    end
    let ins_falls = 0
    meas tran ins_falls when v(ins)=$half fall=1 td=$td
    if ins_falls = 0
      let missing = missing + 1
    end
    let ins_gap = ins_falls - late
  end
end

* Open amplification, close sampling: ticks 4, 8, ..., 36
foreach t 4 8 12 16 20 24 28 32 36
  let start = frame + $t * tick - 1e-9
  set td = "$&start"
  let opens = 0
  let dac_opens = 0
  let closes = 0
  let pse_closes = 0
  meas tran opens when on_pa=$half fall=1 td=$td
  meas tran dac_opens when on_dac=$half fall=1 td=$td
  meas tran closes when on_sr=$half rise=1 td=$td
  meas tran pse_closes when on_pse=$half rise=1 td=$td
  if opens = 0 | dac_opens = 0 | closes = 0 | pse_closes = 0
    let missing = missing + 1
  end
  let gap = closes - opens
  let dac_gap = closes - dac_opens
  let pse_gap = pse_closes - opens
  if gap lt pa_min
    let pa_min = gap
  end
  if gap gt pa_max
    let pa_max = gap
  end
  if dac_gap lt dac_min
    let dac_min = dac_gap
  end
  if dac_gap gt dac_max
    let dac_max = dac_gap
  end
  if pse_gap lt pse_pa_min
    let pse_pa_min = pse_gap
  end
end

* Return to input sampling: tick 38
let start = frame + 38 * tick - 1e-9
set td = "$&start"
let opens = 0
let cfo_opens = 0
let closes = 0
meas tran opens when on_sr=$half fall=1 td=$td
meas tran cfo_opens when on_cfo=$half fall=1 td=$td
meas tran closes when on_s1l=$half rise=1 td=$td
if opens = 0 | cfo_opens = 0 | closes = 0
  let missing = missing + 1
end
let sr_s1l_min = closes - opens
let gap = closes - cfo_opens
if gap lt cfo_min
  let cfo_min = gap
end
if gap gt cfo_max
  let cfo_max = gap
end
echo "progress: sampling and amplification edges measured"

* Check the DAC select of each cycle in mid-tick
let expected = vector(9)
let expected[0] = 1
let expected[1] = 2
let expected[2] = 3
let expected[3] = 3
let expected[4] = 1
let expected[5] = 2
let expected[6] = 3
let expected[7] = 1
let expected[8] = 2
let cycle = 0
while cycle lt 9
  let at = frame + (2.5 + 4 * cycle) * tick
  set when = "$&at"
  meas tran level_p find on_dacp at=$when
  meas tran level_n find on_dacn at=$when
  meas tran level_z find on_dacz at=$when
  let selected = (level_p gt vh) + 2 * (level_n gt vh) + 3 * (level_z gt vh)
  let count = (level_p gt vh) + (level_n gt vh) + (level_z gt vh)
  if selected ne expected[cycle] | count ne 1
    let dac_errors = dac_errors + 1
  end
  let cycle = cycle + 1
end

* CMFB clocks at every clock edge of the last 66 ticks
let edge = 0
while edge lt 66
  let start = frame - 30 * tick + edge * tick + 30e-9
  set td = "$&start"
  let opens = 0
  let closes = 0
  meas tran opens when on_c1=$half fall=1 td=$td
  meas tran closes when on_c2=$half rise=1 td=$td
  if opens = 0 | closes = 0
    let missing = missing + 1
  end
  let gap = closes - opens
  if gap lt cmfb_min
    let cmfb_min = gap
  end
  if gap gt cmfb_max
    let cmfb_max = gap
  end
  let start = start + tick / 2
  set td = "$&start"
  let opens = 0
  let closes = 0
  meas tran opens when on_c2=$half fall=1 td=$td
  meas tran closes when on_c1=$half rise=1 td=$td
  if opens = 0 | closes = 0
    let missing = missing + 1
  end
  let gap = closes - opens
  if gap lt cmfb_min
    let cmfb_min = gap
  end
  if gap gt cmfb_max
    let cmfb_max = gap
  end
  let edge = edge + 1
end

* Comparator latch after tracking ends: ticks 1, 5, ..., 37
foreach t 1 5 9 13 17 21 25 29 33 37
  let start = frame + $t * tick - 1e-9
  set td = "$&start"
  let opens = 0
  let fires = 0
  meas tran opens when on_trkc=$half fall=1 td=$td
  meas tran fires when on_clkc=$half rise=1 td=$td
  if opens = 0 | fires = 0
    let missing = missing + 1
  end
  let gap = fires - opens
  if gap lt clkc_min
    let clkc_min = gap
  end
  if gap gt clkc_max
    let clkc_max = gap
  end
end
echo "progress: clock edges measured"

* Read the code of the frame
let at = frame + 38.5 * tick
set when = "$&at"
let code = 0
let weight = 1
let bit = 0
while bit lt 10
  meas tran level find v(dout$&bit) at=$when
  let code = code + weight * (level gt vh)
  let weight = weight * 2
  let bit = bit + 1
end

echo "dac_select_errors = $&dac_errors"
echo "frame_code = $&code"
let value = lead_min * 1e9
echo "early_lead_min_ns = $&value"
let value = lead_max * 1e9
echo "early_lead_max_ns = $&value"
let value = pa_min * 1e9
echo "pa_gap_min_ns = $&value"
let value = pa_max * 1e9
echo "pa_gap_max_ns = $&value"
let value = dac_min * 1e9
echo "dac_gap_min_ns = $&value"
let value = dac_max * 1e9
echo "dac_gap_max_ns = $&value"
let value = pse_pa_min * 1e9
echo "pse_pa_gap_min_ns = $&value"
let value = cfo_min * 1e9
echo "cfo_gap_min_ns = $&value"
let value = cfo_max * 1e9
echo "cfo_gap_max_ns = $&value"
let value = sr_s1l_min * 1e9
echo "sr_s1l_gap_ns = $&value"
let value = ins_gap * 1e9
echo "ins_after_s1l_ns = $&value"
let value = cmfb_min * 1e9
echo "cmfb_gap_min_ns = $&value"
let value = cmfb_max * 1e9
echo "cmfb_gap_max_ns = $&value"
let value = clkc_min * 1e9
echo "clkc_delay_min_ns = $&value"
let value = clkc_max * 1e9
echo "clkc_delay_max_ns = $&value"

* Read Ron of each switch in its window
set names = ( ron_s1e_kohm ron_pse_kohm ron_pa_kohm ron_s1l_kohm ron_sr_kohm ron_cfo_kohm
+ ron_dacp_kohm ron_dacn_kohm ron_dacz_kohm ron_ins_kohm ron_insb_kohm )
set probes = ( vgp csap vgp csbp csbp cfbp csbp csbp csbp cmpp cmpp )
set starts = ( 100n 1000n 1900n 2800n 3700n 4600n 5500n 6400n 7300n 8200n 9100n )
set stops = ( 900n 1800n 2700n 3600n 4500n 5400n 6300n 7200n 8100n 9000n 9900n )
let ron_worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  set name = $names[$k]
  set probe = $probes[$k]
  let ron = 0.01 / abs(i(vron_$probe))
  let ron_max = 0
  meas tran ron_max max ron from=$starts[$k] to=$stops[$k]
  if ron_max = 0
    let missing = missing + 1
  end
  let value = ron_max / 1000
  echo "$name = $&value"
  if value gt ron_worst
    let ron_worst = value
  end
end

* Time constant with the 1 pF of the sampling capacitor
echo "missing_edges = $&missing"
echo "ron_c_max_ns = $&ron_worst"
.endc
.end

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
+ dacp dacpb dacn dacnb dacz daczb cfo cfob ins insb rst rstb brst brstb c1 c1b c2 c2b
+ trkc trkcb clkc clkcb vdd vss phasegen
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
xload_brst_n vss brst vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xload_brst_p vdd brstb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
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
+ v(brst) v(brstb) v(c1) v(c1b) v(c2) v(c2b) v(trkc) v(trkcb) v(clkc) v(clkcb)
+ i(vron_vgp) i(vron_csap) i(vron_csbp) i(vron_cfbp) i(vron_cmpp)
tran 5n 10u
echo "progress: frame simulated"
rusage trantime tranpoints traniter
meas tran supply_v find v(vdd) at=9u

* Treat a switch as closed while either of its gates is past mid-supply
* The two freeze switches are PMOS alone, so only their bar gates count.
let supply = vecmax(v(vdd))
let vh = supply / 2
set half = "$&vh"
let on_pse = supply - v(pseb)
let on_s1e = supply - v(s1eb)
let on_brst = (v(brst) + supply - v(brstb) + abs(v(brst) - supply + v(brstb))) / 2
let on_s1l = (v(s1l) + supply - v(s1lb) + abs(v(s1l) - supply + v(s1lb))) / 2
let on_sr = (v(sr) + supply - v(srb) + abs(v(sr) - supply + v(srb))) / 2
let on_pa = (v(pa) + supply - v(pab) + abs(v(pa) - supply + v(pab))) / 2
let on_rst = (v(rst) + supply - v(rstb) + abs(v(rst) - supply + v(rstb))) / 2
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
* The CMFB clocks close in turn, so their sum falls and rises once at each change
let on_cmfb = on_c1 + on_c2

* Start of tick 0 of the frame and one tick
let frame = 5062.6e-9
let tick = 125e-9
let missing = 0
let misordered = 0
let plates_min = 1
let plates_max = -1
let close_min = 1
let close_max = -1
let chain_min = 1
let break_min = 1
let break_max = -1
let cmfb_min = 1
let cmfb_max = -1
let clkc_min = 1
let clkc_max = -1
let quiet_min = 1
let dac_errors = 0

* Freeze of S1 to A1 at tick 2: s1e and the bridge resets, s1l 2 ns on, then rst, then the DAC and cfo
let start = frame + 2 * tick - 1e-9
set td = "$&start"
let freeze = 0
let bridge = 0
let plates = 0
let release = 0
let dac_closes = 0
let cfo_closes = 0
meas tran freeze when on_s1e=$half fall=1 td=$td
meas tran bridge when on_brst=$half fall=1 td=$td
meas tran plates when on_s1l=$half fall=1 td=$td
meas tran release when on_rst=$half fall=1 td=$td
meas tran dac_closes when on_dac=$half rise=1 td=$td
meas tran cfo_closes when on_cfo=$half rise=1 td=$td
if freeze = 0 | bridge = 0 | plates = 0 | release = 0 | dac_closes = 0 | cfo_closes = 0
  let missing = missing + 1
end
let bridge_skew = abs(bridge - freeze)
let plates_min = plates - freeze
let plates_max = plates - freeze
let first_close = dac_closes
if cfo_closes lt first_close
  let first_close = cfo_closes
end
let last_close = dac_closes
if cfo_closes gt last_close
  let last_close = cfo_closes
end
if release le plates | first_close le release
  let misordered = misordered + 1
end
let close_min = first_close - freeze
let close_max = last_close - freeze
let chain_min = release - plates
if first_close - release lt chain_min
  let chain_min = first_close - release
end
let freezes = vector(9)
let freezes[0] = freeze

* Freeze of S(i) to A(i) at ticks 6, ..., 34: pse, then sr, then pa and the DAC
let k = 1
foreach t 6 10 14 18 22 26 30 34
  let start = frame + $t * tick - 1e-9
  set td = "$&start"
  let freeze = 0
  let output_opens = 0
  let pa_closes = 0
  let dac_closes = 0
  meas tran freeze when on_pse=$half fall=1 td=$td
  meas tran output_opens when on_sr=$half fall=1 td=$td
  meas tran pa_closes when on_pa=$half rise=1 td=$td
  meas tran dac_closes when on_dac=$half rise=1 td=$td
  if freeze = 0 | output_opens = 0 | pa_closes = 0 | dac_closes = 0
    let missing = missing + 1
  end
  if output_opens le freeze | pa_closes le output_opens | dac_closes le output_opens
    let misordered = misordered + 1
  end
  let first_close = pa_closes
  if dac_closes lt first_close
    let first_close = dac_closes
  end
  let last_close = pa_closes
  if dac_closes gt last_close
    let last_close = dac_closes
  end
  if output_opens - freeze lt chain_min
    let chain_min = output_opens - freeze
  end
  if first_close - output_opens lt chain_min
    let chain_min = first_close - output_opens
  end
  if first_close - freeze lt close_min
    let close_min = first_close - freeze
  end
  if last_close - freeze gt close_max
    let close_max = last_close - freeze
  end
  let freezes[k] = freeze
  let k = k + 1
end

* Break before make from A to S at ticks 4, ..., 36: pa before pse, the DAC before sr
foreach t 4 8 12 16 20 24 28 32 36
  let start = frame + $t * tick - 1e-9
  set td = "$&start"
  let pa_opens = 0
  let dac_opens = 0
  let pse_closes = 0
  let sr_closes = 0
  meas tran pa_opens when on_pa=$half fall=1 td=$td
  meas tran dac_opens when on_dac=$half fall=1 td=$td
  meas tran pse_closes when on_pse=$half rise=1 td=$td
  meas tran sr_closes when on_sr=$half rise=1 td=$td
  if pa_opens = 0 | dac_opens = 0 | pse_closes = 0 | sr_closes = 0
    let missing = missing + 1
  end
  let gap = pse_closes - pa_opens
  if sr_closes - dac_opens lt gap
    let gap = sr_closes - dac_opens
  end
  if gap lt break_min
    let break_min = gap
  end
  if gap gt break_max
    let break_max = gap
  end
end

* Return to S1 at tick 38: sr and cfo open before s1l closes
let start = frame + 38 * tick - 1e-9
set td = "$&start"
let sr_opens = 0
let cfo_opens = 0
let plates_close = 0
meas tran sr_opens when on_sr=$half fall=1 td=$td
meas tran cfo_opens when on_cfo=$half fall=1 td=$td
meas tran plates_close when on_s1l=$half rise=1 td=$td
if sr_opens = 0 | cfo_opens = 0 | plates_close = 0
  let missing = missing + 1
end
let return_gap = plates_close - sr_opens
if plates_close - cfo_opens lt return_gap
  let return_gap = plates_close - cfo_opens
end
echo "progress: sampling and amplification edges measured"

* Look for any other edge in the 60 ns before each freeze
* A signal whose extremes in that window straddle mid-supply has an edge there; only then is its
* first crossing looked up, because a measure that finds nothing fails the run.
let k = 0
while k lt 9
  let freeze = freezes[k]
  let start = freeze - 60e-9
  set td = "$&start"
  if k = 0
    set others = ( pse pseb s1l s1lb sr srb pa pab dacp dacpb dacn dacnb dacz daczb cfo cfob ins insb rst rstb c1 c1b c2 c2b trkc trkcb clkc clkcb )
  else
    set others = ( s1e s1eb brst brstb s1l s1lb sr srb pa pab dacp dacpb dacn dacnb dacz daczb cfo cfob ins insb rst rstb c1 c1b c2 c2b trkc trkcb clkc clkcb )
  end
  set stop = "$&freeze"
  foreach other $others
    meas tran highest max v($other) from=$td to=$stop
    meas tran lowest min v($other) from=$td to=$stop
    if highest gt vh & lowest lt vh
      meas tran crossing when v($other)=$half cross=1 td=$td
      let quiet = freeze - crossing
      if quiet lt quiet_min
        let quiet_min = quiet
      end
    end
  end
  let k = k + 1
end
if quiet_min gt 60e-9
  let quiet_min = 60e-9
end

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

* CMFB clocks: every falling clock edge in reset, and each phase edge of the conversion
set ticks = ( -29.5 -28.5 -27.5 -26.5 -25.5 -24.5 -23.5 -22.5 -21.5 -20.5 -19.5 -18.5 -17.5 -16.5 -15.5
+ -14.5 -13.5 -12.5 -11.5 -10.5 -9.5 -8.5 -7.5 -6.5 -5.5 -4.5 -3.5 -2.5 -1.5 -0.5 0.5 1.5
+ 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38.5 )
foreach t $ticks
  let start = frame + $t * tick - 1e-9
  set td = "$&start"
  let opens = 0
  let closes = 0
  meas tran opens when on_cmfb=$half fall=1 td=$td
  meas tran closes when on_cmfb=$half rise=1 td=$td
  if opens = 0 | closes = 0 | opens - start gt tick / 2
    let missing = missing + 1
  end
  let gap = closes - opens
  if gap lt cmfb_min
    let cmfb_min = gap
  end
  if gap gt cmfb_max
    let cmfb_max = gap
  end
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

* Comparator select leaves VIN after tracking stops in tick 1
let start = frame + tick - 1e-9
set td = "$&start"
let opens = 0
let leaves = 0
meas tran opens when on_trkc=$half fall=1 td=$td
meas tran leaves when v(ins)=$half fall=1 td=$td
if opens = 0 | leaves = 0
  let missing = missing + 1
end
let ins_after_track = leaves - opens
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
echo "misordered_edges = $&misordered"
let value = plates_min * 1e9
echo "freeze_to_plates_ns = $&value"
let value = bridge_skew * 1e9
echo "bridge_skew_ns = $&value"
let value = chain_min * 1e9
echo "chain_step_min_ns = $&value"
let value = close_min * 1e9
echo "freeze_to_close_min_ns = $&value"
let value = close_max * 1e9
echo "freeze_to_close_max_ns = $&value"
let value = break_min * 1e9
echo "break_min_ns = $&value"
let value = break_max * 1e9
echo "break_max_ns = $&value"
let value = return_gap * 1e9
echo "return_to_s1_gap_ns = $&value"
let value = quiet_min * 1e9
echo "quiet_before_freeze_ns = $&value"
let value = ins_after_track * 1e9
echo "ins_after_track_ns = $&value"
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
  if $k = 4
    let ron_input = value
  end
end

* Input time constant: bottom-plate switch into 1 pF, plus the 100 ohm source into Cs and Cf
let tau = ron_input * 1 + 0.1 * 2
echo "input_tau_ns = $&tau"
echo "missing_edges = $&missing"
echo "ron_c_max_ns = $&ron_worst"

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

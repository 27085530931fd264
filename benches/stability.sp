OTA and CMFB loop stability
.param vdd=1.8 vref=0.8
.param vcm=0.8 cunit=1.016p

* one slice: bias, OTA, CMFB, Cf, load
.subckt slice oap oan outp outn vgp vgn cmcf cmc vcmi vcm vdd vota vss
ib vdd isrc 10u
rsh vdd isrc 20meg
rser isrc ibias 1k
xb ibias vcmi vbn vbp vbnc vbpc vbo vdd vss bias
x1 vgp vgn oap oan cmc vss vdd vcm vbn vbp vbnc vbpc vbo vota vss ota
x2 outp outn vcm cmcf vdd vss vss vdd vss vdd vbp vdd vss cmfb
xcfp vgn outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcfn vgp outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xclp outp vss sky130_fd_pr__cap_mim_m3_1 W=13.08 L=13.08 MF=1 m=1
xcln outn vss sky130_fd_pr__cap_mim_m3_1 W=13.08 L=13.08 MF=1 m=1
* Tie each summing node to vcmi through about 1 Mohm, as the reset switch leaves it in
* operation; an off switch lets junction leakage pull vg to ground in the operating point.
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
vzac a_cmc a_cmcf dc 0

* hold, differential loop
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
set wr_singlescale

* find the cmc offsets that the refresh capacitors hold
echo "stability: searching the cmc offsets"
set lo = -0.3
set hi = 0.3
set loa = $lo
set hia = $hi
set loh = $lo
set hih = $hi
set loc = $lo
set hic = $hi
let k = 0
while k < 22
  let mida = ($loa + $hia) / 2
  let midh = ($loh + $hih) / 2
  let midc = ($loc + $hic) / 2
  set da = "$&mida"
  set dh = "$&midh"
  set dc = "$&midc"
  alter vzac dc = $da
  alter vzhc dc = $dh
  alter vzcc dc = $dc
  op
  let cma = (v(a_outp) + v(a_outn)) / 2
  let cmh = (v(h_outp) + v(h_outn)) / 2
  let cmc = (v(c_outp) + v(c_outn)) / 2
  if cma > v(vcm)
    set loa = $da
  else
    set hia = $da
  end
  if cmh > v(vcm)
    set loh = $dh
  else
    set hih = $dh
  end
  if cmc > v(vcm)
    set loc = $dc
  else
    set hic = $dc
  end
  let k = k + 1
end
print cma cmh cmc
echo "stability: offsets $da $dh $dc V"
let ota = 1e6 * i(vota_a)
let cmerr = 1000 * (cma - v(vcm))
set ota_ua = "$&ota"
set cm_err_mv = "$&cmerr"

* voltage injection
echo "stability: voltage injection"
alter vzap ac = 0.5
alter vzan ac = 0.5
alter vzhp ac = 0.5
alter vzhn ac = 0.5
alter vzcc ac = 1
ac dec 20 10 2g
let ba1 = v(a_outp) - v(a_outn)
let da1 = i(vzap) - i(vzan)
let bh1 = v(h_outp) - v(h_outn)
let dh1 = i(vzhp) - i(vzhn)
let bc1 = v(c_cmc)
let dc1 = i(vzcc)
let aol = (v(a_oap) - v(a_oan)) / (v(a_vgp) - v(a_vgn))
set vplot = $curplot
echo "plot $vplot"

* current injection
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
ac dec 20 10 2g
let ba1 = {$vplot}.ba1
let da1 = {$vplot}.da1
let bh1 = {$vplot}.bh1
let dh1 = {$vplot}.dh1
let bc1 = {$vplot}.bc1
let dc1 = {$vplot}.dc1
let aol = {$vplot}.aol

* loop gains by Tian
let ba2 = v(a_outp) - v(a_outn)
let da2 = i(vzap) - i(vzan)
let tamp = -1 / (1 - 1 / (2 * (da1 * ba2 - ba1 * da2) + ba1 + da2))
let bh2 = v(h_outp) - v(h_outn)
let dh2 = i(vzhp) - i(vzhn)
let thold = -1 / (1 - 1 / (2 * (dh1 * bh2 - bh1 * dh2) + bh1 + dh2))
let bc2 = v(c_cmc)
let dc2 = i(vzcc)
let tcm = -1 / (1 - 1 / (2 * (dc1 * bc2 - bc1 * dc2) + bc1 + dc2))

* margins at the first unity crossing
let magamp = mag(tamp)
let phamp = 180 + cph(tamp) * 180 / pi
let maghold = mag(thold)
let phhold = 180 + cph(thold) * 180 / pi
let magcm = mag(tcm)
let phcm = 180 + cph(tcm) * 180 / pi
let magaol = mag(aol)
meas ac pm_amp_deg find phamp when magamp=1 fall=1
meas ac pm_hold_deg find phhold when maghold=1 fall=1
meas ac pm_cmfb_deg find phcm when magcm=1 fall=1
meas ac fu_amp when magamp=1 fall=1
meas ac fu_hold when maghold=1 fall=1
meas ac fu_cmfb when magcm=1 fall=1
meas ac fgbw when magaol=1 fall=1
let a0_db = db(magaol[0])
let gbw_mhz = fgbw / 1e6
let fu_amp_mhz = fu_amp / 1e6
let fu_hold_mhz = fu_hold / 1e6
let fu_cmfb_mhz = fu_cmfb / 1e6

echo "pm_amp_deg = $&pm_amp_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ota_ua = $ota_ua"
echo "fu_amp_mhz = $&fu_amp_mhz"
echo "fu_hold_mhz = $&fu_hold_mhz"
echo "fu_cmfb_mhz = $&fu_cmfb_mhz"
echo "cm_err_mv = $cm_err_mv"
.endc
.end

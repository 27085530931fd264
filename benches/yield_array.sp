Capacitor ratio of the MDAC array at three trim codes
.param vcm=0.8

.include $ROOT/spice/mdac_core.spice

* apply supply and bias
vsupply vdd 0 {vdd}
vplates vcma 0 {vcm}
ibias_source vdd ibias 10u
xbias ibias vcmi vbn vbp vbnc vbpc vbo vdd 0 bias

* Hold the OTA and CMFB in reset and leave the trim bridges released, as in amplification. The
* bridge nodes then sit at VCMI through the leakage of their open reset switches.
vrst rst 0 {vdd}
vrstb rstb 0 0
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}
vbrst brst 0 0
vbrstb brstb 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
xcore sump sumn sump sumn csbp csbn cfbp cfbn outp outn trim0 trim1 trim2 trim3 trim4 trim5
+ brst brstb rst rstb c1 c1b c2 c2b vcma vcmi vbn vbp vbnc vbpc vbo vdd 0 mdac_core

* Join each Cs top plate to its summing node, as in amplification, and hold both through a source
* whose current is read. The source copies VCMI through a 1 ms filter, because any coupling from
* the plates into VCMI would otherwise move the summing nodes.
rfilter vcmi vcmi_held 1meg
cfilter vcmi_held 0 1n
esump sump_drive 0 vcmi_held 0 1
vsump sump_drive sump 0
esumn sumn_drive 0 vcmi_held 0 1
vsumn sumn_drive sumn 0

* drive the bottom plates differentially
vcsbp csbp 0 {vcm}
vcsbn csbn 0 {vcm}
vcfbp cfbp 0 {vcm} ac 1
vcfbn cfbn 0 {vcm} ac 1 180

.csparam supply={vdd} low={code_low} mid={code_mid} high={code_high}

.control
let omega = 2*pi*1e6

* read Cf of each side
ac lin 1 1meg 1meg
let cf_p = abs(imag(i(vsump)))/omega
let cf_n = abs(imag(i(vsumn)))/omega
set cf_p_text = "$&cf_p"
set cf_n_text = "$&cf_n"
let shown = 1e15*cf_p
echo Cf side p $&shown fF
destroy all

* read Cs of each side at each code
alter @vcfbp[acmag] = 0
alter @vcfbn[acmag] = 0
alter @vcsbp[acmag] = 1
alter @vcsbn[acmag] = 1
alter @vcsbn[acphase] = 180
compose codes values 0 0 0
let codes[0] = low
let codes[1] = mid
let codes[2] = high
let ratios = vector(3)*0
let index = 0
repeat 3
  let code = codes[index]
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*(floor(code/8) - 2*floor(code/16))
  let bit4 = supply*(floor(code/16) - 2*floor(code/32))
  let bit5 = supply*floor(code/32)
  alter vtrim0 dc = bit0
  alter vtrim1 dc = bit1
  alter vtrim2 dc = bit2
  alter vtrim3 dc = bit3
  alter vtrim4 dc = bit4
  alter vtrim5 dc = bit5
  ac lin 1 1meg 1meg
  let ratio_p = abs(imag(i(vsump)))/omega/$cf_p_text
  let ratio_n = abs(imag(i(vsumn)))/omega/$cf_n_text
  set ratio_text = "$&ratio_p $&ratio_n"
  destroy all
  let sides = vector(2)
  compose sides values $ratio_text
  let ratios[index] = mean(sides)
  if index = 1
    let side_difference = sides[0] - sides[1]
  end
  let shown = ratios[index]
  echo array at code $&code: Cs/Cf $&shown
  let index = index + 1
end

* report the ratio at each code
let ratio_low = ratios[0]
let ratio_mid = ratios[1]
let ratio_high = ratios[2]
echo ratio_low = $&ratio_low
echo ratio_mid = $&ratio_mid
echo ratio_high = $&ratio_high
echo side_difference = $&side_difference

* Report the run's CPU time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

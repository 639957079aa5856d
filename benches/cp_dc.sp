cp pump current per code, up and down match, leakage
vsup vdd 0 {vdd}
xbias vdd 0 vdd i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
vmib i_cp ib 0
vout out 0 {0.5 * vdd}

* control inputs, each through two inverters
vup upin 0 0
vdn dnin 0 0
ven enin 0 {vdd}
vc5 c5in 0 0
vc4 c4in 0 {vdd}
vc3 c3in 0 {vdd}
vc2 c2in 0 {vdd}
vc1 c1in 0 0
vc0 c0in 0 {vdd}
xu1 upm upin vdd 0 sg13g2_inv_1
xu2 up upm vdd 0 sg13g2_inv_1
xd1 dnm dnin vdd 0 sg13g2_inv_1
xd2 dn dnm vdd 0 sg13g2_inv_1
xe1 enm enin vdd 0 sg13g2_inv_1
xe2 en enm vdd 0 sg13g2_inv_1
xb51 c5m c5in vdd 0 sg13g2_inv_1
xb52 icp5 c5m vdd 0 sg13g2_inv_1
xb41 c4m c4in vdd 0 sg13g2_inv_1
xb42 icp4 c4m vdd 0 sg13g2_inv_1
xb31 c3m c3in vdd 0 sg13g2_inv_1
xb32 icp3 c3m vdd 0 sg13g2_inv_1
xb21 c2m c2in vdd 0 sg13g2_inv_1
xb22 icp2 c2m vdd 0 sg13g2_inv_1
xb11 c1m c1in vdd 0 sg13g2_inv_1
xb12 icp1 c1m vdd 0 sg13g2_inv_1
xb01 c0m c0in vdd 0 sg13g2_inv_1
xb02 icp0 c0m vdd 0 sg13g2_inv_1

xcp vdd 0 up dn en icp5 icp4 icp3 icp2 icp1 icp0 ib out cp

.control
op
let vd = v(vdd)
let iu = i(vmib) / 5
set vdv = "$&vd"
set iuv = "$&iu"
setplot new
set store = $curplot
let iu = $iuv
let vd = $vdv
let iu_ua = iu * 1e6

* current per code with out at 0.5 vdd, up alone then down alone
let iup = vector(64) * 0
let idn = vector(64) * 0
let code = 8
while code < 64
  let rest = code
  let weight = 32
  foreach name vc5 vc4 vc3 vc2 vc1 vc0
    if rest >= weight
      alter $name dc = $vdv
      let rest = rest - weight
    else
      alter $name dc = 0
    end
    let weight = weight / 2
  end
  alter vup dc = $vdv
  alter vdn dc = 0
  op
  let tmp = i(vout)
  set up = "$&tmp"
  alter vup dc = 0
  alter vdn dc = $vdv
  op
  let tmp = -i(vout)
  set dn = "$&tmp"
  setplot $store
  let iup[code] = $up
  let idn[code] = $dn
  let code = code + 1
end
alter vdn dc = 0

* worst deviation from code x iu
let up_err_pct = 0
let dn_err_pct = 0
let code = 8
while code < 64
  let eu = abs(iup[code] / (code * iu) - 1) * 100
  let ed = abs(idn[code] / (code * iu) - 1) * 100
  if eu > up_err_pct
    let up_err_pct = eu
  end
  if ed > dn_err_pct
    let dn_err_pct = ed
  end
  let code = code + 1
end
let icp_up_8_ua = iup[8] * 1e6
let icp_up_16_ua = iup[16] * 1e6
let icp_up_29_ua = iup[29] * 1e6
let icp_up_32_ua = iup[32] * 1e6
let icp_up_48_ua = iup[48] * 1e6
let icp_up_63_ua = iup[63] * 1e6
let icp_dn_8_ua = idn[8] * 1e6
let icp_dn_16_ua = idn[16] * 1e6
let icp_dn_29_ua = idn[29] * 1e6
let icp_dn_32_ua = idn[32] * 1e6
let icp_dn_48_ua = idn[48] * 1e6
let icp_dn_63_ua = idn[63] * 1e6

* up and down match over 0.3 to 0.7 vdd at codes 8, 29 and 63
let lo = 0.3 * vd
let hi = 0.7 * vd
let step = 0.01 * vd
set lov = "$&lo"
set hiv = "$&hi"
set stepv = "$&step"
foreach code 8 29 63
  let rest = $code
  let weight = 32
  foreach name vc5 vc4 vc3 vc2 vc1 vc0
    if rest >= weight
      alter $name dc = $vdv
      let rest = rest - weight
    else
      alter $name dc = 0
    end
    let weight = weight / 2
  end
  alter vup dc = $vdv
  alter vdn dc = 0
  dc vout $lov $hiv $stepv
  set upplot = $curplot
  alter vup dc = 0
  alter vdn dc = $vdv
  dc vout $lov $hiv $stepv
  set dnplot = $curplot
  setplot $store
  let iupv = {$upplot}.vout#branch
  let idnv = -{$dnplot}.vout#branch
  let mis = 200 * (iupv - idnv) / (iupv + idnv)
  let match_{$code}_pct = vecmax(abs(mis))
  let span_up_{$code}_pct = 100 * (vecmax(iupv) - vecmin(iupv)) / mean(iupv)
  let span_dn_{$code}_pct = 100 * (vecmax(idnv) - vecmin(idnv)) / mean(idnv)
end
alter vdn dc = 0

* leakage at code 29 with both switches open, then up and down high with en low
foreach name vc5 vc4 vc3 vc2 vc1 vc0
  alter $name dc = 0
end
alter vc4 dc = $vdv
alter vc3 dc = $vdv
alter vc2 dc = $vdv
alter vc0 dc = $vdv
dc vout $lov $hiv $stepv
set onplot = $curplot
alter ven dc = 0
alter vup dc = $vdv
alter vdn dc = $vdv
dc vout $lov $hiv $stepv
set offplot = $curplot
setplot $store
let leak_na = 1e9 * vecmax(abs({$onplot}.vout#branch))
let en_off_na = 1e9 * vecmax(abs({$offplot}.vout#branch))

print iu_ua up_err_pct dn_err_pct
print icp_up_8_ua icp_up_16_ua icp_up_29_ua icp_up_32_ua icp_up_48_ua icp_up_63_ua
print icp_dn_8_ua icp_dn_16_ua icp_dn_29_ua icp_dn_32_ua icp_dn_48_ua icp_dn_63_ua
print match_8_pct match_29_pct match_63_pct span_up_8_pct span_up_29_pct span_up_63_pct span_dn_8_pct span_dn_29_pct span_dn_63_pct
print leak_na en_off_na
.endc
.end

cp net charge per reference cycle into the filter held at 0.5 vdd
.param twu=200p twd=200p c5=0 c4=1 c3=1 c2=1 c1=0 c0=1
vsup vdd 0 {vdd}
xbias vdd 0 vdd i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0

* up and down from pulse sources with 40 ps edges through two inverters, 62.5 mhz
vup upin 0 pulse(0 {vdd} 2n 40p 40p {twu} 16n)
vdn dnin 0 pulse(0 {vdd} 2n 40p 40p {twd} 16n)
xu1 upm upin vdd 0 sg13g2_inv_2
xu2 up upm vdd 0 sg13g2_inv_2
xd1 dnm dnin vdd 0 sg13g2_inv_2
xd2 dn dnm vdd 0 sg13g2_inv_2

* static code and enable
vc5 icp5 0 {c5 * vdd}
vc4 icp4 0 {c4 * vdd}
vc3 icp3 0 {c3 * vdd}
vc2 icp2 0 {c2 * vdd}
vc1 icp1 0 {c1 * vdd}
vc0 icp0 0 {c0 * vdd}
xcp vdd 0 up dn vdd icp5 icp4 icp3 icp2 icp1 icp0 i_cp out cp

* filter preset to 0.5 vdd, ring input gate pair on vctrl
vm out cp 0
xlf vdd 0 cp vctrl 0 vdd lf
xln vdd vctrl 0 0 sg13_lv_nmos w=1u l=1u
xlp 0 vctrl vdd vdd sg13_lv_pmos w=3u l=1u

.control
* cases: 1 both 200 ps, 2 up 200 ps longer, 3 down 200 ps longer, all at code 29
* then 4 and 5 both 200 ps at codes 8 and 63
foreach case 1 2 3 4 5
  alterparam twu = 200p
  alterparam twd = 200p
  if $case = 2
    alterparam twu = 400p
  end
  if $case = 3
    alterparam twd = 400p
  end
  if $case = 4
    alterparam c4 = 0
    alterparam c2 = 0
    alterparam c0 = 0
  end
  if $case = 5
    alterparam c5 = 1
    alterparam c4 = 1
    alterparam c2 = 1
    alterparam c1 = 1
    alterparam c0 = 1
  end
  reset
  tran 2p 48n 0 5p
  let q = integ(i(vm))
  meas tran q16 find q at=16n
  meas tran q48 find q at=48n
  let qcycle = (q48 - q16) / 2
  set charge{$case} = "$&qcycle"
end
setplot new
let q_net_29_fc = 1e15 * $charge1
let q_net_8_fc = 1e15 * $charge4
let q_net_63_fc = 1e15 * $charge5
let i_up_29_ua = 1e6 * ($charge2 - $charge1) / 200p
let i_dn_29_ua = 1e6 * ($charge1 - $charge3) / 200p
let offset_29_ps = 1e12 * $charge1 / (($charge2 - $charge3) / 400p)
print q_net_29_fc q_net_8_fc q_net_63_fc i_up_29_ua i_dn_29_ua offset_29_ps
.endc
.end

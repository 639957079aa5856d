pump incremental current at code 29, from charge with up or down 200 ps longer
.param twu=400p twd=200p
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

* code 29
vc5 icp5 0 0
vc4 icp4 0 {vdd}
vc3 icp3 0 {vdd}
vc2 icp2 0 {vdd}
vc1 icp1 0 0
vc0 icp0 0 {vdd}
xcp vdd 0 up dn vdd icp5 icp4 icp3 icp2 icp1 icp0 i_cp out cp

* filter preset to 0.5 vdd, ring input gate pair on vctrl
vm out cp 0
xlf vdd 0 cp vctrl 0 vdd lf
xln vdd vctrl 0 0 sg13_lv_nmos w=1u l=1u
xlp 0 vctrl vdd vdd sg13_lv_pmos w=3u l=1u

.control
* the second cycle, so that the tail of the first pulse is counted once
foreach case 1 2
  if $case = 1
    alterparam twu = 400p
    alterparam twd = 200p
  else
    alterparam twu = 200p
    alterparam twd = 400p
  end
  reset
  tran 5p 32n 0 10p
  let q = integ(i(vm))
  let q16 = -1
  let q32 = -1
  meas tran q16 find q at=16n
  meas tran q32 find q at=32n
  let qcycle = q32 - q16
  echo q_case{$case} = $&qcycle
  destroy $curplot
end
echo charge_fit_done = 1
.endc
.end

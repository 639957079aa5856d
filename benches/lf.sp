lf preset settling from 0 v and from vdd to each tap
.param v0=0 s1=0 s0=1
vsup vdd 0 {vdd}

* select lines, released until 10 ns, through two inverters each
vs1 s1in 0 pwl(0 0 10n 0 10.04n {s1 * vdd})
vs0 s0in 0 pwl(0 0 10n 0 10.04n {s0 * vdd})
xa1 s1m s1in vdd 0 sg13g2_inv_1
xa2 vc_sel1 s1m vdd 0 sg13g2_inv_1
xb1 s0m s0in vdd 0 sg13g2_inv_1
xb2 vc_sel0 s0m vdd 0 sg13g2_inv_1

* pump on the cp node, held off
xbias vdd 0 vdd i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
xcp vdd 0 0 0 0 0 vdd vdd vdd 0 vdd i_cp cp cp

xlf vdd 0 cp vctrl vc_sel1 vc_sel0 lf

* ring control input: starving gate pair
xln vdd vctrl 0 0 sg13_lv_nmos w=1u l=1u
xlp 0 vctrl vdd vdd sg13_lv_pmos w=3u l=1u

.ic v(cp)={v0*vdd} v(xlf.c1)={v0*vdd} v(vctrl)={v0*vdd}

.control
foreach start 0 1
  foreach tap 50 35 65
    alterparam v0 = $start
    if $tap = 50
      alterparam s1 = 0
      alterparam s0 = 1
    end
    if $tap = 35
      alterparam s1 = 1
      alterparam s0 = 0
    end
    if $tap = 65
      alterparam s1 = 1
      alterparam s0 = 1
    end
    reset
    tran 1n 4u 0 5n
    let vd = v(vdd)[0]
    let last = length(vctrl) - 1
    let final = mean(vctrl[last - 20, last])
    let outside = abs(vctrl - final) gt 1m
    let settle = 1e6 * (vecmax(time * outside) - 10n)
    let level = 100 * final / vd
    set settle{$start}{$tap} = "$&settle"
    set tap{$tap} = "$&level"
  end
end

* settle_{start}_{tap}_us: start 0 is from 0 v, 1 from vdd
setplot new
let settle_0_50_us = $settle050
let settle_0_35_us = $settle035
let settle_0_65_us = $settle065
let settle_1_50_us = $settle150
let settle_1_35_us = $settle135
let settle_1_65_us = $settle165
let tap_50_pct = $tap50
let tap_35_pct = $tap35
let tap_65_pct = $tap65
print settle_0_50_us settle_0_35_us settle_0_65_us settle_1_50_us settle_1_35_us settle_1_65_us
print tap_50_pct tap_35_pct tap_65_pct
.endc
.end

lf released leakage, ladder current and filter values
vsup vdd 0 {vdd}
vs1 s1in 0 0
vs0 s0in 0 0
xa1 s1m s1in vdd 0 sg13g2_inv_1
xa2 vc_sel1 s1m vdd 0 sg13g2_inv_1
xb1 s0m s0in vdd 0 sg13g2_inv_1
xb2 vc_sel0 s0m vdd 0 sg13g2_inv_1

* the pump node held by the meter
vhold pump 0 {0.5 * vdd}
vm pump cp 0
xlf vdd 0 cp vctrl vc_sel1 vc_sel0 lf

* ring control input: starving gate pair, on its own supply so it stays out of the ladder current
vring vddr 0 {vdd}
xln vddr vctrl 0 0 sg13_lv_nmos w=1u l=1u
xlp 0 vctrl vddr vddr sg13_lv_pmos w=3u l=1u

* copies of the filter devices, for their values at the corner
xrf ra 0 0 rppd w=1u l=30.86u m=1 b=0
xri rb 0 0 rppd w=1u l=1.66u m=1 b=0
xcf ca 0 cap_cmim w=73.8u l=73.8u m=1
xcs cb 0 cap_cmim w=44.7u l=44.7u m=1
vra ra 0 0.1
vrb rb 0 0.1
vca ca 0 pwl(0 0 1u 0.1)
vcb cb 0 pwl(0 0 1u 0.1)

.control
op
let vd = v(vdd)
let lo = 0.3 * vd
let hi = 0.7 * vd
let step = 0.01 * vd
set vdv = "$&vd"
set lov = "$&lo"
set hiv = "$&hi"
set stepv = "$&step"
setplot new
set store = $curplot

* released: leakage into the pump node across the window, supply current
dc vhold $lov $hiv $stepv
set relplot = $curplot
setplot $store
let leak_na = 1e9 * vecmax(abs({$relplot}.vm#branch))
let idd_off_na = 1e9 * vecmax(abs({$relplot}.vsup#branch))

* preset to 0.5 vdd: ladder current
alter vs0 dc = $vdv
op
let tmp = -i(vsup)
set ion = "$&tmp"
setplot $store
let idd_on_ua = 1e6 * $ion
let filter_r_kohm = 1e-4 / -{$relplot}.vra#branch[0]
let filter_riso_ohm = 0.1 / -{$relplot}.vrb#branch[0]

* capacitors on a 0.1 v/us ramp
tran 10n 1u 0 10n
meas tran ic1 find i(vca) at=0.5u
meas tran ic2 find i(vcb) at=0.5u
set c1v = "$&ic1"
set c2v = "$&ic2"
setplot $store
let filter_c1_pf = -11 * $c1v / 0.1e6 * 1e12
let filter_c2_pf = -$c2v / 0.1e6 * 1e12
print leak_na idd_off_na idd_on_ua
print filter_r_kohm filter_riso_ohm filter_c1_pf filter_c2_pf
.endc
.end

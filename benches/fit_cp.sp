pump current per code, up and down, for the loop model
.param vout_frac=0.5
vsup vdd 0 {vdd}
xbias vdd 0 vdd i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
vmib i_cp ib 0
vout out 0 {vout_frac * vdd}

* control inputs, each through two inverters
vup upin 0 0
vdn dnin 0 0
ven enin 0 {vdd}
vcode code 0 8
* code bits from one swept level
bc5 c5in 0 v = {vdd} * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
bc4 c4in 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
bc3 c3in 0 v = {vdd} * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
bc2 c2in 0 v = {vdd} * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
bc1 c1in 0 v = {vdd} * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
bc0 c0in 0 v = {vdd} * (floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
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

.csparam vddc = {vdd}

.control
alter vup dc = $&vddc
alter vdn dc = 0
dc vcode 8 63 1
let current = i(vout)
wrdata cp_up.txt current
alter vup dc = 0
alter vdn dc = $&vddc
dc vcode 8 63 1
let current = -i(vout)
wrdata cp_dn.txt current
echo cp_fit_done = 1
.endc
.end

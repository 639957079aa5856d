divider power at 1 GHz and N = 16
* averaged over four whole output periods, starting on an output edge

.param fin=1g
.param tin={1/fin}
.csparam tin={1/fin}

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {2*tin} 40p 40p {tin/2-40p} {tin})
vn4 n4 0 {vdd}
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0

* ring output buffer
xb1 clk_mid clk_src vdd 0 sg13g2_inv_2
xb2 in clk_mid vdd 0 sg13g2_inv_4

.include $ROOT/spice/div.spice
xdut vdd_div 0 in n4 n3 n2 n1 n0 out div

* pfd fb input and wire
xpl fb_load out vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl fb_load out 0 0 sg13_lv_nmos w=1u l=0.13u
xcw out 0 cparasitic c=5f

.control
let half = @vsup[dc] / 2
let step = tin / 50
let stop = 110 * tin
tran $&step $&stop
meas tran t_first when v(out)=$&half rise=2 > /dev/null
meas tran t_last when v(out)=$&half rise=6 > /dev/null
meas tran current avg i(vdiv) from=$&t_first to=$&t_last > /dev/null
meas tran t_fall when v(out)=$&half fall=1 td=$&t_first > /dev/null
let low = 0.1 * @vsup[dc]
let high = 0.9 * @vsup[dc]
let t_edge = t_first - 0.2n
meas tran rise_start when v(out)=$&low rise=1 td=$&t_edge > /dev/null
meas tran rise_end when v(out)=$&high rise=1 td=$&t_edge > /dev/null
let count = (t_last - t_first) / tin / 4
let high_time = (t_fall - t_first) * 1e9
let rise_time = (rise_end - rise_start) * 1e12
echo "out_high_ns = $&high_time"
echo "out_rise_ps = $&rise_time"
let power = -current * @vdiv[dc] * 1e3
echo "div_count = $&count"
echo "power_mw = $&power"
.endc
.end

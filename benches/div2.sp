div2 clock-to-output skew and duty
.param fclk_mhz=1000
.param tper={1e-6/fclk_mhz}

* clk_out as the pwcl bench makes it, ring-like source through the chain into 2 pf
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 40p 40p {tper/2-40p} {tper})
xs1n s1 src 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xs1p s1 src vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xs2n in s1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs2p in s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xchain vdd 0 in clk_out chain
cload clk_out 0 2p

xdiv2 vdd 0 clk_out ref50 div2

* next stages: the sense inverter of cp2, the load_div2 buffer, and the top's wire on ref50
xw_ref50 ref50 0 cparasitic c=10f
xln sense ref50 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp sense ref50 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
xload_buf load_div2 ref50 vdd 0 sg13g2_buf_2

* the buffer's own load: the route to the controller and its clock pin
xw_load load_div2 0 cparasitic c=50f
xload_pin load_b load_div2 vdd 0 sg13g2_inv_1

.save v(clk_out) v(ref50) v(load_div2)
.csparam vdd_cs={vdd}
.csparam tper_cs={tper}
.tran {tper/100} {48*tper}

.control
run
let half = vdd_cs / 2
let tp = tper_cs

* delays from the clk_out rising edge that launches each ref50 edge
meas tran ref_rise when v(ref50)=half rise=10
meas tran ref_fall when v(ref50)=half fall=10
meas tran clk_first when v(clk_out)=half rise=2
let rise_ps = 1e12 * (ref_rise - clk_first - floor((ref_rise - clk_first) / tp) * tp)
let fall_ps = 1e12 * (ref_fall - clk_first - floor((ref_fall - clk_first) / tp) * tp)
let skew_ps = rise_ps - fall_ps
print rise_ps fall_ps skew_ps

* load_div2 buffer delays from ref50
meas tran buf_rise trig v(ref50) val=half rise=10 targ v(load_div2) val=half rise=10
meas tran buf_fall trig v(ref50) val=half fall=10 targ v(load_div2) val=half fall=10
let buf_rise_ps = 1e12 * buf_rise
let buf_fall_ps = 1e12 * buf_fall
print buf_rise_ps buf_fall_ps

* load_div2 edges, 10 to 90 %
meas tran load_tr trig v(load_div2) val={0.1 * vdd_cs} rise=10 targ v(load_div2) val={0.9 * vdd_cs} rise=10
meas tran load_tf trig v(load_div2) val={0.9 * vdd_cs} fall=10 targ v(load_div2) val={0.1 * vdd_cs} fall=10
let load_tr_ps = 1e12 * load_tr
let load_tf_ps = 1e12 * load_tf
print load_tr_ps load_tf_ps

* ref50 duty over 16 output periods
meas tran r1 when v(ref50)=half rise=6
meas tran r2 when v(ref50)=half rise=22
let n = length(time)
let m = n - 1
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let va = v(ref50)[0,n-2]
let vb = v(ref50)[1,n-1]
let dn = (va ge half) * (vb lt half)
let up = (va lt half) * (vb ge half)
let tc = t0 + (half - va) * (t1 - t0) / (vb - va + (vb eq va))
let win = (t0 ge r1 - tp / 4) * (t0 lt r2 - tp / 4)
let high = (mean(dn * win * tc) - mean(up * win * tc)) * m
let duty_pct = 100 * high / (r2 - r1)
print duty_pct
.endc
.end

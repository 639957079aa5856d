divider delay from the input edge to the fdiv rising edge at N = 8
.param fin_mhz=500
.param tin={1e-6/fin_mhz}

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {2*tin} 40p 40p {tin/2-40p} {tin})
vn4 n4 0 0
vn3 n3 0 {vdd}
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

.save v(in) v(out)
.csparam vdd_cs={vdd}
.csparam tin_cs={tin}
.tran {tin/100} {44*tin}

.control
run
let half = vdd_cs / 2

* the fdiv edge after four whole counts, and the last input edge ahead of it
meas tran out_rise when v(out)=half rise=4
let before = out_rise - tin_cs
meas tran in_rise when v(in)=half rise=1 td=$&before
let div_delay_ps = (out_rise - in_rise) * 1e12
meas tran out_next when v(out)=half rise=5
let div_period = (out_next - out_rise) / tin_cs
print div_delay_ps div_period
.endc
.end

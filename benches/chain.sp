chain power and edges into 2 pf
.param fclk_mhz=1000
.param tper={1e-6/fclk_mhz}

* ring-like source, separate supply for the chain
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 40p 40p {tper/2-40p} {tper})
xs1n s1 src 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xs1p s1 src vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xs2n in s1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs2p in s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xchain vddc 0 in clk_out chain
cload clk_out 0 2p

* next stages on clk_out: div2 clock input and the cp1 sense inverter
xdiv2 vdd 0 clk_out ref50 div2
xln sense clk_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp sense clk_out vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1

.csparam vdd_cs={vdd}
.tran {tper/100} {30*tper}

.control
run
let lo = 0.2 * vdd_cs
let hi = 0.8 * vdd_cs
meas tran rise_s trig v(clk_out) val=lo rise=20 targ v(clk_out) val=hi rise=20
meas tran fall_s trig v(clk_out) val=hi fall=20 targ v(clk_out) val=lo fall=20
meas tran t_a when v(in)=vdd_cs/2 rise=10
meas tran t_b when v(in)=vdd_cs/2 rise=30
meas tran supply avg i(vddc) from=t_a to=t_b
let power_mw = -1000 * supply * vdd_cs
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
print power_mw rise_ps fall_ps

* five inverters, so each input edge launches the opposite edge at the load
let half = vdd_cs / 2
meas tran in_rise_s trig v(in) val=half rise=20 targ v(clk_out) val=half fall=20
meas tran in_fall_s trig v(in) val=half fall=20 targ v(clk_out) val=half rise=20
let chain_delay_ps = (in_rise_s + in_fall_s) / 2 * 1e12
print chain_delay_ps
.endc
.end

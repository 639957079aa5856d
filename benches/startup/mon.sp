mon start-up from a supply ramp with v1 - v2 at 0, +40 mV and -40 mV
.param period=16n tr=100p vcm=0.6 first=2u

* same shunts as the block bench, for the fast corner's clock driver
.option rshunt=1e12

* supply ramp through the source resistance
vramp vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 5

vclk clk_src 0 pulse(0 {vdd} {first} {tr} {tr} {period/2-tr} {period})

* pwcl pump outputs ramp with the supply, rppd to the source, cmim to ground
.subckt pump_out out level=0.6
vs src 0 pwl(0 0 1u {level})
xr src out 0 rppd w=0.5u l=194.3u b=0 m=1
xk out 0 cap_cmim w=36u l=36u m=1
.ends

* one monitor with its clock driver and logic loads
.subckt mon_case vdd clk_src v1 v2 hi lo
xc1 clk_mid clk_src vdd 0 sg13g2_inv_1
xc2 clk clk_mid vdd 0 sg13g2_inv_1
xdut vdd 0 clk v1 v2 hi lo mon
xl1 hi_load hi vdd 0 sg13g2_inv_1
xl2 lo_load lo vdd 0 sg13g2_inv_1
.ends

* v1 - v2 at 0
xp1_z v1_z pump_out level={vcm}
xp2_z v2_z pump_out level={vcm}
xz vdd clk_src v1_z v2_z hi_z lo_z mon_case

* v1 - v2 at +40 mv
xp1_p v1_p pump_out level={vcm+20m}
xp2_p v2_p pump_out level={vcm-20m}
xp vdd clk_src v1_p v2_p hi_p lo_p mon_case

* v1 - v2 at -40 mv
xp1_n v1_n pump_out level={vcm-20m}
xp2_n v2_n pump_out level={vcm+20m}
xn vdd clk_src v1_n v2_n hi_n lo_n mon_case

.control
tran 100p 2.07u 0 100p uic
wrdata waves.txt v(vdd) v(xz.clk) v(v1_z) v(v2_z) v(hi_z) v(lo_z) v(v1_p) v(v2_p) v(hi_p) v(lo_p) v(v1_n) v(v2_n) v(hi_n) v(lo_n)
.endc
.end

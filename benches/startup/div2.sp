div2 start-up from a supply ramp, 1 GHz at the load
.param fclk=1g tper={1/fclk} first=1.2u

* supply ramp through the source resistance
vramp vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 5

* clk_out as the pwcl bench makes it, ring-like source through the chain into 2 pf
vclk src 0 pulse(0 {vdd} {first} 40p 40p {tper/2-40p} {tper})
xs1n s1 src 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xs1p s1 src vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xs2n in s1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs2p in s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xchain vdd 0 in clk_out chain
cload clk_out 0 2p

xdiv2 vdd 0 clk_out ref50 div2

* next stage: the sense inverter of cp2
xln sense ref50 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp sense ref50 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1

.control
tran 10p 1.225u 0 100p uic
wrdata waves.txt v(vdd) v(clk_out) v(ref50)
.endc
.end

divider start-up from a supply ramp at N = 8 and N = 16, 1 GHz input
.param fin=1g tin={1/fin} first=1.2u

* supply ramp through the source resistance
vramp vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 5

* program bits from kit gates on the same supply
xone one 0 vdd 0 sg13g2_inv_1
xzero zero one vdd 0 sg13g2_inv_1

* ring-like input from the first edge at first
vclk clk_src 0 pulse(0 {vdd} {first} 40p 40p {tin/2-40p} {tin})

.include $ROOT/spice/div.spice

* n = 8
xb1_8 clk_mid_8 clk_src vdd 0 sg13g2_inv_2
xb2_8 in_8 clk_mid_8 vdd 0 sg13g2_inv_4
x8 vdd 0 in_8 zero one zero zero zero out_8 div
xpl_8 fb_load_8 out_8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl_8 fb_load_8 out_8 0 0 sg13_lv_nmos w=1u l=0.13u
xcw_8 out_8 0 cparasitic c=5f

* n = 16
xb1_16 clk_mid_16 clk_src vdd 0 sg13g2_inv_2
xb2_16 in_16 clk_mid_16 vdd 0 sg13g2_inv_4
x16 vdd 0 in_16 one zero zero zero zero out_16 div
xpl_16 fb_load_16 out_16 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl_16 fb_load_16 out_16 0 0 sg13_lv_nmos w=1u l=0.13u
xcw_16 out_16 0 cparasitic c=5f

.control
tran 25p 1.31u 0 100p uic
wrdata waves.txt v(vdd) v(in_8) v(out_8) v(in_16) v(out_16)
.endc
.end

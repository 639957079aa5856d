* tenvara analog top

.subckt tenvara_analog vdd vss ref_clk clk_out fdiv n4 n3 n2 n1 n0 band4 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 cp_en vc_sel1 vc_sel0 pwcl_en bias_en pwcl_hi pwcl_lo

* bias
xbias vdd vss bias_en i_cp i_ring i_cs i_pcp i_amp bias

* frequency loop
xpfd vdd vss ref_clk fdiv up dn cp_en pfd
xcp vdd vss up dn cp_en icp5 icp4 icp3 icp2 icp1 icp0 i_cp cp_out cp
xlf vdd vss cp_out vctrl vc_sel1 vc_sel0 lf
xring vdd vss vctrl band4 band3 band2 band1 band0 i_ring ck_vco ring
xdiv vdd vss ck_vco n4 n3 n2 n1 n0 fdiv div

* duty loop
* the pwcl is powered with the bias and precharged until pwcl_en, which ends the bias step
xpre pre pwcl_en vdd vss sg13g2_inv_1
xpwcl vdd vss ck_vco ctrl_out clk_out ref50 bias_en pre i_cs i_pcp i_amp v1 v2 pwcl_core
xchain vdd vss ctrl_out clk_out chain
xdiv2 vdd vss clk_out ref50 div2
xmon vdd vss ref_clk v1 v2 pwcl_hi pwcl_lo mon

* wiring between blocks
xw_ck ck_vco vss cparasitic c=30f
xw_fdiv fdiv vss cparasitic c=10f
xw_up up vss cparasitic c=5f
xw_dn dn vss cparasitic c=5f
xw_vctrl vctrl vss cparasitic c=10f
xw_ctrl ctrl_out vss cparasitic c=10f
xw_ref50 ref50 vss cparasitic c=10f
xw_v1 v1 vss cparasitic c=5f
xw_v2 v2 vss cparasitic c=5f
.ends tenvara_analog

* tenvara analog top

.subckt tenvara_analog vdd vss ref_clk clk_out fdiv load_div2 n4 n3 n2 n1 n0 band4 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 cp_en vc_sel1 vc_sel0 pwcl_en bias_en reach3 reach2 reach1 reach0 pwcl_hi pwcl_lo
*.PININFO vdd:B vss:B ref_clk:I clk_out:O fdiv:O load_div2:O n4:I n3:I n2:I n1:I n0:I band4:I band3:I band2:I
*.PININFO band1:I band0:I icp5:I icp4:I icp3:I icp2:I icp1:I icp0:I cp_en:I vc_sel1:I vc_sel0:I pwcl_en:I
*.PININFO bias_en:I reach3:I reach2:I reach1:I reach0:I pwcl_hi:O pwcl_lo:O

* bias
xbias vdd vss bias_en i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias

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
xload_buf load_div2 ref50 vdd vss sg13g2_buf_2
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
* the load clock runs from the analog area to the controller's load counter, a longer route than the wires
* between blocks, so it is estimated at 50 fF until layout
xw_load load_div2 vss cparasitic c=50f
.ends tenvara_analog

tenvara analog top at 1000 mhz with the pump off and the filter started at the ring's vctrl
.include $ROOT/spice/div.spice
.include $ROOT/spice/pwcl_core.spice
.include $ROOT/spice/tenvara_analog.spice
.param vctrl=0.5894
.param preset=0 tpreset=0.4u
.param tsettle={preset == 1 ? tpreset : 2u}
.param tstop={tsettle+56n}

vdd vdd 0 {vdd}

* reference through a driver of its own supply, in the duty testbench's phase so that every source repeats
* after 16 ns
vref_supply vdd_ref 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 3n 50p 50p 7.95n 16n)
xref_a ref_b refsrc vdd_ref 0 sg13g2_inv_2
xref_b ref_clk ref_b vdd_ref 0 sg13g2_inv_4

* controls: n = 16 with reach code 8, band 28, pump code 20 with the pump disabled, no filter preset
vbias_en bias_en 0 {vdd}
vcp_en cp_en 0 0
vn4 n4 0 {vdd}
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vreach3 reach3 0 {vdd}
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
vband4 band4 0 {vdd}
vband3 band3 0 {vdd}
vband2 band2 0 {vdd}
vband1 band1 0 0
vband0 band0 0 0
vicp5 icp5 0 0
vicp4 icp4 0 {vdd}
vicp3 icp3 0 0
vicp2 icp2 0 {vdd}
vicp1 icp1 0 0
vicp0 icp0 0 0
vvc_sel1 vc_sel1 0 0
vvc_sel0 vc_sel0 0 0

* the pwcl leaves its precharge at 20 ns, or starts without it from the .ic lines of a settled state; a start
* from precharge sets the filter to vctrl and two of the ring's nodes apart
.if (preset == 1)
vpwcl_en pwcl_en 0 {vdd}
.else
vpwcl_en pwcl_en 0 pwl(0 0 20n 0 20.05n {vdd})
.ic v(xtop.vctrl)={vctrl} v(xtop.cp_out)={vctrl} v(xtop.xlf.c1)={vctrl} v(xtop.xring.x1)=0 v(xtop.xring.x2)={vdd}
.endif

xtop vdd 0 ref_clk clk_out fdiv load_div2 n4 n3 n2 n1 n0 band4 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 cp_en vc_sel1 vc_sel0 pwcl_en bias_en reach3 reach2 reach1 reach0 pwcl_hi pwcl_lo
+ tenvara_analog

* the asic's clock net, and the flag, fdiv and load counter clock inputs of the logic
cload clk_out 0 2p
xflag_hi flag_hi_b pwcl_hi vdd_ref 0 sg13g2_inv_1
xflag_lo flag_lo_b pwcl_lo vdd_ref 0 sg13g2_inv_1
xfdiv_load fdiv_b fdiv vdd_ref 0 sg13g2_inv_1
xload_clock load_b load_div2 vdd_ref 0 sg13g2_inv_1

* the load clock starts low, as in the loop testbench, to help the operating point
.ic v(xtop.ref50)=0 v(load_div2)=0

.tran 20p {tstop} {tsettle}

.control
run
set filetype=binary
write pwcl_nodes.raw
.endc
.end

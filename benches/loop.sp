tenvara loop, closed at the analog top or at a top with behavioural blocks
.include loop_top.spice
.param n=16 band=16 icp=29 delay=0 tperiod=16n tstart=40n pump=1 precharge=1 tstep=20p tstop=3.2u
.param tedge=50p

vsupply vdd 0 {vdd}
vvss vss 0 0

* reference through a driver of its own supply
vref_supply vdd_ref 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} {delay} {tedge} {tedge} {tperiod / 2 - tedge} {tperiod})
xref_a ref_b ref_source vdd_ref 0 sg13g2_inv_2
xref_b ref_clk ref_b vdd_ref 0 sg13g2_inv_4

* codes
vn4 n4 0 {vdd * (floor(n / 16 + 1e-6) - 2 * floor(n / 32 + 1e-6))}
vn3 n3 0 {vdd * (floor(n / 8 + 1e-6) - 2 * floor(n / 16 + 1e-6))}
vn2 n2 0 {vdd * (floor(n / 4 + 1e-6) - 2 * floor(n / 8 + 1e-6))}
vn1 n1 0 {vdd * (floor(n / 2 + 1e-6) - 2 * floor(n / 4 + 1e-6))}
vn0 n0 0 {vdd * (floor(n + 1e-6) - 2 * floor(n / 2 + 1e-6))}
vband4 band4 0 {vdd * (floor(band / 16 + 1e-6) - 2 * floor(band / 32 + 1e-6))}
vband3 band3 0 {vdd * (floor(band / 8 + 1e-6) - 2 * floor(band / 16 + 1e-6))}
vband2 band2 0 {vdd * (floor(band / 4 + 1e-6) - 2 * floor(band / 8 + 1e-6))}
vband1 band1 0 {vdd * (floor(band / 2 + 1e-6) - 2 * floor(band / 4 + 1e-6))}
vband0 band0 0 {vdd * (floor(band + 1e-6) - 2 * floor(band / 2 + 1e-6))}
vicp5 icp5 0 {vdd * (floor(icp / 32 + 1e-6) - 2 * floor(icp / 64 + 1e-6))}
vicp4 icp4 0 {vdd * (floor(icp / 16 + 1e-6) - 2 * floor(icp / 32 + 1e-6))}
vicp3 icp3 0 {vdd * (floor(icp / 8 + 1e-6) - 2 * floor(icp / 16 + 1e-6))}
vicp2 icp2 0 {vdd * (floor(icp / 4 + 1e-6) - 2 * floor(icp / 8 + 1e-6))}
vicp1 icp1 0 {vdd * (floor(icp / 2 + 1e-6) - 2 * floor(icp / 4 + 1e-6))}
vicp0 icp0 0 {vdd * (floor(icp + 1e-6) - 2 * floor(icp / 2 + 1e-6))}
vvc_sel1 vc_sel1 0 0
vvc_sel0 vc_sel0 0 0

* reach code of the split, N - 8
vreach3 reach3 0 {vdd * (floor((n - 8) / 8 + 1e-6) - 2 * floor((n - 8) / 16 + 1e-6))}
vreach2 reach2 0 {vdd * (floor((n - 8) / 4 + 1e-6) - 2 * floor((n - 8) / 8 + 1e-6))}
vreach1 reach1 0 {vdd * (floor((n - 8) / 2 + 1e-6) - 2 * floor((n - 8) / 4 + 1e-6))}
vreach0 reach0 0 {vdd * (floor(n - 8 + 1e-6) - 2 * floor((n - 8) / 2 + 1e-6))}

* the pump starts at tstart when pump is 1. with precharge at 1 the pwcl is precharged until tstart, and
* with 0 it runs from the start, so that a run from the pwcl's settled voltages keeps them
vbias_en bias_en 0 {vdd}
vcp_en cp_en 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd * pump})
vpwcl_en pwcl_en 0 pwl(0 {vdd * (1 - precharge)} {tstart} {vdd * (1 - precharge)} {tstart + tedge} {vdd})

xtop vdd vss ref_clk clk_out fdiv load_div2 n4 n3 n2 n1 n0 band4 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 cp_en vc_sel1 vc_sel0 pwcl_en bias_en reach3 reach2 reach1 reach0 pwcl_hi pwcl_lo
+ tenvara_loop

* the ASIC's clock net, and the flag, fdiv and load counter clock inputs of the logic
cload clk_out 0 2p
xflag_hi flag_hi_b pwcl_hi vdd_ref 0 sg13g2_inv_1
xflag_lo flag_lo_b pwcl_lo vdd_ref 0 sg13g2_inv_1
xfdiv_load fdiv_b fdiv vdd_ref 0 sg13g2_inv_1
xload_clock load_b load_div2 vdd_ref 0 sg13g2_inv_1

* the testbench adds a .save line for each capacitor node of its top, and the .ic lines of its start
.save v(ref_clk) v(fdiv) v(xtop.ck_vco) v(clk_out) i(vsupply) v(xtop.vctrl)
* the load clock starts low. without it the operating point of the precharged top failed at tt, since the
* dynamic nodes of div2 leave it loosely defined
.ic v(load_div2)=0
.tran {tstep} {tstop} 0 {tstep}
.control
run
set filetype=binary
write loop.raw
.endc
.end

pwcl settling after a step of the input duty, continued from a settled state of benches/pwcl_duty.sp
.include $ROOT/spice/pwcl_core.spice
.param fclk_mhz=1000 din_pct=50
.param tper={1e-6/fclk_mhz}
.param reach={floor(fclk_mhz/62.5+0.5)-8}
.param tpiece=0.4u

vdd vdd 0 {vdd}

* ring-like source: 40 ps edges through a copy of the ring's output buffer
vsrc src 0 pulse(0 {vdd} 0 40p 40p {din_pct/100*tper-40p} {tper})
xs1n s1 src 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xs1p s1 src vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xs2n in s1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs2p in s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* bias, with the pump and ring outputs in their consumers' diodes
xbias vdd 0 vdd i_cp i_ring ib_cs ib_cp ib_amp reach3 reach2 reach1 reach0 bias
* reach code, N - 8 at the clock frequency
vreach3 reach3 0 {vdd * (floor(reach / 8 + 1e-6) - 2 * floor(reach / 16 + 1e-6))}
vreach2 reach2 0 {vdd * (floor(reach / 4 + 1e-6) - 2 * floor(reach / 8 + 1e-6))}
vreach1 reach1 0 {vdd * (floor(reach / 2 + 1e-6) - 2 * floor(reach / 4 + 1e-6))}
vreach0 reach0 0 {vdd * (floor(reach / 1 + 1e-6) - 2 * floor(reach / 2 + 1e-6))}
xload_cp i_cp i_cp 0 0 sg13_lv_nmos w=5u l=1u ng=5
xload_ring i_ring i_ring 0 0 sg13_lv_nmos w=4u l=1u ng=2

* reference clock for the monitor
vref refsrc 0 pulse(0 {vdd} 3n 50p 50p 7.95n 16n)
xref_a ref_b refsrc vdd 0 sg13g2_inv_2
xref_b ref_clk ref_b vdd 0 sg13g2_inv_4

* no precharge: tenvara/step.py appends the .ic lines of a settled state taken at a multiple of 16 ns, where
* every source stands as at t = 0, so the input changes its duty from the first cycle on
vpre pre 0 0

xcore vdd 0 in out clk_out ref50 vdd pre ib_cs ib_cp ib_amp v1 v2 pwcl_core
xchain vdd 0 out clk_out chain
cload clk_out 0 2p
xdiv2 vdd 0 clk_out ref50 div2
xmon vdd 0 ref_clk v1 v2 pwcl_hi pwcl_lo mon
xflag_hi flag_hi_b pwcl_hi vdd 0 sg13g2_inv_1
xflag_lo flag_lo_b pwcl_lo vdd 0 sg13g2_inv_1

* load_div2 to the controller's load counter, as in the top
xload_div2 load_div2 ref50 vdd 0 sg13g2_buf_2
xw_load_div2 load_div2 0 cparasitic c=50f

* the top's wires between blocks
xw_ck in 0 cparasitic c=30f
xw_ctrl out 0 cparasitic c=10f
xw_ref50 ref50 0 cparasitic c=10f
xw_v1 v1 0 cparasitic c=5f
xw_v2 v2 0 cparasitic c=5f

.tran {tper/50} {tpiece}

.control
run
wrdata pwcl_wave.txt v(clk_out) v(in)
wrdata pwcl_state.txt v(v1) v(v2) v(xcore.xamp.z) v(xcore.xamp.vc)
set filetype=binary
write pwcl_nodes.raw
.endc
.end

pwcl recovery from a stopped load clock, with the gain stage started at a rail and the controller's pulse on pwcl_en
.include $ROOT/spice/pwcl_core.spice
.param fclk_mhz=1000 din_pct=40 side=1 div2_q=-1
.param tper={1e-6/fclk_mhz}
.param reach={floor(fclk_mhz/62.5+0.5)-8}
.param pulse=1 tref=16n
.param tpulse={3n+7*tref} tlow={64*tref}
.param tstop={3u+2*tper}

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

* reference clock, rising at 3 ns and every 16 ns after
vref refsrc 0 pulse(0 {vdd} 3n 50p 50p 7.95n 16n)
xref_a ref_b refsrc vdd 0 sg13g2_inv_2
xref_b ref_clk ref_b vdd 0 sg13g2_inv_4

* pwcl_en as tenvara_ctrl drives it on a stopped load count: low from the reference rising edge 7 cycles after
* the clock stopped, for 64 cycles; pre is pwcl_en inverted, as in tenvara_analog
.if (pulse == 1)
vpwcl_src pwcl_src 0 pwl(0 {vdd} {tpulse} {vdd} {tpulse+50p} 0 {tpulse+tlow} 0 {tpulse+tlow+50p} {vdd})
.else
vpwcl_src pwcl_src 0 {vdd}
.endif
xpwcl_a pwcl_b pwcl_src vdd 0 sg13g2_inv_1
xpwcl_b pwcl_en pwcl_b vdd 0 sg13g2_inv_1
xpre pre pwcl_en vdd 0 sg13g2_inv_1

xcore vdd 0 in out clk_out ref50 vdd pre ib_cs ib_cp ib_amp v1 v2 pwcl_core
xchain vdd 0 out clk_out chain
cload clk_out 0 2p
xdiv2 vdd 0 clk_out ref50 div2
xmon vdd 0 ref_clk v1 v2 pwcl_hi pwcl_lo mon
xflag_hi flag_hi_b pwcl_hi vdd 0 sg13g2_inv_1
xflag_lo flag_lo_b pwcl_lo vdd 0 sg13g2_inv_1

* load_div2 to the controller's load counter
xload_div2 load_div2 ref50 vdd 0 sg13g2_buf_2
xw_load_div2 load_div2 0 cparasitic c=50f

* the top's wires between blocks
xw_ck in 0 cparasitic c=30f
xw_ctrl out 0 cparasitic c=10f
xw_ref50 ref50 0 cparasitic c=10f
xw_v1 v1 0 cparasitic c=5f
xw_v2 v2 0 cparasitic c=5f

* the gain stage starts at the rail that stops the load clock, up for side=1 and down for side=-1
.ic v(xcore.xamp.z)={side > 0 ? vdd : 0} v(xcore.xamp.vc)={side > 0 ? vdd : 0}

* div2 stops in the state the operating point finds, or with its output latch node q set (0 or 1)
.if (div2_q >= 0)
.ic v(xdiv2.q)={div2_q*vdd}
.endif

.tran {tper/50} {tstop}

.control
run
wrdata pwcl_recover_wave.txt v(clk_out) v(in) v(load_div2)
wrdata pwcl_recover_state.txt v(xcore.xamp.z) v(xcore.xamp.vref) v(xcore.xamp.vc) v(pwcl_en) v(v1) v(v2)
.endc
.end

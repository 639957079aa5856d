pwcl reach at 500 and 1000 MHz, the gain stage driven to each rail with the clock at the load
.include $ROOT/spice/pwcl_core.spice
.param fclk_mhz=1000 din_pct=40 side=1
.param tper={1e-6/fclk_mhz}
.param reach={floor(fclk_mhz/62.5+0.5)-8}
.param tstop={10n+30*tper}

vdd vdd 0 {vdd}

* ring-like source: 40 ps edges through a copy of the ring's output buffer
vsrc src 0 pulse(0 {vdd} 0 40p 40p {din_pct/100*tper-40p} {tper})
xs1n s1 src 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xs1p s1 src vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xs2n in s1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs2p in s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

xbias vdd 0 vdd i_cp i_ring ib_cs ib_cp ib_amp reach3 reach2 reach1 reach0 bias
* reach code, N - 8 at the clock frequency
vreach3 reach3 0 {vdd * (floor(reach / 8 + 1e-6) - 2 * floor(reach / 16 + 1e-6))}
vreach2 reach2 0 {vdd * (floor(reach / 4 + 1e-6) - 2 * floor(reach / 8 + 1e-6))}
vreach1 reach1 0 {vdd * (floor(reach / 2 + 1e-6) - 2 * floor(reach / 4 + 1e-6))}
vreach0 reach0 0 {vdd * (floor(reach / 1 + 1e-6) - 2 * floor(reach / 2 + 1e-6))}
xload_cp i_cp i_cp 0 0 sg13_lv_nmos w=5u l=1u ng=5
xload_ring i_ring i_ring 0 0 sg13_lv_nmos w=4u l=1u ng=2

* the pump outputs are pulled to opposite rails through 2 kohm, far stiffer than the pumps' 20 uA, so the gain
* stage drives vc as far as it can, up for side=1 and down for side=-1
vdrive1 drive1 0 {side > 0 ? 0 : vdd}
vdrive2 drive2 0 {side > 0 ? vdd : 0}
rdrive1 drive1 v1 2k
rdrive2 drive2 v2 2k

vpre pre 0 0
xcore vdd 0 in out clk_out ref50 vdd pre ib_cs ib_cp ib_amp v1 v2 pwcl_core
xchain vdd 0 out clk_out chain
cload clk_out 0 2p
xdiv2 vdd 0 clk_out ref50 div2

* load_div2 to the controller's load counter, as in the top
xload_div2 load_div2 ref50 vdd 0 sg13g2_buf_2
xw_load_div2 load_div2 0 cparasitic c=50f

* the integrator starts at the rail it is driven to
.ic v(xcore.xamp.z)={side > 0 ? vdd : 0} v(xcore.xamp.vc)={side > 0 ? vdd : 0}

.tran {tper/50} {tstop}

.control
run
wrdata pwcl_reach_wave.txt v(clk_out) v(in) v(out)
wrdata pwcl_reach_state.txt v(xcore.xamp.vc) v(xcore.xamp.vref)
.endc
.end

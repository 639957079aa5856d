pwcl control stage delay at a 1:1 split, loop open
.include $ROOT/spice/pwcl_core.spice
.param fclk_mhz=1000
.param tper={1e-6/fclk_mhz}
.param reach={floor(fclk_mhz/62.5+0.5)-8}

vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 40p 40p {tper/2-40p} {tper})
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
ven en 0 {vdd}
vpre pre 0 0

* the split input is held at vref, so both starving devices carry the split's half
xcore vdd 0 in out clk_out ref50 en pre ib_cs ib_cp ib_amp v1 v2 pwcl_core
vopen xcore.xamp.vc xcore.xamp.vref 0
xchain vdd 0 out clk_out chain
cload clk_out 0 2p
xdiv2 vdd 0 clk_out ref50 div2

* load_div2 to the controller's load counter, as in the top
xload_div2 load_div2 ref50 vdd 0 sg13g2_buf_2
xw_load_div2 load_div2 0 cparasitic c=50f

.save v(in) v(out)
.csparam vdd_cs={vdd}
.csparam tper_cs={tper}
.tran {tper/100} {10n+12*tper}

.control
run
let half = vdd_cs / 2
let first = floor(10e-9 / tper_cs) + 2
meas tran fall_s trig v(in) val=half rise=$&first targ v(out) val=half fall=$&first
meas tran rise_s trig v(in) val=half fall=$&first targ v(out) val=half rise=$&first
let stage_fall_ps = fall_s * 1e12
let stage_rise_ps = rise_s * 1e12
let stage_delay_ps = (stage_fall_ps + stage_rise_ps) / 2
let stage_ok = (fall_s gt 0) * (rise_s gt 0) * (fall_s lt tper_cs / 2) * (rise_s lt tper_cs / 2)
print stage_fall_ps stage_rise_ps stage_delay_ps stage_ok
.endc
.end

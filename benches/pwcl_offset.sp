pwcl pump offset with exact 50 % clocks, loop open
.include $ROOT/spice/pwcl_core.spice
.param fclk_mhz=1000 fb_pct=50
.param tper={1e-6/fclk_mhz}
.param reach={floor(fclk_mhz/62.5+0.5)-8}

* exact clocks at fout and fout/2, equal edges through 500 ohm into the sense inputs
vdd vdd 0 {vdd}
vfb fbs 0 pulse(0 {vdd} 0 40p 40p {fb_pct/100*tper-40p} {tper})
rfb fbs fb 500
vref refs 0 pulse(0 {vdd} 0 40p 40p {tper-40p} {2*tper})
rref refs ref50 500
cfb fb 0 5f
cref ref50 0 5f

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
vpre pre 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vin in 0 0

* loop opened at the control stage, which drives a copy of the chain input
xcore vdd 0 in out fb ref50 en pre ib_cs ib_cp ib_amp v1 v2 pwcl_core
xln dummy out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp dummy out vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1

.ic v(v1)={vdd/2} v(v2)={vdd/2}
.save v(v1) v(v2)
.tran {tper/50} 1.5u

.control
run
let diff = v(v1) - v(v2)
meas tran diff50 avg diff from=1.2u to=1.5u
set kept = "$&diff50"
alterparam fb_pct=52
reset
run
let diff = v(v1) - v(v2)
meas tran diff52 avg diff from=1.2u to=1.5u
let diff50 = $kept
let gain_v = (diff50 - diff52) / 0.02
let offset_pct = 100 * diff50 / gain_v
print gain_v offset_pct
.endc
.end

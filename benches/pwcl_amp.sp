pwcl gain stage dc gain, offset and gain above the zero
.param fclk_mhz=1000
.param reach={floor(fclk_mhz/62.5+0.5)-8}

vdd vdd 0 {vdd}

* bias, with the pump and ring outputs in their consumers' diodes and ib_cp in the pump reference's
xbias vdd 0 vdd i_cp i_ring ib_cs ib_cp ib_amp reach3 reach2 reach1 reach0 bias
* reach code, N - 8 at the clock frequency
vreach3 reach3 0 {vdd * (floor(reach / 8 + 1e-6) - 2 * floor(reach / 16 + 1e-6))}
vreach2 reach2 0 {vdd * (floor(reach / 4 + 1e-6) - 2 * floor(reach / 8 + 1e-6))}
vreach1 reach1 0 {vdd * (floor(reach / 2 + 1e-6) - 2 * floor(reach / 4 + 1e-6))}
vreach0 reach0 0 {vdd * (floor(reach / 1 + 1e-6) - 2 * floor(reach / 2 + 1e-6))}
xload_cp i_cp i_cp 0 0 sg13_lv_nmos w=5u l=1u ng=5
xload_ring i_ring i_ring 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_ib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=6u l=4u ng=3

ven en 0 {vdd}
venb enb 0 0
vpre pre 0 0
vpreb preb 0 {vdd}
vv1 v1 0 {vdd/2}
vv2 v2 0 {vdd/2} ac 1
xamp vdd 0 v2 v1 en enb pre preb ib_amp ib_cs vgp vgn pwcl_amp

* the split and the mirrors load vgp and vgn as in the core
xsp sp 0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xpu out vgp sp vdd sg13_lv_pmos w=10u l=0.13u ng=20
xpd out vgn sn 0 sg13_lv_nmos w=3u l=0.13u ng=10
xsn sn vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
vout out 0 {vdd/2}

.csparam vdd_cs={vdd}

.control
let lo = vdd_cs / 2 - 0.05
let hi = vdd_cs / 2 + 0.05
dc vv1 $&lo $&hi 0.25m
let slope = deriv(v(xamp.vc))
meas dc v1_balance when v(xamp.vc)=v(xamp.vref)
meas dc slope_balance find slope when v(xamp.vc)=v(xamp.vref)
let offset_mv = 1000 * (v1_balance - vdd_cs / 2)
let gain_dc = abs(slope_balance)
print gain_dc offset_mv
alter vv1 dc=$&v1_balance
ac dec 20 100 1e9
let gain = mag(v(xamp.vc))
meas ac gain_1mhz find gain at=1e6
let gm_us = 1e6 * gain_1mhz / 60e3
print gm_us
.endc
.end

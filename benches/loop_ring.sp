ring at one band and control voltage, loaded as in the analog top
.param band=16 vctrl=0.6 tstep=20p tstop=30n
vsupply vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
xbias vdd vss en i_cp i_ring i_cs i_pcp i_amp vss vss vss vss bias
rcp i_cp vss 10k
rcs i_cs vss 10k
rpcp i_pcp vss 10k
ramp i_amp vss 10k
vctl ctl 0 {vctrl}
rctl ctl vctrl 1k
vband4 band4 0 {vdd * (floor(band / 16 + 1e-6) - 2 * floor(band / 32 + 1e-6))}
vband3 band3 0 {vdd * (floor(band / 8 + 1e-6) - 2 * floor(band / 16 + 1e-6))}
vband2 band2 0 {vdd * (floor(band / 4 + 1e-6) - 2 * floor(band / 8 + 1e-6))}
vband1 band1 0 {vdd * (floor(band / 2 + 1e-6) - 2 * floor(band / 4 + 1e-6))}
vband0 band0 0 {vdd * (floor(band + 1e-6) - 2 * floor(band / 2 + 1e-6))}
xring vdd vss vctrl band4 band3 band2 band1 band0 i_ring ck_vco ring
xload_wire ck_vco vss cparasitic c=30f
xload_div dummy ck_vco vdd vss sg13g2_inv_2
xload_pwcl dummy2 ck_vco vdd vss sg13g2_inv_2

* the symmetric ring would rest at its metastable point
.ic v(xring.x1)=0 v(xring.x2)={vdd}
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata ring.txt v(ck_vco)
.endc
.end

pwcl duty at the 2 pf load, clocked by the transistor ring, with the top's wire on ref50 alone
.include $ROOT/spice/pwcl_core.spice
.param band=28 vctrl=0.5894
.param preset=0 tpreset=0.4u
.param tsettle={preset == 1 ? tpreset : 2u}
.param tstop={tsettle+56n}

vdd vdd 0 {vdd}

* ring at the band and vctrl of 1000 mhz, vctrl held through 1 kohm
vctl ctl 0 {vctrl}
rctl ctl vctrl 1k
vband4 band4 0 {vdd}
vband3 band3 0 {vdd}
vband2 band2 0 {vdd}
vband1 band1 0 0
vband0 band0 0 0
xring vdd 0 vctrl band4 band3 band2 band1 band0 i_ring in ring

* bias, with the pump output in its consumer's diode
xbias vdd 0 vdd i_cp i_ring ib_cs ib_cp ib_amp reach3 reach2 reach1 reach0 bias
* reach code 8 for N = 16
vreach3 reach3 0 {vdd}
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
xload_cp i_cp i_cp 0 0 sg13_lv_nmos w=5u l=1u ng=5

* reference clock for the monitor
vref refsrc 0 pulse(0 {vdd} 3n 50p 50p 7.95n 16n)
xref_a ref_b refsrc vdd 0 sg13g2_inv_2
xref_b ref_clk ref_b vdd 0 sg13g2_inv_4

* the symmetric ring would rest at its metastable point, so a start from precharge sets two of its nodes
.if (preset == 1)
vpre pre 0 0
.else
vpre pre 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
.ic v(v1)={vdd/2} v(v2)={vdd/2} v(xring.x1)=0 v(xring.x2)={vdd}
.endif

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

* the top's wire from div2 to cp2
xw_ref50 ref50 0 cparasitic c=10f

.tran 20p {tstop} {tsettle}

.control
run
set filetype=binary
write pwcl_nodes.raw
.endc
.end

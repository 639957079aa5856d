* behavioural stand-ins with the ports of the transistor blocks
* they serve the block-by-block swap of the loop and the fitted settling run, never the product

.subckt cp_model vdd vss up dn en icp5 icp4 icp3 icp2 icp1 icp0 ib out
.param iu=2u
rib ib vss 10k
* scaled by the supply parameter, because v(vdd) starts at 0 V
bpump vdd out i = {iu} * (32*v(icp5) + 16*v(icp4) + 8*v(icp3) + 4*v(icp2) + 2*v(icp1) + v(icp0)) / {vdd}
+ * (v(up) - v(dn)) / {vdd} * v(en) / {vdd}
.ends cp_model

* oscillator and divider in one, so that no bridge quantises the divider's input edges. the clock stays
* digital: with the pwcl left out nothing else takes it, and its analog edges at fout would set the time step
.subckt ringdiv_model vdd vss vctrl fdiv params: fcentre=1g vcentre=0.6 kvco=320meg ndiv=16 phase=0 duty=0.5
aosc vctrl clk_d oscillator
adivide clk_d fdiv_d divider
aout [fdiv_d] [fdiv] drive
.model oscillator d_osc(cntl_array=[-1 2] freq_array=[{fcentre - kvco * (vcentre + 1)} {fcentre + kvco * (2 - vcentre)}]
+ duty_cycle={duty} init_phase={phase} rise_delay=1p fall_delay=1p)
.model divider d_fdiv(div_factor={ndiv} high_cycles={ndiv / 2} i_count={ndiv - 4} rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends ringdiv_model

.subckt ring_model vdd vss vctrl band4 band3 band2 band1 band0 ib out params: fcentre=1g vcentre=0.6 kvco=320meg duty=0.5
rib ib vss 10k
aosc vctrl clk_d oscillator
aout [clk_d] [out] drive
.model oscillator d_osc(cntl_array=[-1 2] freq_array=[{fcentre - kvco * (vcentre + 1)} {fcentre + kvco * (2 - vcentre)}]
+ duty_cycle={duty} init_phase=0 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends ring_model

* the filter's passives alone, with no preset switches or ladder
.subckt lf_model vdd vss cp vctrl vc_sel1 vc_sel0
rjoin cp vctrl 1m
xr cp zero vss rppd w=1u l=30.86u b=0 m=1
xc1a zero vss cap_cmim w=70.65u l=70.65u
xc1b zero vss cap_cmim w=70.65u l=70.65u
xc1c zero vss cap_cmim w=70.65u l=70.65u
xc1d zero vss cap_cmim w=70.65u l=70.65u
xc1e zero vss cap_cmim w=70.65u l=70.65u
xc1f zero vss cap_cmim w=70.65u l=70.65u
xc1g zero vss cap_cmim w=70.65u l=70.65u
xc1h zero vss cap_cmim w=70.65u l=70.65u
xc1i zero vss cap_cmim w=70.65u l=70.65u
xc1j zero vss cap_cmim w=70.65u l=70.65u
xc1k zero vss cap_cmim w=70.65u l=70.65u
xc1l zero vss cap_cmim w=70.65u l=70.65u
xc2 cp vss cap_cmim w=44.67u l=44.67u
.ends lf_model

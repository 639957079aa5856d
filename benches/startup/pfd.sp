pfd start-up from a supply ramp with en low, ref ahead of fb and fb ahead of ref, inputs low or high through the ramp
.param period=16n tr=100p lead=1n first=1.5u enable=1.2u

* shunts as in the monitor's start-up deck; without them the run at slow stopped on a time step too small at
* the first edge
.option rshunt=1e12

* supply ramp through the source resistance
vramp vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 5

* the first rising edge of each pair at first, the second lead later
vearly early_src 0 pulse(0 {vdd} {first} {tr} {tr} {period/2-tr} {period})
vlate late_src 0 pulse(0 {vdd} {first+lead} {tr} {tr} {period/2-tr} {period})

* the same clocks held high through the ramp until half a period before the first edge
vhold hold 0 pwl(0 {vdd} {first-period/2} {vdd} {first-period/2+tr} 0)
bearly early_high 0 v=v(early_src)+v(hold)
blate late_high 0 v=v(late_src)+v(hold)

* en low through the ramp and until after it, as cp_en in the top
ven en_src 0 pwl(0 0 {enable} 0 {enable+tr} {vdd})

* one detector with kit drivers on its inputs and pump switch inputs on its outputs
.subckt pfd_case vdd ref_src fb_src en_src ref fb en up dn
xr1 ref_mid ref_src vdd 0 sg13g2_inv_1
xr2 ref ref_mid vdd 0 sg13g2_inv_1
xf1 fb_mid fb_src vdd 0 sg13g2_inv_1
xf2 fb fb_mid vdd 0 sg13g2_inv_1
xe1 en_mid en_src vdd 0 sg13g2_inv_1
xe2 en en_mid vdd 0 sg13g2_inv_1
xdut vdd 0 ref fb up dn en pfd
xcu up 0 cparasitic c=10f
xpu up_load up vdd vdd sg13_lv_pmos w=1u l=0.13u
xnu up_load up 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcd dn 0 cparasitic c=10f
xpd dn_load dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd dn_load dn 0 0 sg13_lv_nmos w=0.5u l=0.13u
.ends

* inputs low through the ramp
xa vdd early_src late_src en_src ref_a fb_a en_a up_a dn_a pfd_case
xb vdd late_src early_src en_src ref_b fb_b en_b up_b dn_b pfd_case

* inputs high through the ramp
xc vdd early_high late_high en_src ref_c fb_c en_c up_c dn_c pfd_case
xd vdd late_high early_high en_src ref_d fb_d en_d up_d dn_d pfd_case

.control
tran 20p 1.565u 0 100p uic
wrdata waves.txt v(vdd) v(ref_a) v(fb_a) v(up_a) v(dn_a) v(en_a) v(xa.xdut.set_up) v(xa.xdut.set_dn) v(ref_b) v(fb_b) v(up_b) v(dn_b) v(en_b) v(xb.xdut.set_up) v(xb.xdut.set_dn) v(ref_c) v(fb_c) v(up_c) v(dn_c) v(en_c) v(xc.xdut.set_up) v(xc.xdut.set_dn) v(ref_d) v(fb_d) v(up_d) v(dn_d) v(en_d) v(xd.xdut.set_up) v(xd.xdut.set_dn)
.endc
.end

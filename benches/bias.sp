bias start-up, output currents and power-down
vsup vdd 0 pwl(0 0 1u {vdd})
vin enin 0 pwl(0 {vdd} 4u {vdd} 4.04u 0 6u 0 6.04u {vdd})

* en through two inverters on the ramped supply
xd1 enm enin vdd 0 sg13g2_inv_1
xd2 en enm vdd 0 sg13g2_inv_1

xbias vdd 0 en i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0

* diode loads as in the consumers
vmcp i_cp lcp 0
xlcp lcp lcp 0 0 sg13_lv_nmos w=5u l=1u ng=5
vmring i_ring lring 0
xlring lring lring 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
vmcs i_cs lcs 0
xlcs lcs lcs 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
vmpcp i_pcp lpcp 0
xlpcp lpcp lpcp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
vmamp i_amp lamp 0
xlamp lamp lamp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

.control
tran 2n 9u 0 10n
let icp = i(vmcp)
let iring = i(vmring)
let ics = i(vmcs)
let ipcp = i(vmpcp)
let iamp = i(vmamp)
let idd = -i(vsup)

* settled values, power-down window, restart
let a_cp = -1
let a_ring = -1
let a_cs = -1
let a_pcp = -1
let a_amp = -1
let a_idd = -1
let off_idd = -1
let off_out = -1
let r_cp = -1
let r_ring = -1
let p_ring = -1
meas tran a_cp avg icp from=3.4u to=3.5u
meas tran a_ring avg iring from=3.4u to=3.5u
meas tran a_cs avg ics from=3.4u to=3.5u
meas tran a_pcp avg ipcp from=3.4u to=3.5u
meas tran a_amp avg iamp from=3.4u to=3.5u
meas tran a_idd avg idd from=3.4u to=3.5u
let iout = abs(icp) + abs(iring) + abs(ics) + abs(ipcp) + abs(iamp)
meas tran off_idd avg idd from=5.4u to=5.5u
meas tran off_out max iout from=5.4u to=5.5u
meas tran r_ring avg iring from=8.9u to=9u
meas tran r_cp avg icp from=8.9u to=9u
meas tran p_ring max iring from=6u to=9u

* start-up and restart: the last time that i_cp or i_ring is outside 5 % of its settled value
let out_cp = abs(icp - a_cp) gt 0.05 * a_cp
let out_ring = abs(iring - a_ring) gt 0.05 * a_ring
let late = (out_cp + out_ring) gt 0
let startup_us = 1e6 * vecmax(time * late * (time lt 3.5u))
let restart_us = 1e6 * (vecmax(time * late * (time gt 6u)) - 6u)
let i_cp_ua = a_cp * 1e6
let i_ring_ua = a_ring * 1e6
let i_cs_ua = a_cs * 1e6
let i_pcp_ua = a_pcp * 1e6
let i_amp_ua = a_amp * 1e6
let err_cp_pct = (a_cp / 10u - 1) * 100
let err_ring_pct = (a_ring / 20u - 1) * 100
let err_cs_pct = (a_cs / 20u - 1) * 100
let err_pcp_pct = (a_pcp / 20u - 1) * 100
let err_amp_pct = (a_amp / 10u - 1) * 100
let idd_ua = a_idd * 1e6
let idd_off_na = off_idd * 1e9
let i_off_na = off_out * 1e9
let restart_cp_pct = (r_cp / a_cp - 1) * 100
let restart_ring_pct = (r_ring / a_ring - 1) * 100
let peak_ring_pct = (p_ring / a_ring - 1) * 100
print startup_us restart_us i_cp_ua i_ring_ua i_cs_ua i_pcp_ua i_amp_ua
print err_cp_pct err_ring_pct err_cs_pct err_pcp_pct err_amp_pct
print idd_ua idd_off_na i_off_na restart_cp_pct restart_ring_pct peak_ring_pct
.endc
.end

pfd reset pulse and transfer around zero offset
* ref leads fb by the offset of each cycle, so the up pulse minus the dn pulse must equal it

.param period=16n tr=100p

vsup vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 2n {tr} {tr} {period/2-tr} {period})
vfb fb_src 0 pwl(
+ 0 0 1000p 0 1100p {vdd} 9000p {vdd} 9100p 0 17500p 0 17600p {vdd} 25500p {vdd}
+ 25600p 0 33800p 0 33900p {vdd} 41800p {vdd} 41900p 0 49900p 0 50000p {vdd} 57900p {vdd}
+ 58000p 0 65950p 0 66050p {vdd} 73950p {vdd} 74050p 0 81980p 0 82080p {vdd} 89980p {vdd}
+ 90080p 0 97990p 0 98090p {vdd} 105990p {vdd} 106090p 0 114000p 0 114100p {vdd} 122000p {vdd}
+ 122100p 0 130010p 0 130110p {vdd} 138010p {vdd} 138110p 0 146020p 0 146120p {vdd} 154020p {vdd}
+ 154120p 0 162050p 0 162150p {vdd} 170050p {vdd} 170150p 0 178100p 0 178200p {vdd} 186100p {vdd}
+ 186200p 0 194200p 0 194300p {vdd} 202200p {vdd} 202300p 0 210500p 0 210600p {vdd} 218500p {vdd}
+ 218600p 0 227000p 0 227100p {vdd} 235000p {vdd} 235100p 0)

* en low at the operating point, so the detector starts cleared, and high before the first fb edge
ven en_src 0 pwl(0 0 10p 0 {10p+tr} {vdd})

* drivers
xr1 ref_mid ref_src vdd 0 sg13g2_inv_1
xr2 ref ref_mid vdd 0 sg13g2_inv_1
xf1 fb_mid fb_src vdd 0 sg13g2_inv_1
xf2 fb fb_mid vdd 0 sg13g2_inv_1
xe1 en_mid en_src vdd 0 sg13g2_inv_1
xe2 en en_mid vdd 0 sg13g2_inv_1

xdut vdd 0 ref fb up dn en pfd

* pump switch inputs
xcu up 0 cparasitic c=10f
xpu up_load up vdd vdd sg13_lv_pmos w=1u l=0.13u
xnu up_load up 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcd dn 0 cparasitic c=10f
xpd dn_load dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd dn_load dn 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
compose offsets values (-1n) (-500p) (-200p) (-100p) (-50p) (-20p) (-10p) 0 10p 20p 50p 100p 200p 500p 1n
let half = @vsup[dc] / 2
tran 5p 245n

let overlap = vector(15)
let diff = vector(15)
let k = 0
while k lt 15
  let edge = k + 1
  meas tran up_rise when v(up)=$&half rise=$&edge > /dev/null
  meas tran up_fall when v(up)=$&half fall=$&edge > /dev/null
  meas tran dn_rise when v(dn)=$&half rise=$&edge > /dev/null
  meas tran dn_fall when v(dn)=$&half fall=$&edge > /dev/null
  let diff[k] = (up_fall - up_rise) - (dn_fall - dn_rise)
  let first_fall = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2
  let last_rise = (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
  let overlap[k] = first_fall - last_rise
  let k = k + 1
end

* offsets in ps, ref ahead of fb is positive
let k = 0
while k lt 15
  let value = diff[k] * 1e12
  let size = abs(offsets[k]) * 1e12
  if offsets[k] lt 0
    echo "width_diff_ps_m$&size = $&value"
  else
    echo "width_diff_ps_p$&size = $&value"
  end
  let k = k + 1
end
let error = abs(diff - offsets) * 1e12
let reset = overlap[7] * 1e12
let reset_min = minimum(overlap) * 1e12
let reset_max = maximum(overlap) * 1e12
let transfer_error = maximum(error)
let small_gain = (diff[8] - diff[6]) / 20p
echo "reset_ps = $&reset"
echo "reset_min_ps = $&reset_min"
echo "reset_max_ps = $&reset_max"
echo "transfer_error_ps = $&transfer_error"
echo "small_offset_gain = $&small_gain"
.endc
.end

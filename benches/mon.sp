mon thresholds and kickback at 0.6 V common mode
* v1 - v2 ramps from -40 mV to +40 mV; each threshold is the differential voltage at the
* comparator pins when its output changes, so the lag of the 100 k and 2 pF inputs drops out

.param period=16n tr=100p
.param vcm=0.6 span=40m hold=1u ramp=16u

* 1 Tohm shunts on every node; without them the fast corner stops on a time step too small at the
* clock driver
.option rshunt=1e12

vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n {tr} {tr} {period/2-tr} {period})
xc1 clk_mid clk_src vdd 0 sg13g2_inv_1
xc2 clk clk_mid vdd 0 sg13g2_inv_1

* pwcl pump outputs: rppd to the ramp, cmim to ground
vs1 src1 0 pwl(0 {vcm-span/2} {hold} {vcm-span/2} {hold+ramp} {vcm+span/2})
vs2 src2 0 pwl(0 {vcm+span/2} {hold} {vcm+span/2} {hold+ramp} {vcm-span/2})
xr1 src1 node1 0 rppd w=0.5u l=194.3u b=0 m=1
xr2 src2 node2 0 rppd w=0.5u l=194.3u b=0 m=1
xk1 node1 0 cap_cmim w=36u l=36u m=1
xk2 node2 0 cap_cmim w=36u l=36u m=1
vkick1 node1 v1 0
vkick2 node2 v2 0

vmon vdd_mon 0 {vdd}
xdut vdd_mon 0 clk v1 v2 hi lo mon

* logic inputs
xl1 hi_load hi vdd 0 sg13g2_inv_1
xl2 lo_load lo vdd 0 sg13g2_inv_1

.control
let half = @vsup[dc] / 2
tran 100p 18u

* the sr latches settle from their dc state in the first cycles, so the search starts at 0.5 us
* where hi must be low and lo high
meas tran hi_start find v(hi) at=0.5u > /dev/null
meas tran lo_start find v(lo) at=0.5u > /dev/null
let start_ok = (hi_start lt half) * (lo_start gt half)
echo "start_ok = $&start_ok"
meas tran t_hi when v(hi)=$&half rise=1 td=0.5u > /dev/null
meas tran t_lo when v(lo)=$&half fall=1 td=0.5u > /dev/null
let difference = v(v1) - v(v2)
meas tran d_hi find difference at=$&t_hi > /dev/null
meas tran d_lo find difference at=$&t_lo > /dev/null
let th_hi = d_hi * 1e3
let th_lo = d_lo * 1e3
echo "th_hi_mv = $&th_hi"
echo "th_lo_mv = $&th_lo"

meas tran current avg i(vmon) from=2u to=3u > /dev/null
let power = -current * @vmon[dc] * 1e6
echo "power_uw = $&power"

* charge into each input while the comparators evaluate, at each end of the ramp
let worst1 = 0
let worst2 = 0
foreach edge 32 1080
  meas tran t_clk when v(clk)=$&half rise=$edge > /dev/null
  let t_start = t_clk - 0.5n
  let t_stop = t_clk + 7.5n
  meas tran q1 integ i(vkick1) from=$&t_start to=$&t_stop > /dev/null
  meas tran q2 integ i(vkick2) from=$&t_start to=$&t_stop > /dev/null
  let worst1 = (worst1 + abs(q1) + abs(worst1 - abs(q1))) / 2
  let worst2 = (worst2 + abs(q2) + abs(worst2 - abs(q2))) / 2
end
let kick_v1 = worst1 * 1e15
let kick_v2 = worst2 * 1e15
echo "kick_v1_fc = $&kick_v1"
echo "kick_v2_fc = $&kick_v2"
.endc
.end

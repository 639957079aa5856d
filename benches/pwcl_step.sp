pwcl settling after 10 % input duty steps
.include $ROOT/spice/pwcl_core.spice
.param fclk_mhz=1000
.param tper={1e-6/fclk_mhz}
.param hold={3.2u}
.param tfirst={floor(1.5u/tper)*tper+0.75*tper}
.param nhold={floor(hold/tper)*tper}
.param tstop={tfirst+4*nhold}

* 40 % pulse plus two 10 % extensions, switched in while both are low
vdd vdd 0 {vdd}
va pa 0 pulse(0 {vdd} 0 40p 40p {0.4*tper-40p} {tper})
vb pb 0 pulse(0 {vdd} {0.4*tper} 40p 40p {0.1*tper-40p} {tper})
vc pc 0 pulse(0 {vdd} {0.5*tper} 40p 40p {0.1*tper-40p} {tper})
veb eb 0 pwl(0 1 {tfirst+2*nhold} 1 {tfirst+2*nhold+10p} 0 {tfirst+3*nhold} 0 {tfirst+3*nhold+10p} 1)
vec ec 0 pwl(0 0 {tfirst} 0 {tfirst+10p} 1 {tfirst+nhold} 1 {tfirst+nhold+10p} 0)
bsrc src 0 v=v(pa)+v(pb)*v(eb)+v(pc)*v(ec)

* ring-like source buffer
xs1n s1 src 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xs1p s1 src vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xs2n in s1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs2p in s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

ics vdd ib_cs 20u
icp vdd ib_cp 20u
iamp vdd ib_amp 10u
ven en 0 {vdd}
vpre pre 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)

xcore vdd 0 in out clk_out ref50 en pre ib_cs ib_cp ib_amp v1 v2 pwcl_core
xchain vdd 0 out clk_out chain
cload clk_out 0 2p
xdiv2 vdd 0 clk_out ref50 div2

* the monitor loads v1 and v2, clocked by a 62.5 mhz reference through 1 kohm
vrefclk refs 0 pulse(0 {vdd} 3n 50p 50p 7.95n 16n)
rrefclk refs ref_clk 1k
xmon vdd 0 ref_clk v1 v2 pwcl_hi pwcl_lo mon

.ic v(v1)={vdd/2} v(v2)={vdd/2}
.save v(clk_out) v(v1) v(v2)
.csparam vdd_cs={vdd}
.csparam tper_cs={tper}
.csparam tfirst_cs={tfirst}
.csparam hold_cs={nhold}
.csparam tstop_cs={tstop}
.tran {tper/50} {tstop}

.control
run
rusage trantime
wrdata pwcl_step_wave.dat v(clk_out) v(v1) v(v2)

* duty of clk_out in windows of 20 cycles
let half = vdd_cs / 2
let tp = tper_cs
let n = length(time)
let m = n - 1
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let va = v(clk_out)[0,n-2]
let vb = v(clk_out)[1,n-1]
let up = (va lt half) * (vb ge half)
let dn = (va ge half) * (vb lt half)
let tc = t0 + (half - va) * (t1 - t0) / (vb - va + (vb eq va))
let span = 20 * tp
let nw = floor((tstop_cs - 2 * span) / span)
let tw = vector(nw)
let dw = vector(nw)
let k = 0
while k < nw
  let after = t0 ge k * span
  let ta = vecmin(tc * up * after + tstop_cs * (1 - up * after)) - tp / 4
  let win = (t0 ge ta) * (t0 lt ta + span)
  let high = (mean(dn * win * tc) - mean(up * win * tc)) * m / 20
  let tw[k] = ta + span / 2
  let dw[k] = 100 * (high / tp - floor(high / tp))
  let k = k + 1
end

* settling and overshoot of each step, judged against the mean of its last 0.3 us; a window that
* straddles a step belongs to neither side
let settle_us = 0
let overshoot_pct = 0
let step = 1
while step <= 4
  let begin = tfirst_cs + (step - 1) * hold_cs
  let finish = begin + hold_cs
  let in_step = (tw - span / 2 gt begin) * (tw + span / 2 lt finish)
  let tail = (tw - span / 2 gt finish - 0.3u) * (tw + span / 2 lt finish)
  let final = mean(dw * tail) * length(dw) / (mean(tail) * length(tail))
  let outside = in_step * (abs(dw - final) gt 1)
  let last = vecmax(tw * outside)
  let settle = (last + span / 2 - begin) * 1e6
  if last < begin
    let settle = 0
  end
  if settle > settle_us
    let settle_us = settle
  end
  let first = vecmax(dw * in_step * (tw lt begin + 2 * span)) - final
  let low = final - vecmin(dw * in_step + 200 * (1 - in_step))
  let sign = 1
  if low > first
    let sign = -1
  end
  let crossed = in_step * (sign * (dw - final) le 0)
  let tcross = vecmin(tw * crossed + 1 * (1 - crossed))
  let later = in_step * (tw ge tcross)
  let past = vecmax(later * sign * (final - dw))
  if 10 * past > overshoot_pct
    let overshoot_pct = 10 * past
  end
  let step = step + 1
end
print settle_us overshoot_pct

setplot new
let time_us = tran1.tw * 1e6
let duty_pct = tran1.dw
setscale time_us
wrdata pwcl_step_duty.dat duty_pct
.endc
.end

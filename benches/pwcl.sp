pwcl duty at the 2 pf load
.include $ROOT/spice/pwcl_core.spice
.param fclk_mhz=1000 din_pct=40 enable=1
.param tper={1e-6/fclk_mhz}
.param tsettle={1.5u+0.5u*1000/fclk_mhz}
.param tstop={tsettle+56*tper}

* ring-like source: 40 ps edges through a copy of the ring output buffer
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 40p 40p {din_pct/100*tper-40p} {tper})
xs1n s1 src 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xs1p s1 src vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xs2n in s1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs2p in s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* bias until the bias cell is swapped in
ics vdd ib_cs 20u
icp vdd ib_cp 20u
iamp vdd ib_amp 10u

* enable, and precharge for the first 20 ns
ven en 0 {vdd*enable}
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
.save v(clk_out) v(in) v(v1) v(v2) v(xcore.xamp.vc) v(xcore.xamp.vref)
.csparam vdd_cs={vdd}
.csparam tper_cs={tper}
.csparam tstop_cs={tstop}
.tran {tper/50} {tstop}

.control
run
rusage trantime
wrdata pwcl_wave.dat v(clk_out) v(in)

* duty over the last 50 cycles, from interpolated vdd/2 crossings
let half = vdd_cs / 2
let tp = tper_cs
let n = length(time)
let m = n - 1
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let start = tstop_cs - 52 * tp
let late = t0 ge start

let va = v(clk_out)[0,n-2]
let vb = v(clk_out)[1,n-1]
let up = (va lt half) * (vb ge half)
let dn = (va ge half) * (vb lt half)
let tc = t0 + (half - va) * (t1 - t0) / (vb - va + (vb eq va))
let ta = vecmin(tc * up * late + tstop_cs * (1 - up * late)) - tp / 4
let win = (t0 ge ta) * (t0 lt ta + 50 * tp)
let rises = mean(up * win) * m
let falls = mean(dn * win) * m
let high = (mean(dn * win * tc) - mean(up * win * tc)) * m / 50
let duty_pct = 100 * (high / tp - floor(high / tp))
if (abs(rises - 50) lt 0.5) and (abs(falls - 50) lt 0.5)
  print duty_pct
else
  echo "error: $&rises rising and $&falls falling edges of clk_out in the window"
end

let va = v(in)[0,n-2]
let vb = v(in)[1,n-1]
let up = (va lt half) * (vb ge half)
let dn = (va ge half) * (vb lt half)
let tc = t0 + (half - va) * (t1 - t0) / (vb - va + (vb eq va))
let ta = vecmin(tc * up * late + tstop_cs * (1 - up * late)) - tp / 4
let win = (t0 ge ta) * (t0 lt ta + 50 * tp)
let rises = mean(up * win) * m
let falls = mean(dn * win) * m
let high = (mean(dn * win * tc) - mean(up * win * tc)) * m / 50
let din_meas_pct = 100 * (high / tp - floor(high / tp))
if (abs(rises - 50) lt 0.5) and (abs(falls - 50) lt 0.5)
  print din_meas_pct
else
  echo "error: $&rises rising and $&falls falling edges of in in the window"
end

let v1_end = v(v1)[n-1]
let v2_end = v(v2)[n-1]
let split_mv = 1000 * (v(xcore.xamp.vc)[n-1] - v(xcore.xamp.vref)[n-1])
print v1_end v2_end split_mv

* control voltage over the same window: raw peak to peak, and the spread of its one-period means,
* which holds the fout/2 ripple that cp2 leaves and drops the kick that repeats every cycle
let vc = v(xcore.xamp.vc)[0,n-2]
let kick_mv = 1000 * (vecmax(vc * win + (1 - win) * vecmin(vc)) - vecmin(vc * win + (1 - win) * vecmax(vc)))
let dt = t1 - t0
let means = vector(50)
let k = 0
while k < 50
  let cycle = (t0 ge ta + k * tp) * (t0 lt ta + (k + 1) * tp)
  let means[k] = mean(vc * dt * cycle) / mean(dt * cycle)
  let k = k + 1
end
let ripple_mv = 1000 * (vecmax(means) - vecmin(means))
print kick_mv ripple_mv
.endc
.end

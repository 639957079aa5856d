pwcl open loop, load duty against the split input
.include $ROOT/spice/pwcl_core.spice
.param fclk_mhz=500 din_pct=40 dvc_mv=0
.param tper={1e-6/fclk_mhz}
.param reach={floor(fclk_mhz/62.5+0.5)-8}

vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 40p 40p {din_pct/100*tper-40p} {tper})
xs1n s1 src 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
xs1p s1 src vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xs2n in s1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xs2p in s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* bias, with the pump and ring outputs in their consumers' diodes
xbias vdd 0 vdd i_cp i_ring ib_cs ib_cp ib_amp reach3 reach2 reach1 reach0 bias
* reach code, N - 8 at the clock frequency
vreach3 reach3 0 {vdd * (floor(reach / 8 + 1e-6) - 2 * floor(reach / 16 + 1e-6))}
vreach2 reach2 0 {vdd * (floor(reach / 4 + 1e-6) - 2 * floor(reach / 8 + 1e-6))}
vreach1 reach1 0 {vdd * (floor(reach / 2 + 1e-6) - 2 * floor(reach / 4 + 1e-6))}
vreach0 reach0 0 {vdd * (floor(reach / 1 + 1e-6) - 2 * floor(reach / 2 + 1e-6))}
xload_cp i_cp i_cp 0 0 sg13_lv_nmos w=5u l=1u ng=5
xload_ring i_ring i_ring 0 0 sg13_lv_nmos w=4u l=1u ng=2
ven en 0 {vdd}
vpre pre 0 0

* the loop is opened at the split input, which is held dvc_mv above vref
xcore vdd 0 in out clk_out ref50 en pre ib_cs ib_cp ib_amp v1 v2 pwcl_core
vopen xcore.xamp.vc xcore.xamp.vref {dvc_mv*1e-3}
xchain vdd 0 out clk_out chain
cload clk_out 0 2p
xdiv2 vdd 0 clk_out ref50 div2

* load_div2 to the controller's load counter, as in the top
xload_div2 load_div2 ref50 vdd 0 sg13g2_buf_2
xw_load_div2 load_div2 0 cparasitic c=50f

.save v(clk_out)
.csparam vdd_cs={vdd}
.csparam tper_cs={tper}
.csparam tstop_cs={10n+25*tper}
.tran {tper/50} {10n+25*tper}

* steps of 25 mV from vc = vref toward the 50 % crossing at the load, ending at the first step past it, at a
* step with no clock, or at 250 mV either side; the load duty falls as vc rises
.control
set step = 0
set dir = 0
set walk = 1
while $walk
  alterparam dvc_mv = $step
  reset
  run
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
  let late = t0 ge tstop_cs - 22 * tp
  let ta = vecmin(tc * up * late + tstop_cs * (1 - up * late)) - tp / 4
  let win = (t0 ge ta) * (t0 lt ta + 20 * tp)
  let rises = mean(up * win) * m
  let high = (mean(dn * win * tc) - mean(up * win * tc)) * m / 20
  let duty_pct = 100 * (high / tp - floor(high / tp))
  if abs(rises - 20) lt 0.5
    echo "dvc_mv = $step duty_pct = $&duty_pct"
    let above = duty_pct ge 50
    if $dir eq 0
      let toward = 2 * above - 1
      set dir = "$&toward"
    else
      if $&above ne $side
        set walk = 0
      end
    end
    set side = "$&above"
  else
    echo "dvc_mv = $step no clock at the load"
    set walk = 0
  end
  let next = $step + 25 * $dir
  set step = "$&next"
  if abs($step) gt 250
    set walk = 0
  end
  destroy all
end
.endc
.end

ring bands, range and gain over the tuning window

* supply, with the ring cell on its own ammeter
vsup vdd 0 {vdd}
vcore vdd vddr 0

* bias cell, the other outputs into diode loads like their consumers
xbias vdd 0 vdd i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
vib i_ring ib 0
xlcp i_cp i_cp 0 0 sg13_lv_nmos w=5u l=1u ng=5
xlcs i_cs i_cs 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlpcp i_pcp i_pcp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlamp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* loop filter stand-in
vc vcx 0 {0.5 * vdd}
rc vcx vctrl 1k

* band bits
vb4 band4 0 0
vb3 band3 0 0
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0

xring vddr 0 vctrl band4 band3 band2 band1 band0 ib out ring

* pwcl stage and divider inputs
cl out 0 15f
xlp lo out vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xln lo out 0 0 sg13_lv_nmos w=0.15u l=0.26u ng=1

.csparam vddc = {vdd}
.ic v(xring.x1)=0 v(xring.x2)={vdd}

.control
let f30 = vector(32) * 0
let f50 = vector(32) * 0
let f70 = vector(32) * 0
let p50 = vector(32) * 0
let d50 = vector(32) * 0
let ib50 = vector(32) * 0
let ov = vector(31) * 0
let dist = vector(32) * 0
let fk = vector(4) * 0
let xs = vector(4) * 0
let near = 0
let j = 0
let secant = 0
let f_min_mhz = 0
let f_max_mhz = 0
let overlap_min_pct = 0
let kvco_ratio_low = 0
let kvco_ratio_high = 0
let kvco_per_v = 0
let band_1g = 0
let power_mw = 0
let duty_pct = 0
let ib_ua = 0
let bad = 0
let vh = vddc / 2

* run lengths follow the band, from slow and cold at 0.3 vdd and the fast corner at 0.7 vdd
let k = 0
while k < 32
  let bit0 = vddc * (k % 2)
  let bit1 = vddc * (floor(k / 2) % 2)
  let bit2 = vddc * (floor(k / 4) % 2)
  let bit3 = vddc * (floor(k / 8) % 2)
  let bit4 = vddc * (floor(k / 16) % 2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  let flow = 0.85 / ((31 - k) / 31 / 250e6 + k / 31 / 940e6)
  let fhigh = 1.1 / ((31 - k) / 31 / 630e6 + k / 31 / 1570e6)
  let tstep = 1 / (50 * fhigh)
  let tstop = 1.5e-9 + 7 / flow
  foreach x 0.3 0.5 0.7
    let vcv = $x * vddc
    alter vc dc = $&vcv
    tran $&tstep $&tstop
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(out)=$&vh rise=3
    meas tran t2 when v(out)=$&vh rise=7
    if t1 > 0 & t2 > t1
      let fm = 4e-6 / (t2 - t1)
    else
      let fm = 0
      let bad = 1
    end
    if $x = 0.3
      let f30[k] = fm
    end
    if $x = 0.7
      let f70[k] = fm
    end
    if $x = 0.5
      let f50[k] = fm
      let ta = t1
      let tb = t2
      let icore = -1
      let iib = -1
      let tf = -1
      meas tran icore avg i(vcore) from=$&ta to=$&tb
      meas tran iib avg i(vib) from=$&ta to=$&tb
      meas tran tf when v(out)=$&vh fall=1 td=$&ta
      let p50[k] = 1e3 * icore * vddc
      let ib50[k] = 1e6 * iib
      if tf > t1 & tf < t2
        let d50[k] = 100 * (tf - t1) * fm * 1e6
      else
        let bad = 1
      end
    end
  end
  let k = k + 1
end

* every band at three points of the window
let k = 0
while k < 32
  set kk = "$&k"
  let fa = f30[k]
  let fb = f50[k]
  let fc = f70[k]
  echo f_b{$kk}_30 = $&fa
  echo f_b{$kk}_50 = $&fb
  echo f_b{$kk}_70 = $&fc
  let k = k + 1
end

* overlap of adjacent bands
let k = 0
while k < 31
  let ov[k] = 100 * (f70[k] - f30[k + 1]) / (f70[k] - f30[k])
  let k = k + 1
end
let overlap_min_pct = vecmin(ov)
let f_min_mhz = f30[0]
let f_max_mhz = f70[31]

* band nearest 1 GHz at mid window
let dist = abs(f50 - 1000)
let k = 0
while k < 32
  if dist[k] < dist[near]
    let near = k
  end
  let k = k + 1
end
let bit0 = vddc * (near % 2)
let bit1 = vddc * (floor(near / 2) % 2)
let bit2 = vddc * (floor(near / 4) % 2)
let bit3 = vddc * (floor(near / 8) % 2)
let bit4 = vddc * (floor(near / 16) % 2)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vb3 dc = $&bit3
alter vb4 dc = $&bit4

* local gain at 0.4 and 0.6 vdd from central differences, against the 0.35 to 0.65 secant
let xs[0] = 0.35
let xs[1] = 0.45
let xs[2] = 0.55
let xs[3] = 0.65
let tstep = 1 / (50 * 1.8e9)
let tstop = 1.5e-9 + 7 / 600e6
let j = 0
while j < 4
  let vcv = xs[j] * vddc
  alter vc dc = $&vcv
  tran $&tstep $&tstop
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(out)=$&vh rise=3
  meas tran t2 when v(out)=$&vh rise=7
  if t1 > 0 & t2 > t1
    let fk[j] = 4e-6 / (t2 - t1)
  else
    let bad = 1
  end
  let j = j + 1
end
let secant = (fk[3] - fk[0]) / 0.3
let kvco_ratio_low = (fk[1] - fk[0]) / 0.1 / secant
let kvco_ratio_high = (fk[3] - fk[2]) / 0.1 / secant
let kvco_per_v = secant / vddc / f50[near]
let band_1g = near
let power_mw = p50[near]
let duty_pct = d50[near]
let ib_ua = ib50[near]

* a failed measure must fail the figures
if bad > 0
  echo measurement failed, figures forced to fail
  let f_min_mhz = 1e6
  let f_max_mhz = 0
  let overlap_min_pct = -1e3
  let kvco_ratio_low = 0
  let kvco_ratio_high = 0
  let power_mw = 0
end
if ib_ua < 5
  echo bias cell did not start
  let f_min_mhz = 1e6
  let f_max_mhz = 0
end

print f_min_mhz f_max_mhz overlap_min_pct
print band_1g kvco_per_v kvco_ratio_low kvco_ratio_high
print power_mw duty_pct ib_ua
.endc
.end

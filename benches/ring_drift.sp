ring drift of a calibrated band between the supply and temperature extremes

* the deck sets its own temperature and supply, and the corner gives the process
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

.ic v(xring.x1)=0 v(xring.x2)={vdd}

.control
* extremes: 0 is -40 C at 1.26 V, 1 is 125 C at 1.14 V
let temp_end = vector(2)
let vdd_end = vector(2)
let temp_end[0] = -40
let temp_end[1] = 125
let vdd_end[0] = 1.26
let vdd_end[1] = 1.14

* cases: calibrate at one end, hold the band, move to the other
let case_from = vector(4)
let case_target = vector(4)
let case_from[0] = 0
let case_from[1] = 0
let case_from[2] = 1
let case_from[3] = 1
let case_target[0] = 1000
let case_target[1] = 500
let case_target[2] = 1000
let case_target[3] = 500

let scan = vector(64) * 0
let xs = vector(5)
let xs[0] = 0.3
let xs[1] = 0.4
let xs[2] = 0.5
let xs[3] = 0.6
let xs[4] = 0.7
let fx = vector(5) * 0
let need = vector(2) * 0
let inside = vector(2) * 0
let fcheck = 0
let band = 0
let code = 0
let endn = 0
let tt = 0
let vv = 0
let xv = 0
let fm = 0
let flow = 0
let fhigh = 0
let tstep = 0
let tstop = 0
let k = 0
let c = 0
let e = 0
let j = 0
let vh = 0
let a = 0
let b = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let inside_all = 1
let bad = 0

* band scan at mid window at both ends
let e = 0
while e < 2
  let tt = temp_end[e]
  let vv = vdd_end[e]
  option temp=$&tt
  alter vsup dc = $&vv
  let xv = 0.5 * vv
  alter vc dc = $&xv
  let k = 0
  while k < 32
    let bit0 = vv * (k % 2)
    let bit1 = vv * (floor(k / 2) % 2)
    let bit2 = vv * (floor(k / 4) % 2)
    let bit3 = vv * (floor(k / 8) % 2)
    let bit4 = vv * (floor(k / 16) % 2)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    alter vb3 dc = $&bit3
    alter vb4 dc = $&bit4
    let flow = 0.85 / ((31 - k) / 31 / 360e6 + k / 31 / 1000e6)
    let fhigh = 1.1 / ((31 - k) / 31 / 500e6 + k / 31 / 1400e6)
    let tstep = 1 / (50 * fhigh)
    let tstop = 1.5e-9 + 7 / flow
    tran $&tstep $&tstop
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(out)=$&xv rise=3
    meas tran t2 when v(out)=$&xv rise=7
    if t1 > 0 & t2 > t1
      let scan[32 * e + k] = 4e-6 / (t2 - t1)
    else
      let bad = 1
    end
    let k = k + 1
  end
  let e = e + 1
end

let c = 0
foreach name cold_to_hot_1000 cold_to_hot_500 hot_to_cold_1000 hot_to_cold_500
  * nearest band at mid window at the calibration end
  let e = case_from[c]
  let band = 0
  let k = 1
  while k < 32
    if abs(scan[32 * e + k] - case_target[c]) < abs(scan[32 * e + band] - case_target[c])
      let band = k
    end
    let k = k + 1
  end

  * vctrl for the target at the calibration end (0) and at the other end (1)
  let j = 0
  while j < 2
    if j = 0
      let endn = e
    else
      let endn = 1 - e
    end
    let tt = temp_end[endn]
    let vv = vdd_end[endn]
    option temp=$&tt
    alter vsup dc = $&vv
    let bit0 = vv * (band % 2)
    let bit1 = vv * (floor(band / 2) % 2)
    let bit2 = vv * (floor(band / 4) % 2)
    let bit3 = vv * (floor(band / 8) % 2)
    let bit4 = vv * (floor(band / 16) % 2)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    alter vb3 dc = $&bit3
    alter vb4 dc = $&bit4
    let flow = 0.85 / ((31 - band) / 31 / 360e6 + band / 31 / 1000e6)
    let fhigh = 1.1 / ((31 - band) / 31 / 500e6 + band / 31 / 1400e6)
    let tstep = 1 / (50 * fhigh)
    let tstop = 1.5e-9 + 7 / flow
    let vh = 0.5 * vv
    let k = 0
    while k < 5
      let xv = xs[k] * vv
      alter vc dc = $&xv
      tran $&tstep $&tstop
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(out)=$&vh rise=3
      meas tran t2 when v(out)=$&vh rise=7
      if t1 > 0 & t2 > t1
        let fx[k] = 4e-6 / (t2 - t1)
      else
        let bad = 1
      end
      let k = k + 1
    end

    * piecewise linear, extrapolated from the end segments when the target is outside the window
    let need[j] = xs[0] + (case_target[c] - fx[0]) * (xs[1] - xs[0]) / (fx[1] - fx[0])
    let k = 1
    while k < 4
      if case_target[c] > fx[k]
        let need[j] = xs[k] + (case_target[c] - fx[k]) * (xs[k + 1] - xs[k]) / (fx[k + 1] - fx[k])
      end
      let k = k + 1
    end
    let inside[j] = (case_target[c] >= fx[0]) & (case_target[c] <= fx[4])

    * check the interpolated point where it is inside
    if inside[j] > 0
      let xv = need[j] * vv
      alter vc dc = $&xv
      tran $&tstep $&tstop
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(out)=$&vh rise=3
      meas tran t2 when v(out)=$&vh rise=7
      if t1 > 0 & t2 > t1
        let fcheck = 4e-6 / (t2 - t1)
      else
        let bad = 1
      end
    else
      let fcheck = 0
    end
    let a = need[j]
    if j = 0
      echo {$name}_vctrl_cal = $&a
      echo {$name}_f_cal_mhz = $&fcheck
    else
      echo {$name}_vctrl_moved = $&a
      echo {$name}_f_moved_mhz = $&fcheck
    end
    let j = j + 1
  end
  let inside_all = inside_all & inside[0] & inside[1]
  let b = inside[1]
  echo {$name}_band = $&band
  echo {$name}_in_window = $&b
  let c = c + 1
end

let k = 0
while k < 32
  set kk = "$&k"
  let a = scan[k]
  let b = scan[32 + k]
  echo f_cold_b{$kk}_50 = $&a
  echo f_hot_b{$kk}_50 = $&b
  let k = k + 1
end
if bad > 0
  echo measurement failed
  let inside_all = 0
end
let drift_in_window = inside_all
print drift_in_window
.endc
.end

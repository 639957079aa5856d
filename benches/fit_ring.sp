ring frequency per band at points of the tuning window, for the loop model
.param band_first=0 band_last=31 fine=0 f_hint=0

* supply and bias cell, the other outputs into diode loads like their consumers
vsup vdd 0 {vdd}
xbias vdd 0 vdd i_cp ib i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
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

xring vdd 0 vctrl band4 band3 band2 band1 band0 ib out ring

* pwcl stage and divider inputs
cl out 0 15f
xlp lo out vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xln lo out 0 0 sg13_lv_nmos w=0.15u l=0.26u ng=1

.csparam vddc = {vdd}
.csparam first = {band_first}
.csparam last = {band_last}
.csparam finepoints = {fine}
.csparam hint = {f_hint}
.ic v(xring.x1)=0 v(xring.x2)={vdd}
.save v(out)

.control
let vh = vddc / 2
let bad = 0
if finepoints > 0
  set points = ( 35 40 60 65 )
else
  set points = ( 50 30 70 )
end

* the first estimate covers every corner; later ones come from the band below at mid window
let k = first
let fest = hint
if fest <= 0
  let fest = 0.85 / ((31 - k) / 31 / 320e6 + k / 31 / 940e6)
end
while k <= last
  set kk = "$&k"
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
  foreach x $points
    let vcv = $x / 100 * vddc
    alter vc dc = $&vcv
    let fast = 1.06 * fest * (1 + 0.7 * ($x - 50) / 100)
    let slow = fest * (1 + 0.4 * ($x - 50) / 100)
    let tstep = 1 / (50 * fast)
    let tstop = 8.5 / slow
    tran $&tstep $&tstop
    wrdata ring_b{$kk}_v{$x}.txt v(out)
    if $x = 50
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(out)=$&vh rise=4
      meas tran t2 when v(out)=$&vh rise=8
      if t1 > 0 & t2 > t1
        let fest = 4 / (t2 - t1)
      else
        let bad = 1
      end
    end
    destroy $curplot
  end
  let k = k + 1
end
if bad > 0
  echo ring_fit_failed = 1
end
echo ring_fit_done = 1
.endc
.end

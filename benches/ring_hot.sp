ring lowest band at the bottom of the window, loaded as in the analog top

vsup vdd 0 {vdd}

* bias cell, the other outputs into diode loads like their consumers
xbias vdd 0 vdd i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
xlcp i_cp i_cp 0 0 sg13_lv_nmos w=5u l=1u ng=5
xlcs i_cs i_cs 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlpcp i_pcp i_pcp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlamp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* filter output impedance and the top's vctrl wire
vc vcx 0 {0.3 * vdd}
rc vcx vctrl 500
xw_vctrl vctrl 0 cparasitic c=10f

* band 0
vb4 band4 0 0
vb3 band3 0 0
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0

xring vdd 0 vctrl band4 band3 band2 band1 band0 i_ring ck_vco ring

* the top's loads on ck_vco: pwcl control stage at a 1:1 split, divider's first cell, wire
vgp vgp 0 {0.5 * vdd}
vgn vgn 0 {0.5 * vdd}
xstage vdd 0 ck_vco vgp vgn ctrl_out pwcl_stage
xw_ctrl ctrl_out 0 cparasitic c=10f
xdiv0 vdd 0 ck_vco 0 vdd clk1 div23_tspc
xw_clk1 clk1 0 cparasitic c=5f
xw_ck ck_vco 0 cparasitic c=30f

.csparam vddc = {vdd}
.ic v(xring.x1)=0 v(xring.x2)={vdd}
.save v(ck_vco)

.control
let vh = vddc / 2
let fb = vector(3) * 0
let bad = 0
let j = 0

* ten periods after two, 20 ps step
foreach x 0.3 0.5 0.7
  let vcv = $x * vddc
  alter vc dc = $&vcv
  tran 20p 30n
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ck_vco)=$&vh rise=3
  meas tran t2 when v(ck_vco)=$&vh rise=13
  if t1 > 0 & t2 > t1
    let fb[j] = 10e-6 / (t2 - t1)
  else
    let bad = 1
  end
  let j = j + 1
end

let f_min_mhz = fb[0]
let f_b0_50_mhz = fb[1]
let f_b0_70_mhz = fb[2]

* vctrl for 500 MHz as a share of vdd, extrapolated from the end segment outside the window
let vctrl_500 = 0
if bad = 0
  let vctrl_500 = 0.3 + 0.2 * (500 - fb[0]) / (fb[1] - fb[0])
  if 500 > fb[1]
    let vctrl_500 = 0.5 + 0.2 * (500 - fb[1]) / (fb[2] - fb[1])
  end
end

if bad > 0
  echo measurement failed, figures forced to fail
  let f_min_mhz = 1e6
end
print f_min_mhz f_b0_50_mhz f_b0_70_mhz vctrl_500
rusage time
.endc
.end

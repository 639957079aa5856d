ring simulation speed, 100 ns at 1 GHz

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
vc vcx 0 {0.5 * vdd}
rc vcx vctrl 1k

* band 28, nearest 1 GHz at tt
vb4 band4 0 {vdd}
vb3 band3 0 {vdd}
vb2 band2 0 {vdd}
vb1 band1 0 0
vb0 band0 0 0

xring vdd 0 vctrl band4 band3 band2 band1 band0 ib out ring
cl out 0 15f
xlp lo out vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xln lo out 0 0 sg13_lv_nmos w=0.15u l=0.26u ng=1

.ic v(xring.x1)=0 v(xring.x2)={vdd}

.control
tran 20p 100n
let t1 = -1
let t2 = -1
meas tran t1 when v(out)=0.6 rise=10
meas tran t2 when v(out)=0.6 rise=90
let f_mhz = 80e-6 / (t2 - t1)
let r1 = -1
let r2 = -1
let d1 = -1
let d2 = -1
meas tran r1 when v(out)=0.24 rise=50
meas tran r2 when v(out)=0.96 rise=50
meas tran d1 when v(out)=0.96 fall=50
meas tran d2 when v(out)=0.24 fall=50
let rise_ps = 1e12 * (r2 - r1)
let fall_ps = 1e12 * (d2 - d1)
print f_mhz rise_ps fall_ps
rusage time
rusage totiter
rusage traniter
rusage tranpoints
.endc
.end

bias i_cs at each reach code, at a steady supply
vsup vdd 0 {vdd}
xbias vdd 0 vdd i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0

* i_cs into a copy of the split tail's diode, the other outputs into their consumers' diodes
vmcs i_cs lcs 0
xlcs lcs lcs 0 0 sg13_lv_nmos w=5u l=1u ng=5
xlcp i_cp i_cp 0 0 sg13_lv_nmos w=5u l=1u ng=5
xlring i_ring i_ring 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlpcp i_pcp i_pcp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlamp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* every code used, 0 at N = 8 to 8 at N = 16; err is i_cs against code 0 times N / 8
.control
op
let supply = v(vdd)
set base = 1
foreach code 0 1 2 3 4 5 6 7 8
  let b3 = supply * floor($code / 8)
  let b2 = supply * (floor($code / 4) - 2 * floor($code / 8))
  let b1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let b0 = supply * ($code - 2 * floor($code / 2))
  alter vreach3 dc = $&b3
  alter vreach2 dc = $&b2
  alter vreach1 dc = $&b1
  alter vreach0 dc = $&b0
  op
  let supply = v(vdd)
  let ua = 1e6 * i(vmcs)
  if $code = 0
    set base = $&ua
  end
  let err = 100 * (ua / ($base * ($code + 8) / 8) - 1)
  echo i_cs_code$code = $&ua
  echo err_code$code = $&err
end
.endc
.end

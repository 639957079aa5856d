divider count for N = 8 to 16, each at its own input frequency N x 62.5 MHz, with the top's loads
* one run from the operating point for each N; python3 -m tenvara.divider counts the input cycles
* in each output period, and takes the levels of the first cell's dynamic q path, from the files that the
* runs write

.param tin=2n

vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {2*tin} 40p 40p {tin/2-40p} {tin})
vn4 n4 0 0
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0

* ring output buffer
xb1 clk_mid clk_src vdd 0 sg13g2_inv_2
xb2 ck_vco clk_mid vdd 0 sg13g2_inv_4

.include $ROOT/spice/div.spice
xdut vdd 0 ck_vco n4 n3 n2 n1 n0 fdiv div

* ck_vco: the top's wire and the pwcl control stage, its starvers held at mid-rail
xw_ck ck_vco 0 cparasitic c=30f
xstage vdd 0 ck_vco vgp vgn ctrl_out pwcl_stage
vgp vgp_src 0 {0.5*vdd}
rgp vgp_src vgp 10k
vgn vgn_src 0 {0.5*vdd}
rgn vgn_src vgn 10k
xw_ctrl ctrl_out 0 cparasitic c=10f

* fdiv: the top's wire and the pfd fb input
xw_fdiv fdiv 0 cparasitic c=10f
xpl fb_load fdiv vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl fb_load fdiv 0 0 sg13_lv_nmos w=1u l=0.13u

.save v(ck_vco) v(fdiv) v(xdut.x0.q_x) v(xdut.x0.q_y) v(xdut.x0.q)
.csparam vdd_cs={vdd}

.control
let n = 8
while n le 16
  let period = 1 / (n * 62.5e6)
  let width = period / 2 - 40p
  let delay = 2 * period
  alter @vclk[pulse] = [ 0 $&vdd_cs $&delay 40p 40p $&width $&period ]

  * program pins, n4 is the msb
  let bit4 = vdd_cs * (floor(n / 16) % 2)
  let bit3 = vdd_cs * (floor(n / 8) % 2)
  let bit2 = vdd_cs * (floor(n / 4) % 2)
  let bit1 = vdd_cs * (floor(n / 2) % 2)
  let bit0 = vdd_cs * (n % 2)
  alter vn4 dc = $&bit4
  alter vn3 dc = $&bit3
  alter vn2 dc = $&bit2
  alter vn1 dc = $&bit1
  alter vn0 dc = $&bit0

  * the first output edge can take 1.5 N input cycles, then four more edges
  let step = period / 50
  let stop = (6 * n + 4) * period
  tran $&step $&stop
  set case = "$&n"
  wrdata div_{$case}.txt v(ck_vco) v(fdiv) v(xdut.x0.q_x) v(xdut.x0.q_y) v(xdut.x0.q)
  destroy all
  let n = n + 1
end
.endc
.end

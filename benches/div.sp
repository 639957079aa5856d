divider count for every N at the ring's top frequency
* the program changes every 3 N + 4 input cycles; the first edge after each change ends a mixed
* period, and the two periods after it must both hold exactly N input cycles

.param fin=1.5g
.param tin={1/fin}
.csparam tin={1/fin}
.csparam total=1520

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {2*tin} 40p 40p {tin/2-40p} {tin})

* program, one segment per N from 8 to 31
vn4 n4 0 pwl(0 {0*vdd} {328*tin} {0*vdd} {328*tin+40p} {1*vdd})
vn3 n3 0 pwl(0 {1*vdd} {328*tin} {1*vdd} {328*tin+40p} {0*vdd} {828*tin} {0*vdd}
+ {828*tin+40p} {1*vdd})
vn2 n2 0 pwl(0 {0*vdd} {150*tin} {0*vdd} {150*tin+40p} {1*vdd} {328*tin} {1*vdd}
+ {328*tin+40p} {0*vdd} {554*tin} {0*vdd} {554*tin+40p} {1*vdd} {828*tin} {1*vdd}
+ {828*tin+40p} {0*vdd} {1150*tin} {0*vdd} {1150*tin+40p} {1*vdd})
vn1 n1 0 pwl(0 {0*vdd} {79*tin} {0*vdd} {79*tin+40p} {1*vdd} {150*tin} {1*vdd}
+ {150*tin+40p} {0*vdd} {233*tin} {0*vdd} {233*tin+40p} {1*vdd} {328*tin} {1*vdd}
+ {328*tin+40p} {0*vdd} {435*tin} {0*vdd} {435*tin+40p} {1*vdd} {554*tin} {1*vdd}
+ {554*tin+40p} {0*vdd} {685*tin} {0*vdd} {685*tin+40p} {1*vdd} {828*tin} {1*vdd}
+ {828*tin+40p} {0*vdd} {983*tin} {0*vdd} {983*tin+40p} {1*vdd} {1150*tin} {1*vdd}
+ {1150*tin+40p} {0*vdd} {1329*tin} {0*vdd} {1329*tin+40p} {1*vdd})
vn0 n0 0 pwl(0 {0*vdd} {48*tin} {0*vdd} {48*tin+40p} {1*vdd} {79*tin} {1*vdd}
+ {79*tin+40p} {0*vdd} {113*tin} {0*vdd} {113*tin+40p} {1*vdd} {150*tin} {1*vdd}
+ {150*tin+40p} {0*vdd} {190*tin} {0*vdd} {190*tin+40p} {1*vdd} {233*tin} {1*vdd}
+ {233*tin+40p} {0*vdd} {279*tin} {0*vdd} {279*tin+40p} {1*vdd} {328*tin} {1*vdd}
+ {328*tin+40p} {0*vdd} {380*tin} {0*vdd} {380*tin+40p} {1*vdd} {435*tin} {1*vdd}
+ {435*tin+40p} {0*vdd} {493*tin} {0*vdd} {493*tin+40p} {1*vdd} {554*tin} {1*vdd}
+ {554*tin+40p} {0*vdd} {618*tin} {0*vdd} {618*tin+40p} {1*vdd} {685*tin} {1*vdd}
+ {685*tin+40p} {0*vdd} {755*tin} {0*vdd} {755*tin+40p} {1*vdd} {828*tin} {1*vdd}
+ {828*tin+40p} {0*vdd} {904*tin} {0*vdd} {904*tin+40p} {1*vdd} {983*tin} {1*vdd}
+ {983*tin+40p} {0*vdd} {1065*tin} {0*vdd} {1065*tin+40p} {1*vdd} {1150*tin} {1*vdd}
+ {1150*tin+40p} {0*vdd} {1238*tin} {0*vdd} {1238*tin+40p} {1*vdd} {1329*tin} {1*vdd}
+ {1329*tin+40p} {0*vdd} {1423*tin} {0*vdd} {1423*tin+40p} {1*vdd})

* ring output buffer
xb1 clk_mid clk_src vdd 0 sg13g2_inv_2
xb2 in clk_mid vdd 0 sg13g2_inv_4

.include $ROOT/spice/div.spice
xdut vdd_div 0 in n4 n3 n2 n1 n0 out div

* pfd fb input and wire
xpl fb_load out vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl fb_load out 0 0 sg13_lv_nmos w=1u l=0.13u
xcw out 0 cparasitic c=5f

.control
let half = @vsup[dc] / 2
let step = tin / 40
let stop = total * tin
tran $&step $&stop
let input_mhz = 1e-6 / tin
echo "input_mhz = $&input_mhz"

let errors = 0
let start = 0
let n = 8
while n le 31
  let td = start * tin
  let skip = n eq 8
  let first_edge = 1 + skip
  meas tran edge1 when v(out)=$&half rise=$&first_edge td=$&td > /dev/null
  let first_edge = first_edge + 1
  meas tran edge2 when v(out)=$&half rise=$&first_edge td=$&td > /dev/null
  let first_edge = first_edge + 1
  meas tran edge3 when v(out)=$&half rise=$&first_edge td=$&td > /dev/null
  let first = (edge2 - edge1) / tin
  let second = (edge3 - edge2) / tin
  let pick = abs(first - n) ge abs(second - n)
  let count = pick * first + (1 - pick) * second
  let worst = (abs(first - n) + abs(second - n) + abs(abs(first - n) - abs(second - n))) / 2
  let errors = errors + (worst gt 0.25)
  echo "n_$&n = $&count"
  let start = start + 3 * n + 4 + 20 * skip
  let n = n + 1
end
echo "count_errors = $&errors"
.endc
.end

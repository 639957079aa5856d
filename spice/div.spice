.subckt div vdd vss in n4 n3 n2 n1 n0 out
x0 vdd vss in n0 mod1b clk1 div23_tspc
x1 vdd vss clk1 n1 mod2 clk2 mod1 mod1b div23
x2 vdd vss clk2 n2 mod2_in clk3 mod2 mod2b div23
x3 vdd vss clk3 n3 vdd clk4 mod3 mod3b div23

* n4 low holds the third cell's mod input high, so the last cell drops out and N runs 8 to 15
xext mod2_in mod3b n4 vdd vss sg13g2_nand2_1

* fdiv is the second cell's mod output, high for two or three input cycles
xout out mod1 vdd vss sg13g2_buf_2
.ends

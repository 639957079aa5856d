loop filter transimpedance from the pump node to vctrl, for the loop model
.param hold=10meg
vsup vdd 0 {vdd}

* released filter, with the pump on cp enabled and idle
xbias vdd 0 vdd i_cp i_ring i_cs i_pcp i_amp reach3 reach2 reach1 reach0 bias
vreach3 reach3 0 0
vreach2 reach2 0 0
vreach1 reach1 0 0
vreach0 reach0 0 0
xcp vdd 0 0 0 vdd 0 vdd vdd vdd 0 vdd i_cp cp cp
xlf vdd 0 cp vctrl 0 0 lf

* ring control input: starving gate pair
xln vdd vctrl 0 0 sg13_lv_nmos w=1u l=1u
xlp 0 vctrl vdd vdd sg13_lv_pmos w=3u l=1u

* the released node is held at mid window through a large resistor for the operating point
vhold vh 0 {0.5 * vdd}
rhold vh cp {hold}
iac 0 cp dc 0 ac 1

.csparam rholdc = {hold}

.control
ac dec 10 1k 10meg
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata lf_ac.txt zr zi
echo lf_hold_ohm = $&rholdc
echo lf_fit_done = 1
.endc
.end

Tenvara loop on behavioural blocks, N = 16
.param fref=62.5meg ndiv=16 icp=58u kvco=320meg fcentre=1g vcentre=0.6 lag=1n

vsupply vdd 0 {vdd}

* reference
* the oscillator's fifth rising edge, which is fdiv's first, comes at 4.5 ns, and ref leads it by lag
aref 0 ref_d reference
.model reference d_osc(cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={360 * (0.5 - (4.5n - lag) * fref)} rise_delay=1p fall_delay=1p)

* phase detector
ahigh high pullup
aup high ref_d null reset up_d up_b flop
adown high fdiv_d null reset dn_d dn_b flop
areset [up_d dn_d] reset reset_gate
.model pullup d_pullup(load=0)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
* reset delay of 200 ps, gate and flop together
.model reset_gate d_and(rise_delay=190p fall_delay=10p)

* pump
aswitch [up_d dn_d] [up dn] switch_drive
.model switch_drive dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
bpump 0 vctrl i = {icp} * (v(up) - v(dn)) / {vdd}

* loop filter on the kit's passives
xr vctrl zero 0 rppd w=1u l=30.86u b=0 m=1
xc1a zero 0 cap_cmim w=70.65u l=70.65u
xc1b zero 0 cap_cmim w=70.65u l=70.65u
xc1c zero 0 cap_cmim w=70.65u l=70.65u
xc1d zero 0 cap_cmim w=70.65u l=70.65u
xc1e zero 0 cap_cmim w=70.65u l=70.65u
xc1f zero 0 cap_cmim w=70.65u l=70.65u
xc1g zero 0 cap_cmim w=70.65u l=70.65u
xc1h zero 0 cap_cmim w=70.65u l=70.65u
xc1i zero 0 cap_cmim w=70.65u l=70.65u
xc1j zero 0 cap_cmim w=70.65u l=70.65u
xc1k zero 0 cap_cmim w=70.65u l=70.65u
xc1l zero 0 cap_cmim w=70.65u l=70.65u
xc2 vctrl 0 cap_cmim w=44.67u l=44.67u

* oscillator and divider
* digital models schedule their edges at computed times. an adc_bridge would move every edge to the next
* time point and quantise the phase detector in steps of up to 20 ps.
avco vctrl clk_d oscillator
adivide clk_d fdiv_d divider
.model oscillator d_osc(cntl_array=[0 {vdd}] freq_array=[{fcentre - kvco * vcentre} {fcentre + kvco * (vdd - vcentre)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model divider d_fdiv(div_factor={ndiv} high_cycles={ndiv / 2} i_count={ndiv - 4} rise_delay=1p fall_delay=1p)

* filter devices alone, to print their values at the corner
vprobe_r probe_r 0 dc 0.1
xr_probe probe_r 0 0 rppd w=1u l=30.86u b=0 m=1
vprobe_c1 probe_c1 0 pwl(0 0 5u 0.5)
xc1_probe probe_c1 0 cap_cmim w=70.65u l=70.65u
vprobe_c2 probe_c2 0 pwl(0 0 5u 0.5)
xc2_probe probe_c2 0 cap_cmim w=44.67u l=44.67u

* observed clocks
aobserve [ref_d fdiv_d clk_d] [ref fdiv clk] clock_drive
.model clock_drive dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)

.ic v(vctrl)={vcentre} v(zero)={vcentre}

.control
tran 20p 5u
rusage time
let last = length(time) - 1
let filter_r_kohm = -0.1 / i(vprobe_r)[last] / 1k
let filter_c1_pf = -12 * i(vprobe_c1)[last] / 1e5 / 1p
let filter_c2_pf = -i(vprobe_c2)[last] / 1e5 / 1p
print filter_r_kohm filter_c1_pf filter_c2_pf
wrdata loop.txt v(ref) v(fdiv) v(clk)
let supply = v(vdd)[0]
shell PYTHONPATH=$ROOT python3 -m tenvara.measure lock loop.txt:1 loop.txt:2 loop.txt:3 --n 16 --vdd $&supply --without-duty
shell PYTHONPATH=$ROOT python3 -m tenvara.measure offsets loop.txt:1 loop.txt:2 --vdd $&supply --series offset.txt
shell PYTHONPATH=$ROOT python3 -m tenvara.measure period loop.txt:3 --vdd $&supply --cycles 1024
.endc
.end

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -1820 -280 0 0 0.4 0.4 {}
T {ladder and bias} -1060 -280 0 0 0.4 0.4 {}
T {wire loads} -1700 320 0 0 0.4 0.4 {}
T {estimated wire loads, 2 fF on the taps,
the bias line and clki} -1700 480 0 0 0.2 0.2 {}
T {first stage, light
load on ref_clk} -1820 -95 0 0 0.2 0.2 {}
T {first stage, light
load on ref_clk} -1820 65 0 0 0.2 0.2 {}
T {second stage, drives
both latches and 2 fF} -1300 -95 0 0 0.2 0.2 {}
T {second stage, drives
both latches and 2 fF} -1300 45 0 0 0.2 0.2 {}
T {59 kohm, with R3
about 10 uA} -1060 -135 0 0 0.2 0.2 {}
T {2 kohm, 20 mV
at 1.2 V} -1060 -15 0 0 0.2 0.2 {}
T {59 kohm, as R1} -1060 105 0 0 0.2 0.2 {}
T {75 kohm into the
diode sets 10 uA} -790 -115 0 0 0.2 0.2 {}
T {diode, twice the
width of a tail} -520 60 0 0 0.2 0.2 {}
T {hi comparator} -100 -440 0 0 0.4 0.4 {}
T {preamp} -100 -370 0 0 0.3 0.3 {}
T {strongarm latch} 1000 -370 0 0 0.3 0.3 {}
T {skewed buffers} 2200 -370 0 0 0.3 0.3 {}
T {sr latch} 2800 -370 0 0 0.3 0.3 {}
T {wire loads} -100 330 0 0 0.4 0.4 {}
T {estimated wire loads, 1 fF on each internal node} -100 480 0 0 0.2 0.2 {}
T {80 kohm load,
gain about 2.5} -150 -185 0 0 0.2 0.2 {}
T {80 kohm load,
gain about 2.5} 600 -185 0 0 0.2 0.2 {}
T {input pair, long for
matching, kick below
0.1 fC per clock} -60 115 0 0 0.2 0.2 {}
T {threshold pair, the
same as the input pair} 380 115 0 0 0.2 0.2 {}
T {5 uA tail, long for
output resistance} 210 160 0 0 0.2 0.2 {}
T {5 uA tail, the same
as MN14} 690 160 0 0 0.2 0.2 {}
T {latch pairs, min
length for speed} 1430 -270 0 0 0.2 0.2 {}
T {reset, min size} 1045 -165 0 0 0.2 0.2 {}
T {reset, min size} 915 -45 0 0 0.2 0.2 {}
T {reset, min size} 1870 -165 0 0 0.2 0.2 {}
T {reset, min size} 2030 -60 0 0 0.2 0.2 {}
T {latch input, offset
divided by the preamp} 1150 40 0 0 0.2 0.2 {}
T {latch input, offset
divided by the preamp} 1750 5 0 0 0.2 0.2 {}
T {tail switch, min length,
decides within 8 ns} 1590 150 0 0 0.2 0.2 {}
T {weak against MN21,
trips only near vss} 2390 -100 0 0 0.2 0.2 {}
T {strong against MP16,
trips only near vss} 2390 0 0 0 0.2 0.2 {}
T {weak against MN22,
trips only near vss} 2690 -100 0 0 0.2 0.2 {}
T {strong against MP17,
trips only near vss} 2690 0 0 0 0.2 0.2 {}
T {two in series, wider
than the pull-downs} 3010 -225 0 0 0.2 0.2 {}
T {two in series, wider
than the pull-downs} 3050 -110 0 0 0.2 0.2 {}
T {min size} 2935 70 0 0 0.2 0.2 {}
T {min size} 3095 70 0 0 0.2 0.2 {}
T {two in series, wider
than the pull-downs} 3410 -225 0 0 0.2 0.2 {}
T {two in series, wider
than the pull-downs} 3450 -110 0 0 0.2 0.2 {}
T {min size} 3335 70 0 0 0.2 0.2 {}
T {min size} 3495 70 0 0 0.2 0.2 {}
T {lo comparator} -100 660 0 0 0.4 0.4 {}
T {preamp} -100 730 0 0 0.3 0.3 {}
T {strongarm latch} 1000 730 0 0 0.3 0.3 {}
T {skewed buffers} 2200 730 0 0 0.3 0.3 {}
T {sr latch} 2800 730 0 0 0.3 0.3 {}
T {wire loads} -100 1430 0 0 0.4 0.4 {}
T {estimated wire loads, 1 fF on each internal node} -100 1580 0 0 0.2 0.2 {}
T {80 kohm load,
gain about 2.5} -150 915 0 0 0.2 0.2 {}
T {80 kohm load,
gain about 2.5} 600 915 0 0 0.2 0.2 {}
T {input pair, long for
matching, kick below
0.1 fC per clock} -60 1215 0 0 0.2 0.2 {}
T {threshold pair, the
same as the input pair} 380 1215 0 0 0.2 0.2 {}
T {5 uA tail, long for
output resistance} 210 1260 0 0 0.2 0.2 {}
T {5 uA tail, the same
as MN34} 690 1260 0 0 0.2 0.2 {}
T {latch pairs, min
length for speed} 1430 830 0 0 0.2 0.2 {}
T {reset, min size} 1045 935 0 0 0.2 0.2 {}
T {reset, min size} 915 1055 0 0 0.2 0.2 {}
T {reset, min size} 1870 935 0 0 0.2 0.2 {}
T {reset, min size} 2030 1040 0 0 0.2 0.2 {}
T {latch input, offset
divided by the preamp} 1150 1140 0 0 0.2 0.2 {}
T {latch input, offset
divided by the preamp} 1750 1105 0 0 0.2 0.2 {}
T {tail switch, min length,
decides within 8 ns} 1590 1250 0 0 0.2 0.2 {}
T {weak against MN41,
trips only near vss} 2390 1000 0 0 0.2 0.2 {}
T {strong against MP36,
trips only near vss} 2390 1100 0 0 0.2 0.2 {}
T {weak against MN42,
trips only near vss} 2690 1000 0 0 0.2 0.2 {}
T {strong against MP37,
trips only near vss} 2690 1100 0 0 0.2 0.2 {}
T {two in series, wider
than the pull-downs} 3010 875 0 0 0.2 0.2 {}
T {two in series, wider
than the pull-downs} 3050 990 0 0 0.2 0.2 {}
T {min size} 2935 1170 0 0 0.2 0.2 {}
T {min size} 3095 1170 0 0 0.2 0.2 {}
T {two in series, wider
than the pull-downs} 3410 875 0 0 0.2 0.2 {}
T {two in series, wider
than the pull-downs} 3450 990 0 0 0.2 0.2 {}
T {min size} 3335 1170 0 0 0.2 0.2 {}
T {min size} 3495 1170 0 0 0.2 0.2 {}
N -1700 -200 -1580 -200 {lab=vdd}
N -1580 -200 -1380 -200 {lab=vdd}
N -1380 -200 -900 -200 {lab=vdd}
N -900 -200 -600 -200 {lab=vdd}
N -1700 200 -1580 200 {lab=vss}
N -1580 200 -1380 200 {lab=vss}
N -1380 200 -900 200 {lab=vss}
N -900 200 -600 200 {lab=vss}
N -1800 0 -1660 0 {lab=clk}
N -1660 -50 -1660 0 {lab=clk}
N -1660 0 -1660 50 {lab=clk}
N -1660 -50 -1620 -50 {lab=clk}
N -1660 50 -1620 50 {lab=clk}
N -1580 -200 -1580 -80 {lab=vdd}
N -1580 -50 -1580 -80 {lab=vdd}
N -1580 50 -1580 80 {lab=vss}
N -1580 80 -1580 200 {lab=vss}
N -1580 -20 -1580 0 {lab=clkb}
N -1580 0 -1580 20 {lab=clkb}
N -1580 0 -1500 0 {lab=clkb}
N -1500 0 -1460 0 {lab=clkb}
N -1460 -50 -1460 0 {lab=clkb}
N -1460 0 -1460 50 {lab=clkb}
N -1460 -50 -1420 -50 {lab=clkb}
N -1460 50 -1420 50 {lab=clkb}
N -1380 -200 -1380 -80 {lab=vdd}
N -1380 -50 -1380 -80 {lab=vdd}
N -1380 50 -1380 80 {lab=vss}
N -1380 80 -1380 200 {lab=vss}
N -1380 -20 -1380 0 {lab=clki}
N -1380 0 -1380 20 {lab=clki}
N -1380 0 -1300 0 {lab=clki}
N -900 -200 -900 -150 {lab=vdd}
N -900 -90 -900 -60 {lab=tap_hi}
N -900 -60 -900 -30 {lab=tap_hi}
N -900 -60 -800 -60 {lab=tap_hi}
N -900 30 -900 60 {lab=tap_lo}
N -900 60 -900 90 {lab=tap_lo}
N -900 60 -800 60 {lab=tap_lo}
N -900 150 -900 200 {lab=vss}
N -600 -200 -600 -130 {lab=vdd}
N -600 -70 -600 0 {lab=bias}
N -600 0 -600 50 {lab=bias}
N -640 80 -660 80 {lab=bias}
N -660 0 -660 80 {lab=bias}
N -660 0 -600 0 {lab=bias}
N -600 0 -480 0 {lab=bias}
N -600 80 -600 110 {lab=vss}
N -600 110 -600 200 {lab=vss}
N -1700 450 -1600 450 {lab=vss}
N -1600 450 -1440 450 {lab=vss}
N -1440 450 -1280 450 {lab=vss}
N -1280 450 -1120 450 {lab=vss}
N -100 -300 20 -300 {lab=vdd}
N 20 -300 740 -300 {lab=vdd}
N 740 -300 1040 -300 {lab=vdd}
N 1040 -300 1180 -300 {lab=vdd}
N 1180 -300 1380 -300 {lab=vdd}
N 1380 -300 1620 -300 {lab=vdd}
N 1620 -300 1820 -300 {lab=vdd}
N 1820 -300 1980 -300 {lab=vdd}
N 1980 -300 2320 -300 {lab=vdd}
N 2320 -300 2620 -300 {lab=vdd}
N 2620 -300 2920 -300 {lab=vdd}
N 2920 -300 3320 -300 {lab=vdd}
N -100 300 140 300 {lab=vss}
N 140 300 620 300 {lab=vss}
N 620 300 1500 300 {lab=vss}
N 1500 300 2320 300 {lab=vss}
N 2320 300 2620 300 {lab=vss}
N 2620 300 2920 300 {lab=vss}
N 2920 300 3080 300 {lab=vss}
N 3080 300 3320 300 {lab=vss}
N 3320 300 3480 300 {lab=vss}
N 20 -300 20 -200 {lab=vdd}
N 20 -140 20 -40 {lab=oa_h}
N 20 -40 500 -40 {lab=oa_h}
N 20 -40 20 10 {lab=oa_h}
N 500 -40 500 10 {lab=oa_h}
N 740 -300 740 -200 {lab=vdd}
N 740 -140 740 -100 {lab=ob_h}
N 260 -100 740 -100 {lab=ob_h}
N 260 -100 260 10 {lab=ob_h}
N 740 -100 740 10 {lab=ob_h}
N 20 40 100 40 {lab=vss}
N 260 40 340 40 {lab=vss}
N 500 40 580 40 {lab=vss}
N 740 40 820 40 {lab=vss}
N 20 70 20 100 {lab=ta_h}
N 260 70 260 100 {lab=ta_h}
N 20 100 140 100 {lab=ta_h}
N 140 100 260 100 {lab=ta_h}
N 140 100 140 140 {lab=ta_h}
N 140 170 140 200 {lab=vss}
N 140 200 140 300 {lab=vss}
N 500 70 500 100 {lab=tb_h}
N 740 70 740 100 {lab=tb_h}
N 500 100 620 100 {lab=tb_h}
N 620 100 740 100 {lab=tb_h}
N 620 100 620 140 {lab=tb_h}
N 620 170 620 200 {lab=vss}
N 620 200 620 300 {lab=vss}
N 1040 -300 1040 -110 {lab=vdd}
N 1040 -80 1040 -110 {lab=vdd}
N 1040 -50 1040 -30 {lab=p_h}
N 1040 -30 1380 -30 {lab=p_h}
N 1180 -300 1180 -210 {lab=vdd}
N 1180 -180 1180 -210 {lab=vdd}
N 1180 -150 1180 -130 {lab=x_h}
N 1180 -130 1380 -130 {lab=x_h}
N 1380 -300 1380 -210 {lab=vdd}
N 1380 -180 1380 -210 {lab=vdd}
N 1380 -150 1380 -130 {lab=x_h}
N 1380 -130 1380 -110 {lab=x_h}
N 1380 -80 1300 -80 {lab=vss}
N 1380 -50 1380 -30 {lab=p_h}
N 1380 -30 1380 -10 {lab=p_h}
N 1380 20 1460 20 {lab=vss}
N 1380 50 1380 90 {lab=tail_h}
N 1380 90 1500 90 {lab=tail_h}
N 1500 90 1620 90 {lab=tail_h}
N 1620 50 1620 90 {lab=tail_h}
N 1500 90 1500 130 {lab=tail_h}
N 1500 160 1500 190 {lab=vss}
N 1500 190 1500 300 {lab=vss}
N 1620 -300 1620 -210 {lab=vdd}
N 1620 -180 1620 -210 {lab=vdd}
N 1620 -150 1620 -130 {lab=y_h}
N 1620 -130 1620 -110 {lab=y_h}
N 1620 -80 1700 -80 {lab=vss}
N 1620 -50 1620 -30 {lab=q_h}
N 1620 -30 1620 -10 {lab=q_h}
N 1620 20 1700 20 {lab=vss}
N 1820 -300 1820 -210 {lab=vdd}
N 1820 -180 1820 -210 {lab=vdd}
N 1820 -150 1820 -130 {lab=y_h}
N 1620 -130 1820 -130 {lab=y_h}
N 1980 -300 1980 -110 {lab=vdd}
N 1980 -80 1980 -110 {lab=vdd}
N 1980 -50 1980 -30 {lab=q_h}
N 1620 -30 1980 -30 {lab=q_h}
N 1380 -130 1460 -130 {lab=x_h}
N 1460 -130 1580 -180 {lab=x_h}
N 1460 -130 1580 -80 {lab=x_h}
N 1620 -130 1540 -130 {lab=y_h}
N 1540 -130 1420 -180 {lab=y_h}
N 1540 -130 1420 -80 {lab=y_h}
N 2320 -300 2320 -110 {lab=vdd}
N 2320 -80 2320 -110 {lab=vdd}
N 2320 -50 2320 -30 {lab=set_h}
N 2320 -30 2320 -10 {lab=set_h}
N 2320 20 2320 50 {lab=vss}
N 2320 50 2320 300 {lab=vss}
N 2240 -80 2280 -80 {lab=x_h}
N 2240 20 2280 20 {lab=x_h}
N 2240 -80 2240 -30 {lab=x_h}
N 2240 -30 2240 20 {lab=x_h}
N 2200 -30 2240 -30 {lab=x_h}
N 2620 -300 2620 -110 {lab=vdd}
N 2620 -80 2620 -110 {lab=vdd}
N 2620 -50 2620 -30 {lab=clr_h}
N 2620 -30 2620 -10 {lab=clr_h}
N 2620 20 2620 50 {lab=vss}
N 2620 50 2620 300 {lab=vss}
N 2540 -80 2580 -80 {lab=y_h}
N 2540 20 2580 20 {lab=y_h}
N 2540 -80 2540 -30 {lab=y_h}
N 2540 -30 2540 20 {lab=y_h}
N 2500 -30 2540 -30 {lab=y_h}
N 2920 -300 2920 -230 {lab=vdd}
N 2920 -200 2920 -230 {lab=vdd}
N 2920 -170 2920 -150 {lab=hi_b_pu}
N 2920 -150 2920 -130 {lab=hi_b_pu}
N 2920 -100 3000 -100 {lab=vdd}
N 2920 -70 2920 -30 {lab=hi_b}
N 2920 -30 2920 -10 {lab=hi_b}
N 2920 -30 3080 -30 {lab=hi_b}
N 3080 -30 3080 -10 {lab=hi_b}
N 2920 20 2920 50 {lab=vss}
N 2920 50 2920 300 {lab=vss}
N 3080 20 3080 50 {lab=vss}
N 3080 50 3080 300 {lab=vss}
N 2820 -200 2880 -200 {lab=set_h}
N 2820 20 2880 20 {lab=set_h}
N 2820 -200 2820 -50 {lab=set_h}
N 2820 -50 2820 20 {lab=set_h}
N 2780 -50 2820 -50 {lab=set_h}
N 3320 -300 3320 -230 {lab=vdd}
N 3320 -200 3320 -230 {lab=vdd}
N 3320 -170 3320 -150 {lab=hi_pu}
N 3320 -150 3320 -130 {lab=hi_pu}
N 3320 -100 3400 -100 {lab=vdd}
N 3320 -70 3320 -30 {lab=hi}
N 3320 -30 3320 -10 {lab=hi}
N 3320 -30 3480 -30 {lab=hi}
N 3480 -30 3480 -10 {lab=hi}
N 3480 -30 3600 -30 {lab=hi}
N 3320 20 3320 50 {lab=vss}
N 3320 50 3320 300 {lab=vss}
N 3480 20 3480 50 {lab=vss}
N 3480 50 3480 300 {lab=vss}
N 3220 -200 3280 -200 {lab=clr_h}
N 3220 20 3280 20 {lab=clr_h}
N 3220 -200 3220 -50 {lab=clr_h}
N 3220 -50 3220 20 {lab=clr_h}
N 3180 -50 3220 -50 {lab=clr_h}
N -100 450 0 450 {lab=vss}
N 0 450 160 450 {lab=vss}
N 160 450 320 450 {lab=vss}
N 320 450 480 450 {lab=vss}
N 480 450 640 450 {lab=vss}
N 640 450 800 450 {lab=vss}
N 800 450 960 450 {lab=vss}
N 960 450 1120 450 {lab=vss}
N 1120 450 1280 450 {lab=vss}
N 1280 450 1440 450 {lab=vss}
N -100 800 20 800 {lab=vdd}
N 20 800 740 800 {lab=vdd}
N 740 800 1040 800 {lab=vdd}
N 1040 800 1180 800 {lab=vdd}
N 1180 800 1380 800 {lab=vdd}
N 1380 800 1620 800 {lab=vdd}
N 1620 800 1820 800 {lab=vdd}
N 1820 800 1980 800 {lab=vdd}
N 1980 800 2320 800 {lab=vdd}
N 2320 800 2620 800 {lab=vdd}
N 2620 800 2920 800 {lab=vdd}
N 2920 800 3320 800 {lab=vdd}
N -100 1400 140 1400 {lab=vss}
N 140 1400 620 1400 {lab=vss}
N 620 1400 1500 1400 {lab=vss}
N 1500 1400 2320 1400 {lab=vss}
N 2320 1400 2620 1400 {lab=vss}
N 2620 1400 2920 1400 {lab=vss}
N 2920 1400 3080 1400 {lab=vss}
N 3080 1400 3320 1400 {lab=vss}
N 3320 1400 3480 1400 {lab=vss}
N 20 800 20 900 {lab=vdd}
N 20 960 20 1060 {lab=oa_l}
N 20 1060 500 1060 {lab=oa_l}
N 20 1060 20 1110 {lab=oa_l}
N 500 1060 500 1110 {lab=oa_l}
N 740 800 740 900 {lab=vdd}
N 740 960 740 1000 {lab=ob_l}
N 260 1000 740 1000 {lab=ob_l}
N 260 1000 260 1110 {lab=ob_l}
N 740 1000 740 1110 {lab=ob_l}
N 20 1140 100 1140 {lab=vss}
N 260 1140 340 1140 {lab=vss}
N 500 1140 580 1140 {lab=vss}
N 740 1140 820 1140 {lab=vss}
N 20 1170 20 1200 {lab=ta_l}
N 260 1170 260 1200 {lab=ta_l}
N 20 1200 140 1200 {lab=ta_l}
N 140 1200 260 1200 {lab=ta_l}
N 140 1200 140 1240 {lab=ta_l}
N 140 1270 140 1300 {lab=vss}
N 140 1300 140 1400 {lab=vss}
N 500 1170 500 1200 {lab=tb_l}
N 740 1170 740 1200 {lab=tb_l}
N 500 1200 620 1200 {lab=tb_l}
N 620 1200 740 1200 {lab=tb_l}
N 620 1200 620 1240 {lab=tb_l}
N 620 1270 620 1300 {lab=vss}
N 620 1300 620 1400 {lab=vss}
N 1040 800 1040 990 {lab=vdd}
N 1040 1020 1040 990 {lab=vdd}
N 1040 1050 1040 1070 {lab=p_l}
N 1040 1070 1380 1070 {lab=p_l}
N 1180 800 1180 890 {lab=vdd}
N 1180 920 1180 890 {lab=vdd}
N 1180 950 1180 970 {lab=x_l}
N 1180 970 1380 970 {lab=x_l}
N 1380 800 1380 890 {lab=vdd}
N 1380 920 1380 890 {lab=vdd}
N 1380 950 1380 970 {lab=x_l}
N 1380 970 1380 990 {lab=x_l}
N 1380 1020 1300 1020 {lab=vss}
N 1380 1050 1380 1070 {lab=p_l}
N 1380 1070 1380 1090 {lab=p_l}
N 1380 1120 1460 1120 {lab=vss}
N 1380 1150 1380 1190 {lab=tail_l}
N 1380 1190 1500 1190 {lab=tail_l}
N 1500 1190 1620 1190 {lab=tail_l}
N 1620 1150 1620 1190 {lab=tail_l}
N 1500 1190 1500 1230 {lab=tail_l}
N 1500 1260 1500 1290 {lab=vss}
N 1500 1290 1500 1400 {lab=vss}
N 1620 800 1620 890 {lab=vdd}
N 1620 920 1620 890 {lab=vdd}
N 1620 950 1620 970 {lab=y_l}
N 1620 970 1620 990 {lab=y_l}
N 1620 1020 1700 1020 {lab=vss}
N 1620 1050 1620 1070 {lab=q_l}
N 1620 1070 1620 1090 {lab=q_l}
N 1620 1120 1700 1120 {lab=vss}
N 1820 800 1820 890 {lab=vdd}
N 1820 920 1820 890 {lab=vdd}
N 1820 950 1820 970 {lab=y_l}
N 1620 970 1820 970 {lab=y_l}
N 1980 800 1980 990 {lab=vdd}
N 1980 1020 1980 990 {lab=vdd}
N 1980 1050 1980 1070 {lab=q_l}
N 1620 1070 1980 1070 {lab=q_l}
N 1380 970 1460 970 {lab=x_l}
N 1460 970 1580 920 {lab=x_l}
N 1460 970 1580 1020 {lab=x_l}
N 1620 970 1540 970 {lab=y_l}
N 1540 970 1420 920 {lab=y_l}
N 1540 970 1420 1020 {lab=y_l}
N 2320 800 2320 990 {lab=vdd}
N 2320 1020 2320 990 {lab=vdd}
N 2320 1050 2320 1070 {lab=set_l}
N 2320 1070 2320 1090 {lab=set_l}
N 2320 1120 2320 1150 {lab=vss}
N 2320 1150 2320 1400 {lab=vss}
N 2240 1020 2280 1020 {lab=x_l}
N 2240 1120 2280 1120 {lab=x_l}
N 2240 1020 2240 1070 {lab=x_l}
N 2240 1070 2240 1120 {lab=x_l}
N 2200 1070 2240 1070 {lab=x_l}
N 2620 800 2620 990 {lab=vdd}
N 2620 1020 2620 990 {lab=vdd}
N 2620 1050 2620 1070 {lab=clr_l}
N 2620 1070 2620 1090 {lab=clr_l}
N 2620 1120 2620 1150 {lab=vss}
N 2620 1150 2620 1400 {lab=vss}
N 2540 1020 2580 1020 {lab=y_l}
N 2540 1120 2580 1120 {lab=y_l}
N 2540 1020 2540 1070 {lab=y_l}
N 2540 1070 2540 1120 {lab=y_l}
N 2500 1070 2540 1070 {lab=y_l}
N 2920 800 2920 870 {lab=vdd}
N 2920 900 2920 870 {lab=vdd}
N 2920 930 2920 950 {lab=lo_b_pu}
N 2920 950 2920 970 {lab=lo_b_pu}
N 2920 1000 3000 1000 {lab=vdd}
N 2920 1030 2920 1070 {lab=lo_b}
N 2920 1070 2920 1090 {lab=lo_b}
N 2920 1070 3080 1070 {lab=lo_b}
N 3080 1070 3080 1090 {lab=lo_b}
N 2920 1120 2920 1150 {lab=vss}
N 2920 1150 2920 1400 {lab=vss}
N 3080 1120 3080 1150 {lab=vss}
N 3080 1150 3080 1400 {lab=vss}
N 2820 900 2880 900 {lab=set_l}
N 2820 1120 2880 1120 {lab=set_l}
N 2820 900 2820 1050 {lab=set_l}
N 2820 1050 2820 1120 {lab=set_l}
N 2780 1050 2820 1050 {lab=set_l}
N 3320 800 3320 870 {lab=vdd}
N 3320 900 3320 870 {lab=vdd}
N 3320 930 3320 950 {lab=lo_pu}
N 3320 950 3320 970 {lab=lo_pu}
N 3320 1000 3400 1000 {lab=vdd}
N 3320 1030 3320 1070 {lab=lo}
N 3320 1070 3320 1090 {lab=lo}
N 3320 1070 3480 1070 {lab=lo}
N 3480 1070 3480 1090 {lab=lo}
N 3480 1070 3600 1070 {lab=lo}
N 3320 1120 3320 1150 {lab=vss}
N 3320 1150 3320 1400 {lab=vss}
N 3480 1120 3480 1150 {lab=vss}
N 3480 1150 3480 1400 {lab=vss}
N 3220 900 3280 900 {lab=clr_l}
N 3220 1120 3280 1120 {lab=clr_l}
N 3220 900 3220 1050 {lab=clr_l}
N 3220 1050 3220 1120 {lab=clr_l}
N 3180 1050 3220 1050 {lab=clr_l}
N -100 1550 0 1550 {lab=vss}
N 0 1550 160 1550 {lab=vss}
N 160 1550 320 1550 {lab=vss}
N 320 1550 480 1550 {lab=vss}
N 480 1550 640 1550 {lab=vss}
N 640 1550 800 1550 {lab=vss}
N 800 1550 960 1550 {lab=vss}
N 960 1550 1120 1550 {lab=vss}
N 1120 1550 1280 1550 {lab=vss}
N 1280 1550 1440 1550 {lab=vss}
C {iopin.sym} -1800 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1800 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -1800 0 0 0 {name=p3 lab=clk}
C {ipin.sym} -1800 -380 0 0 {name=p4 lab=v1}
C {ipin.sym} -1800 -350 0 0 {name=p5 lab=v2}
C {opin.sym} 3600 -30 0 0 {name=p6 lab=hi}
C {opin.sym} 3600 1070 0 0 {name=p7 lab=lo}
C {lab_pin.sym} -1700 -200 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1700 200 0 0 {name=l2 lab=vss}
C {lab_wire.sym} -1500 0 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} -1300 0 0 1 {name=l4 lab=clki}
C {lab_pin.sym} -800 -60 0 1 {name=l5 lab=tap_hi}
C {lab_pin.sym} -800 60 0 1 {name=l6 lab=tap_lo}
C {lab_pin.sym} -480 0 0 1 {name=l7 lab=bias}
C {lab_pin.sym} -1700 450 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -1600 390 0 0 {name=l9 lab=tap_hi}
C {lab_pin.sym} -1440 390 0 0 {name=l10 lab=tap_lo}
C {lab_pin.sym} -1280 390 0 0 {name=l11 lab=bias}
C {lab_pin.sym} -1120 390 0 0 {name=l12 lab=clki}
C {lab_pin.sym} -100 -300 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -100 300 0 0 {name=l14 lab=vss}
C {lab_wire.sym} 500 -40 0 0 {name=l15 lab=oa_h}
C {lab_wire.sym} 740 -100 0 0 {name=l16 lab=ob_h}
C {lab_wire.sym} 140 100 0 0 {name=l17 lab=ta_h}
C {lab_wire.sym} 620 100 0 0 {name=l18 lab=tb_h}
C {lab_pin.sym} -20 40 0 0 {name=l19 lab=v1}
C {lab_pin.sym} 220 40 0 0 {name=l20 lab=v2}
C {lab_pin.sym} 460 40 0 0 {name=l21 lab=tap_lo}
C {lab_pin.sym} 700 40 0 0 {name=l22 lab=tap_hi}
C {lab_pin.sym} 100 170 0 0 {name=l23 lab=bias}
C {lab_pin.sym} 580 170 0 0 {name=l24 lab=bias}
C {lab_pin.sym} 100 40 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 340 40 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 580 40 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 40 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1000 -80 0 0 {name=l29 lab=clki}
C {lab_pin.sym} 1140 -180 0 0 {name=l30 lab=clki}
C {lab_pin.sym} 1860 -180 0 1 {name=l31 lab=clki}
C {lab_pin.sym} 2020 -80 0 1 {name=l32 lab=clki}
C {lab_pin.sym} 1460 160 0 0 {name=l33 lab=clki}
C {lab_pin.sym} 1340 20 0 0 {name=l34 lab=ob_h}
C {lab_pin.sym} 1580 20 0 0 {name=l35 lab=oa_h}
C {lab_pin.sym} 1300 -80 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1460 20 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 -80 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1700 20 0 1 {name=l39 lab=vss}
C {lab_wire.sym} 1380 -130 0 0 {name=l40 lab=x_h}
C {lab_wire.sym} 1620 -130 0 0 {name=l41 lab=y_h}
C {lab_wire.sym} 1380 -30 0 0 {name=l42 lab=p_h}
C {lab_wire.sym} 1620 -30 0 0 {name=l43 lab=q_h}
C {lab_wire.sym} 1500 90 0 0 {name=l44 lab=tail_h}
C {lab_pin.sym} 2200 -30 0 0 {name=l45 lab=x_h}
C {lab_pin.sym} 2500 -30 0 0 {name=l46 lab=y_h}
C {lab_wire.sym} 2320 -30 0 0 {name=l47 lab=set_h}
C {lab_wire.sym} 2620 -30 0 0 {name=l48 lab=clr_h}
C {lab_pin.sym} 2780 -50 0 0 {name=l49 lab=set_h}
C {lab_pin.sym} 2880 -100 0 0 {name=l50 lab=hi}
C {lab_pin.sym} 3040 20 0 0 {name=l51 lab=hi}
C {lab_pin.sym} 3000 -100 0 1 {name=l52 lab=vdd}
C {lab_wire.sym} 2920 -150 0 0 {name=l53 lab=hi_b_pu}
C {lab_wire.sym} 2920 -30 0 0 {name=l54 lab=hi_b}
C {lab_pin.sym} 3180 -50 0 0 {name=l55 lab=clr_h}
C {lab_pin.sym} 3280 -100 0 0 {name=l56 lab=hi_b}
C {lab_pin.sym} 3440 20 0 0 {name=l57 lab=hi_b}
C {lab_pin.sym} 3400 -100 0 1 {name=l58 lab=vdd}
C {lab_wire.sym} 3320 -150 0 0 {name=l59 lab=hi_pu}
C {lab_pin.sym} -100 450 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 0 390 0 0 {name=l61 lab=oa_h}
C {lab_pin.sym} 160 390 0 0 {name=l62 lab=ob_h}
C {lab_pin.sym} 320 390 0 0 {name=l63 lab=ta_h}
C {lab_pin.sym} 480 390 0 0 {name=l64 lab=tb_h}
C {lab_pin.sym} 640 390 0 0 {name=l65 lab=tail_h}
C {lab_pin.sym} 800 390 0 0 {name=l66 lab=p_h}
C {lab_pin.sym} 960 390 0 0 {name=l67 lab=q_h}
C {lab_pin.sym} 1120 390 0 0 {name=l68 lab=x_h}
C {lab_pin.sym} 1280 390 0 0 {name=l69 lab=y_h}
C {lab_pin.sym} 1440 390 0 0 {name=l70 lab=hi_b}
C {lab_pin.sym} -100 800 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} -100 1400 0 0 {name=l72 lab=vss}
C {lab_wire.sym} 500 1060 0 0 {name=l73 lab=oa_l}
C {lab_wire.sym} 740 1000 0 0 {name=l74 lab=ob_l}
C {lab_wire.sym} 140 1200 0 0 {name=l75 lab=ta_l}
C {lab_wire.sym} 620 1200 0 0 {name=l76 lab=tb_l}
C {lab_pin.sym} -20 1140 0 0 {name=l77 lab=v2}
C {lab_pin.sym} 220 1140 0 0 {name=l78 lab=v1}
C {lab_pin.sym} 460 1140 0 0 {name=l79 lab=tap_lo}
C {lab_pin.sym} 700 1140 0 0 {name=l80 lab=tap_hi}
C {lab_pin.sym} 100 1270 0 0 {name=l81 lab=bias}
C {lab_pin.sym} 580 1270 0 0 {name=l82 lab=bias}
C {lab_pin.sym} 100 1140 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 340 1140 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 580 1140 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 820 1140 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1000 1020 0 0 {name=l87 lab=clki}
C {lab_pin.sym} 1140 920 0 0 {name=l88 lab=clki}
C {lab_pin.sym} 1860 920 0 1 {name=l89 lab=clki}
C {lab_pin.sym} 2020 1020 0 1 {name=l90 lab=clki}
C {lab_pin.sym} 1460 1260 0 0 {name=l91 lab=clki}
C {lab_pin.sym} 1340 1120 0 0 {name=l92 lab=ob_l}
C {lab_pin.sym} 1580 1120 0 0 {name=l93 lab=oa_l}
C {lab_pin.sym} 1300 1020 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1460 1120 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1700 1020 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1700 1120 0 1 {name=l97 lab=vss}
C {lab_wire.sym} 1380 970 0 0 {name=l98 lab=x_l}
C {lab_wire.sym} 1620 970 0 0 {name=l99 lab=y_l}
C {lab_wire.sym} 1380 1070 0 0 {name=l100 lab=p_l}
C {lab_wire.sym} 1620 1070 0 0 {name=l101 lab=q_l}
C {lab_wire.sym} 1500 1190 0 0 {name=l102 lab=tail_l}
C {lab_pin.sym} 2200 1070 0 0 {name=l103 lab=x_l}
C {lab_pin.sym} 2500 1070 0 0 {name=l104 lab=y_l}
C {lab_wire.sym} 2320 1070 0 0 {name=l105 lab=set_l}
C {lab_wire.sym} 2620 1070 0 0 {name=l106 lab=clr_l}
C {lab_pin.sym} 2780 1050 0 0 {name=l107 lab=set_l}
C {lab_pin.sym} 2880 1000 0 0 {name=l108 lab=lo}
C {lab_pin.sym} 3040 1120 0 0 {name=l109 lab=lo}
C {lab_pin.sym} 3000 1000 0 1 {name=l110 lab=vdd}
C {lab_wire.sym} 2920 950 0 0 {name=l111 lab=lo_b_pu}
C {lab_wire.sym} 2920 1070 0 0 {name=l112 lab=lo_b}
C {lab_pin.sym} 3180 1050 0 0 {name=l113 lab=clr_l}
C {lab_pin.sym} 3280 1000 0 0 {name=l114 lab=lo_b}
C {lab_pin.sym} 3440 1120 0 0 {name=l115 lab=lo_b}
C {lab_pin.sym} 3400 1000 0 1 {name=l116 lab=vdd}
C {lab_wire.sym} 3320 950 0 0 {name=l117 lab=lo_pu}
C {lab_pin.sym} -100 1550 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 0 1490 0 0 {name=l119 lab=oa_l}
C {lab_pin.sym} 160 1490 0 0 {name=l120 lab=ob_l}
C {lab_pin.sym} 320 1490 0 0 {name=l121 lab=ta_l}
C {lab_pin.sym} 480 1490 0 0 {name=l122 lab=tb_l}
C {lab_pin.sym} 640 1490 0 0 {name=l123 lab=tail_l}
C {lab_pin.sym} 800 1490 0 0 {name=l124 lab=p_l}
C {lab_pin.sym} 960 1490 0 0 {name=l125 lab=q_l}
C {lab_pin.sym} 1120 1490 0 0 {name=l126 lab=x_l}
C {lab_pin.sym} 1280 1490 0 0 {name=l127 lab=y_l}
C {lab_pin.sym} 1440 1490 0 0 {name=l128 lab=lo_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -50 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 50 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -50 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 50 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -900 -120 0 0 {name=R1 w=0.5u l=114.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -900 0 0 0 {name=R2 w=0.5u l=3.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -900 120 0 0 {name=R3 w=0.5u l=114.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -100 0 0 {name=R4 w=0.5u l=146u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 80 0 0 {name=MN3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1600 420 0 0 {name=C59 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1440 420 0 0 {name=C63 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1280 420 0 0 {name=C67 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1120 420 0 0 {name=C71 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -170 0 0 {name=R10 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 -170 0 0 {name=R11 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=MN11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 0 {name=MN12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 40 0 0 {name=MN13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 170 0 0 {name=MN14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 170 0 0 {name=MN15 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -80 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -180 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 1 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -80 0 1 {name=MN19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 20 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 160 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=MN20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 20 0 0 {name=MN18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -180 0 1 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -80 0 1 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -80 0 0 {name=MP16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 20 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -80 0 0 {name=MP17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 20 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=MP20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 20 0 0 {name=MN25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 20 0 0 {name=MN26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=MP18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -100 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 20 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 20 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 420 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 160 420 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 420 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 420 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 420 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 420 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 420 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1120 420 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1280 420 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 420 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 930 0 0 {name=R30 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 930 0 0 {name=R31 w=0.5u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MN30 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1140 0 0 {name=MN31 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1140 0 0 {name=MN32 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1140 0 0 {name=MN33 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1270 0 0 {name=MN34 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1270 0 0 {name=MN35 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1020 0 0 {name=MP32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 920 0 0 {name=MP34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 920 0 1 {name=MP30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1020 0 1 {name=MN39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1120 0 0 {name=MN37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1260 0 0 {name=MN36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 920 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1020 0 0 {name=MN40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=MN38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 920 0 1 {name=MP35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1020 0 1 {name=MP33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1020 0 0 {name=MP36 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1120 0 0 {name=MN41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1020 0 0 {name=MP37 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=MN42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=MP40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1000 0 0 {name=MP41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1120 0 0 {name=MN45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 1120 0 0 {name=MN46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 900 0 0 {name=MP38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1000 0 0 {name=MP39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1120 0 0 {name=MN43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 1120 0 0 {name=MN44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1520 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 160 1520 0 0 {name=C31 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 1520 0 0 {name=C32 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1520 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 1520 0 0 {name=C34 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 1520 0 0 {name=C35 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 1520 0 0 {name=C36 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1120 1520 0 0 {name=C37 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1280 1520 0 0 {name=C38 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 1520 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}

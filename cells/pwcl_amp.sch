v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain stage} 400 -520 0 0 0.3 0.3 {}
T {vref} 860 -520 0 0 0.3 0.3 {}
T {precharge and integrator} 1080 -520 0 0 0.3 0.3 {}
T {split} 1860 -520 0 0 0.3 0.3 {}
T {pull-up reference} 2300 -520 0 0 0.3 0.3 {}
T {pull-down reference} 2580 -520 0 0 0.3 0.3 {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 400 -130 0 0 {name=p3 lab=inp}
C {ipin.sym} 740 -130 0 1 {name=p4 lab=inn}
C {ipin.sym} 60 -240 0 0 {name=p5 lab=en}
C {ipin.sym} 60 -200 0 0 {name=p6 lab=enb}
C {ipin.sym} 1040 -120 0 0 {name=p7 lab=pre}
C {ipin.sym} 1400 -120 0 1 {name=p8 lab=preb}
C {ipin.sym} 60 160 0 0 {name=p9 lab=ib_amp}
C {ipin.sym} 1820 160 0 0 {name=p10 lab=ib_cs}
C {opin.sym} 1820 -60 0 1 {name=p11 lab=vgp}
C {opin.sym} 3140 -140 0 0 {name=p12 lab=vgn}
N 0 -400 3140 -400 {lab=vdd}
N 0 400 3140 400 {lab=vss}

N 60 160 120 160 {lab=ib_amp}
N 120 160 120 240 {lab=ib_amp}
N 80 300 60 300 {lab=ib_amp}
N 60 300 60 240 {lab=ib_amp}
N 60 240 120 240 {lab=ib_amp}
N 120 240 120 270 {lab=ib_amp}
N 120 330 120 400 {lab=vss}
N 120 240 300 240 {lab=ib_amp}
N 300 240 300 270 {lab=ib_amp}
N 300 330 300 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M1 l=4u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 300 0 1 {name=l1 lab=vss}
T {ib_amp diode,
ten fingers of 1 uA} 20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 300 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 300 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 300 300 0 1 {name=l3 lab=vss}
T {shorts the diode
while disabled} 220 440 0 0 0.2 0.2 {}

N 480 -400 480 -330 {lab=vdd}
N 640 -400 640 -330 {lab=vdd}
N 520 -300 600 -300 {lab=d1}
N 560 -300 560 -240 {lab=d1}
N 400 -240 480 -240 {lab=d1}
N 480 -240 560 -240 {lab=d1}
N 480 -270 480 -160 {lab=d1}
N 400 -240 400 -230 {lab=d1}
N 640 -270 640 -160 {lab=vc}
N 400 -130 440 -130 {lab=inp}
N 680 -130 740 -130 {lab=inn}
N 480 -100 480 60 {lab=s1}
N 400 -40 480 -40 {lab=s1}
N 480 -40 560 -40 {lab=s1}
N 400 -40 400 -10 {lab=s1}
N 640 -100 640 60 {lab=s2}
N 560 20 640 20 {lab=s2}
N 640 -40 740 -40 {lab=s2}
N 480 120 480 400 {lab=vss}
N 640 120 640 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 1 {name=M8 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=M9 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -300 0 1 {name=l5 lab=vdd}
T {M8, M9: mirror load, 4 um long
for output resistance and matching} 400 -470 0 0 0.2 0.2 {}
C {lab_wire.sym} 640 -200 0 1 {name=l6 lab=vc}
C {lab_wire.sym} 480 -200 0 0 {name=l58 lab=d1}
C {lab_wire.sym} 480 30 0 0 {name=l59 lab=s1}
C {lab_wire.sym} 640 -70 0 1 {name=l60 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -130 0 0 {name=M6 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -130 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -130 0 1 {name=M7 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 0 {name=l8 lab=vss}
T {M6, M7: long pair, because the
NMOS output resistance sets the dc gain} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -10 0 0 {name=R1 w=0.5e-6 l=485e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 kohm degeneration,
Gm near 6 uS} 400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 90 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l9 lab=ib_amp}
C {lab_pin.sym} 480 90 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 90 0 1 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 90 0 1 {name=l11 lab=ib_amp}
C {lab_pin.sym} 640 90 0 0 {name=l12 lab=vss}
T {M3, M4: 1 uA tails, 4 um long
for output resistance} 400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 -170 0 0 {name=l13 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 20 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 50 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 -10 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 740 20 0 1 {name=l15 lab=vss}
T {C7 to C9: local wiring} 400 350 0 0 0.2 0.2 {}

N 900 -400 900 -330 {lab=vdd}
N 860 -300 840 -300 {lab=vref}
N 840 -300 840 -240 {lab=vref}
N 840 -240 900 -240 {lab=vref}
N 900 -270 900 60 {lab=vref}
N 900 120 900 400 {lab=vss}
N 900 -10 980 -10 {lab=vref}
N 980 50 980 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=M10 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -300 0 1 {name=l16 lab=vdd}
T {replica of M8, puts vref at
the balance point of the mirror} 860 -470 0 0 0.2 0.2 {}
C {lab_wire.sym} 900 -200 0 1 {name=l17 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 90 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 0 {name=l18 lab=ib_amp}
C {lab_pin.sym} 900 90 0 1 {name=l19 lab=vss}
T {1 uA replica leg} 860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 20 0 0 {name=C3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {keeps vref quiet
for the split} 1000 -250 0 0 0.2 0.2 {}

N 900 -150 1320 -150 {lab=vref}
N 1040 -120 1080 -120 {lab=pre}
N 1360 -120 1400 -120 {lab=preb}
N 1120 -90 1600 -90 {lab=vc}
N 1480 -30 1480 30 {lab=z}
N 1480 90 1480 400 {lab=vss}
N 1600 -90 1700 -90 {lab=vc}
N 1600 -90 1600 -30 {lab=vc}
N 1600 30 1600 400 {lab=vss}
N 1700 -90 1700 -30 {lab=vc}
N 1700 30 1700 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 2 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -120 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -120 0 1 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -120 0 0 {name=l21 lab=vdd}
T {M11, M12: precharge ties vc
to vref for a 1:1 split} 1160 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1200 -90 0 0 {name=l22 lab=vc}
C {sg13g2_pr/rppd.sym} 1480 -60 0 0 {name=R2 w=0.5e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {60 kohm, zero on
the pump pole (0.3 us)} 1360 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 1480 0 0 1 {name=l23 lab=z}
C {sg13g2_pr/cap_cmim.sym} 1480 60 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF, dominant pole
of the loop} 1380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {0.2 pF, ripple filter
above crossover} 1560 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
T {wire to
the split} 1700 -250 0 0 0.2 0.2 {}

N 1820 160 1880 160 {lab=ib_cs}
N 1880 160 1880 240 {lab=ib_cs}
N 1840 300 1820 300 {lab=ib_cs}
N 1820 300 1820 240 {lab=ib_cs}
N 1820 240 1880 240 {lab=ib_cs}
N 1880 240 1880 270 {lab=ib_cs}
N 1880 330 1880 400 {lab=vss}
N 1880 240 2060 240 {lab=ib_cs}
N 2060 240 2060 270 {lab=ib_cs}
N 2060 330 2060 400 {lab=vss}
N 1820 -60 2340 -60 {lab=vgp}
N 2140 -60 2140 -30 {lab=vgp}
N 2240 -60 2240 -30 {lab=vgp}
N 1900 -60 1900 -30 {lab=vgp}
N 1980 -60 1980 -30 {lab=vgp}
N 2140 30 2140 400 {lab=vss}
N 2240 30 2240 400 {lab=vss}
N 2340 120 2340 -190 {lab=vgp}
N 2340 180 2340 220 {lab=tail}
N 2500 180 2500 220 {lab=tail}
N 2340 220 2560 220 {lab=tail}
N 2420 220 2420 270 {lab=tail}
N 2420 330 2420 400 {lab=vss}
N 2560 220 2560 250 {lab=tail}
N 2560 310 2560 400 {lab=vss}
N 2500 120 2500 -60 {lab=db}
N 2500 -60 2600 -60 {lab=db}
N 2600 30 2600 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 300 0 0 {name=M13 l=1u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 300 0 1 {name=l24 lab=vss}
T {ib_cs diode,
4 uA per finger} 1800 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 300 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 300 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 2060 300 0 1 {name=l26 lab=vss}
T {shorts the diode
while disabled} 1980 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M15 l=1u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l27 lab=ib_cs}
C {lab_pin.sym} 2420 300 0 1 {name=l28 lab=vss}
T {20 uA split tail,
1:1 from ib_cs} 2360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 150 0 0 {name=M16 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 150 0 0 {name=l29 lab=vc}
C {lab_pin.sym} 2340 150 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 150 0 1 {name=M17 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 150 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 2500 150 0 0 {name=l32 lab=vss}
T {M16, M17: wide split pair
near weak inversion} 2360 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 2460 220 0 0 {name=l33 lab=tail}
C {sg13g2_pr/cap_cpara.sym} 2560 280 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
T {local wiring} 2580 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 0 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 2140 0 0 1 {name=l35 lab=vss}
T {pulls vgp low while disabled,
so the stage runs as a plain
inverter} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 0 0 0 {name=M18 l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 0 0 0 {name=l36 lab=ib_cs}
C {lab_pin.sym} 2240 0 0 1 {name=l37 lab=vss}
T {3 uA floor at code 0 keeps
the pull-up alive} 2180 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C4 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1980 0 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 30 0 1 {name=l39 lab=vss}
T {C4 holds vgp against the starver kick,
C12 is the wire to the stage} 1780 -130 0 0 0.2 0.2 {}

N 2340 -400 2340 -350 {lab=vdd}
N 2340 -290 2340 -250 {lab=sp}
N 2300 -220 2280 -220 {lab=vgp}
N 2280 -220 2280 -160 {lab=vgp}
N 2280 -160 2340 -160 {lab=vgp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -320 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -320 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 2340 -320 0 1 {name=l41 lab=vdd}
T {matches the stage
rail switch} 2400 -370 0 0 0.2 0.2 {}
C {lab_wire.sym} 2340 -270 0 1 {name=l42 lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -220 0 0 {name=M21 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -220 0 1 {name=l43 lab=vdd}
T {two of the twenty starver fingers,
wide enough to keep M16 out of triode} 2300 -470 0 0 0.2 0.2 {}

N 2600 -400 2600 -330 {lab=vdd}
N 2600 -270 2600 -30 {lab=db}
N 2640 -300 2720 -300 {lab=db}
N 2680 -300 2680 -240 {lab=db}
N 2600 -240 2680 -240 {lab=db}
N 2520 -180 2600 -180 {lab=db}
N 2760 -400 2760 -330 {lab=vdd}
N 2760 -270 2760 -30 {lab=vgn}
N 2720 0 2700 0 {lab=vgn}
N 2700 0 2700 -60 {lab=vgn}
N 2700 -60 2760 -60 {lab=vgn}
N 2760 30 2760 90 {lab=sn}
N 2760 150 2760 400 {lab=vss}
N 2860 -400 2860 -230 {lab=vdd}
N 2860 -170 2860 -140 {lab=vgn}
N 2760 -140 3140 -140 {lab=vgn}
N 2960 -140 2960 -110 {lab=vgn}
N 3060 -140 3060 -110 {lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 0 0 1 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 0 0 1 {name=l44 lab=ib_cs}
C {lab_pin.sym} 2600 0 0 0 {name=l45 lab=vss}
T {4 uA floor at code 0, a fifth of the tail;
3.5 uA let the pulse vanish at sf, 1 GHz} 2620 60 0 0 0.2 0.2 {}
C {lab_wire.sym} 2600 -100 0 1 {name=l46 lab=db}
C {sg13g2_pr/cap_cpara.sym} 2520 -150 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 -120 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -300 0 1 {name=M23 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -300 0 0 {name=M24 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -300 0 1 {name=l49 lab=vdd}
T {M23, M24: turn the second
branch around} 2660 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 0 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 0 0 1 {name=l50 lab=vss}
T {pull-down reference, one
of the ten starver fingers} 2800 20 0 0 0.2 0.2 {}
C {lab_wire.sym} 2760 60 0 1 {name=l51 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 120 0 0 {name=M26 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 120 0 0 {name=l52 lab=en}
C {lab_pin.sym} 2760 120 0 1 {name=l53 lab=vss}
T {matches the stage
rail switch} 2800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -200 0 1 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -200 0 1 {name=l54 lab=en}
C {lab_pin.sym} 2860 -200 0 0 {name=l55 lab=vdd}
T {pulls vgn high while disabled,
so the stage runs as a plain inverter} 2920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2960 -80 0 0 {name=C5 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2960 -50 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3060 -80 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3060 -50 0 1 {name=l57 lab=vss}
T {C5 holds vgn against the starver kick,
C13 is the wire to the stage} 2920 -20 0 0 0.2 0.2 {}

N 1100 0 1100 -20 {lab=vdd}
N 1060 30 1040 30 {lab=zref}
N 1040 30 1040 90 {lab=zref}
N 1040 90 1100 90 {lab=zref}
N 1100 60 1400 60 {lab=zref}
N 1100 60 1100 160 {lab=zref}
N 1100 220 1100 260 {lab=zsink}
N 1100 320 1100 400 {lab=vss}
N 1260 0 1480 0 {lab=z}
C {lab_pin.sym} 1100 -20 0 1 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 30 0 0 {name=M28 l=4u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 190 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l63 lab=pre}
C {lab_pin.sym} 1100 190 0 1 {name=l64 lab=vss}
C {lab_wire.sym} 1100 240 0 1 {name=l65 lab=zsink}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 290 0 0 {name=M29 l=4u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l66 lab=ib_amp}
C {lab_pin.sym} 1100 290 0 1 {name=l67 lab=vss}
C {lab_wire.sym} 1330 60 0 0 {name=l68 lab=zref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 30 2 1 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l69 lab=pre}
C {lab_pin.sym} 1260 30 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 30 0 1 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 30 0 1 {name=l71 lab=preb}
C {lab_pin.sym} 1400 30 0 0 {name=l72 lab=vdd}
T {M28 to M30: reset leg for z, on during
precharge only. Twenty copies of M10 and
of M5 hold zref at vref with 20 uA, stiff
enough to bring z from a rail to vref
well inside the 1 us bias step. The switch
M30 sits above M29, so it takes nothing
from the copy's current} 1200 240 0 0 0.2 0.2 {}
T {M31, M32: about 2 kohm,
small against 1/gm of M28} 1200 110 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 300 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 150 0 0 {name=p3 lab=in}
C {opin.sym} 1660 150 0 0 {name=p4 lab=out}
N -100 0 1600 0 {lab=vdd}
N -100 300 1600 300 {lab=vss}
T {all devices 0.13 um long with p/n 1.4
wide devices are split into fingers of 2 to 2.8 um, because a single wide finger
in the kit's model does not switch 2 pF at 1 GHz} -100 -110 0 0 0.2 0.2 {}

N 60 150 160 150 {lab=in}
N 160 90 160 210 {lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 210 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 210 200 300 {lab=vss}
T {small first gate keeps
the starved node light} 315 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 90 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 0 200 90 {lab=vdd}
T {p/n 1.4 puts the
threshold at vdd/2} 290 55 0 0 0.2 0.2 {}
N 200 120 200 180 {lab=n1}
N 200 150 480 150 {lab=n1}
C {lab_wire.sym} 260 150 0 0 {name=l1 lab=n1}
C {sg13g2_pr/cap_cpara.sym} 300 180 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
N 300 210 300 300 {lab=vss}
T {short local
wire} 380 160 0 0 0.2 0.2 {}

N 480 90 480 210 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 210 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 210 520 300 {lab=vss}
T {taper 4} 635 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 90 0 0 {name=M4 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 0 520 90 {lab=vdd}
T {taper 4} 610 55 0 0 0.2 0.2 {}
N 520 120 520 180 {lab=n2}
N 520 150 800 150 {lab=n2}
C {lab_wire.sym} 580 150 0 0 {name=l2 lab=n2}
C {sg13g2_pr/cap_cpara.sym} 620 180 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
N 620 210 620 300 {lab=vss}
T {local wire} 700 160 0 0 0.2 0.2 {}

N 800 90 800 210 {lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 210 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 210 840 300 {lab=vss}
T {taper 4} 955 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 90 0 0 {name=M6 l=0.13u w=11.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 840 0 840 90 {lab=vdd}
T {taper 4} 930 55 0 0 0.2 0.2 {}
N 840 120 840 180 {lab=n3}
N 840 150 1120 150 {lab=n3}
C {lab_wire.sym} 900 150 0 0 {name=l3 lab=n3}
C {sg13g2_pr/cap_cpara.sym} 940 180 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N 940 210 940 300 {lab=vss}
T {wire to the
next group} 1020 160 0 0 0.2 0.2 {}

N 1120 90 1120 210 {lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 210 0 0 {name=M7 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 210 1160 300 {lab=vss}
T {taper 4,
2 um fingers} 1275 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 90 0 0 {name=M8 l=0.13u w=44.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 0 1160 90 {lab=vdd}
T {taper 4,
2.8 um fingers} 1250 55 0 0 0.2 0.2 {}
N 1160 120 1160 180 {lab=n4}
N 1160 150 1440 150 {lab=n4}
C {lab_wire.sym} 1220 150 0 0 {name=l4 lab=n4}
C {sg13g2_pr/cap_cpara.sym} 1260 180 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
N 1260 210 1260 300 {lab=vss}
T {gate rail of
the last stage} 1340 160 0 0 0.2 0.2 {}

N 1440 90 1440 210 {lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 210 0 0 {name=M9 l=0.13u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 210 1480 300 {lab=vss}
T {taper 4, then about
4 into 2 pF} 1580 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 90 0 0 {name=M10 l=0.13u w=179.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1480 0 1480 90 {lab=vdd}
T {equal rise and fall
at the load} 1570 55 0 0 0.2 0.2 {}
N 1480 120 1480 180 {lab=out}
N 1480 150 1660 150 {lab=out}

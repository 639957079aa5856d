v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vgp}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vgn}
C {opin.sym} -400 -500 0 0 {name=p6 lab=out}
T {drawn by tools/schematics/text_sheet.py from sheets/pwcl_stage.txt; edit the sheet, not this file} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {rail switch, ten times the reference switch in pwcl_amp} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vgp}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {pull-up starver at the output so its node cannot dump charge onto out, twenty fingers of the 0.5 um reference} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vgn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {pull-down starver, ten fingers of the 0.3 um reference} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {rail switch, ten times the reference switch} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=vss}
T {wire to the chain input} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l19 lab=sp}
C {lab_pin.sym} 2000 30 0 1 {name=l20 lab=vss}
T {local} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=vss}
T {local} 40 230 0 0 0.2 0.2 {}

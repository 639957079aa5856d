v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control stage, first inverter of the clock path} 100 -340 0 0 0.3 0.3 {}
C {iopin.sym} 100 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 260 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 0 0 0 {name=p3 lab=in}
C {ipin.sym} 240 -60 0 0 {name=p4 lab=vgp}
C {ipin.sym} 240 60 0 0 {name=p5 lab=vgn}
C {opin.sym} 560 0 0 0 {name=p6 lab=out}
N 100 -260 660 -260 {lab=vdd}
N 100 260 660 260 {lab=vss}
N 320 -260 320 -210 {lab=vdd}
N 320 260 320 210 {lab=vss}
N 100 0 200 0 {lab=in}
N 200 -180 200 180 {lab=in}
N 200 -180 280 -180 {lab=in}
N 200 180 280 180 {lab=in}
N 240 -60 280 -60 {lab=vgp}
N 240 60 280 60 {lab=vgn}
N 320 -150 320 -90 {lab=sp}
N 320 90 320 150 {lab=sn}
N 320 -30 320 30 {lab=out}
N 320 0 560 0 {lab=out}
N 320 -120 620 -120 {lab=sp}
N 320 120 620 120 {lab=sn}
N 480 0 480 30 {lab=out}
N 480 90 480 260 {lab=vss}
N 620 -120 620 -90 {lab=sp}
N 620 -30 620 -10 {lab=vss}
N 620 120 620 150 {lab=sn}
N 620 210 620 260 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l1 lab=vdd}
T {rail switch, ten times the
matching switch in pwcl_amp} 760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M2 l=0.13u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 1 {name=l2 lab=vdd}
T {pull-up starver, 20 fingers of the 0.5 um
reference. It sits at the output, so the
node between it and the switch cannot
dump its charge onto out} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M3 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l3 lab=vss}
T {pull-down starver, 10 fingers of
the 0.3 um reference} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l4 lab=vss}
T {rail switch, ten times the
matching switch in pwcl_amp} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 60 0 0 {name=C1 model=cparasitic C=1.5f spiceprefix=X}
T {wire to the chain input} 500 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 -60 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 620 180 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l5 lab=vss}
T {local wiring} 640 -150 0 0 0.2 0.2 {}
T {local wiring} 640 90 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 -120 0 0 {name=l6 lab=sp}
C {lab_wire.sym} 420 120 0 0 {name=l7 lab=sn}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Replica cell: the 6T cell with QB tied to VDD (Q held at 0); an access discharges BL through PG_L + PD_L} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPUL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 50 120 70 {lab=VDD}
C {lab_pin.sym} 120 50 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 120 130 120 150 {lab=Q}
C {lab_pin.sym} 120 150 1 0 {name=l2 sig_type=std_logic lab=Q}
N 40 100 80 100 {lab=VDD}
C {lab_pin.sym} 40 100 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 100 150 100 {lab=VNW}
C {lab_pin.sym} 150 100 2 0 {name=l4 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MPDL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 250 120 270 {lab=Q}
C {lab_pin.sym} 120 250 3 0 {name=l5 sig_type=std_logic lab=Q}
N 120 330 120 350 {lab=VSS}
C {lab_pin.sym} 120 350 1 0 {name=l6 sig_type=std_logic lab=VSS}
N 40 300 80 300 {lab=VDD}
C {lab_pin.sym} 40 300 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 120 300 150 300 {lab=VSUB}
C {lab_pin.sym} 150 300 2 0 {name=l8 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MPGL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 250 320 270 {lab=BL}
C {lab_pin.sym} 320 250 3 0 {name=l9 sig_type=std_logic lab=BL}
N 320 330 320 350 {lab=Q}
C {lab_pin.sym} 320 350 1 0 {name=l10 sig_type=std_logic lab=Q}
N 240 300 280 300 {lab=WL}
C {lab_pin.sym} 240 300 0 0 {name=l11 sig_type=std_logic lab=WL}
N 320 300 350 300 {lab=VSUB}
C {lab_pin.sym} 350 300 2 0 {name=l12 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPUR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 50 520 70 {lab=VDD}
C {lab_pin.sym} 520 50 3 0 {name=l13 sig_type=std_logic lab=VDD}
N 520 130 520 150 {lab=VDD}
C {lab_pin.sym} 520 150 1 0 {name=l14 sig_type=std_logic lab=VDD}
N 440 100 480 100 {lab=Q}
C {lab_pin.sym} 440 100 0 0 {name=l15 sig_type=std_logic lab=Q}
N 520 100 550 100 {lab=VNW}
C {lab_pin.sym} 550 100 2 0 {name=l16 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MPDR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 250 520 270 {lab=VDD}
C {lab_pin.sym} 520 250 3 0 {name=l17 sig_type=std_logic lab=VDD}
N 520 330 520 350 {lab=VSS}
C {lab_pin.sym} 520 350 1 0 {name=l18 sig_type=std_logic lab=VSS}
N 440 300 480 300 {lab=Q}
C {lab_pin.sym} 440 300 0 0 {name=l19 sig_type=std_logic lab=Q}
N 520 300 550 300 {lab=VSUB}
C {lab_pin.sym} 550 300 2 0 {name=l20 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MPGR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 250 720 270 {lab=BLB}
C {lab_pin.sym} 720 250 3 0 {name=l21 sig_type=std_logic lab=BLB}
N 720 330 720 350 {lab=VDD}
C {lab_pin.sym} 720 350 1 0 {name=l22 sig_type=std_logic lab=VDD}
N 640 300 680 300 {lab=WL}
C {lab_pin.sym} 640 300 0 0 {name=l23 sig_type=std_logic lab=WL}
N 720 300 750 300 {lab=VSUB}
C {lab_pin.sym} 750 300 2 0 {name=l24 sig_type=std_logic lab=VSUB}
C {iopin.sym} 0 -140 0 0 {name=p0 lab=BL}
C {ipin.sym} 110 -140 0 0 {name=p1 lab=WL}
C {iopin.sym} 220 -140 0 0 {name=p2 lab=VSS}
C {iopin.sym} 330 -140 0 0 {name=p3 lab=VSUB}
C {iopin.sym} 440 -140 0 0 {name=p4 lab=BLB}
C {iopin.sym} 550 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} 660 -140 0 0 {name=p6 lab=VNW}

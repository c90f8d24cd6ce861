v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {6T SRAM cell for VDD 0.9 V (0.81-0.99 V), IHP SG13G2 lv devices, sizing from hand_analysis.md} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPUL
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -350 20 -330 {lab=VDD}
C {lab_pin.sym} 20 -350 3 0 {name=l9 sig_type=std_logic lab=VDD}
N 20 -270 20 -250 {lab=Q}
C {lab_pin.sym} 20 -250 1 0 {name=l11 sig_type=std_logic lab=Q}
N -60 -300 -20 -300 {lab=QB}
C {lab_pin.sym} -60 -300 0 0 {name=l13 sig_type=std_logic lab=QB}
N 20 -300 50 -300 {lab=VNW}
C {lab_pin.sym} 50 -300 2 0 {name=l15 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MPDL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -190 20 -170 {lab=Q}
C {lab_pin.sym} 20 -190 3 0 {name=l18 sig_type=std_logic lab=Q}
N 20 -110 20 -90 {lab=VSS}
C {lab_pin.sym} 20 -90 1 0 {name=l20 sig_type=std_logic lab=VSS}
N -60 -140 -20 -140 {lab=QB}
C {lab_pin.sym} -60 -140 0 0 {name=l22 sig_type=std_logic lab=QB}
N 20 -140 50 -140 {lab=VSUB}
C {lab_pin.sym} 50 -140 2 0 {name=l24 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -220 0 0 {name=MPGL
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -270 -180 -250 {lab=BL}
C {lab_pin.sym} -180 -270 3 0 {name=l27 sig_type=std_logic lab=BL}
N -180 -190 -180 -170 {lab=Q}
C {lab_pin.sym} -180 -170 1 0 {name=l29 sig_type=std_logic lab=Q}
N -260 -220 -220 -220 {lab=WL}
C {lab_pin.sym} -260 -220 0 0 {name=l31 sig_type=std_logic lab=WL}
N -180 -220 -150 -220 {lab=VSUB}
C {lab_pin.sym} -150 -220 2 0 {name=l33 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 1 {name=MPUR
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 -350 380 -330 {lab=VDD}
C {lab_pin.sym} 380 -350 3 0 {name=l36 sig_type=std_logic lab=VDD}
N 380 -270 380 -250 {lab=QB}
C {lab_pin.sym} 380 -250 1 0 {name=l38 sig_type=std_logic lab=QB}
N 420 -300 460 -300 {lab=Q}
C {lab_pin.sym} 460 -300 0 1 {name=l40 sig_type=std_logic lab=Q}
N 350 -300 380 -300 {lab=VNW}
C {lab_pin.sym} 350 -300 0 0 {name=l42 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 1 {name=MPDR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -190 380 -170 {lab=QB}
C {lab_pin.sym} 380 -190 3 0 {name=l45 sig_type=std_logic lab=QB}
N 380 -110 380 -90 {lab=VSS}
C {lab_pin.sym} 380 -90 1 0 {name=l47 sig_type=std_logic lab=VSS}
N 420 -140 460 -140 {lab=Q}
C {lab_pin.sym} 460 -140 0 1 {name=l49 sig_type=std_logic lab=Q}
N 350 -140 380 -140 {lab=VSUB}
C {lab_pin.sym} 350 -140 0 0 {name=l51 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -220 0 1 {name=MPGR
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 -270 580 -250 {lab=BLB}
C {lab_pin.sym} 580 -270 3 0 {name=l54 sig_type=std_logic lab=BLB}
N 580 -190 580 -170 {lab=QB}
C {lab_pin.sym} 580 -170 1 0 {name=l56 sig_type=std_logic lab=QB}
N 620 -220 660 -220 {lab=WL}
C {lab_pin.sym} 660 -220 0 1 {name=l58 sig_type=std_logic lab=WL}
N 550 -220 580 -220 {lab=VSUB}
C {lab_pin.sym} 550 -220 0 0 {name=l60 sig_type=std_logic lab=VSUB}
C {iopin.sym} -300 -460 0 0 {name=p0 lab=BL}
C {iopin.sym} -200 -460 0 0 {name=p1 lab=BLB}
C {ipin.sym} -100 -460 0 0 {name=p2 lab=WL}
C {iopin.sym} 0 -460 0 0 {name=p3 lab=VDD}
C {iopin.sym} 100 -460 0 0 {name=p4 lab=VSS}
C {iopin.sym} 200 -460 0 0 {name=p5 lab=VNW}
C {iopin.sym} 300 -460 0 0 {name=p6 lab=VSUB}

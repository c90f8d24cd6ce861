v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Column sense: StrongARM latch (SAE high) + NAND2 SR latch + DOUT driver} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MTL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 50 120 70 {lab=tail}
C {lab_pin.sym} 120 50 3 0 {name=l1 sig_type=std_logic lab=tail}
N 120 130 120 150 {lab=VSS}
C {lab_pin.sym} 120 150 1 0 {name=l2 sig_type=std_logic lab=VSS}
N 40 100 80 100 {lab=SAE}
C {lab_pin.sym} 40 100 0 0 {name=l3 sig_type=std_logic lab=SAE}
N 120 100 150 100 {lab=VSUB}
C {lab_pin.sym} 150 100 2 0 {name=l4 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MTR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 50 320 70 {lab=tail}
C {lab_pin.sym} 320 50 3 0 {name=l5 sig_type=std_logic lab=tail}
N 320 130 320 150 {lab=VSS}
C {lab_pin.sym} 320 150 1 0 {name=l6 sig_type=std_logic lab=VSS}
N 240 100 280 100 {lab=SAE}
C {lab_pin.sym} 240 100 0 0 {name=l7 sig_type=std_logic lab=SAE}
N 320 100 350 100 {lab=VSUB}
C {lab_pin.sym} 350 100 2 0 {name=l8 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MIL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 50 520 70 {lab=XL}
C {lab_pin.sym} 520 50 3 0 {name=l9 sig_type=std_logic lab=XL}
N 520 130 520 150 {lab=tail}
C {lab_pin.sym} 520 150 1 0 {name=l10 sig_type=std_logic lab=tail}
N 440 100 480 100 {lab=BL}
C {lab_pin.sym} 440 100 0 0 {name=l11 sig_type=std_logic lab=BL}
N 520 100 550 100 {lab=VSUB}
C {lab_pin.sym} 550 100 2 0 {name=l12 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MIR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 50 720 70 {lab=XR}
C {lab_pin.sym} 720 50 3 0 {name=l13 sig_type=std_logic lab=XR}
N 720 130 720 150 {lab=tail}
C {lab_pin.sym} 720 150 1 0 {name=l14 sig_type=std_logic lab=tail}
N 640 100 680 100 {lab=BLB}
C {lab_pin.sym} 640 100 0 0 {name=l15 sig_type=std_logic lab=BLB}
N 720 100 750 100 {lab=VSUB}
C {lab_pin.sym} 750 100 2 0 {name=l16 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNL
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 50 920 70 {lab=SL}
C {lab_pin.sym} 920 50 3 0 {name=l17 sig_type=std_logic lab=SL}
N 920 130 920 150 {lab=XL}
C {lab_pin.sym} 920 150 1 0 {name=l18 sig_type=std_logic lab=XL}
N 840 100 880 100 {lab=SR}
C {lab_pin.sym} 840 100 0 0 {name=l19 sig_type=std_logic lab=SR}
N 920 100 950 100 {lab=VSUB}
C {lab_pin.sym} 950 100 2 0 {name=l20 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNR
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 50 1120 70 {lab=SR}
C {lab_pin.sym} 1120 50 3 0 {name=l21 sig_type=std_logic lab=SR}
N 1120 130 1120 150 {lab=XR}
C {lab_pin.sym} 1120 150 1 0 {name=l22 sig_type=std_logic lab=XR}
N 1040 100 1080 100 {lab=SL}
C {lab_pin.sym} 1040 100 0 0 {name=l23 sig_type=std_logic lab=SL}
N 1120 100 1150 100 {lab=VSUB}
C {lab_pin.sym} 1150 100 2 0 {name=l24 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MPL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 250 120 270 {lab=VDD}
C {lab_pin.sym} 120 250 3 0 {name=l25 sig_type=std_logic lab=VDD}
N 120 330 120 350 {lab=SL}
C {lab_pin.sym} 120 350 1 0 {name=l26 sig_type=std_logic lab=SL}
N 40 300 80 300 {lab=SR}
C {lab_pin.sym} 40 300 0 0 {name=l27 sig_type=std_logic lab=SR}
N 120 300 150 300 {lab=VDD}
C {lab_pin.sym} 150 300 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 250 320 270 {lab=VDD}
C {lab_pin.sym} 320 250 3 0 {name=l29 sig_type=std_logic lab=VDD}
N 320 330 320 350 {lab=SR}
C {lab_pin.sym} 320 350 1 0 {name=l30 sig_type=std_logic lab=SR}
N 240 300 280 300 {lab=SL}
C {lab_pin.sym} 240 300 0 0 {name=l31 sig_type=std_logic lab=SL}
N 320 300 350 300 {lab=VDD}
C {lab_pin.sym} 350 300 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPPL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 250 520 270 {lab=VDD}
C {lab_pin.sym} 520 250 3 0 {name=l33 sig_type=std_logic lab=VDD}
N 520 330 520 350 {lab=SL}
C {lab_pin.sym} 520 350 1 0 {name=l34 sig_type=std_logic lab=SL}
N 440 300 480 300 {lab=SAE}
C {lab_pin.sym} 440 300 0 0 {name=l35 sig_type=std_logic lab=SAE}
N 520 300 550 300 {lab=VDD}
C {lab_pin.sym} 550 300 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPPR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 250 720 270 {lab=VDD}
C {lab_pin.sym} 720 250 3 0 {name=l37 sig_type=std_logic lab=VDD}
N 720 330 720 350 {lab=SR}
C {lab_pin.sym} 720 350 1 0 {name=l38 sig_type=std_logic lab=SR}
N 640 300 680 300 {lab=SAE}
C {lab_pin.sym} 640 300 0 0 {name=l39 sig_type=std_logic lab=SAE}
N 720 300 750 300 {lab=VDD}
C {lab_pin.sym} 750 300 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MNQ1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 450 120 470 {lab=Q}
C {lab_pin.sym} 120 450 3 0 {name=l41 sig_type=std_logic lab=Q}
N 120 530 120 550 {lab=nq}
C {lab_pin.sym} 120 550 1 0 {name=l42 sig_type=std_logic lab=nq}
N 40 500 80 500 {lab=SL}
C {lab_pin.sym} 40 500 0 0 {name=l43 sig_type=std_logic lab=SL}
N 120 500 150 500 {lab=VSUB}
C {lab_pin.sym} 150 500 2 0 {name=l44 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNQ2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 450 320 470 {lab=nq}
C {lab_pin.sym} 320 450 3 0 {name=l45 sig_type=std_logic lab=nq}
N 320 530 320 550 {lab=VSS}
C {lab_pin.sym} 320 550 1 0 {name=l46 sig_type=std_logic lab=VSS}
N 240 500 280 500 {lab=QB}
C {lab_pin.sym} 240 500 0 0 {name=l47 sig_type=std_logic lab=QB}
N 320 500 350 500 {lab=VSUB}
C {lab_pin.sym} 350 500 2 0 {name=l48 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MPQ1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 450 520 470 {lab=VDD}
C {lab_pin.sym} 520 450 3 0 {name=l49 sig_type=std_logic lab=VDD}
N 520 530 520 550 {lab=Q}
C {lab_pin.sym} 520 550 1 0 {name=l50 sig_type=std_logic lab=Q}
N 440 500 480 500 {lab=SL}
C {lab_pin.sym} 440 500 0 0 {name=l51 sig_type=std_logic lab=SL}
N 520 500 550 500 {lab=VDD}
C {lab_pin.sym} 550 500 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MPQ2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 450 720 470 {lab=VDD}
C {lab_pin.sym} 720 450 3 0 {name=l53 sig_type=std_logic lab=VDD}
N 720 530 720 550 {lab=Q}
C {lab_pin.sym} 720 550 1 0 {name=l54 sig_type=std_logic lab=Q}
N 640 500 680 500 {lab=QB}
C {lab_pin.sym} 640 500 0 0 {name=l55 sig_type=std_logic lab=QB}
N 720 500 750 500 {lab=VDD}
C {lab_pin.sym} 750 500 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MNB1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 650 120 670 {lab=QB}
C {lab_pin.sym} 120 650 3 0 {name=l57 sig_type=std_logic lab=QB}
N 120 730 120 750 {lab=nb}
C {lab_pin.sym} 120 750 1 0 {name=l58 sig_type=std_logic lab=nb}
N 40 700 80 700 {lab=SR}
C {lab_pin.sym} 40 700 0 0 {name=l59 sig_type=std_logic lab=SR}
N 120 700 150 700 {lab=VSUB}
C {lab_pin.sym} 150 700 2 0 {name=l60 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MNB2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 650 320 670 {lab=nb}
C {lab_pin.sym} 320 650 3 0 {name=l61 sig_type=std_logic lab=nb}
N 320 730 320 750 {lab=VSS}
C {lab_pin.sym} 320 750 1 0 {name=l62 sig_type=std_logic lab=VSS}
N 240 700 280 700 {lab=Q}
C {lab_pin.sym} 240 700 0 0 {name=l63 sig_type=std_logic lab=Q}
N 320 700 350 700 {lab=VSUB}
C {lab_pin.sym} 350 700 2 0 {name=l64 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=MPB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 650 520 670 {lab=VDD}
C {lab_pin.sym} 520 650 3 0 {name=l65 sig_type=std_logic lab=VDD}
N 520 730 520 750 {lab=QB}
C {lab_pin.sym} 520 750 1 0 {name=l66 sig_type=std_logic lab=QB}
N 440 700 480 700 {lab=SR}
C {lab_pin.sym} 440 700 0 0 {name=l67 sig_type=std_logic lab=SR}
N 520 700 550 700 {lab=VDD}
C {lab_pin.sym} 550 700 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=MPB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 650 720 670 {lab=VDD}
C {lab_pin.sym} 720 650 3 0 {name=l69 sig_type=std_logic lab=VDD}
N 720 730 720 750 {lab=QB}
C {lab_pin.sym} 720 750 1 0 {name=l70 sig_type=std_logic lab=QB}
N 640 700 680 700 {lab=Q}
C {lab_pin.sym} 640 700 0 0 {name=l71 sig_type=std_logic lab=Q}
N 720 700 750 700 {lab=VDD}
C {lab_pin.sym} 750 700 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MNO1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 850 120 870 {lab=DOUT}
C {lab_pin.sym} 120 850 3 0 {name=l73 sig_type=std_logic lab=DOUT}
N 120 930 120 950 {lab=VSS}
C {lab_pin.sym} 120 950 1 0 {name=l74 sig_type=std_logic lab=VSS}
N 40 900 80 900 {lab=QB}
C {lab_pin.sym} 40 900 0 0 {name=l75 sig_type=std_logic lab=QB}
N 120 900 150 900 {lab=VSUB}
C {lab_pin.sym} 150 900 2 0 {name=l76 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MNO2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 850 320 870 {lab=DOUT}
C {lab_pin.sym} 320 850 3 0 {name=l77 sig_type=std_logic lab=DOUT}
N 320 930 320 950 {lab=VSS}
C {lab_pin.sym} 320 950 1 0 {name=l78 sig_type=std_logic lab=VSS}
N 240 900 280 900 {lab=QB}
C {lab_pin.sym} 240 900 0 0 {name=l79 sig_type=std_logic lab=QB}
N 320 900 350 900 {lab=VSUB}
C {lab_pin.sym} 350 900 2 0 {name=l80 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MPO1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 850 520 870 {lab=VDD}
C {lab_pin.sym} 520 850 3 0 {name=l81 sig_type=std_logic lab=VDD}
N 520 930 520 950 {lab=DOUT}
C {lab_pin.sym} 520 950 1 0 {name=l82 sig_type=std_logic lab=DOUT}
N 440 900 480 900 {lab=QB}
C {lab_pin.sym} 440 900 0 0 {name=l83 sig_type=std_logic lab=QB}
N 520 900 550 900 {lab=VDD}
C {lab_pin.sym} 550 900 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MPO2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 850 720 870 {lab=VDD}
C {lab_pin.sym} 720 850 3 0 {name=l85 sig_type=std_logic lab=VDD}
N 720 930 720 950 {lab=DOUT}
C {lab_pin.sym} 720 950 1 0 {name=l86 sig_type=std_logic lab=DOUT}
N 640 900 680 900 {lab=QB}
C {lab_pin.sym} 640 900 0 0 {name=l87 sig_type=std_logic lab=QB}
N 720 900 750 900 {lab=VDD}
C {lab_pin.sym} 750 900 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {ipin.sym} 0 -140 0 0 {name=p0 lab=BL}
C {ipin.sym} 110 -140 0 0 {name=p1 lab=BLB}
C {ipin.sym} 220 -140 0 0 {name=p2 lab=SAE}
C {opin.sym} 330 -140 0 0 {name=p3 lab=DOUT}
C {iopin.sym} 440 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} 550 -140 0 0 {name=p5 lab=VSS}
C {iopin.sym} 660 -140 0 0 {name=p6 lab=VSUB}

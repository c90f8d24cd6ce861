v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Replica column: 16 replica cells on RBL / RWL, colperiph precharge, wldrv for RWL, detector/driver RBL -> SAE} 0 -80 0 0 0.4 0.4 {}
C {cells/replica/replcell.sym} 400 0 0 0 {name=xr0}
C {lab_pin.sym} 320 -60 0 0 {name=l1 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 -60 2 0 {name=l2 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 -20 0 0 {name=l3 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 20 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l5 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 -20 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 20 2 0 {name=l7 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 250 0 0 {name=xr1}
C {lab_pin.sym} 320 190 0 0 {name=l8 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 190 2 0 {name=l9 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 230 0 0 {name=l10 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 270 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 310 0 0 {name=l12 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 230 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 270 2 0 {name=l14 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 500 0 0 {name=xr2}
C {lab_pin.sym} 320 440 0 0 {name=l15 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 440 2 0 {name=l16 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 480 0 0 {name=l17 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 520 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 560 0 0 {name=l19 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 480 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 520 2 0 {name=l21 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 750 0 0 {name=xr3}
C {lab_pin.sym} 320 690 0 0 {name=l22 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 690 2 0 {name=l23 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 730 0 0 {name=l24 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 770 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 810 0 0 {name=l26 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 730 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 770 2 0 {name=l28 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 1000 0 0 {name=xr4}
C {lab_pin.sym} 320 940 0 0 {name=l29 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 940 2 0 {name=l30 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 980 0 0 {name=l31 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 1020 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1060 0 0 {name=l33 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 980 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1020 2 0 {name=l35 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 1250 0 0 {name=xr5}
C {lab_pin.sym} 320 1190 0 0 {name=l36 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 1190 2 0 {name=l37 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 1230 0 0 {name=l38 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 1270 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1310 0 0 {name=l40 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 1230 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1270 2 0 {name=l42 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 1500 0 0 {name=xr6}
C {lab_pin.sym} 320 1440 0 0 {name=l43 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 1440 2 0 {name=l44 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 1480 0 0 {name=l45 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 1520 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1560 0 0 {name=l47 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 1480 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1520 2 0 {name=l49 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 1750 0 0 {name=xr7}
C {lab_pin.sym} 320 1690 0 0 {name=l50 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 1690 2 0 {name=l51 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 1730 0 0 {name=l52 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 1770 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1810 0 0 {name=l54 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 1730 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1770 2 0 {name=l56 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 2000 0 0 {name=xr8}
C {lab_pin.sym} 320 1940 0 0 {name=l57 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 1940 2 0 {name=l58 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 1980 0 0 {name=l59 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 2020 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2060 0 0 {name=l61 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 1980 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2020 2 0 {name=l63 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 2250 0 0 {name=xr9}
C {lab_pin.sym} 320 2190 0 0 {name=l64 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 2190 2 0 {name=l65 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 2230 0 0 {name=l66 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 2270 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2310 0 0 {name=l68 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 2230 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2270 2 0 {name=l70 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 2500 0 0 {name=xr10}
C {lab_pin.sym} 320 2440 0 0 {name=l71 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 2440 2 0 {name=l72 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 2480 0 0 {name=l73 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 2520 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2560 0 0 {name=l75 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 2480 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2520 2 0 {name=l77 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 2750 0 0 {name=xr11}
C {lab_pin.sym} 320 2690 0 0 {name=l78 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 2690 2 0 {name=l79 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 2730 0 0 {name=l80 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 2770 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2810 0 0 {name=l82 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 2730 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2770 2 0 {name=l84 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 3000 0 0 {name=xr12}
C {lab_pin.sym} 320 2940 0 0 {name=l85 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 2940 2 0 {name=l86 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 2980 0 0 {name=l87 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 3020 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3060 0 0 {name=l89 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 2980 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 3020 2 0 {name=l91 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 3250 0 0 {name=xr13}
C {lab_pin.sym} 320 3190 0 0 {name=l92 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 3190 2 0 {name=l93 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 3230 0 0 {name=l94 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 3270 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3310 0 0 {name=l96 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 3230 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 3270 2 0 {name=l98 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 3500 0 0 {name=xr14}
C {lab_pin.sym} 320 3440 0 0 {name=l99 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 3440 2 0 {name=l100 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 3480 0 0 {name=l101 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 3520 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3560 0 0 {name=l103 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 3480 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 3520 2 0 {name=l105 sig_type=std_logic lab=VNW}
C {cells/replica/replcell.sym} 400 3750 0 0 {name=xr15}
C {lab_pin.sym} 320 3690 0 0 {name=l106 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 480 3690 2 0 {name=l107 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 3730 0 0 {name=l108 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 320 3770 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3810 0 0 {name=l110 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 480 3730 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 3770 2 0 {name=l112 sig_type=std_logic lab=VNW}
C {cells/periphery/colperiph.sym} 800 0 0 0 {name=xcp}
C {lab_pin.sym} 780 20 0 0 {name=l113 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 780 40 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 60 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 20 2 0 {name=l116 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 940 40 2 0 {name=l117 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 940 60 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 80 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 100 2 0 {name=l120 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 940 120 2 0 {name=l121 sig_type=std_logic lab=VSUB}
C {cells/periphery/wldrv.sym} 0 0 0 0 {name=xwl}
C {lab_pin.sym} -20 20 0 0 {name=l122 sig_type=std_logic lab=RWLIN}
C {lab_pin.sym} 140 20 2 0 {name=l123 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 140 40 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 60 2 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 80 2 0 {name=l126 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 140 100 2 0 {name=l127 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPS1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 50 1220 70 {lab=VDD}
C {lab_pin.sym} 1220 50 3 0 {name=l128 sig_type=std_logic lab=VDD}
N 1220 130 1220 150 {lab=SAE}
C {lab_pin.sym} 1220 150 1 0 {name=l129 sig_type=std_logic lab=SAE}
N 1140 100 1180 100 {lab=RBL}
C {lab_pin.sym} 1140 100 0 0 {name=l130 sig_type=std_logic lab=RBL}
N 1220 100 1250 100 {lab=VDD}
C {lab_pin.sym} 1250 100 2 0 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPS2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 50 1420 70 {lab=VDD}
C {lab_pin.sym} 1420 50 3 0 {name=l132 sig_type=std_logic lab=VDD}
N 1420 130 1420 150 {lab=SAE}
C {lab_pin.sym} 1420 150 1 0 {name=l133 sig_type=std_logic lab=SAE}
N 1340 100 1380 100 {lab=RBL}
C {lab_pin.sym} 1340 100 0 0 {name=l134 sig_type=std_logic lab=RBL}
N 1420 100 1450 100 {lab=VDD}
C {lab_pin.sym} 1450 100 2 0 {name=l135 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MPS3
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 50 1620 70 {lab=VDD}
C {lab_pin.sym} 1620 50 3 0 {name=l136 sig_type=std_logic lab=VDD}
N 1620 130 1620 150 {lab=SAE}
C {lab_pin.sym} 1620 150 1 0 {name=l137 sig_type=std_logic lab=SAE}
N 1540 100 1580 100 {lab=RBL}
C {lab_pin.sym} 1540 100 0 0 {name=l138 sig_type=std_logic lab=RBL}
N 1620 100 1650 100 {lab=VDD}
C {lab_pin.sym} 1650 100 2 0 {name=l139 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MPS4
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 50 1820 70 {lab=VDD}
C {lab_pin.sym} 1820 50 3 0 {name=l140 sig_type=std_logic lab=VDD}
N 1820 130 1820 150 {lab=SAE}
C {lab_pin.sym} 1820 150 1 0 {name=l141 sig_type=std_logic lab=SAE}
N 1740 100 1780 100 {lab=RBL}
C {lab_pin.sym} 1740 100 0 0 {name=l142 sig_type=std_logic lab=RBL}
N 1820 100 1850 100 {lab=VDD}
C {lab_pin.sym} 1850 100 2 0 {name=l143 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNS1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 250 1220 270 {lab=SAE}
C {lab_pin.sym} 1220 250 3 0 {name=l144 sig_type=std_logic lab=SAE}
N 1220 330 1220 350 {lab=VSS}
C {lab_pin.sym} 1220 350 1 0 {name=l145 sig_type=std_logic lab=VSS}
N 1140 300 1180 300 {lab=RBL}
C {lab_pin.sym} 1140 300 0 0 {name=l146 sig_type=std_logic lab=RBL}
N 1220 300 1250 300 {lab=VSUB}
C {lab_pin.sym} 1250 300 2 0 {name=l147 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNS2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 250 1420 270 {lab=SAE}
C {lab_pin.sym} 1420 250 3 0 {name=l148 sig_type=std_logic lab=SAE}
N 1420 330 1420 350 {lab=VSS}
C {lab_pin.sym} 1420 350 1 0 {name=l149 sig_type=std_logic lab=VSS}
N 1340 300 1380 300 {lab=RBL}
C {lab_pin.sym} 1340 300 0 0 {name=l150 sig_type=std_logic lab=RBL}
N 1420 300 1450 300 {lab=VSUB}
C {lab_pin.sym} 1450 300 2 0 {name=l151 sig_type=std_logic lab=VSUB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPR1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 450 1220 470 {lab=VDD}
C {lab_pin.sym} 1220 450 3 0 {name=l152 sig_type=std_logic lab=VDD}
N 1220 530 1220 550 {lab=RBL}
C {lab_pin.sym} 1220 550 1 0 {name=l153 sig_type=std_logic lab=RBL}
N 1140 500 1180 500 {lab=PCHB}
C {lab_pin.sym} 1140 500 0 0 {name=l154 sig_type=std_logic lab=PCHB}
N 1220 500 1250 500 {lab=VDD}
C {lab_pin.sym} 1250 500 2 0 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPR2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 450 1420 470 {lab=VDD}
C {lab_pin.sym} 1420 450 3 0 {name=l156 sig_type=std_logic lab=VDD}
N 1420 530 1420 550 {lab=RBL}
C {lab_pin.sym} 1420 550 1 0 {name=l157 sig_type=std_logic lab=RBL}
N 1340 500 1380 500 {lab=PCHB}
C {lab_pin.sym} 1340 500 0 0 {name=l158 sig_type=std_logic lab=PCHB}
N 1420 500 1450 500 {lab=VDD}
C {lab_pin.sym} 1450 500 2 0 {name=l159 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPR3
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 450 1620 470 {lab=VDD}
C {lab_pin.sym} 1620 450 3 0 {name=l160 sig_type=std_logic lab=VDD}
N 1620 530 1620 550 {lab=RBL}
C {lab_pin.sym} 1620 550 1 0 {name=l161 sig_type=std_logic lab=RBL}
N 1540 500 1580 500 {lab=PCHB}
C {lab_pin.sym} 1540 500 0 0 {name=l162 sig_type=std_logic lab=PCHB}
N 1620 500 1650 500 {lab=VDD}
C {lab_pin.sym} 1650 500 2 0 {name=l163 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MCR
l=1.2u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 650 1220 670 {lab=VSS}
C {lab_pin.sym} 1220 650 3 0 {name=l164 sig_type=std_logic lab=VSS}
N 1220 730 1220 750 {lab=VSS}
C {lab_pin.sym} 1220 750 1 0 {name=l165 sig_type=std_logic lab=VSS}
N 1140 700 1180 700 {lab=RBL}
C {lab_pin.sym} 1140 700 0 0 {name=l166 sig_type=std_logic lab=RBL}
N 1220 700 1250 700 {lab=VSUB}
C {lab_pin.sym} 1250 700 2 0 {name=l167 sig_type=std_logic lab=VSUB}
C {ipin.sym} 0 -140 0 0 {name=p0 lab=RWLIN}
C {ipin.sym} 110 -140 0 0 {name=p1 lab=PCHB}
C {opin.sym} 220 -140 0 0 {name=p2 lab=SAE}
C {iopin.sym} 330 -140 0 0 {name=p3 lab=RBL}
C {iopin.sym} 440 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} 550 -140 0 0 {name=p5 lab=VSS}
C {iopin.sym} 660 -140 0 0 {name=p6 lab=VNW}
C {iopin.sym} 770 -140 0 0 {name=p7 lab=VSUB}

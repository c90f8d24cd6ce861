v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-timed macro bench: sram16x16rt (SAE from the replica column); stimulus appended by bitcellmargins.replica} 0 -80 0 0 0.4 0.4 {}
C {cells/replica/sram16x16rt.sym} 400 0 0 0 {name=xmac}
C {lab_pin.sym} 380 20 0 0 {name=l1 sig_type=std_logic lab=wlin0}
C {lab_pin.sym} 380 40 0 0 {name=l2 sig_type=std_logic lab=wlin1}
C {lab_pin.sym} 380 60 0 0 {name=l3 sig_type=std_logic lab=wlin2}
C {lab_pin.sym} 380 80 0 0 {name=l4 sig_type=std_logic lab=wlin3}
C {lab_pin.sym} 380 100 0 0 {name=l5 sig_type=std_logic lab=wlin4}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=wlin5}
C {lab_pin.sym} 380 140 0 0 {name=l7 sig_type=std_logic lab=wlin6}
C {lab_pin.sym} 380 160 0 0 {name=l8 sig_type=std_logic lab=wlin7}
C {lab_pin.sym} 380 180 0 0 {name=l9 sig_type=std_logic lab=wlin8}
C {lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=wlin9}
C {lab_pin.sym} 380 220 0 0 {name=l11 sig_type=std_logic lab=wlin10}
C {lab_pin.sym} 380 240 0 0 {name=l12 sig_type=std_logic lab=wlin11}
C {lab_pin.sym} 380 260 0 0 {name=l13 sig_type=std_logic lab=wlin12}
C {lab_pin.sym} 380 280 0 0 {name=l14 sig_type=std_logic lab=wlin13}
C {lab_pin.sym} 380 300 0 0 {name=l15 sig_type=std_logic lab=wlin14}
C {lab_pin.sym} 380 320 0 0 {name=l16 sig_type=std_logic lab=wlin15}
C {lab_pin.sym} 380 340 0 0 {name=l17 sig_type=std_logic lab=we0}
C {lab_pin.sym} 380 360 0 0 {name=l18 sig_type=std_logic lab=we1}
C {lab_pin.sym} 380 380 0 0 {name=l19 sig_type=std_logic lab=we2}
C {lab_pin.sym} 380 400 0 0 {name=l20 sig_type=std_logic lab=we3}
C {lab_pin.sym} 380 420 0 0 {name=l21 sig_type=std_logic lab=we4}
C {lab_pin.sym} 380 440 0 0 {name=l22 sig_type=std_logic lab=we5}
C {lab_pin.sym} 380 460 0 0 {name=l23 sig_type=std_logic lab=we6}
C {lab_pin.sym} 380 480 0 0 {name=l24 sig_type=std_logic lab=we7}
C {lab_pin.sym} 380 500 0 0 {name=l25 sig_type=std_logic lab=we8}
C {lab_pin.sym} 380 520 0 0 {name=l26 sig_type=std_logic lab=we9}
C {lab_pin.sym} 380 540 0 0 {name=l27 sig_type=std_logic lab=we10}
C {lab_pin.sym} 380 560 0 0 {name=l28 sig_type=std_logic lab=we11}
C {lab_pin.sym} 380 580 0 0 {name=l29 sig_type=std_logic lab=we12}
C {lab_pin.sym} 380 600 0 0 {name=l30 sig_type=std_logic lab=we13}
C {lab_pin.sym} 380 620 0 0 {name=l31 sig_type=std_logic lab=we14}
C {lab_pin.sym} 380 640 0 0 {name=l32 sig_type=std_logic lab=we15}
C {lab_pin.sym} 380 660 0 0 {name=l33 sig_type=std_logic lab=din0}
C {lab_pin.sym} 380 680 0 0 {name=l34 sig_type=std_logic lab=din1}
C {lab_pin.sym} 380 700 0 0 {name=l35 sig_type=std_logic lab=din2}
C {lab_pin.sym} 380 720 0 0 {name=l36 sig_type=std_logic lab=din3}
C {lab_pin.sym} 380 740 0 0 {name=l37 sig_type=std_logic lab=din4}
C {lab_pin.sym} 380 760 0 0 {name=l38 sig_type=std_logic lab=din5}
C {lab_pin.sym} 380 780 0 0 {name=l39 sig_type=std_logic lab=din6}
C {lab_pin.sym} 380 800 0 0 {name=l40 sig_type=std_logic lab=din7}
C {lab_pin.sym} 380 820 0 0 {name=l41 sig_type=std_logic lab=din8}
C {lab_pin.sym} 380 840 0 0 {name=l42 sig_type=std_logic lab=din9}
C {lab_pin.sym} 380 860 0 0 {name=l43 sig_type=std_logic lab=din10}
C {lab_pin.sym} 380 880 0 0 {name=l44 sig_type=std_logic lab=din11}
C {lab_pin.sym} 380 900 0 0 {name=l45 sig_type=std_logic lab=din12}
C {lab_pin.sym} 380 920 0 0 {name=l46 sig_type=std_logic lab=din13}
C {lab_pin.sym} 380 940 0 0 {name=l47 sig_type=std_logic lab=din14}
C {lab_pin.sym} 380 960 0 0 {name=l48 sig_type=std_logic lab=din15}
C {lab_pin.sym} 380 980 0 0 {name=l49 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 380 1000 0 0 {name=l50 sig_type=std_logic lab=rwlin}
C {lab_pin.sym} 620 20 2 0 {name=l51 sig_type=std_logic lab=dout0}
C {lab_pin.sym} 620 40 2 0 {name=l52 sig_type=std_logic lab=dout1}
C {lab_pin.sym} 620 60 2 0 {name=l53 sig_type=std_logic lab=dout2}
C {lab_pin.sym} 620 80 2 0 {name=l54 sig_type=std_logic lab=dout3}
C {lab_pin.sym} 620 100 2 0 {name=l55 sig_type=std_logic lab=dout4}
C {lab_pin.sym} 620 120 2 0 {name=l56 sig_type=std_logic lab=dout5}
C {lab_pin.sym} 620 140 2 0 {name=l57 sig_type=std_logic lab=dout6}
C {lab_pin.sym} 620 160 2 0 {name=l58 sig_type=std_logic lab=dout7}
C {lab_pin.sym} 620 180 2 0 {name=l59 sig_type=std_logic lab=dout8}
C {lab_pin.sym} 620 200 2 0 {name=l60 sig_type=std_logic lab=dout9}
C {lab_pin.sym} 620 220 2 0 {name=l61 sig_type=std_logic lab=dout10}
C {lab_pin.sym} 620 240 2 0 {name=l62 sig_type=std_logic lab=dout11}
C {lab_pin.sym} 620 260 2 0 {name=l63 sig_type=std_logic lab=dout12}
C {lab_pin.sym} 620 280 2 0 {name=l64 sig_type=std_logic lab=dout13}
C {lab_pin.sym} 620 300 2 0 {name=l65 sig_type=std_logic lab=dout14}
C {lab_pin.sym} 620 320 2 0 {name=l66 sig_type=std_logic lab=dout15}
C {lab_pin.sym} 620 340 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 360 2 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 380 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 2 0 {name=l70 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 420 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 440 2 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 460 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 480 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 520 2 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 540 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 560 2 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 580 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 2 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 620 2 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 640 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 660 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 680 2 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 720 2 0 {name=l86 sig_type=std_logic lab=vss}
C {vsource.sym} -300 600 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} -300 570 3 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 630 1 0 {name=l88 sig_type=std_logic lab=0}
C {vsource.sym} -180 600 0 0 {name=VGND value="'vgnd'" savecurrent=false}
C {lab_pin.sym} -180 570 3 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 630 1 0 {name=l90 sig_type=std_logic lab=0}
C {vsource.sym} -60 600 0 0 {name=VSUB value="0" savecurrent=false}
C {lab_pin.sym} -60 570 3 0 {name=l91 sig_type=std_logic lab=vsub}
C {lab_pin.sym} -60 630 1 0 {name=l92 sig_type=std_logic lab=0}
C {vsource.sym} 60 600 0 0 {name=VWLIN0 value="0" savecurrent=false}
C {lab_pin.sym} 60 570 3 0 {name=l93 sig_type=std_logic lab=wlin0}
C {lab_pin.sym} 60 630 1 0 {name=l94 sig_type=std_logic lab=0}
C {vsource.sym} 180 600 0 0 {name=VWLIN1 value="0" savecurrent=false}
C {lab_pin.sym} 180 570 3 0 {name=l95 sig_type=std_logic lab=wlin1}
C {lab_pin.sym} 180 630 1 0 {name=l96 sig_type=std_logic lab=0}
C {vsource.sym} 300 600 0 0 {name=VWLIN2 value="0" savecurrent=false}
C {lab_pin.sym} 300 570 3 0 {name=l97 sig_type=std_logic lab=wlin2}
C {lab_pin.sym} 300 630 1 0 {name=l98 sig_type=std_logic lab=0}
C {vsource.sym} 420 600 0 0 {name=VWLIN3 value="0" savecurrent=false}
C {lab_pin.sym} 420 570 3 0 {name=l99 sig_type=std_logic lab=wlin3}
C {lab_pin.sym} 420 630 1 0 {name=l100 sig_type=std_logic lab=0}
C {vsource.sym} 540 600 0 0 {name=VWLIN4 value="0" savecurrent=false}
C {lab_pin.sym} 540 570 3 0 {name=l101 sig_type=std_logic lab=wlin4}
C {lab_pin.sym} 540 630 1 0 {name=l102 sig_type=std_logic lab=0}
C {vsource.sym} 660 600 0 0 {name=VWLIN5 value="0" savecurrent=false}
C {lab_pin.sym} 660 570 3 0 {name=l103 sig_type=std_logic lab=wlin5}
C {lab_pin.sym} 660 630 1 0 {name=l104 sig_type=std_logic lab=0}
C {vsource.sym} 780 600 0 0 {name=VWLIN6 value="0" savecurrent=false}
C {lab_pin.sym} 780 570 3 0 {name=l105 sig_type=std_logic lab=wlin6}
C {lab_pin.sym} 780 630 1 0 {name=l106 sig_type=std_logic lab=0}
C {vsource.sym} 900 600 0 0 {name=VWLIN7 value="0" savecurrent=false}
C {lab_pin.sym} 900 570 3 0 {name=l107 sig_type=std_logic lab=wlin7}
C {lab_pin.sym} 900 630 1 0 {name=l108 sig_type=std_logic lab=0}
C {vsource.sym} 1020 600 0 0 {name=VWLIN8 value="0" savecurrent=false}
C {lab_pin.sym} 1020 570 3 0 {name=l109 sig_type=std_logic lab=wlin8}
C {lab_pin.sym} 1020 630 1 0 {name=l110 sig_type=std_logic lab=0}
C {vsource.sym} 1140 600 0 0 {name=VWLIN9 value="0" savecurrent=false}
C {lab_pin.sym} 1140 570 3 0 {name=l111 sig_type=std_logic lab=wlin9}
C {lab_pin.sym} 1140 630 1 0 {name=l112 sig_type=std_logic lab=0}
C {vsource.sym} 1260 600 0 0 {name=VWLIN10 value="0" savecurrent=false}
C {lab_pin.sym} 1260 570 3 0 {name=l113 sig_type=std_logic lab=wlin10}
C {lab_pin.sym} 1260 630 1 0 {name=l114 sig_type=std_logic lab=0}
C {vsource.sym} 1380 600 0 0 {name=VWLIN11 value="0" savecurrent=false}
C {lab_pin.sym} 1380 570 3 0 {name=l115 sig_type=std_logic lab=wlin11}
C {lab_pin.sym} 1380 630 1 0 {name=l116 sig_type=std_logic lab=0}
C {vsource.sym} 1500 600 0 0 {name=VWLIN12 value="0" savecurrent=false}
C {lab_pin.sym} 1500 570 3 0 {name=l117 sig_type=std_logic lab=wlin12}
C {lab_pin.sym} 1500 630 1 0 {name=l118 sig_type=std_logic lab=0}
C {vsource.sym} 1620 600 0 0 {name=VWLIN13 value="0" savecurrent=false}
C {lab_pin.sym} 1620 570 3 0 {name=l119 sig_type=std_logic lab=wlin13}
C {lab_pin.sym} 1620 630 1 0 {name=l120 sig_type=std_logic lab=0}
C {vsource.sym} 1740 600 0 0 {name=VWLIN14 value="0" savecurrent=false}
C {lab_pin.sym} 1740 570 3 0 {name=l121 sig_type=std_logic lab=wlin14}
C {lab_pin.sym} 1740 630 1 0 {name=l122 sig_type=std_logic lab=0}
C {vsource.sym} 1860 600 0 0 {name=VWLIN15 value="0" savecurrent=false}
C {lab_pin.sym} 1860 570 3 0 {name=l123 sig_type=std_logic lab=wlin15}
C {lab_pin.sym} 1860 630 1 0 {name=l124 sig_type=std_logic lab=0}
C {vsource.sym} 1980 600 0 0 {name=VWE0 value="0" savecurrent=false}
C {lab_pin.sym} 1980 570 3 0 {name=l125 sig_type=std_logic lab=we0}
C {lab_pin.sym} 1980 630 1 0 {name=l126 sig_type=std_logic lab=0}
C {vsource.sym} 2100 600 0 0 {name=VWE1 value="0" savecurrent=false}
C {lab_pin.sym} 2100 570 3 0 {name=l127 sig_type=std_logic lab=we1}
C {lab_pin.sym} 2100 630 1 0 {name=l128 sig_type=std_logic lab=0}
C {vsource.sym} 2220 600 0 0 {name=VWE2 value="0" savecurrent=false}
C {lab_pin.sym} 2220 570 3 0 {name=l129 sig_type=std_logic lab=we2}
C {lab_pin.sym} 2220 630 1 0 {name=l130 sig_type=std_logic lab=0}
C {vsource.sym} 2340 600 0 0 {name=VWE3 value="0" savecurrent=false}
C {lab_pin.sym} 2340 570 3 0 {name=l131 sig_type=std_logic lab=we3}
C {lab_pin.sym} 2340 630 1 0 {name=l132 sig_type=std_logic lab=0}
C {vsource.sym} 2460 600 0 0 {name=VWE4 value="0" savecurrent=false}
C {lab_pin.sym} 2460 570 3 0 {name=l133 sig_type=std_logic lab=we4}
C {lab_pin.sym} 2460 630 1 0 {name=l134 sig_type=std_logic lab=0}
C {vsource.sym} 2580 600 0 0 {name=VWE5 value="0" savecurrent=false}
C {lab_pin.sym} 2580 570 3 0 {name=l135 sig_type=std_logic lab=we5}
C {lab_pin.sym} 2580 630 1 0 {name=l136 sig_type=std_logic lab=0}
C {vsource.sym} 2700 600 0 0 {name=VWE6 value="0" savecurrent=false}
C {lab_pin.sym} 2700 570 3 0 {name=l137 sig_type=std_logic lab=we6}
C {lab_pin.sym} 2700 630 1 0 {name=l138 sig_type=std_logic lab=0}
C {vsource.sym} 2820 600 0 0 {name=VWE7 value="0" savecurrent=false}
C {lab_pin.sym} 2820 570 3 0 {name=l139 sig_type=std_logic lab=we7}
C {lab_pin.sym} 2820 630 1 0 {name=l140 sig_type=std_logic lab=0}
C {vsource.sym} 2940 600 0 0 {name=VWE8 value="0" savecurrent=false}
C {lab_pin.sym} 2940 570 3 0 {name=l141 sig_type=std_logic lab=we8}
C {lab_pin.sym} 2940 630 1 0 {name=l142 sig_type=std_logic lab=0}
C {vsource.sym} 3060 600 0 0 {name=VWE9 value="0" savecurrent=false}
C {lab_pin.sym} 3060 570 3 0 {name=l143 sig_type=std_logic lab=we9}
C {lab_pin.sym} 3060 630 1 0 {name=l144 sig_type=std_logic lab=0}
C {vsource.sym} 3180 600 0 0 {name=VWE10 value="0" savecurrent=false}
C {lab_pin.sym} 3180 570 3 0 {name=l145 sig_type=std_logic lab=we10}
C {lab_pin.sym} 3180 630 1 0 {name=l146 sig_type=std_logic lab=0}
C {vsource.sym} 3300 600 0 0 {name=VWE11 value="0" savecurrent=false}
C {lab_pin.sym} 3300 570 3 0 {name=l147 sig_type=std_logic lab=we11}
C {lab_pin.sym} 3300 630 1 0 {name=l148 sig_type=std_logic lab=0}
C {vsource.sym} 3420 600 0 0 {name=VWE12 value="0" savecurrent=false}
C {lab_pin.sym} 3420 570 3 0 {name=l149 sig_type=std_logic lab=we12}
C {lab_pin.sym} 3420 630 1 0 {name=l150 sig_type=std_logic lab=0}
C {vsource.sym} 3540 600 0 0 {name=VWE13 value="0" savecurrent=false}
C {lab_pin.sym} 3540 570 3 0 {name=l151 sig_type=std_logic lab=we13}
C {lab_pin.sym} 3540 630 1 0 {name=l152 sig_type=std_logic lab=0}
C {vsource.sym} 3660 600 0 0 {name=VWE14 value="0" savecurrent=false}
C {lab_pin.sym} 3660 570 3 0 {name=l153 sig_type=std_logic lab=we14}
C {lab_pin.sym} 3660 630 1 0 {name=l154 sig_type=std_logic lab=0}
C {vsource.sym} 3780 600 0 0 {name=VWE15 value="0" savecurrent=false}
C {lab_pin.sym} 3780 570 3 0 {name=l155 sig_type=std_logic lab=we15}
C {lab_pin.sym} 3780 630 1 0 {name=l156 sig_type=std_logic lab=0}
C {vsource.sym} 3900 600 0 0 {name=VDIN0 value="0" savecurrent=false}
C {lab_pin.sym} 3900 570 3 0 {name=l157 sig_type=std_logic lab=din0}
C {lab_pin.sym} 3900 630 1 0 {name=l158 sig_type=std_logic lab=0}
C {vsource.sym} 4020 600 0 0 {name=VDIN1 value="0" savecurrent=false}
C {lab_pin.sym} 4020 570 3 0 {name=l159 sig_type=std_logic lab=din1}
C {lab_pin.sym} 4020 630 1 0 {name=l160 sig_type=std_logic lab=0}
C {vsource.sym} 4140 600 0 0 {name=VDIN2 value="0" savecurrent=false}
C {lab_pin.sym} 4140 570 3 0 {name=l161 sig_type=std_logic lab=din2}
C {lab_pin.sym} 4140 630 1 0 {name=l162 sig_type=std_logic lab=0}
C {vsource.sym} 4260 600 0 0 {name=VDIN3 value="0" savecurrent=false}
C {lab_pin.sym} 4260 570 3 0 {name=l163 sig_type=std_logic lab=din3}
C {lab_pin.sym} 4260 630 1 0 {name=l164 sig_type=std_logic lab=0}
C {vsource.sym} 4380 600 0 0 {name=VDIN4 value="0" savecurrent=false}
C {lab_pin.sym} 4380 570 3 0 {name=l165 sig_type=std_logic lab=din4}
C {lab_pin.sym} 4380 630 1 0 {name=l166 sig_type=std_logic lab=0}
C {vsource.sym} 4500 600 0 0 {name=VDIN5 value="0" savecurrent=false}
C {lab_pin.sym} 4500 570 3 0 {name=l167 sig_type=std_logic lab=din5}
C {lab_pin.sym} 4500 630 1 0 {name=l168 sig_type=std_logic lab=0}
C {vsource.sym} 4620 600 0 0 {name=VDIN6 value="0" savecurrent=false}
C {lab_pin.sym} 4620 570 3 0 {name=l169 sig_type=std_logic lab=din6}
C {lab_pin.sym} 4620 630 1 0 {name=l170 sig_type=std_logic lab=0}
C {vsource.sym} 4740 600 0 0 {name=VDIN7 value="0" savecurrent=false}
C {lab_pin.sym} 4740 570 3 0 {name=l171 sig_type=std_logic lab=din7}
C {lab_pin.sym} 4740 630 1 0 {name=l172 sig_type=std_logic lab=0}
C {vsource.sym} 4860 600 0 0 {name=VDIN8 value="0" savecurrent=false}
C {lab_pin.sym} 4860 570 3 0 {name=l173 sig_type=std_logic lab=din8}
C {lab_pin.sym} 4860 630 1 0 {name=l174 sig_type=std_logic lab=0}
C {vsource.sym} 4980 600 0 0 {name=VDIN9 value="0" savecurrent=false}
C {lab_pin.sym} 4980 570 3 0 {name=l175 sig_type=std_logic lab=din9}
C {lab_pin.sym} 4980 630 1 0 {name=l176 sig_type=std_logic lab=0}
C {vsource.sym} 5100 600 0 0 {name=VDIN10 value="0" savecurrent=false}
C {lab_pin.sym} 5100 570 3 0 {name=l177 sig_type=std_logic lab=din10}
C {lab_pin.sym} 5100 630 1 0 {name=l178 sig_type=std_logic lab=0}
C {vsource.sym} 5220 600 0 0 {name=VDIN11 value="0" savecurrent=false}
C {lab_pin.sym} 5220 570 3 0 {name=l179 sig_type=std_logic lab=din11}
C {lab_pin.sym} 5220 630 1 0 {name=l180 sig_type=std_logic lab=0}
C {vsource.sym} 5340 600 0 0 {name=VDIN12 value="0" savecurrent=false}
C {lab_pin.sym} 5340 570 3 0 {name=l181 sig_type=std_logic lab=din12}
C {lab_pin.sym} 5340 630 1 0 {name=l182 sig_type=std_logic lab=0}
C {vsource.sym} 5460 600 0 0 {name=VDIN13 value="0" savecurrent=false}
C {lab_pin.sym} 5460 570 3 0 {name=l183 sig_type=std_logic lab=din13}
C {lab_pin.sym} 5460 630 1 0 {name=l184 sig_type=std_logic lab=0}
C {vsource.sym} 5580 600 0 0 {name=VDIN14 value="0" savecurrent=false}
C {lab_pin.sym} 5580 570 3 0 {name=l185 sig_type=std_logic lab=din14}
C {lab_pin.sym} 5580 630 1 0 {name=l186 sig_type=std_logic lab=0}
C {vsource.sym} 5700 600 0 0 {name=VDIN15 value="0" savecurrent=false}
C {lab_pin.sym} 5700 570 3 0 {name=l187 sig_type=std_logic lab=din15}
C {lab_pin.sym} 5700 630 1 0 {name=l188 sig_type=std_logic lab=0}
C {vsource.sym} 5820 600 0 0 {name=VPCHB value="0" savecurrent=false}
C {lab_pin.sym} 5820 570 3 0 {name=l189 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 5820 630 1 0 {name=l190 sig_type=std_logic lab=0}
C {vsource.sym} 5940 600 0 0 {name=VRWLIN value="0" savecurrent=false}
C {lab_pin.sym} 5940 570 3 0 {name=l191 sig_type=std_logic lab=rwlin}
C {lab_pin.sym} 5940 630 1 0 {name=l192 sig_type=std_logic lab=0}

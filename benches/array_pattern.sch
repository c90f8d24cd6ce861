v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Pattern bench: 16x16 array; stimulus PWL sources appended per pattern by bitcellmargins.pattern} 0 -80 0 0 0.4 0.4 {}
C {cells/array16x16/array16x16.sym} 400 0 0 0 {name=xarr}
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
C {lab_pin.sym} 620 20 2 0 {name=l50 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 620 40 2 0 {name=l51 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 620 60 2 0 {name=l52 sig_type=std_logic lab=bl2}
C {lab_pin.sym} 620 80 2 0 {name=l53 sig_type=std_logic lab=bl3}
C {lab_pin.sym} 620 100 2 0 {name=l54 sig_type=std_logic lab=bl4}
C {lab_pin.sym} 620 120 2 0 {name=l55 sig_type=std_logic lab=bl5}
C {lab_pin.sym} 620 140 2 0 {name=l56 sig_type=std_logic lab=bl6}
C {lab_pin.sym} 620 160 2 0 {name=l57 sig_type=std_logic lab=bl7}
C {lab_pin.sym} 620 180 2 0 {name=l58 sig_type=std_logic lab=bl8}
C {lab_pin.sym} 620 200 2 0 {name=l59 sig_type=std_logic lab=bl9}
C {lab_pin.sym} 620 220 2 0 {name=l60 sig_type=std_logic lab=bl10}
C {lab_pin.sym} 620 240 2 0 {name=l61 sig_type=std_logic lab=bl11}
C {lab_pin.sym} 620 260 2 0 {name=l62 sig_type=std_logic lab=bl12}
C {lab_pin.sym} 620 280 2 0 {name=l63 sig_type=std_logic lab=bl13}
C {lab_pin.sym} 620 300 2 0 {name=l64 sig_type=std_logic lab=bl14}
C {lab_pin.sym} 620 320 2 0 {name=l65 sig_type=std_logic lab=bl15}
C {lab_pin.sym} 620 340 2 0 {name=l66 sig_type=std_logic lab=blb0}
C {lab_pin.sym} 620 360 2 0 {name=l67 sig_type=std_logic lab=blb1}
C {lab_pin.sym} 620 380 2 0 {name=l68 sig_type=std_logic lab=blb2}
C {lab_pin.sym} 620 400 2 0 {name=l69 sig_type=std_logic lab=blb3}
C {lab_pin.sym} 620 420 2 0 {name=l70 sig_type=std_logic lab=blb4}
C {lab_pin.sym} 620 440 2 0 {name=l71 sig_type=std_logic lab=blb5}
C {lab_pin.sym} 620 460 2 0 {name=l72 sig_type=std_logic lab=blb6}
C {lab_pin.sym} 620 480 2 0 {name=l73 sig_type=std_logic lab=blb7}
C {lab_pin.sym} 620 500 2 0 {name=l74 sig_type=std_logic lab=blb8}
C {lab_pin.sym} 620 520 2 0 {name=l75 sig_type=std_logic lab=blb9}
C {lab_pin.sym} 620 540 2 0 {name=l76 sig_type=std_logic lab=blb10}
C {lab_pin.sym} 620 560 2 0 {name=l77 sig_type=std_logic lab=blb11}
C {lab_pin.sym} 620 580 2 0 {name=l78 sig_type=std_logic lab=blb12}
C {lab_pin.sym} 620 600 2 0 {name=l79 sig_type=std_logic lab=blb13}
C {lab_pin.sym} 620 620 2 0 {name=l80 sig_type=std_logic lab=blb14}
C {lab_pin.sym} 620 640 2 0 {name=l81 sig_type=std_logic lab=blb15}
C {lab_pin.sym} 620 660 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 680 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 720 2 0 {name=l85 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 740 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 760 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 780 2 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 820 2 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 840 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 860 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 880 2 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 920 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 940 2 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 960 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 980 2 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1020 2 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 2 0 {name=l101 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p0 lab=wlin0}
C {ipin.sym} -190 -400 0 0 {name=p1 lab=wlin1}
C {ipin.sym} -80 -400 0 0 {name=p2 lab=wlin2}
C {ipin.sym} 30 -400 0 0 {name=p3 lab=wlin3}
C {ipin.sym} 140 -400 0 0 {name=p4 lab=wlin4}
C {ipin.sym} 250 -400 0 0 {name=p5 lab=wlin5}
C {ipin.sym} 360 -400 0 0 {name=p6 lab=wlin6}
C {ipin.sym} 470 -400 0 0 {name=p7 lab=wlin7}
C {ipin.sym} 580 -400 0 0 {name=p8 lab=wlin8}
C {ipin.sym} 690 -400 0 0 {name=p9 lab=wlin9}
C {ipin.sym} 800 -400 0 0 {name=p10 lab=wlin10}
C {ipin.sym} 910 -400 0 0 {name=p11 lab=wlin11}
C {ipin.sym} 1020 -400 0 0 {name=p12 lab=wlin12}
C {ipin.sym} 1130 -400 0 0 {name=p13 lab=wlin13}
C {ipin.sym} 1240 -400 0 0 {name=p14 lab=wlin14}
C {ipin.sym} 1350 -400 0 0 {name=p15 lab=wlin15}
C {ipin.sym} 1460 -400 0 0 {name=p16 lab=we0}
C {ipin.sym} 1570 -400 0 0 {name=p17 lab=we1}
C {ipin.sym} 1680 -400 0 0 {name=p18 lab=we2}
C {ipin.sym} 1790 -400 0 0 {name=p19 lab=we3}
C {ipin.sym} 1900 -400 0 0 {name=p20 lab=we4}
C {ipin.sym} 2010 -400 0 0 {name=p21 lab=we5}
C {ipin.sym} 2120 -400 0 0 {name=p22 lab=we6}
C {ipin.sym} 2230 -400 0 0 {name=p23 lab=we7}
C {ipin.sym} 2340 -400 0 0 {name=p24 lab=we8}
C {ipin.sym} 2450 -400 0 0 {name=p25 lab=we9}
C {ipin.sym} 2560 -400 0 0 {name=p26 lab=we10}
C {ipin.sym} 2670 -400 0 0 {name=p27 lab=we11}
C {ipin.sym} 2780 -400 0 0 {name=p28 lab=we12}
C {ipin.sym} 2890 -400 0 0 {name=p29 lab=we13}
C {ipin.sym} 3000 -400 0 0 {name=p30 lab=we14}
C {ipin.sym} 3110 -400 0 0 {name=p31 lab=we15}
C {ipin.sym} 3220 -400 0 0 {name=p32 lab=din0}
C {ipin.sym} 3330 -400 0 0 {name=p33 lab=din1}
C {ipin.sym} 3440 -400 0 0 {name=p34 lab=din2}
C {ipin.sym} 3550 -400 0 0 {name=p35 lab=din3}
C {ipin.sym} 3660 -400 0 0 {name=p36 lab=din4}
C {ipin.sym} 3770 -400 0 0 {name=p37 lab=din5}
C {ipin.sym} 3880 -400 0 0 {name=p38 lab=din6}
C {ipin.sym} 3990 -400 0 0 {name=p39 lab=din7}
C {ipin.sym} 4100 -400 0 0 {name=p40 lab=din8}
C {ipin.sym} 4210 -400 0 0 {name=p41 lab=din9}
C {ipin.sym} 4320 -400 0 0 {name=p42 lab=din10}
C {ipin.sym} 4430 -400 0 0 {name=p43 lab=din11}
C {ipin.sym} 4540 -400 0 0 {name=p44 lab=din12}
C {ipin.sym} 4650 -400 0 0 {name=p45 lab=din13}
C {ipin.sym} 4760 -400 0 0 {name=p46 lab=din14}
C {ipin.sym} 4870 -400 0 0 {name=p47 lab=din15}
C {ipin.sym} 4980 -400 0 0 {name=p48 lab=pchb}
C {vsource.sym} -300 600 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} -300 570 3 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 630 1 0 {name=l103 sig_type=std_logic lab=0}
C {vsource.sym} -180 600 0 0 {name=VGND value="'vgnd'" savecurrent=false}
C {lab_pin.sym} -180 570 3 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 630 1 0 {name=l105 sig_type=std_logic lab=0}
C {vsource.sym} -60 600 0 0 {name=VSUB value="0" savecurrent=false}
C {lab_pin.sym} -60 570 3 0 {name=l106 sig_type=std_logic lab=vsub}
C {lab_pin.sym} -60 630 1 0 {name=l107 sig_type=std_logic lab=0}

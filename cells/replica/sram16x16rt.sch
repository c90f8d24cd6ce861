v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sram16x16rt: self-timed macro = sram16x16 (array + periphery + sense) + replcol driving SAE} 0 -80 0 0 0.4 0.4 {}
C {cells/sram16x16/sram16x16.sym} 0 0 0 0 {name=xmac}
C {lab_pin.sym} -20 20 0 0 {name=l1 sig_type=std_logic lab=WLIN0}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=WLIN1}
C {lab_pin.sym} -20 60 0 0 {name=l3 sig_type=std_logic lab=WLIN2}
C {lab_pin.sym} -20 80 0 0 {name=l4 sig_type=std_logic lab=WLIN3}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=WLIN4}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=WLIN5}
C {lab_pin.sym} -20 140 0 0 {name=l7 sig_type=std_logic lab=WLIN6}
C {lab_pin.sym} -20 160 0 0 {name=l8 sig_type=std_logic lab=WLIN7}
C {lab_pin.sym} -20 180 0 0 {name=l9 sig_type=std_logic lab=WLIN8}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=WLIN9}
C {lab_pin.sym} -20 220 0 0 {name=l11 sig_type=std_logic lab=WLIN10}
C {lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=WLIN11}
C {lab_pin.sym} -20 260 0 0 {name=l13 sig_type=std_logic lab=WLIN12}
C {lab_pin.sym} -20 280 0 0 {name=l14 sig_type=std_logic lab=WLIN13}
C {lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=WLIN14}
C {lab_pin.sym} -20 320 0 0 {name=l16 sig_type=std_logic lab=WLIN15}
C {lab_pin.sym} -20 340 0 0 {name=l17 sig_type=std_logic lab=WE0}
C {lab_pin.sym} -20 360 0 0 {name=l18 sig_type=std_logic lab=WE1}
C {lab_pin.sym} -20 380 0 0 {name=l19 sig_type=std_logic lab=WE2}
C {lab_pin.sym} -20 400 0 0 {name=l20 sig_type=std_logic lab=WE3}
C {lab_pin.sym} -20 420 0 0 {name=l21 sig_type=std_logic lab=WE4}
C {lab_pin.sym} -20 440 0 0 {name=l22 sig_type=std_logic lab=WE5}
C {lab_pin.sym} -20 460 0 0 {name=l23 sig_type=std_logic lab=WE6}
C {lab_pin.sym} -20 480 0 0 {name=l24 sig_type=std_logic lab=WE7}
C {lab_pin.sym} -20 500 0 0 {name=l25 sig_type=std_logic lab=WE8}
C {lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=WE9}
C {lab_pin.sym} -20 540 0 0 {name=l27 sig_type=std_logic lab=WE10}
C {lab_pin.sym} -20 560 0 0 {name=l28 sig_type=std_logic lab=WE11}
C {lab_pin.sym} -20 580 0 0 {name=l29 sig_type=std_logic lab=WE12}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=WE13}
C {lab_pin.sym} -20 620 0 0 {name=l31 sig_type=std_logic lab=WE14}
C {lab_pin.sym} -20 640 0 0 {name=l32 sig_type=std_logic lab=WE15}
C {lab_pin.sym} -20 660 0 0 {name=l33 sig_type=std_logic lab=DIN0}
C {lab_pin.sym} -20 680 0 0 {name=l34 sig_type=std_logic lab=DIN1}
C {lab_pin.sym} -20 700 0 0 {name=l35 sig_type=std_logic lab=DIN2}
C {lab_pin.sym} -20 720 0 0 {name=l36 sig_type=std_logic lab=DIN3}
C {lab_pin.sym} -20 740 0 0 {name=l37 sig_type=std_logic lab=DIN4}
C {lab_pin.sym} -20 760 0 0 {name=l38 sig_type=std_logic lab=DIN5}
C {lab_pin.sym} -20 780 0 0 {name=l39 sig_type=std_logic lab=DIN6}
C {lab_pin.sym} -20 800 0 0 {name=l40 sig_type=std_logic lab=DIN7}
C {lab_pin.sym} -20 820 0 0 {name=l41 sig_type=std_logic lab=DIN8}
C {lab_pin.sym} -20 840 0 0 {name=l42 sig_type=std_logic lab=DIN9}
C {lab_pin.sym} -20 860 0 0 {name=l43 sig_type=std_logic lab=DIN10}
C {lab_pin.sym} -20 880 0 0 {name=l44 sig_type=std_logic lab=DIN11}
C {lab_pin.sym} -20 900 0 0 {name=l45 sig_type=std_logic lab=DIN12}
C {lab_pin.sym} -20 920 0 0 {name=l46 sig_type=std_logic lab=DIN13}
C {lab_pin.sym} -20 940 0 0 {name=l47 sig_type=std_logic lab=DIN14}
C {lab_pin.sym} -20 960 0 0 {name=l48 sig_type=std_logic lab=DIN15}
C {lab_pin.sym} -20 980 0 0 {name=l49 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} -20 1000 0 0 {name=l50 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 220 20 2 0 {name=l51 sig_type=std_logic lab=DOUT0}
C {lab_pin.sym} 220 40 2 0 {name=l52 sig_type=std_logic lab=DOUT1}
C {lab_pin.sym} 220 60 2 0 {name=l53 sig_type=std_logic lab=DOUT2}
C {lab_pin.sym} 220 80 2 0 {name=l54 sig_type=std_logic lab=DOUT3}
C {lab_pin.sym} 220 100 2 0 {name=l55 sig_type=std_logic lab=DOUT4}
C {lab_pin.sym} 220 120 2 0 {name=l56 sig_type=std_logic lab=DOUT5}
C {lab_pin.sym} 220 140 2 0 {name=l57 sig_type=std_logic lab=DOUT6}
C {lab_pin.sym} 220 160 2 0 {name=l58 sig_type=std_logic lab=DOUT7}
C {lab_pin.sym} 220 180 2 0 {name=l59 sig_type=std_logic lab=DOUT8}
C {lab_pin.sym} 220 200 2 0 {name=l60 sig_type=std_logic lab=DOUT9}
C {lab_pin.sym} 220 220 2 0 {name=l61 sig_type=std_logic lab=DOUT10}
C {lab_pin.sym} 220 240 2 0 {name=l62 sig_type=std_logic lab=DOUT11}
C {lab_pin.sym} 220 260 2 0 {name=l63 sig_type=std_logic lab=DOUT12}
C {lab_pin.sym} 220 280 2 0 {name=l64 sig_type=std_logic lab=DOUT13}
C {lab_pin.sym} 220 300 2 0 {name=l65 sig_type=std_logic lab=DOUT14}
C {lab_pin.sym} 220 320 2 0 {name=l66 sig_type=std_logic lab=DOUT15}
C {lab_pin.sym} 220 340 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 360 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 380 2 0 {name=l69 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 220 400 2 0 {name=l70 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 220 420 2 0 {name=l71 sig_type=std_logic lab=VGND0}
C {lab_pin.sym} 220 440 2 0 {name=l72 sig_type=std_logic lab=VGND1}
C {lab_pin.sym} 220 460 2 0 {name=l73 sig_type=std_logic lab=VGND2}
C {lab_pin.sym} 220 480 2 0 {name=l74 sig_type=std_logic lab=VGND3}
C {lab_pin.sym} 220 500 2 0 {name=l75 sig_type=std_logic lab=VGND4}
C {lab_pin.sym} 220 520 2 0 {name=l76 sig_type=std_logic lab=VGND5}
C {lab_pin.sym} 220 540 2 0 {name=l77 sig_type=std_logic lab=VGND6}
C {lab_pin.sym} 220 560 2 0 {name=l78 sig_type=std_logic lab=VGND7}
C {lab_pin.sym} 220 580 2 0 {name=l79 sig_type=std_logic lab=VGND8}
C {lab_pin.sym} 220 600 2 0 {name=l80 sig_type=std_logic lab=VGND9}
C {lab_pin.sym} 220 620 2 0 {name=l81 sig_type=std_logic lab=VGND10}
C {lab_pin.sym} 220 640 2 0 {name=l82 sig_type=std_logic lab=VGND11}
C {lab_pin.sym} 220 660 2 0 {name=l83 sig_type=std_logic lab=VGND12}
C {lab_pin.sym} 220 680 2 0 {name=l84 sig_type=std_logic lab=VGND13}
C {lab_pin.sym} 220 700 2 0 {name=l85 sig_type=std_logic lab=VGND14}
C {lab_pin.sym} 220 720 2 0 {name=l86 sig_type=std_logic lab=VGND15}
C {cells/replica/replcol.sym} 600 0 0 0 {name=xrep}
C {lab_pin.sym} 580 20 0 0 {name=l87 sig_type=std_logic lab=RWLIN}
C {lab_pin.sym} 580 40 0 0 {name=l88 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 740 20 2 0 {name=l89 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 740 40 2 0 {name=l90 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 740 60 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 80 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 100 2 0 {name=l93 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 740 120 2 0 {name=l94 sig_type=std_logic lab=VSUB}
C {ipin.sym} -400 -300 0 0 {name=p0 lab=WLIN0}
C {ipin.sym} -290 -300 0 0 {name=p1 lab=WLIN1}
C {ipin.sym} -180 -300 0 0 {name=p2 lab=WLIN2}
C {ipin.sym} -70 -300 0 0 {name=p3 lab=WLIN3}
C {ipin.sym} 40 -300 0 0 {name=p4 lab=WLIN4}
C {ipin.sym} 150 -300 0 0 {name=p5 lab=WLIN5}
C {ipin.sym} 260 -300 0 0 {name=p6 lab=WLIN6}
C {ipin.sym} 370 -300 0 0 {name=p7 lab=WLIN7}
C {ipin.sym} 480 -300 0 0 {name=p8 lab=WLIN8}
C {ipin.sym} 590 -300 0 0 {name=p9 lab=WLIN9}
C {ipin.sym} 700 -300 0 0 {name=p10 lab=WLIN10}
C {ipin.sym} 810 -300 0 0 {name=p11 lab=WLIN11}
C {ipin.sym} 920 -300 0 0 {name=p12 lab=WLIN12}
C {ipin.sym} 1030 -300 0 0 {name=p13 lab=WLIN13}
C {ipin.sym} 1140 -300 0 0 {name=p14 lab=WLIN14}
C {ipin.sym} 1250 -300 0 0 {name=p15 lab=WLIN15}
C {ipin.sym} 1360 -300 0 0 {name=p16 lab=WE0}
C {ipin.sym} 1470 -300 0 0 {name=p17 lab=WE1}
C {ipin.sym} 1580 -300 0 0 {name=p18 lab=WE2}
C {ipin.sym} 1690 -300 0 0 {name=p19 lab=WE3}
C {ipin.sym} 1800 -300 0 0 {name=p20 lab=WE4}
C {ipin.sym} 1910 -300 0 0 {name=p21 lab=WE5}
C {ipin.sym} 2020 -300 0 0 {name=p22 lab=WE6}
C {ipin.sym} 2130 -300 0 0 {name=p23 lab=WE7}
C {ipin.sym} 2240 -300 0 0 {name=p24 lab=WE8}
C {ipin.sym} 2350 -300 0 0 {name=p25 lab=WE9}
C {ipin.sym} 2460 -300 0 0 {name=p26 lab=WE10}
C {ipin.sym} 2570 -300 0 0 {name=p27 lab=WE11}
C {ipin.sym} 2680 -300 0 0 {name=p28 lab=WE12}
C {ipin.sym} 2790 -300 0 0 {name=p29 lab=WE13}
C {ipin.sym} 2900 -300 0 0 {name=p30 lab=WE14}
C {ipin.sym} 3010 -300 0 0 {name=p31 lab=WE15}
C {ipin.sym} 3120 -300 0 0 {name=p32 lab=DIN0}
C {ipin.sym} 3230 -300 0 0 {name=p33 lab=DIN1}
C {ipin.sym} 3340 -300 0 0 {name=p34 lab=DIN2}
C {ipin.sym} 3450 -300 0 0 {name=p35 lab=DIN3}
C {ipin.sym} 3560 -300 0 0 {name=p36 lab=DIN4}
C {ipin.sym} 3670 -300 0 0 {name=p37 lab=DIN5}
C {ipin.sym} 3780 -300 0 0 {name=p38 lab=DIN6}
C {ipin.sym} 3890 -300 0 0 {name=p39 lab=DIN7}
C {ipin.sym} 4000 -300 0 0 {name=p40 lab=DIN8}
C {ipin.sym} 4110 -300 0 0 {name=p41 lab=DIN9}
C {ipin.sym} 4220 -300 0 0 {name=p42 lab=DIN10}
C {ipin.sym} 4330 -300 0 0 {name=p43 lab=DIN11}
C {ipin.sym} 4440 -300 0 0 {name=p44 lab=DIN12}
C {ipin.sym} 4550 -300 0 0 {name=p45 lab=DIN13}
C {ipin.sym} 4660 -300 0 0 {name=p46 lab=DIN14}
C {ipin.sym} 4770 -300 0 0 {name=p47 lab=DIN15}
C {ipin.sym} 4880 -300 0 0 {name=p48 lab=PCHB}
C {ipin.sym} 4990 -300 0 0 {name=p49 lab=RWLIN}
C {opin.sym} 5100 -300 0 0 {name=p50 lab=DOUT0}
C {opin.sym} 5210 -300 0 0 {name=p51 lab=DOUT1}
C {opin.sym} 5320 -300 0 0 {name=p52 lab=DOUT2}
C {opin.sym} 5430 -300 0 0 {name=p53 lab=DOUT3}
C {opin.sym} 5540 -300 0 0 {name=p54 lab=DOUT4}
C {opin.sym} 5650 -300 0 0 {name=p55 lab=DOUT5}
C {opin.sym} 5760 -300 0 0 {name=p56 lab=DOUT6}
C {opin.sym} 5870 -300 0 0 {name=p57 lab=DOUT7}
C {opin.sym} 5980 -300 0 0 {name=p58 lab=DOUT8}
C {opin.sym} 6090 -300 0 0 {name=p59 lab=DOUT9}
C {opin.sym} 6200 -300 0 0 {name=p60 lab=DOUT10}
C {opin.sym} 6310 -300 0 0 {name=p61 lab=DOUT11}
C {opin.sym} 6420 -300 0 0 {name=p62 lab=DOUT12}
C {opin.sym} 6530 -300 0 0 {name=p63 lab=DOUT13}
C {opin.sym} 6640 -300 0 0 {name=p64 lab=DOUT14}
C {opin.sym} 6750 -300 0 0 {name=p65 lab=DOUT15}
C {iopin.sym} 6860 -300 0 0 {name=p66 lab=VDD}
C {iopin.sym} 6970 -300 0 0 {name=p67 lab=VSS}
C {iopin.sym} 7080 -300 0 0 {name=p68 lab=VNW}
C {iopin.sym} 7190 -300 0 0 {name=p69 lab=VSUB}
C {iopin.sym} 7300 -300 0 0 {name=p70 lab=VGND0}
C {iopin.sym} 7410 -300 0 0 {name=p71 lab=VGND1}
C {iopin.sym} 7520 -300 0 0 {name=p72 lab=VGND2}
C {iopin.sym} 7630 -300 0 0 {name=p73 lab=VGND3}
C {iopin.sym} 7740 -300 0 0 {name=p74 lab=VGND4}
C {iopin.sym} 7850 -300 0 0 {name=p75 lab=VGND5}
C {iopin.sym} 7960 -300 0 0 {name=p76 lab=VGND6}
C {iopin.sym} 8070 -300 0 0 {name=p77 lab=VGND7}
C {iopin.sym} 8180 -300 0 0 {name=p78 lab=VGND8}
C {iopin.sym} 8290 -300 0 0 {name=p79 lab=VGND9}
C {iopin.sym} 8400 -300 0 0 {name=p80 lab=VGND10}
C {iopin.sym} 8510 -300 0 0 {name=p81 lab=VGND11}
C {iopin.sym} 8620 -300 0 0 {name=p82 lab=VGND12}
C {iopin.sym} 8730 -300 0 0 {name=p83 lab=VGND13}
C {iopin.sym} 8840 -300 0 0 {name=p84 lab=VGND14}
C {iopin.sym} 8950 -300 0 0 {name=p85 lab=VGND15}

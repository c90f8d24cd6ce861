v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Transient write with the NBL assist (colnbl) on a 16-cell column; raised-VGND assist (vgndassist) on the cell ground; nblon / vgaon select the assist, ts scales the cycle} 0 -80 0 0 0.4 0.4 {}
C {cells/sram6t/sram6t.sym} 400 200 0 0 {name=x1}
C {lab_pin.sym} 320 140 0 0 {name=l1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 140 2 0 {name=l2 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 180 0 0 {name=l3 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 320 220 0 0 {name=l4 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 180 2 0 {name=l5 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 220 2 0 {name=l6 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 260 0 0 {name=l7 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 450 0 0 {name=xo1}
C {lab_pin.sym} 320 390 0 0 {name=l8 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 390 2 0 {name=l9 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 430 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 470 0 0 {name=l11 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 430 2 0 {name=l12 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 470 2 0 {name=l13 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 510 0 0 {name=l14 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 700 0 0 {name=xo2}
C {lab_pin.sym} 320 640 0 0 {name=l15 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 640 2 0 {name=l16 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 680 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 720 0 0 {name=l18 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 680 2 0 {name=l19 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 720 2 0 {name=l20 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 760 0 0 {name=l21 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 950 0 0 {name=xo3}
C {lab_pin.sym} 320 890 0 0 {name=l22 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 890 2 0 {name=l23 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 930 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 970 0 0 {name=l25 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 930 2 0 {name=l26 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 970 2 0 {name=l27 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 1010 0 0 {name=l28 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 1200 0 0 {name=xo4}
C {lab_pin.sym} 320 1140 0 0 {name=l29 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 1140 2 0 {name=l30 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 1180 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1220 0 0 {name=l32 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 1180 2 0 {name=l33 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 1220 2 0 {name=l34 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 1260 0 0 {name=l35 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 1450 0 0 {name=xo5}
C {lab_pin.sym} 320 1390 0 0 {name=l36 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 1390 2 0 {name=l37 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 1430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1470 0 0 {name=l39 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 1430 2 0 {name=l40 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 1470 2 0 {name=l41 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 1510 0 0 {name=l42 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 1700 0 0 {name=xo6}
C {lab_pin.sym} 320 1640 0 0 {name=l43 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 1640 2 0 {name=l44 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 1680 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1720 0 0 {name=l46 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 1680 2 0 {name=l47 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 1720 2 0 {name=l48 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 1760 0 0 {name=l49 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 1950 0 0 {name=xo7}
C {lab_pin.sym} 320 1890 0 0 {name=l50 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 1890 2 0 {name=l51 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 1930 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1970 0 0 {name=l53 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 1930 2 0 {name=l54 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 1970 2 0 {name=l55 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 2010 0 0 {name=l56 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 2200 0 0 {name=xo8}
C {lab_pin.sym} 320 2140 0 0 {name=l57 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 2140 2 0 {name=l58 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 2180 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2220 0 0 {name=l60 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 2180 2 0 {name=l61 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 2220 2 0 {name=l62 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 2260 0 0 {name=l63 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 2450 0 0 {name=xo9}
C {lab_pin.sym} 320 2390 0 0 {name=l64 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 2390 2 0 {name=l65 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 2430 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2470 0 0 {name=l67 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 2430 2 0 {name=l68 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 2470 2 0 {name=l69 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 2510 0 0 {name=l70 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 2700 0 0 {name=xo10}
C {lab_pin.sym} 320 2640 0 0 {name=l71 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 2640 2 0 {name=l72 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 2680 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2720 0 0 {name=l74 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 2680 2 0 {name=l75 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 2720 2 0 {name=l76 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 2760 0 0 {name=l77 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 2950 0 0 {name=xo11}
C {lab_pin.sym} 320 2890 0 0 {name=l78 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 2890 2 0 {name=l79 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 2930 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2970 0 0 {name=l81 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 2930 2 0 {name=l82 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 2970 2 0 {name=l83 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 3010 0 0 {name=l84 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 3200 0 0 {name=xo12}
C {lab_pin.sym} 320 3140 0 0 {name=l85 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 3140 2 0 {name=l86 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 3180 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3220 0 0 {name=l88 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 3180 2 0 {name=l89 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 3220 2 0 {name=l90 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 3260 0 0 {name=l91 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 3450 0 0 {name=xo13}
C {lab_pin.sym} 320 3390 0 0 {name=l92 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 3390 2 0 {name=l93 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 3430 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3470 0 0 {name=l95 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 3430 2 0 {name=l96 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 3470 2 0 {name=l97 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 3510 0 0 {name=l98 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 3700 0 0 {name=xo14}
C {lab_pin.sym} 320 3640 0 0 {name=l99 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 3640 2 0 {name=l100 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 3680 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3720 0 0 {name=l102 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 3680 2 0 {name=l103 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 3720 2 0 {name=l104 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 3760 0 0 {name=l105 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 3950 0 0 {name=xo15}
C {lab_pin.sym} 320 3890 0 0 {name=l106 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 3890 2 0 {name=l107 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 3930 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3970 0 0 {name=l109 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 3930 2 0 {name=l110 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 3970 2 0 {name=l111 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 4010 0 0 {name=l112 sig_type=std_logic lab=vsub}
C {cells/nbl/colnbl.sym} 900 200 0 0 {name=xcp}
C {lab_pin.sym} 880 220 0 0 {name=l113 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 880 240 0 0 {name=l114 sig_type=std_logic lab=we}
C {lab_pin.sym} 880 260 0 0 {name=l115 sig_type=std_logic lab=din}
C {lab_pin.sym} 880 280 0 0 {name=l116 sig_type=std_logic lab=nblen}
C {lab_pin.sym} 1040 220 2 0 {name=l117 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1040 240 2 0 {name=l118 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1040 260 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 280 2 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 300 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 320 2 0 {name=l122 sig_type=std_logic lab=vsub}
C {cells/periphery/wldrv.sym} 0 180 0 0 {name=xwl}
C {lab_pin.sym} -20 200 0 0 {name=l123 sig_type=std_logic lab=wlin}
C {lab_pin.sym} 140 200 2 0 {name=l124 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 140 220 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 240 2 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 260 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 280 2 0 {name=l128 sig_type=std_logic lab=vsub}
C {cells/assist/vgndassist.sym} 900 600 0 0 {name=xva}
C {lab_pin.sym} 880 620 0 0 {name=l129 sig_type=std_logic lab=wa}
C {lab_pin.sym} 1040 620 2 0 {name=l130 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 1040 640 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 660 2 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 680 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 700 2 0 {name=l134 sig_type=std_logic lab=vsub}
C {vsource.sym} -600 600 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} -600 570 3 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 630 1 0 {name=l136 sig_type=std_logic lab=0}
C {vsource.sym} -480 600 0 0 {name=VCELL value="'vcell'" savecurrent=false}
C {lab_pin.sym} -480 570 3 0 {name=l137 sig_type=std_logic lab=vcell}
C {lab_pin.sym} -480 630 1 0 {name=l138 sig_type=std_logic lab=0}
C {vsource.sym} -360 600 0 0 {name=VGND value="'vgnd'" savecurrent=false}
C {lab_pin.sym} -360 570 3 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 630 1 0 {name=l140 sig_type=std_logic lab=0}
C {vsource.sym} -240 600 0 0 {name=VSUB value="0" savecurrent=false}
C {lab_pin.sym} -240 570 3 0 {name=l141 sig_type=std_logic lab=vsub}
C {lab_pin.sym} -240 630 1 0 {name=l142 sig_type=std_logic lab=0}
C {vsource.sym} -120 600 0 0 {name=VDIN value="0" savecurrent=false}
C {lab_pin.sym} -120 570 3 0 {name=l143 sig_type=std_logic lab=din}
C {lab_pin.sym} -120 630 1 0 {name=l144 sig_type=std_logic lab=0}
C {vsource.sym} 0 600 0 0 {name=VPCHB value="dc 0 pulse(0 'vdd' 'ts*tpre' 'ts*tr' 'ts*tr' 'ts*(tw+4e-10)' 1)" savecurrent=false}
C {lab_pin.sym} 0 570 3 0 {name=l145 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 0 630 1 0 {name=l146 sig_type=std_logic lab=0}
C {vsource.sym} 120 600 0 0 {name=VWE value="dc 0 pulse(0 'vdd' 'ts*(tpre+5e-11)' 'ts*tr' 'ts*tr' 'ts*(tw+2e-10)' 1)" savecurrent=false}
C {lab_pin.sym} 120 570 3 0 {name=l147 sig_type=std_logic lab=we}
C {lab_pin.sym} 120 630 1 0 {name=l148 sig_type=std_logic lab=0}
C {vsource.sym} 240 600 0 0 {name=VWLIN value="dc 0 pulse(0 'vdd' 'ts*(tpre+1e-10)' 'ts*tr' 'ts*tr' 'ts*tw' 1)" savecurrent=false}
C {lab_pin.sym} 240 570 3 0 {name=l149 sig_type=std_logic lab=wlin}
C {lab_pin.sym} 240 630 1 0 {name=l150 sig_type=std_logic lab=0}
C {vsource.sym} 360 600 0 0 {name=VNBLEN value="dc 0 pulse(0 'vdd*nblon' 'ts*(tpre+5e-11)' 'ts*tr' 'ts*tr' 'ts*(tw+1.25e-10)' 1)" savecurrent=false}
C {lab_pin.sym} 360 570 3 0 {name=l151 sig_type=std_logic lab=nblen}
C {lab_pin.sym} 360 630 1 0 {name=l152 sig_type=std_logic lab=0}
C {vsource.sym} 480 600 0 0 {name=VWA value="dc 0 pulse(0 'vdd*vgaon' 'ts*(tpre+5e-11)' 'ts*tr' 'ts*tr' 'ts*(tw+2e-10)' 1)" savecurrent=false}
C {lab_pin.sym} 480 570 3 0 {name=l153 sig_type=std_logic lab=wa}
C {lab_pin.sym} 480 630 1 0 {name=l154 sig_type=std_logic lab=0}
C {vsource.sym} 600 600 0 0 {name=VQ value=0 savecurrent=false}
C {lab_pin.sym} 600 570 3 0 {name=l155 sig_type=std_logic lab=nq}
C {lab_pin.sym} 600 630 1 0 {name=l156 sig_type=std_logic lab=0}
C {res.sym} 660 400 0 0 {name=RQ value=1e15 m=1}
C {lab_pin.sym} 660 370 3 0 {name=l157 sig_type=std_logic lab=x1.Q}
C {lab_pin.sym} 660 430 1 0 {name=l158 sig_type=std_logic lab=nq}
C {code_shown.sym} -600 -200 0 0 {name=STATE only_toplevel=false value=".ic v(x1.Q)='vcell' v(x1.QB)=0 v(xo1.Q)='vcell' v(xo1.QB)=0 v(xo2.Q)='vcell' v(xo2.QB)=0 v(xo3.Q)='vcell' v(xo3.QB)=0 v(xo4.Q)='vcell' v(xo4.QB)=0 v(xo5.Q)='vcell' v(xo5.QB)=0 v(xo6.Q)='vcell' v(xo6.QB)=0 v(xo7.Q)='vcell' v(xo7.QB)=0 v(xo8.Q)='vcell' v(xo8.QB)=0 v(xo9.Q)='vcell' v(xo9.QB)=0 v(xo10.Q)='vcell' v(xo10.QB)=0 v(xo11.Q)='vcell' v(xo11.QB)=0 v(xo12.Q)='vcell' v(xo12.QB)=0 v(xo13.Q)='vcell' v(xo13.QB)=0 v(xo14.Q)='vcell' v(xo14.QB)=0 v(xo15.Q)='vcell' v(xo15.QB)=0"}

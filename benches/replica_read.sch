v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Replica timing: one read of the real column (x1, Q = 0) with SAE from the replica column (replcol), 16 sense-amp loads on SAE, a 16-cell word-line load, a fixed 4-inverter delay chain from WLIN} 0 -80 0 0 0.4 0.4 {}
C {cells/sram6t/sram6t.sym} 400 200 0 0 {name=x1}
C {lab_pin.sym} 320 140 0 0 {name=l1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 140 2 0 {name=l2 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 180 0 0 {name=l3 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 480 180 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 220 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 260 0 0 {name=l6 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 220 0 0 {name=l7 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 450 0 0 {name=xo1}
C {lab_pin.sym} 320 390 0 0 {name=l8 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 390 2 0 {name=l9 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 430 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 430 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 470 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 510 0 0 {name=l13 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 470 0 0 {name=l14 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 700 0 0 {name=xo2}
C {lab_pin.sym} 320 640 0 0 {name=l15 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 640 2 0 {name=l16 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 680 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 680 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 720 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 760 0 0 {name=l20 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 720 0 0 {name=l21 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 950 0 0 {name=xo3}
C {lab_pin.sym} 320 890 0 0 {name=l22 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 890 2 0 {name=l23 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 930 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 930 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 970 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1010 0 0 {name=l27 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 970 0 0 {name=l28 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 1200 0 0 {name=xo4}
C {lab_pin.sym} 320 1140 0 0 {name=l29 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 1140 2 0 {name=l30 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 1180 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1180 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1220 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1260 0 0 {name=l34 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 1220 0 0 {name=l35 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 1450 0 0 {name=xo5}
C {lab_pin.sym} 320 1390 0 0 {name=l36 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 1390 2 0 {name=l37 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 1430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1430 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1470 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1510 0 0 {name=l41 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 1470 0 0 {name=l42 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 1700 0 0 {name=xo6}
C {lab_pin.sym} 320 1640 0 0 {name=l43 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 1640 2 0 {name=l44 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 1680 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1680 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1720 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1760 0 0 {name=l48 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 1720 0 0 {name=l49 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 1950 0 0 {name=xo7}
C {lab_pin.sym} 320 1890 0 0 {name=l50 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 1890 2 0 {name=l51 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 1930 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1930 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1970 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2010 0 0 {name=l55 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 1970 0 0 {name=l56 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 2200 0 0 {name=xo8}
C {lab_pin.sym} 320 2140 0 0 {name=l57 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 2140 2 0 {name=l58 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 2180 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2180 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2220 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2260 0 0 {name=l62 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 2220 0 0 {name=l63 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 2450 0 0 {name=xo9}
C {lab_pin.sym} 320 2390 0 0 {name=l64 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 2390 2 0 {name=l65 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 2430 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2430 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2470 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2510 0 0 {name=l69 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 2470 0 0 {name=l70 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 2700 0 0 {name=xo10}
C {lab_pin.sym} 320 2640 0 0 {name=l71 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 2640 2 0 {name=l72 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 2680 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2680 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2720 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2760 0 0 {name=l76 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 2720 0 0 {name=l77 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 2950 0 0 {name=xo11}
C {lab_pin.sym} 320 2890 0 0 {name=l78 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 2890 2 0 {name=l79 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 2930 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2930 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2970 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3010 0 0 {name=l83 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 2970 0 0 {name=l84 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 3200 0 0 {name=xo12}
C {lab_pin.sym} 320 3140 0 0 {name=l85 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 3140 2 0 {name=l86 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 3180 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3180 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3220 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3260 0 0 {name=l90 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 3220 0 0 {name=l91 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 3450 0 0 {name=xo13}
C {lab_pin.sym} 320 3390 0 0 {name=l92 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 3390 2 0 {name=l93 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 3430 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3430 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3470 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3510 0 0 {name=l97 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 3470 0 0 {name=l98 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 3700 0 0 {name=xo14}
C {lab_pin.sym} 320 3640 0 0 {name=l99 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 3640 2 0 {name=l100 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 3680 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3680 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3720 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3760 0 0 {name=l104 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 3720 0 0 {name=l105 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 400 3950 0 0 {name=xo15}
C {lab_pin.sym} 320 3890 0 0 {name=l106 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 3890 2 0 {name=l107 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 3930 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3930 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3970 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 4010 0 0 {name=l111 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 320 3970 0 0 {name=l112 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 450 0 0 {name=xw1}
C {lab_pin.sym} 620 390 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 390 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l115 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 430 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 470 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 510 0 0 {name=l118 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 470 0 0 {name=l119 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 700 0 0 {name=xw2}
C {lab_pin.sym} 620 640 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 640 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 680 0 0 {name=l122 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 680 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 720 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 760 0 0 {name=l125 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 720 0 0 {name=l126 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 950 0 0 {name=xw3}
C {lab_pin.sym} 620 890 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 890 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 930 0 0 {name=l129 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 930 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 970 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1010 0 0 {name=l132 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 970 0 0 {name=l133 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 1200 0 0 {name=xw4}
C {lab_pin.sym} 620 1140 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1140 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1180 0 0 {name=l136 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 1180 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1220 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1260 0 0 {name=l139 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 1220 0 0 {name=l140 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 1450 0 0 {name=xw5}
C {lab_pin.sym} 620 1390 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1390 2 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1430 0 0 {name=l143 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 1430 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1470 2 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1510 0 0 {name=l146 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 1470 0 0 {name=l147 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 1700 0 0 {name=xw6}
C {lab_pin.sym} 620 1640 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1640 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1680 0 0 {name=l150 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 1680 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1720 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1760 0 0 {name=l153 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 1720 0 0 {name=l154 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 1950 0 0 {name=xw7}
C {lab_pin.sym} 620 1890 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1890 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1930 0 0 {name=l157 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 1930 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1970 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2010 0 0 {name=l160 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 1970 0 0 {name=l161 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 2200 0 0 {name=xw8}
C {lab_pin.sym} 620 2140 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2140 2 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2180 0 0 {name=l164 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 2180 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2220 2 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2260 0 0 {name=l167 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 2220 0 0 {name=l168 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 2450 0 0 {name=xw9}
C {lab_pin.sym} 620 2390 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2390 2 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2430 0 0 {name=l171 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 2430 2 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2470 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2510 0 0 {name=l174 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 2470 0 0 {name=l175 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 2700 0 0 {name=xw10}
C {lab_pin.sym} 620 2640 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2640 2 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2680 0 0 {name=l178 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 2680 2 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2720 2 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2760 0 0 {name=l181 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 2720 0 0 {name=l182 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 2950 0 0 {name=xw11}
C {lab_pin.sym} 620 2890 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2890 2 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2930 0 0 {name=l185 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 2930 2 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2970 2 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3010 0 0 {name=l188 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 2970 0 0 {name=l189 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 3200 0 0 {name=xw12}
C {lab_pin.sym} 620 3140 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3140 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3180 0 0 {name=l192 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 3180 2 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3220 2 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3260 0 0 {name=l195 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 3220 0 0 {name=l196 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 3450 0 0 {name=xw13}
C {lab_pin.sym} 620 3390 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3390 2 0 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3430 0 0 {name=l199 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 3430 2 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3470 2 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3510 0 0 {name=l202 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 3470 0 0 {name=l203 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 3700 0 0 {name=xw14}
C {lab_pin.sym} 620 3640 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3640 2 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3680 0 0 {name=l206 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 3680 2 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3720 2 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3760 0 0 {name=l209 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 3720 0 0 {name=l210 sig_type=std_logic lab=vss}
C {cells/sram6t/sram6t.sym} 700 3950 0 0 {name=xw15}
C {lab_pin.sym} 620 3890 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3890 2 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3930 0 0 {name=l213 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 780 3930 2 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3970 2 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 4010 0 0 {name=l216 sig_type=std_logic lab=vsub}
C {lab_pin.sym} 620 3970 0 0 {name=l217 sig_type=std_logic lab=vss}
C {cells/periphery/colperiph.sym} 1000 200 0 0 {name=xcp}
C {lab_pin.sym} 980 220 0 0 {name=l218 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 980 240 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 220 2 0 {name=l221 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1140 240 2 0 {name=l222 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1140 260 2 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 280 2 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 300 2 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 320 2 0 {name=l226 sig_type=std_logic lab=vsub}
C {cells/periphery/wldrv.sym} 0 180 0 0 {name=xwl}
C {lab_pin.sym} -20 200 0 0 {name=l227 sig_type=std_logic lab=wlin}
C {lab_pin.sym} 140 200 2 0 {name=l228 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 140 220 2 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 240 2 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 260 2 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 280 2 0 {name=l232 sig_type=std_logic lab=vsub}
C {cells/colsense/colsense.sym} 1300 200 0 0 {name=xsa}
C {lab_pin.sym} 1280 220 0 0 {name=l233 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1280 240 0 0 {name=l234 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1280 260 0 0 {name=l235 sig_type=std_logic lab=sae}
C {lab_pin.sym} 1440 220 2 0 {name=l236 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1440 240 2 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 260 2 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 280 2 0 {name=l239 sig_type=std_logic lab=vsub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MLT
l=0.13u
w=0.6u
ng=1
m=30
model=sg13_lv_nmos
spiceprefix=X
}
N 2220 50 2220 70 {lab=vss}
C {lab_pin.sym} 2220 50 3 0 {name=l240 sig_type=std_logic lab=vss}
N 2220 130 2220 150 {lab=vss}
C {lab_pin.sym} 2220 150 1 0 {name=l241 sig_type=std_logic lab=vss}
N 2140 100 2180 100 {lab=sae}
C {lab_pin.sym} 2140 100 0 0 {name=l242 sig_type=std_logic lab=sae}
N 2220 100 2250 100 {lab=vsub}
C {lab_pin.sym} 2250 100 2 0 {name=l243 sig_type=std_logic lab=vsub}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MLP
l=0.13u
w=0.3u
ng=1
m=30
model=sg13_lv_pmos
spiceprefix=X
}
N 2220 250 2220 270 {lab=vdd}
C {lab_pin.sym} 2220 250 3 0 {name=l244 sig_type=std_logic lab=vdd}
N 2220 330 2220 350 {lab=vdd}
C {lab_pin.sym} 2220 350 1 0 {name=l245 sig_type=std_logic lab=vdd}
N 2140 300 2180 300 {lab=sae}
C {lab_pin.sym} 2140 300 0 0 {name=l246 sig_type=std_logic lab=sae}
N 2220 300 2250 300 {lab=vdd}
C {lab_pin.sym} 2250 300 2 0 {name=l247 sig_type=std_logic lab=vdd}
C {cells/replica/replcol.sym} 1000 900 0 0 {name=xrep}
C {lab_pin.sym} 980 920 0 0 {name=l248 sig_type=std_logic lab=wlin}
C {lab_pin.sym} 980 940 0 0 {name=l249 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 1140 920 2 0 {name=l250 sig_type=std_logic lab=sae}
C {lab_pin.sym} 1140 940 2 0 {name=l251 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 1140 960 2 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 980 2 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1000 2 0 {name=l254 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1020 2 0 {name=l255 sig_type=std_logic lab=vsub}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=MPC1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 50 3020 70 {lab=vdd}
C {lab_pin.sym} 3020 50 3 0 {name=l256 sig_type=std_logic lab=vdd}
N 3020 130 3020 150 {lab=ch1}
C {lab_pin.sym} 3020 150 1 0 {name=l257 sig_type=std_logic lab=ch1}
N 2940 100 2980 100 {lab=wlin}
C {lab_pin.sym} 2940 100 0 0 {name=l258 sig_type=std_logic lab=wlin}
N 3020 100 3050 100 {lab=vdd}
C {lab_pin.sym} 3050 100 2 0 {name=l259 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MNC1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 250 3020 270 {lab=ch1}
C {lab_pin.sym} 3020 250 3 0 {name=l260 sig_type=std_logic lab=ch1}
N 3020 330 3020 350 {lab=vss}
C {lab_pin.sym} 3020 350 1 0 {name=l261 sig_type=std_logic lab=vss}
N 2940 300 2980 300 {lab=wlin}
C {lab_pin.sym} 2940 300 0 0 {name=l262 sig_type=std_logic lab=wlin}
N 3020 300 3050 300 {lab=vsub}
C {lab_pin.sym} 3050 300 2 0 {name=l263 sig_type=std_logic lab=vsub}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 100 0 0 {name=MPC2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 50 3220 70 {lab=vdd}
C {lab_pin.sym} 3220 50 3 0 {name=l264 sig_type=std_logic lab=vdd}
N 3220 130 3220 150 {lab=ch2}
C {lab_pin.sym} 3220 150 1 0 {name=l265 sig_type=std_logic lab=ch2}
N 3140 100 3180 100 {lab=ch1}
C {lab_pin.sym} 3140 100 0 0 {name=l266 sig_type=std_logic lab=ch1}
N 3220 100 3250 100 {lab=vdd}
C {lab_pin.sym} 3250 100 2 0 {name=l267 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MNC2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3220 250 3220 270 {lab=ch2}
C {lab_pin.sym} 3220 250 3 0 {name=l268 sig_type=std_logic lab=ch2}
N 3220 330 3220 350 {lab=vss}
C {lab_pin.sym} 3220 350 1 0 {name=l269 sig_type=std_logic lab=vss}
N 3140 300 3180 300 {lab=ch1}
C {lab_pin.sym} 3140 300 0 0 {name=l270 sig_type=std_logic lab=ch1}
N 3220 300 3250 300 {lab=vsub}
C {lab_pin.sym} 3250 300 2 0 {name=l271 sig_type=std_logic lab=vsub}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=MPC3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3420 50 3420 70 {lab=vdd}
C {lab_pin.sym} 3420 50 3 0 {name=l272 sig_type=std_logic lab=vdd}
N 3420 130 3420 150 {lab=ch3}
C {lab_pin.sym} 3420 150 1 0 {name=l273 sig_type=std_logic lab=ch3}
N 3340 100 3380 100 {lab=ch2}
C {lab_pin.sym} 3340 100 0 0 {name=l274 sig_type=std_logic lab=ch2}
N 3420 100 3450 100 {lab=vdd}
C {lab_pin.sym} 3450 100 2 0 {name=l275 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MNC3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3420 250 3420 270 {lab=ch3}
C {lab_pin.sym} 3420 250 3 0 {name=l276 sig_type=std_logic lab=ch3}
N 3420 330 3420 350 {lab=vss}
C {lab_pin.sym} 3420 350 1 0 {name=l277 sig_type=std_logic lab=vss}
N 3340 300 3380 300 {lab=ch2}
C {lab_pin.sym} 3340 300 0 0 {name=l278 sig_type=std_logic lab=ch2}
N 3420 300 3450 300 {lab=vsub}
C {lab_pin.sym} 3450 300 2 0 {name=l279 sig_type=std_logic lab=vsub}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=MPC4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3620 50 3620 70 {lab=vdd}
C {lab_pin.sym} 3620 50 3 0 {name=l280 sig_type=std_logic lab=vdd}
N 3620 130 3620 150 {lab=ch4}
C {lab_pin.sym} 3620 150 1 0 {name=l281 sig_type=std_logic lab=ch4}
N 3540 100 3580 100 {lab=ch3}
C {lab_pin.sym} 3540 100 0 0 {name=l282 sig_type=std_logic lab=ch3}
N 3620 100 3650 100 {lab=vdd}
C {lab_pin.sym} 3650 100 2 0 {name=l283 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MNC4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 250 3620 270 {lab=ch4}
C {lab_pin.sym} 3620 250 3 0 {name=l284 sig_type=std_logic lab=ch4}
N 3620 330 3620 350 {lab=vss}
C {lab_pin.sym} 3620 350 1 0 {name=l285 sig_type=std_logic lab=vss}
N 3540 300 3580 300 {lab=ch3}
C {lab_pin.sym} 3540 300 0 0 {name=l286 sig_type=std_logic lab=ch3}
N 3620 300 3650 300 {lab=vsub}
C {lab_pin.sym} 3650 300 2 0 {name=l287 sig_type=std_logic lab=vsub}
C {vsource.sym} -600 600 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} -600 570 3 0 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 630 1 0 {name=l289 sig_type=std_logic lab=0}
C {vsource.sym} -480 600 0 0 {name=VGND value="0" savecurrent=false}
C {lab_pin.sym} -480 570 3 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 630 1 0 {name=l291 sig_type=std_logic lab=0}
C {vsource.sym} -360 600 0 0 {name=VSUB value="0" savecurrent=false}
C {lab_pin.sym} -360 570 3 0 {name=l292 sig_type=std_logic lab=vsub}
C {lab_pin.sym} -360 630 1 0 {name=l293 sig_type=std_logic lab=0}
C {vsource.sym} -240 600 0 0 {name=VPCHB value="pwl(0 0 'ts*tpre' 0 'ts*tpre+tr' 'vdd' 'ts*(tpre+tw+4e-10)' 'vdd' 'ts*(tpre+tw+4e-10)+tr' 0)" savecurrent=false}
C {lab_pin.sym} -240 570 3 0 {name=l294 sig_type=std_logic lab=pchb}
C {lab_pin.sym} -240 630 1 0 {name=l295 sig_type=std_logic lab=0}
C {vsource.sym} -120 600 0 0 {name=VWLIN value="pulse(0 'vdd' 'ts*(tpre+5e-11)' 'tr' 'tr' 'ts*tw' 1)" savecurrent=false}
C {lab_pin.sym} -120 570 3 0 {name=l296 sig_type=std_logic lab=wlin}
C {lab_pin.sym} -120 630 1 0 {name=l297 sig_type=std_logic lab=0}
C {code_shown.sym} -600 -200 0 0 {name=STATE only_toplevel=false value=".ic v(x1.Q)=0 v(x1.QB)='vdd' v(xo1.Q)='vdd' v(xo1.QB)=0 v(xo2.Q)='vdd' v(xo2.QB)=0 v(xo3.Q)='vdd' v(xo3.QB)=0 v(xo4.Q)='vdd' v(xo4.QB)=0 v(xo5.Q)='vdd' v(xo5.QB)=0 v(xo6.Q)='vdd' v(xo6.QB)=0 v(xo7.Q)='vdd' v(xo7.QB)=0 v(xo8.Q)='vdd' v(xo8.QB)=0 v(xo9.Q)='vdd' v(xo9.QB)=0 v(xo10.Q)='vdd' v(xo10.QB)=0 v(xo11.Q)='vdd' v(xo11.QB)=0 v(xo12.Q)='vdd' v(xo12.QB)=0 v(xo13.Q)='vdd' v(xo13.QB)=0 v(xo14.Q)='vdd' v(xo14.QB)=0 v(xo15.Q)='vdd' v(xo15.QB)=0 v(xsa.Q)='vdd' v(xsa.QB)=0"}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Transient write with the NBL assist (colnbl) on a 64-cell column; raised-VGND assist (vgndassist) on the cell ground; nblon / vgaon select the assist, ts scales the cycle} 0 -80 0 0 0.4 0.4 {}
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
C {cells/sram6t/sram6t.sym} 400 4200 0 0 {name=xo16}
C {lab_pin.sym} 320 4140 0 0 {name=l113 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 4140 2 0 {name=l114 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 4180 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 4220 0 0 {name=l116 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 4180 2 0 {name=l117 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 4220 2 0 {name=l118 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 4260 0 0 {name=l119 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 4450 0 0 {name=xo17}
C {lab_pin.sym} 320 4390 0 0 {name=l120 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 4390 2 0 {name=l121 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 4430 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 4470 0 0 {name=l123 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 4430 2 0 {name=l124 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 4470 2 0 {name=l125 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 4510 0 0 {name=l126 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 4700 0 0 {name=xo18}
C {lab_pin.sym} 320 4640 0 0 {name=l127 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 4640 2 0 {name=l128 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 4680 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 4720 0 0 {name=l130 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 4680 2 0 {name=l131 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 4720 2 0 {name=l132 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 4760 0 0 {name=l133 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 4950 0 0 {name=xo19}
C {lab_pin.sym} 320 4890 0 0 {name=l134 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 4890 2 0 {name=l135 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 4930 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 4970 0 0 {name=l137 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 4930 2 0 {name=l138 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 4970 2 0 {name=l139 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 5010 0 0 {name=l140 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 5200 0 0 {name=xo20}
C {lab_pin.sym} 320 5140 0 0 {name=l141 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 5140 2 0 {name=l142 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 5180 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 5220 0 0 {name=l144 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 5180 2 0 {name=l145 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 5220 2 0 {name=l146 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 5260 0 0 {name=l147 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 5450 0 0 {name=xo21}
C {lab_pin.sym} 320 5390 0 0 {name=l148 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 5390 2 0 {name=l149 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 5430 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 5470 0 0 {name=l151 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 5430 2 0 {name=l152 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 5470 2 0 {name=l153 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 5510 0 0 {name=l154 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 5700 0 0 {name=xo22}
C {lab_pin.sym} 320 5640 0 0 {name=l155 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 5640 2 0 {name=l156 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 5680 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 5720 0 0 {name=l158 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 5680 2 0 {name=l159 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 5720 2 0 {name=l160 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 5760 0 0 {name=l161 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 5950 0 0 {name=xo23}
C {lab_pin.sym} 320 5890 0 0 {name=l162 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 5890 2 0 {name=l163 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 5930 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 5970 0 0 {name=l165 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 5930 2 0 {name=l166 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 5970 2 0 {name=l167 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 6010 0 0 {name=l168 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 6200 0 0 {name=xo24}
C {lab_pin.sym} 320 6140 0 0 {name=l169 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 6140 2 0 {name=l170 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 6180 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 6220 0 0 {name=l172 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 6180 2 0 {name=l173 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 6220 2 0 {name=l174 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 6260 0 0 {name=l175 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 6450 0 0 {name=xo25}
C {lab_pin.sym} 320 6390 0 0 {name=l176 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 6390 2 0 {name=l177 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 6430 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 6470 0 0 {name=l179 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 6430 2 0 {name=l180 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 6470 2 0 {name=l181 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 6510 0 0 {name=l182 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 6700 0 0 {name=xo26}
C {lab_pin.sym} 320 6640 0 0 {name=l183 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 6640 2 0 {name=l184 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 6680 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 6720 0 0 {name=l186 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 6680 2 0 {name=l187 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 6720 2 0 {name=l188 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 6760 0 0 {name=l189 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 6950 0 0 {name=xo27}
C {lab_pin.sym} 320 6890 0 0 {name=l190 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 6890 2 0 {name=l191 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 6930 0 0 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 6970 0 0 {name=l193 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 6930 2 0 {name=l194 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 6970 2 0 {name=l195 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 7010 0 0 {name=l196 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 7200 0 0 {name=xo28}
C {lab_pin.sym} 320 7140 0 0 {name=l197 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 7140 2 0 {name=l198 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 7180 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 7220 0 0 {name=l200 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 7180 2 0 {name=l201 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 7220 2 0 {name=l202 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 7260 0 0 {name=l203 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 7450 0 0 {name=xo29}
C {lab_pin.sym} 320 7390 0 0 {name=l204 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 7390 2 0 {name=l205 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 7430 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 7470 0 0 {name=l207 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 7430 2 0 {name=l208 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 7470 2 0 {name=l209 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 7510 0 0 {name=l210 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 7700 0 0 {name=xo30}
C {lab_pin.sym} 320 7640 0 0 {name=l211 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 7640 2 0 {name=l212 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 7680 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 7720 0 0 {name=l214 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 7680 2 0 {name=l215 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 7720 2 0 {name=l216 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 7760 0 0 {name=l217 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 7950 0 0 {name=xo31}
C {lab_pin.sym} 320 7890 0 0 {name=l218 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 7890 2 0 {name=l219 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 7930 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 7970 0 0 {name=l221 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 7930 2 0 {name=l222 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 7970 2 0 {name=l223 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 8010 0 0 {name=l224 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 8200 0 0 {name=xo32}
C {lab_pin.sym} 320 8140 0 0 {name=l225 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 8140 2 0 {name=l226 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 8180 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 8220 0 0 {name=l228 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 8180 2 0 {name=l229 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 8220 2 0 {name=l230 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 8260 0 0 {name=l231 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 8450 0 0 {name=xo33}
C {lab_pin.sym} 320 8390 0 0 {name=l232 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 8390 2 0 {name=l233 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 8430 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 8470 0 0 {name=l235 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 8430 2 0 {name=l236 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 8470 2 0 {name=l237 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 8510 0 0 {name=l238 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 8700 0 0 {name=xo34}
C {lab_pin.sym} 320 8640 0 0 {name=l239 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 8640 2 0 {name=l240 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 8680 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 8720 0 0 {name=l242 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 8680 2 0 {name=l243 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 8720 2 0 {name=l244 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 8760 0 0 {name=l245 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 8950 0 0 {name=xo35}
C {lab_pin.sym} 320 8890 0 0 {name=l246 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 8890 2 0 {name=l247 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 8930 0 0 {name=l248 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 8970 0 0 {name=l249 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 8930 2 0 {name=l250 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 8970 2 0 {name=l251 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 9010 0 0 {name=l252 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 9200 0 0 {name=xo36}
C {lab_pin.sym} 320 9140 0 0 {name=l253 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 9140 2 0 {name=l254 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 9180 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 9220 0 0 {name=l256 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 9180 2 0 {name=l257 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 9220 2 0 {name=l258 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 9260 0 0 {name=l259 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 9450 0 0 {name=xo37}
C {lab_pin.sym} 320 9390 0 0 {name=l260 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 9390 2 0 {name=l261 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 9430 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 9470 0 0 {name=l263 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 9430 2 0 {name=l264 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 9470 2 0 {name=l265 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 9510 0 0 {name=l266 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 9700 0 0 {name=xo38}
C {lab_pin.sym} 320 9640 0 0 {name=l267 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 9640 2 0 {name=l268 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 9680 0 0 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 9720 0 0 {name=l270 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 9680 2 0 {name=l271 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 9720 2 0 {name=l272 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 9760 0 0 {name=l273 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 9950 0 0 {name=xo39}
C {lab_pin.sym} 320 9890 0 0 {name=l274 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 9890 2 0 {name=l275 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 9930 0 0 {name=l276 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 9970 0 0 {name=l277 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 9930 2 0 {name=l278 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 9970 2 0 {name=l279 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 10010 0 0 {name=l280 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 10200 0 0 {name=xo40}
C {lab_pin.sym} 320 10140 0 0 {name=l281 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 10140 2 0 {name=l282 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 10180 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 10220 0 0 {name=l284 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 10180 2 0 {name=l285 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 10220 2 0 {name=l286 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 10260 0 0 {name=l287 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 10450 0 0 {name=xo41}
C {lab_pin.sym} 320 10390 0 0 {name=l288 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 10390 2 0 {name=l289 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 10430 0 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 10470 0 0 {name=l291 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 10430 2 0 {name=l292 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 10470 2 0 {name=l293 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 10510 0 0 {name=l294 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 10700 0 0 {name=xo42}
C {lab_pin.sym} 320 10640 0 0 {name=l295 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 10640 2 0 {name=l296 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 10680 0 0 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 10720 0 0 {name=l298 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 10680 2 0 {name=l299 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 10720 2 0 {name=l300 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 10760 0 0 {name=l301 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 10950 0 0 {name=xo43}
C {lab_pin.sym} 320 10890 0 0 {name=l302 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 10890 2 0 {name=l303 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 10930 0 0 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 10970 0 0 {name=l305 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 10930 2 0 {name=l306 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 10970 2 0 {name=l307 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 11010 0 0 {name=l308 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 11200 0 0 {name=xo44}
C {lab_pin.sym} 320 11140 0 0 {name=l309 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 11140 2 0 {name=l310 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 11180 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 11220 0 0 {name=l312 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 11180 2 0 {name=l313 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 11220 2 0 {name=l314 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 11260 0 0 {name=l315 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 11450 0 0 {name=xo45}
C {lab_pin.sym} 320 11390 0 0 {name=l316 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 11390 2 0 {name=l317 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 11430 0 0 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 11470 0 0 {name=l319 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 11430 2 0 {name=l320 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 11470 2 0 {name=l321 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 11510 0 0 {name=l322 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 11700 0 0 {name=xo46}
C {lab_pin.sym} 320 11640 0 0 {name=l323 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 11640 2 0 {name=l324 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 11680 0 0 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 11720 0 0 {name=l326 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 11680 2 0 {name=l327 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 11720 2 0 {name=l328 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 11760 0 0 {name=l329 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 11950 0 0 {name=xo47}
C {lab_pin.sym} 320 11890 0 0 {name=l330 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 11890 2 0 {name=l331 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 11930 0 0 {name=l332 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 11970 0 0 {name=l333 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 11930 2 0 {name=l334 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 11970 2 0 {name=l335 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 12010 0 0 {name=l336 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 12200 0 0 {name=xo48}
C {lab_pin.sym} 320 12140 0 0 {name=l337 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 12140 2 0 {name=l338 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 12180 0 0 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 12220 0 0 {name=l340 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 12180 2 0 {name=l341 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 12220 2 0 {name=l342 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 12260 0 0 {name=l343 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 12450 0 0 {name=xo49}
C {lab_pin.sym} 320 12390 0 0 {name=l344 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 12390 2 0 {name=l345 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 12430 0 0 {name=l346 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 12470 0 0 {name=l347 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 12430 2 0 {name=l348 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 12470 2 0 {name=l349 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 12510 0 0 {name=l350 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 12700 0 0 {name=xo50}
C {lab_pin.sym} 320 12640 0 0 {name=l351 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 12640 2 0 {name=l352 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 12680 0 0 {name=l353 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 12720 0 0 {name=l354 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 12680 2 0 {name=l355 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 12720 2 0 {name=l356 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 12760 0 0 {name=l357 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 12950 0 0 {name=xo51}
C {lab_pin.sym} 320 12890 0 0 {name=l358 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 12890 2 0 {name=l359 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 12930 0 0 {name=l360 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 12970 0 0 {name=l361 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 12930 2 0 {name=l362 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 12970 2 0 {name=l363 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 13010 0 0 {name=l364 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 13200 0 0 {name=xo52}
C {lab_pin.sym} 320 13140 0 0 {name=l365 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 13140 2 0 {name=l366 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 13180 0 0 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 13220 0 0 {name=l368 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 13180 2 0 {name=l369 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 13220 2 0 {name=l370 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 13260 0 0 {name=l371 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 13450 0 0 {name=xo53}
C {lab_pin.sym} 320 13390 0 0 {name=l372 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 13390 2 0 {name=l373 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 13430 0 0 {name=l374 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 13470 0 0 {name=l375 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 13430 2 0 {name=l376 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 13470 2 0 {name=l377 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 13510 0 0 {name=l378 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 13700 0 0 {name=xo54}
C {lab_pin.sym} 320 13640 0 0 {name=l379 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 13640 2 0 {name=l380 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 13680 0 0 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 13720 0 0 {name=l382 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 13680 2 0 {name=l383 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 13720 2 0 {name=l384 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 13760 0 0 {name=l385 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 13950 0 0 {name=xo55}
C {lab_pin.sym} 320 13890 0 0 {name=l386 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 13890 2 0 {name=l387 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 13930 0 0 {name=l388 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 13970 0 0 {name=l389 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 13930 2 0 {name=l390 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 13970 2 0 {name=l391 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 14010 0 0 {name=l392 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 14200 0 0 {name=xo56}
C {lab_pin.sym} 320 14140 0 0 {name=l393 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 14140 2 0 {name=l394 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 14180 0 0 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 14220 0 0 {name=l396 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 14180 2 0 {name=l397 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 14220 2 0 {name=l398 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 14260 0 0 {name=l399 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 14450 0 0 {name=xo57}
C {lab_pin.sym} 320 14390 0 0 {name=l400 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 14390 2 0 {name=l401 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 14430 0 0 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 14470 0 0 {name=l403 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 14430 2 0 {name=l404 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 14470 2 0 {name=l405 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 14510 0 0 {name=l406 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 14700 0 0 {name=xo58}
C {lab_pin.sym} 320 14640 0 0 {name=l407 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 14640 2 0 {name=l408 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 14680 0 0 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 14720 0 0 {name=l410 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 14680 2 0 {name=l411 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 14720 2 0 {name=l412 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 14760 0 0 {name=l413 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 14950 0 0 {name=xo59}
C {lab_pin.sym} 320 14890 0 0 {name=l414 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 14890 2 0 {name=l415 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 14930 0 0 {name=l416 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 14970 0 0 {name=l417 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 14930 2 0 {name=l418 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 14970 2 0 {name=l419 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 15010 0 0 {name=l420 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 15200 0 0 {name=xo60}
C {lab_pin.sym} 320 15140 0 0 {name=l421 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 15140 2 0 {name=l422 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 15180 0 0 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 15220 0 0 {name=l424 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 15180 2 0 {name=l425 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 15220 2 0 {name=l426 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 15260 0 0 {name=l427 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 15450 0 0 {name=xo61}
C {lab_pin.sym} 320 15390 0 0 {name=l428 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 15390 2 0 {name=l429 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 15430 0 0 {name=l430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 15470 0 0 {name=l431 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 15430 2 0 {name=l432 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 15470 2 0 {name=l433 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 15510 0 0 {name=l434 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 15700 0 0 {name=xo62}
C {lab_pin.sym} 320 15640 0 0 {name=l435 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 15640 2 0 {name=l436 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 15680 0 0 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 15720 0 0 {name=l438 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 15680 2 0 {name=l439 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 15720 2 0 {name=l440 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 15760 0 0 {name=l441 sig_type=std_logic lab=vsub}
C {cells/sram6t/sram6t.sym} 400 15950 0 0 {name=xo63}
C {lab_pin.sym} 320 15890 0 0 {name=l442 sig_type=std_logic lab=bl}
C {lab_pin.sym} 480 15890 2 0 {name=l443 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 15930 0 0 {name=l444 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 15970 0 0 {name=l445 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 480 15930 2 0 {name=l446 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 480 15970 2 0 {name=l447 sig_type=std_logic lab=vcell}
C {lab_pin.sym} 320 16010 0 0 {name=l448 sig_type=std_logic lab=vsub}
C {cells/nbl/colnbl.sym} 900 200 0 0 {name=xcp}
C {lab_pin.sym} 880 220 0 0 {name=l449 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 880 240 0 0 {name=l450 sig_type=std_logic lab=we}
C {lab_pin.sym} 880 260 0 0 {name=l451 sig_type=std_logic lab=din}
C {lab_pin.sym} 880 280 0 0 {name=l452 sig_type=std_logic lab=nblen}
C {lab_pin.sym} 1040 220 2 0 {name=l453 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1040 240 2 0 {name=l454 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1040 260 2 0 {name=l455 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 280 2 0 {name=l456 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 300 2 0 {name=l457 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 320 2 0 {name=l458 sig_type=std_logic lab=vsub}
C {cells/periphery/wldrv.sym} 0 180 0 0 {name=xwl}
C {lab_pin.sym} -20 200 0 0 {name=l459 sig_type=std_logic lab=wlin}
C {lab_pin.sym} 140 200 2 0 {name=l460 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 140 220 2 0 {name=l461 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 240 2 0 {name=l462 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 260 2 0 {name=l463 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 280 2 0 {name=l464 sig_type=std_logic lab=vsub}
C {cells/assist/vgndassist.sym} 900 600 0 0 {name=xva}
C {lab_pin.sym} 880 620 0 0 {name=l465 sig_type=std_logic lab=wa}
C {lab_pin.sym} 1040 620 2 0 {name=l466 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} 1040 640 2 0 {name=l467 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 660 2 0 {name=l468 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 680 2 0 {name=l469 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 700 2 0 {name=l470 sig_type=std_logic lab=vsub}
C {vsource.sym} -600 600 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} -600 570 3 0 {name=l471 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 630 1 0 {name=l472 sig_type=std_logic lab=0}
C {vsource.sym} -480 600 0 0 {name=VCELL value="'vcell'" savecurrent=false}
C {lab_pin.sym} -480 570 3 0 {name=l473 sig_type=std_logic lab=vcell}
C {lab_pin.sym} -480 630 1 0 {name=l474 sig_type=std_logic lab=0}
C {vsource.sym} -360 600 0 0 {name=VGND value="'vgnd'" savecurrent=false}
C {lab_pin.sym} -360 570 3 0 {name=l475 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 630 1 0 {name=l476 sig_type=std_logic lab=0}
C {vsource.sym} -240 600 0 0 {name=VSUB value="0" savecurrent=false}
C {lab_pin.sym} -240 570 3 0 {name=l477 sig_type=std_logic lab=vsub}
C {lab_pin.sym} -240 630 1 0 {name=l478 sig_type=std_logic lab=0}
C {vsource.sym} -120 600 0 0 {name=VDIN value="0" savecurrent=false}
C {lab_pin.sym} -120 570 3 0 {name=l479 sig_type=std_logic lab=din}
C {lab_pin.sym} -120 630 1 0 {name=l480 sig_type=std_logic lab=0}
C {vsource.sym} 0 600 0 0 {name=VPCHB value="dc 0 pulse(0 'vdd' 'ts*tpre' 'ts*tr' 'ts*tr' 'ts*(tw+4e-10)' 1)" savecurrent=false}
C {lab_pin.sym} 0 570 3 0 {name=l481 sig_type=std_logic lab=pchb}
C {lab_pin.sym} 0 630 1 0 {name=l482 sig_type=std_logic lab=0}
C {vsource.sym} 120 600 0 0 {name=VWE value="dc 0 pulse(0 'vdd' 'ts*(tpre+5e-11)' 'ts*tr' 'ts*tr' 'ts*(tw+2e-10)' 1)" savecurrent=false}
C {lab_pin.sym} 120 570 3 0 {name=l483 sig_type=std_logic lab=we}
C {lab_pin.sym} 120 630 1 0 {name=l484 sig_type=std_logic lab=0}
C {vsource.sym} 240 600 0 0 {name=VWLIN value="dc 0 pulse(0 'vdd' 'ts*(tpre+1e-10)' 'ts*tr' 'ts*tr' 'ts*tw' 1)" savecurrent=false}
C {lab_pin.sym} 240 570 3 0 {name=l485 sig_type=std_logic lab=wlin}
C {lab_pin.sym} 240 630 1 0 {name=l486 sig_type=std_logic lab=0}
C {vsource.sym} 360 600 0 0 {name=VNBLEN value="dc 0 pulse(0 'vdd*nblon' 'ts*(tpre+5e-11)' 'ts*tr' 'ts*tr' 'ts*(tw+1.25e-10)' 1)" savecurrent=false}
C {lab_pin.sym} 360 570 3 0 {name=l487 sig_type=std_logic lab=nblen}
C {lab_pin.sym} 360 630 1 0 {name=l488 sig_type=std_logic lab=0}
C {vsource.sym} 480 600 0 0 {name=VWA value="dc 0 pulse(0 'vdd*vgaon' 'ts*(tpre+5e-11)' 'ts*tr' 'ts*tr' 'ts*(tw+2e-10)' 1)" savecurrent=false}
C {lab_pin.sym} 480 570 3 0 {name=l489 sig_type=std_logic lab=wa}
C {lab_pin.sym} 480 630 1 0 {name=l490 sig_type=std_logic lab=0}
C {vsource.sym} 600 600 0 0 {name=VQ value=0 savecurrent=false}
C {lab_pin.sym} 600 570 3 0 {name=l491 sig_type=std_logic lab=nq}
C {lab_pin.sym} 600 630 1 0 {name=l492 sig_type=std_logic lab=0}
C {res.sym} 660 400 0 0 {name=RQ value=1e15 m=1}
C {lab_pin.sym} 660 370 3 0 {name=l493 sig_type=std_logic lab=x1.Q}
C {lab_pin.sym} 660 430 1 0 {name=l494 sig_type=std_logic lab=nq}
C {code_shown.sym} -600 -200 0 0 {name=STATE only_toplevel=false value=".ic v(x1.Q)='vcell' v(x1.QB)=0 v(xo1.Q)='vcell' v(xo1.QB)=0 v(xo2.Q)='vcell' v(xo2.QB)=0 v(xo3.Q)='vcell' v(xo3.QB)=0 v(xo4.Q)='vcell' v(xo4.QB)=0 v(xo5.Q)='vcell' v(xo5.QB)=0 v(xo6.Q)='vcell' v(xo6.QB)=0 v(xo7.Q)='vcell' v(xo7.QB)=0 v(xo8.Q)='vcell' v(xo8.QB)=0 v(xo9.Q)='vcell' v(xo9.QB)=0 v(xo10.Q)='vcell' v(xo10.QB)=0 v(xo11.Q)='vcell' v(xo11.QB)=0 v(xo12.Q)='vcell' v(xo12.QB)=0 v(xo13.Q)='vcell' v(xo13.QB)=0 v(xo14.Q)='vcell' v(xo14.QB)=0 v(xo15.Q)='vcell' v(xo15.QB)=0 v(xo16.Q)='vcell' v(xo16.QB)=0 v(xo17.Q)='vcell' v(xo17.QB)=0 v(xo18.Q)='vcell' v(xo18.QB)=0 v(xo19.Q)='vcell' v(xo19.QB)=0 v(xo20.Q)='vcell' v(xo20.QB)=0 v(xo21.Q)='vcell' v(xo21.QB)=0 v(xo22.Q)='vcell' v(xo22.QB)=0 v(xo23.Q)='vcell' v(xo23.QB)=0 v(xo24.Q)='vcell' v(xo24.QB)=0 v(xo25.Q)='vcell' v(xo25.QB)=0 v(xo26.Q)='vcell' v(xo26.QB)=0 v(xo27.Q)='vcell' v(xo27.QB)=0 v(xo28.Q)='vcell' v(xo28.QB)=0 v(xo29.Q)='vcell' v(xo29.QB)=0 v(xo30.Q)='vcell' v(xo30.QB)=0 v(xo31.Q)='vcell' v(xo31.QB)=0 v(xo32.Q)='vcell' v(xo32.QB)=0 v(xo33.Q)='vcell' v(xo33.QB)=0 v(xo34.Q)='vcell' v(xo34.QB)=0 v(xo35.Q)='vcell' v(xo35.QB)=0 v(xo36.Q)='vcell' v(xo36.QB)=0 v(xo37.Q)='vcell' v(xo37.QB)=0 v(xo38.Q)='vcell' v(xo38.QB)=0 v(xo39.Q)='vcell' v(xo39.QB)=0 v(xo40.Q)='vcell' v(xo40.QB)=0 v(xo41.Q)='vcell' v(xo41.QB)=0 v(xo42.Q)='vcell' v(xo42.QB)=0 v(xo43.Q)='vcell' v(xo43.QB)=0 v(xo44.Q)='vcell' v(xo44.QB)=0 v(xo45.Q)='vcell' v(xo45.QB)=0 v(xo46.Q)='vcell' v(xo46.QB)=0 v(xo47.Q)='vcell' v(xo47.QB)=0 v(xo48.Q)='vcell' v(xo48.QB)=0 v(xo49.Q)='vcell' v(xo49.QB)=0 v(xo50.Q)='vcell' v(xo50.QB)=0 v(xo51.Q)='vcell' v(xo51.QB)=0 v(xo52.Q)='vcell' v(xo52.QB)=0 v(xo53.Q)='vcell' v(xo53.QB)=0 v(xo54.Q)='vcell' v(xo54.QB)=0 v(xo55.Q)='vcell' v(xo55.QB)=0 v(xo56.Q)='vcell' v(xo56.QB)=0 v(xo57.Q)='vcell' v(xo57.QB)=0 v(xo58.Q)='vcell' v(xo58.QB)=0 v(xo59.Q)='vcell' v(xo59.QB)=0 v(xo60.Q)='vcell' v(xo60.QB)=0 v(xo61.Q)='vcell' v(xo61.QB)=0 v(xo62.Q)='vcell' v(xo62.QB)=0 v(xo63.Q)='vcell' v(xo63.QB)=0"}

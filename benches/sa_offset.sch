v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Sense-amplifier input offset: colsense with its bit lines from sources (vcm, vid), SAE pulse} 0 -80 0 0 0.4 0.4 {}
C {cells/colsense/colsense.sym} 400 200 0 0 {name=xsa}
C {lab_pin.sym} 380 220 0 0 {name=l1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 380 240 0 0 {name=l2 sig_type=std_logic lab=blb}
C {lab_pin.sym} 380 260 0 0 {name=l3 sig_type=std_logic lab=sae}
C {lab_pin.sym} 540 220 2 0 {name=l4 sig_type=std_logic lab=dout}
C {lab_pin.sym} 540 240 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 260 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 280 2 0 {name=l7 sig_type=std_logic lab=vsub}
C {vsource.sym} -600 600 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} -600 570 3 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 630 1 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -480 600 0 0 {name=VGND value="0" savecurrent=false}
C {lab_pin.sym} -480 570 3 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 630 1 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -360 600 0 0 {name=VSUB value="0" savecurrent=false}
C {lab_pin.sym} -360 570 3 0 {name=l12 sig_type=std_logic lab=vsub}
C {lab_pin.sym} -360 630 1 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} -240 600 0 0 {name=VBL value="'vcm+vid/2'" savecurrent=false}
C {lab_pin.sym} -240 570 3 0 {name=l14 sig_type=std_logic lab=bl}
C {lab_pin.sym} -240 630 1 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} -120 600 0 0 {name=VBLB value="'vcm-vid/2'" savecurrent=false}
C {lab_pin.sym} -120 570 3 0 {name=l16 sig_type=std_logic lab=blb}
C {lab_pin.sym} -120 630 1 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} 0 600 0 0 {name=VSAE value="pulse(0 'vdd' 2e-10 2e-11 2e-11 4e-10 1)" savecurrent=false}
C {lab_pin.sym} 0 570 3 0 {name=l18 sig_type=std_logic lab=sae}
C {lab_pin.sym} 0 630 1 0 {name=l19 sig_type=std_logic lab=0}
C {capa.sym} 700 400 0 0 {name=CL m=1 value=1f}
C {lab_pin.sym} 700 370 3 0 {name=l20 sig_type=std_logic lab=dout}
C {lab_pin.sym} 700 430 1 0 {name=l21 sig_type=std_logic lab=0}
C {cells/sram6t/sram6t.sym} 400 700 0 0 {name=x1}
C {lab_pin.sym} 320 640 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 640 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 680 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 680 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 720 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 720 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 760 0 0 {name=l28 sig_type=std_logic lab=vsub}

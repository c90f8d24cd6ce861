v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 60 -100 0 0 0.25 0.25 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=BL dir=inout}
L 7 -80 -60 -60 -60 {}
T {BL} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WL dir=in}
L 7 -80 -20 -60 -20 {}
T {WL} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 7 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSUB dir=inout}
L 7 -80 60 -60 60 {}
T {VSUB} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=BLB dir=inout}
L 7 60 -60 80 -60 {}
T {BLB} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}
L 7 60 -20 80 -20 {}
T {VDD} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VNW dir=inout}
L 7 60 20 80 20 {}
T {VNW} 55 14 0 1 0.2 0.2 {}

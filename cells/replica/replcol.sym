v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 0 120 140 {}
T {@symname} 5 145 0 0 0.2 0.2 {}
T {@name} 5 -15 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=RWLIN dir=in}
L 7 -20 20 0 20 {}
T {RWLIN} 4 15 0 0 0.15 0.15 {}
B 5 -22.5 37.5 -17.5 42.5 {name=PCHB dir=in}
L 7 -20 40 0 40 {}
T {PCHB} 4 35 0 0 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=SAE dir=out}
L 7 120 20 140 20 {}
T {SAE} 116 15 0 1 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=RBL dir=inout}
L 7 120 40 140 40 {}
T {RBL} 116 35 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=VDD dir=inout}
L 7 120 60 140 60 {}
T {VDD} 116 55 0 1 0.15 0.15 {}
B 5 137.5 77.5 142.5 82.5 {name=VSS dir=inout}
L 7 120 80 140 80 {}
T {VSS} 116 75 0 1 0.15 0.15 {}
B 5 137.5 97.5 142.5 102.5 {name=VNW dir=inout}
L 7 120 100 140 100 {}
T {VNW} 116 95 0 1 0.15 0.15 {}
B 5 137.5 117.5 142.5 122.5 {name=VSUB dir=inout}
L 7 120 120 140 120 {}
T {VSUB} 116 115 0 1 0.15 0.15 {}

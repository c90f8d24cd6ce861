v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 0 200 1060 {}
T {@symname} 5 1065 0 0 0.2 0.2 {}
T {@name} 5 -15 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=WLIN0 dir=in}
L 7 -20 20 0 20 {}
T {WLIN0} 4 15 0 0 0.15 0.15 {}
B 5 -22.5 37.5 -17.5 42.5 {name=WLIN1 dir=in}
L 7 -20 40 0 40 {}
T {WLIN1} 4 35 0 0 0.15 0.15 {}
B 5 -22.5 57.5 -17.5 62.5 {name=WLIN2 dir=in}
L 7 -20 60 0 60 {}
T {WLIN2} 4 55 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=WLIN3 dir=in}
L 7 -20 80 0 80 {}
T {WLIN3} 4 75 0 0 0.15 0.15 {}
B 5 -22.5 97.5 -17.5 102.5 {name=WLIN4 dir=in}
L 7 -20 100 0 100 {}
T {WLIN4} 4 95 0 0 0.15 0.15 {}
B 5 -22.5 117.5 -17.5 122.5 {name=WLIN5 dir=in}
L 7 -20 120 0 120 {}
T {WLIN5} 4 115 0 0 0.15 0.15 {}
B 5 -22.5 137.5 -17.5 142.5 {name=WLIN6 dir=in}
L 7 -20 140 0 140 {}
T {WLIN6} 4 135 0 0 0.15 0.15 {}
B 5 -22.5 157.5 -17.5 162.5 {name=WLIN7 dir=in}
L 7 -20 160 0 160 {}
T {WLIN7} 4 155 0 0 0.15 0.15 {}
B 5 -22.5 177.5 -17.5 182.5 {name=WLIN8 dir=in}
L 7 -20 180 0 180 {}
T {WLIN8} 4 175 0 0 0.15 0.15 {}
B 5 -22.5 197.5 -17.5 202.5 {name=WLIN9 dir=in}
L 7 -20 200 0 200 {}
T {WLIN9} 4 195 0 0 0.15 0.15 {}
B 5 -22.5 217.5 -17.5 222.5 {name=WLIN10 dir=in}
L 7 -20 220 0 220 {}
T {WLIN10} 4 215 0 0 0.15 0.15 {}
B 5 -22.5 237.5 -17.5 242.5 {name=WLIN11 dir=in}
L 7 -20 240 0 240 {}
T {WLIN11} 4 235 0 0 0.15 0.15 {}
B 5 -22.5 257.5 -17.5 262.5 {name=WLIN12 dir=in}
L 7 -20 260 0 260 {}
T {WLIN12} 4 255 0 0 0.15 0.15 {}
B 5 -22.5 277.5 -17.5 282.5 {name=WLIN13 dir=in}
L 7 -20 280 0 280 {}
T {WLIN13} 4 275 0 0 0.15 0.15 {}
B 5 -22.5 297.5 -17.5 302.5 {name=WLIN14 dir=in}
L 7 -20 300 0 300 {}
T {WLIN14} 4 295 0 0 0.15 0.15 {}
B 5 -22.5 317.5 -17.5 322.5 {name=WLIN15 dir=in}
L 7 -20 320 0 320 {}
T {WLIN15} 4 315 0 0 0.15 0.15 {}
B 5 -22.5 337.5 -17.5 342.5 {name=WE0 dir=in}
L 7 -20 340 0 340 {}
T {WE0} 4 335 0 0 0.15 0.15 {}
B 5 -22.5 357.5 -17.5 362.5 {name=WE1 dir=in}
L 7 -20 360 0 360 {}
T {WE1} 4 355 0 0 0.15 0.15 {}
B 5 -22.5 377.5 -17.5 382.5 {name=WE2 dir=in}
L 7 -20 380 0 380 {}
T {WE2} 4 375 0 0 0.15 0.15 {}
B 5 -22.5 397.5 -17.5 402.5 {name=WE3 dir=in}
L 7 -20 400 0 400 {}
T {WE3} 4 395 0 0 0.15 0.15 {}
B 5 -22.5 417.5 -17.5 422.5 {name=WE4 dir=in}
L 7 -20 420 0 420 {}
T {WE4} 4 415 0 0 0.15 0.15 {}
B 5 -22.5 437.5 -17.5 442.5 {name=WE5 dir=in}
L 7 -20 440 0 440 {}
T {WE5} 4 435 0 0 0.15 0.15 {}
B 5 -22.5 457.5 -17.5 462.5 {name=WE6 dir=in}
L 7 -20 460 0 460 {}
T {WE6} 4 455 0 0 0.15 0.15 {}
B 5 -22.5 477.5 -17.5 482.5 {name=WE7 dir=in}
L 7 -20 480 0 480 {}
T {WE7} 4 475 0 0 0.15 0.15 {}
B 5 -22.5 497.5 -17.5 502.5 {name=WE8 dir=in}
L 7 -20 500 0 500 {}
T {WE8} 4 495 0 0 0.15 0.15 {}
B 5 -22.5 517.5 -17.5 522.5 {name=WE9 dir=in}
L 7 -20 520 0 520 {}
T {WE9} 4 515 0 0 0.15 0.15 {}
B 5 -22.5 537.5 -17.5 542.5 {name=WE10 dir=in}
L 7 -20 540 0 540 {}
T {WE10} 4 535 0 0 0.15 0.15 {}
B 5 -22.5 557.5 -17.5 562.5 {name=WE11 dir=in}
L 7 -20 560 0 560 {}
T {WE11} 4 555 0 0 0.15 0.15 {}
B 5 -22.5 577.5 -17.5 582.5 {name=WE12 dir=in}
L 7 -20 580 0 580 {}
T {WE12} 4 575 0 0 0.15 0.15 {}
B 5 -22.5 597.5 -17.5 602.5 {name=WE13 dir=in}
L 7 -20 600 0 600 {}
T {WE13} 4 595 0 0 0.15 0.15 {}
B 5 -22.5 617.5 -17.5 622.5 {name=WE14 dir=in}
L 7 -20 620 0 620 {}
T {WE14} 4 615 0 0 0.15 0.15 {}
B 5 -22.5 637.5 -17.5 642.5 {name=WE15 dir=in}
L 7 -20 640 0 640 {}
T {WE15} 4 635 0 0 0.15 0.15 {}
B 5 -22.5 657.5 -17.5 662.5 {name=DIN0 dir=in}
L 7 -20 660 0 660 {}
T {DIN0} 4 655 0 0 0.15 0.15 {}
B 5 -22.5 677.5 -17.5 682.5 {name=DIN1 dir=in}
L 7 -20 680 0 680 {}
T {DIN1} 4 675 0 0 0.15 0.15 {}
B 5 -22.5 697.5 -17.5 702.5 {name=DIN2 dir=in}
L 7 -20 700 0 700 {}
T {DIN2} 4 695 0 0 0.15 0.15 {}
B 5 -22.5 717.5 -17.5 722.5 {name=DIN3 dir=in}
L 7 -20 720 0 720 {}
T {DIN3} 4 715 0 0 0.15 0.15 {}
B 5 -22.5 737.5 -17.5 742.5 {name=DIN4 dir=in}
L 7 -20 740 0 740 {}
T {DIN4} 4 735 0 0 0.15 0.15 {}
B 5 -22.5 757.5 -17.5 762.5 {name=DIN5 dir=in}
L 7 -20 760 0 760 {}
T {DIN5} 4 755 0 0 0.15 0.15 {}
B 5 -22.5 777.5 -17.5 782.5 {name=DIN6 dir=in}
L 7 -20 780 0 780 {}
T {DIN6} 4 775 0 0 0.15 0.15 {}
B 5 -22.5 797.5 -17.5 802.5 {name=DIN7 dir=in}
L 7 -20 800 0 800 {}
T {DIN7} 4 795 0 0 0.15 0.15 {}
B 5 -22.5 817.5 -17.5 822.5 {name=DIN8 dir=in}
L 7 -20 820 0 820 {}
T {DIN8} 4 815 0 0 0.15 0.15 {}
B 5 -22.5 837.5 -17.5 842.5 {name=DIN9 dir=in}
L 7 -20 840 0 840 {}
T {DIN9} 4 835 0 0 0.15 0.15 {}
B 5 -22.5 857.5 -17.5 862.5 {name=DIN10 dir=in}
L 7 -20 860 0 860 {}
T {DIN10} 4 855 0 0 0.15 0.15 {}
B 5 -22.5 877.5 -17.5 882.5 {name=DIN11 dir=in}
L 7 -20 880 0 880 {}
T {DIN11} 4 875 0 0 0.15 0.15 {}
B 5 -22.5 897.5 -17.5 902.5 {name=DIN12 dir=in}
L 7 -20 900 0 900 {}
T {DIN12} 4 895 0 0 0.15 0.15 {}
B 5 -22.5 917.5 -17.5 922.5 {name=DIN13 dir=in}
L 7 -20 920 0 920 {}
T {DIN13} 4 915 0 0 0.15 0.15 {}
B 5 -22.5 937.5 -17.5 942.5 {name=DIN14 dir=in}
L 7 -20 940 0 940 {}
T {DIN14} 4 935 0 0 0.15 0.15 {}
B 5 -22.5 957.5 -17.5 962.5 {name=DIN15 dir=in}
L 7 -20 960 0 960 {}
T {DIN15} 4 955 0 0 0.15 0.15 {}
B 5 -22.5 977.5 -17.5 982.5 {name=PCHB dir=in}
L 7 -20 980 0 980 {}
T {PCHB} 4 975 0 0 0.15 0.15 {}
B 5 217.5 17.5 222.5 22.5 {name=BL0 dir=inout}
L 7 200 20 220 20 {}
T {BL0} 196 15 0 1 0.15 0.15 {}
B 5 217.5 37.5 222.5 42.5 {name=BL1 dir=inout}
L 7 200 40 220 40 {}
T {BL1} 196 35 0 1 0.15 0.15 {}
B 5 217.5 57.5 222.5 62.5 {name=BL2 dir=inout}
L 7 200 60 220 60 {}
T {BL2} 196 55 0 1 0.15 0.15 {}
B 5 217.5 77.5 222.5 82.5 {name=BL3 dir=inout}
L 7 200 80 220 80 {}
T {BL3} 196 75 0 1 0.15 0.15 {}
B 5 217.5 97.5 222.5 102.5 {name=BL4 dir=inout}
L 7 200 100 220 100 {}
T {BL4} 196 95 0 1 0.15 0.15 {}
B 5 217.5 117.5 222.5 122.5 {name=BL5 dir=inout}
L 7 200 120 220 120 {}
T {BL5} 196 115 0 1 0.15 0.15 {}
B 5 217.5 137.5 222.5 142.5 {name=BL6 dir=inout}
L 7 200 140 220 140 {}
T {BL6} 196 135 0 1 0.15 0.15 {}
B 5 217.5 157.5 222.5 162.5 {name=BL7 dir=inout}
L 7 200 160 220 160 {}
T {BL7} 196 155 0 1 0.15 0.15 {}
B 5 217.5 177.5 222.5 182.5 {name=BL8 dir=inout}
L 7 200 180 220 180 {}
T {BL8} 196 175 0 1 0.15 0.15 {}
B 5 217.5 197.5 222.5 202.5 {name=BL9 dir=inout}
L 7 200 200 220 200 {}
T {BL9} 196 195 0 1 0.15 0.15 {}
B 5 217.5 217.5 222.5 222.5 {name=BL10 dir=inout}
L 7 200 220 220 220 {}
T {BL10} 196 215 0 1 0.15 0.15 {}
B 5 217.5 237.5 222.5 242.5 {name=BL11 dir=inout}
L 7 200 240 220 240 {}
T {BL11} 196 235 0 1 0.15 0.15 {}
B 5 217.5 257.5 222.5 262.5 {name=BL12 dir=inout}
L 7 200 260 220 260 {}
T {BL12} 196 255 0 1 0.15 0.15 {}
B 5 217.5 277.5 222.5 282.5 {name=BL13 dir=inout}
L 7 200 280 220 280 {}
T {BL13} 196 275 0 1 0.15 0.15 {}
B 5 217.5 297.5 222.5 302.5 {name=BL14 dir=inout}
L 7 200 300 220 300 {}
T {BL14} 196 295 0 1 0.15 0.15 {}
B 5 217.5 317.5 222.5 322.5 {name=BL15 dir=inout}
L 7 200 320 220 320 {}
T {BL15} 196 315 0 1 0.15 0.15 {}
B 5 217.5 337.5 222.5 342.5 {name=BLB0 dir=inout}
L 7 200 340 220 340 {}
T {BLB0} 196 335 0 1 0.15 0.15 {}
B 5 217.5 357.5 222.5 362.5 {name=BLB1 dir=inout}
L 7 200 360 220 360 {}
T {BLB1} 196 355 0 1 0.15 0.15 {}
B 5 217.5 377.5 222.5 382.5 {name=BLB2 dir=inout}
L 7 200 380 220 380 {}
T {BLB2} 196 375 0 1 0.15 0.15 {}
B 5 217.5 397.5 222.5 402.5 {name=BLB3 dir=inout}
L 7 200 400 220 400 {}
T {BLB3} 196 395 0 1 0.15 0.15 {}
B 5 217.5 417.5 222.5 422.5 {name=BLB4 dir=inout}
L 7 200 420 220 420 {}
T {BLB4} 196 415 0 1 0.15 0.15 {}
B 5 217.5 437.5 222.5 442.5 {name=BLB5 dir=inout}
L 7 200 440 220 440 {}
T {BLB5} 196 435 0 1 0.15 0.15 {}
B 5 217.5 457.5 222.5 462.5 {name=BLB6 dir=inout}
L 7 200 460 220 460 {}
T {BLB6} 196 455 0 1 0.15 0.15 {}
B 5 217.5 477.5 222.5 482.5 {name=BLB7 dir=inout}
L 7 200 480 220 480 {}
T {BLB7} 196 475 0 1 0.15 0.15 {}
B 5 217.5 497.5 222.5 502.5 {name=BLB8 dir=inout}
L 7 200 500 220 500 {}
T {BLB8} 196 495 0 1 0.15 0.15 {}
B 5 217.5 517.5 222.5 522.5 {name=BLB9 dir=inout}
L 7 200 520 220 520 {}
T {BLB9} 196 515 0 1 0.15 0.15 {}
B 5 217.5 537.5 222.5 542.5 {name=BLB10 dir=inout}
L 7 200 540 220 540 {}
T {BLB10} 196 535 0 1 0.15 0.15 {}
B 5 217.5 557.5 222.5 562.5 {name=BLB11 dir=inout}
L 7 200 560 220 560 {}
T {BLB11} 196 555 0 1 0.15 0.15 {}
B 5 217.5 577.5 222.5 582.5 {name=BLB12 dir=inout}
L 7 200 580 220 580 {}
T {BLB12} 196 575 0 1 0.15 0.15 {}
B 5 217.5 597.5 222.5 602.5 {name=BLB13 dir=inout}
L 7 200 600 220 600 {}
T {BLB13} 196 595 0 1 0.15 0.15 {}
B 5 217.5 617.5 222.5 622.5 {name=BLB14 dir=inout}
L 7 200 620 220 620 {}
T {BLB14} 196 615 0 1 0.15 0.15 {}
B 5 217.5 637.5 222.5 642.5 {name=BLB15 dir=inout}
L 7 200 640 220 640 {}
T {BLB15} 196 635 0 1 0.15 0.15 {}
B 5 217.5 657.5 222.5 662.5 {name=VDD dir=inout}
L 7 200 660 220 660 {}
T {VDD} 196 655 0 1 0.15 0.15 {}
B 5 217.5 677.5 222.5 682.5 {name=VSS dir=inout}
L 7 200 680 220 680 {}
T {VSS} 196 675 0 1 0.15 0.15 {}
B 5 217.5 697.5 222.5 702.5 {name=VNW dir=inout}
L 7 200 700 220 700 {}
T {VNW} 196 695 0 1 0.15 0.15 {}
B 5 217.5 717.5 222.5 722.5 {name=VSUB dir=inout}
L 7 200 720 220 720 {}
T {VSUB} 196 715 0 1 0.15 0.15 {}
B 5 217.5 737.5 222.5 742.5 {name=VGND0 dir=inout}
L 7 200 740 220 740 {}
T {VGND0} 196 735 0 1 0.15 0.15 {}
B 5 217.5 757.5 222.5 762.5 {name=VGND1 dir=inout}
L 7 200 760 220 760 {}
T {VGND1} 196 755 0 1 0.15 0.15 {}
B 5 217.5 777.5 222.5 782.5 {name=VGND2 dir=inout}
L 7 200 780 220 780 {}
T {VGND2} 196 775 0 1 0.15 0.15 {}
B 5 217.5 797.5 222.5 802.5 {name=VGND3 dir=inout}
L 7 200 800 220 800 {}
T {VGND3} 196 795 0 1 0.15 0.15 {}
B 5 217.5 817.5 222.5 822.5 {name=VGND4 dir=inout}
L 7 200 820 220 820 {}
T {VGND4} 196 815 0 1 0.15 0.15 {}
B 5 217.5 837.5 222.5 842.5 {name=VGND5 dir=inout}
L 7 200 840 220 840 {}
T {VGND5} 196 835 0 1 0.15 0.15 {}
B 5 217.5 857.5 222.5 862.5 {name=VGND6 dir=inout}
L 7 200 860 220 860 {}
T {VGND6} 196 855 0 1 0.15 0.15 {}
B 5 217.5 877.5 222.5 882.5 {name=VGND7 dir=inout}
L 7 200 880 220 880 {}
T {VGND7} 196 875 0 1 0.15 0.15 {}
B 5 217.5 897.5 222.5 902.5 {name=VGND8 dir=inout}
L 7 200 900 220 900 {}
T {VGND8} 196 895 0 1 0.15 0.15 {}
B 5 217.5 917.5 222.5 922.5 {name=VGND9 dir=inout}
L 7 200 920 220 920 {}
T {VGND9} 196 915 0 1 0.15 0.15 {}
B 5 217.5 937.5 222.5 942.5 {name=VGND10 dir=inout}
L 7 200 940 220 940 {}
T {VGND10} 196 935 0 1 0.15 0.15 {}
B 5 217.5 957.5 222.5 962.5 {name=VGND11 dir=inout}
L 7 200 960 220 960 {}
T {VGND11} 196 955 0 1 0.15 0.15 {}
B 5 217.5 977.5 222.5 982.5 {name=VGND12 dir=inout}
L 7 200 980 220 980 {}
T {VGND12} 196 975 0 1 0.15 0.15 {}
B 5 217.5 997.5 222.5 1002.5 {name=VGND13 dir=inout}
L 7 200 1000 220 1000 {}
T {VGND13} 196 995 0 1 0.15 0.15 {}
B 5 217.5 1017.5 222.5 1022.5 {name=VGND14 dir=inout}
L 7 200 1020 220 1020 {}
T {VGND14} 196 1015 0 1 0.15 0.15 {}
B 5 217.5 1037.5 222.5 1042.5 {name=VGND15 dir=inout}
L 7 200 1040 220 1040 {}
T {VGND15} 196 1035 0 1 0.15 0.15 {}

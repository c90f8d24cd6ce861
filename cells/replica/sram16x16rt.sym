v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 0 200 1020 {}
T {@symname} 5 1025 0 0 0.2 0.2 {}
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
B 5 -22.5 997.5 -17.5 1002.5 {name=RWLIN dir=in}
L 7 -20 1000 0 1000 {}
T {RWLIN} 4 995 0 0 0.15 0.15 {}
B 5 217.5 17.5 222.5 22.5 {name=DOUT0 dir=out}
L 7 200 20 220 20 {}
T {DOUT0} 196 15 0 1 0.15 0.15 {}
B 5 217.5 37.5 222.5 42.5 {name=DOUT1 dir=out}
L 7 200 40 220 40 {}
T {DOUT1} 196 35 0 1 0.15 0.15 {}
B 5 217.5 57.5 222.5 62.5 {name=DOUT2 dir=out}
L 7 200 60 220 60 {}
T {DOUT2} 196 55 0 1 0.15 0.15 {}
B 5 217.5 77.5 222.5 82.5 {name=DOUT3 dir=out}
L 7 200 80 220 80 {}
T {DOUT3} 196 75 0 1 0.15 0.15 {}
B 5 217.5 97.5 222.5 102.5 {name=DOUT4 dir=out}
L 7 200 100 220 100 {}
T {DOUT4} 196 95 0 1 0.15 0.15 {}
B 5 217.5 117.5 222.5 122.5 {name=DOUT5 dir=out}
L 7 200 120 220 120 {}
T {DOUT5} 196 115 0 1 0.15 0.15 {}
B 5 217.5 137.5 222.5 142.5 {name=DOUT6 dir=out}
L 7 200 140 220 140 {}
T {DOUT6} 196 135 0 1 0.15 0.15 {}
B 5 217.5 157.5 222.5 162.5 {name=DOUT7 dir=out}
L 7 200 160 220 160 {}
T {DOUT7} 196 155 0 1 0.15 0.15 {}
B 5 217.5 177.5 222.5 182.5 {name=DOUT8 dir=out}
L 7 200 180 220 180 {}
T {DOUT8} 196 175 0 1 0.15 0.15 {}
B 5 217.5 197.5 222.5 202.5 {name=DOUT9 dir=out}
L 7 200 200 220 200 {}
T {DOUT9} 196 195 0 1 0.15 0.15 {}
B 5 217.5 217.5 222.5 222.5 {name=DOUT10 dir=out}
L 7 200 220 220 220 {}
T {DOUT10} 196 215 0 1 0.15 0.15 {}
B 5 217.5 237.5 222.5 242.5 {name=DOUT11 dir=out}
L 7 200 240 220 240 {}
T {DOUT11} 196 235 0 1 0.15 0.15 {}
B 5 217.5 257.5 222.5 262.5 {name=DOUT12 dir=out}
L 7 200 260 220 260 {}
T {DOUT12} 196 255 0 1 0.15 0.15 {}
B 5 217.5 277.5 222.5 282.5 {name=DOUT13 dir=out}
L 7 200 280 220 280 {}
T {DOUT13} 196 275 0 1 0.15 0.15 {}
B 5 217.5 297.5 222.5 302.5 {name=DOUT14 dir=out}
L 7 200 300 220 300 {}
T {DOUT14} 196 295 0 1 0.15 0.15 {}
B 5 217.5 317.5 222.5 322.5 {name=DOUT15 dir=out}
L 7 200 320 220 320 {}
T {DOUT15} 196 315 0 1 0.15 0.15 {}
B 5 217.5 337.5 222.5 342.5 {name=VDD dir=inout}
L 7 200 340 220 340 {}
T {VDD} 196 335 0 1 0.15 0.15 {}
B 5 217.5 357.5 222.5 362.5 {name=VSS dir=inout}
L 7 200 360 220 360 {}
T {VSS} 196 355 0 1 0.15 0.15 {}
B 5 217.5 377.5 222.5 382.5 {name=VNW dir=inout}
L 7 200 380 220 380 {}
T {VNW} 196 375 0 1 0.15 0.15 {}
B 5 217.5 397.5 222.5 402.5 {name=VSUB dir=inout}
L 7 200 400 220 400 {}
T {VSUB} 196 395 0 1 0.15 0.15 {}
B 5 217.5 417.5 222.5 422.5 {name=VGND0 dir=inout}
L 7 200 420 220 420 {}
T {VGND0} 196 415 0 1 0.15 0.15 {}
B 5 217.5 437.5 222.5 442.5 {name=VGND1 dir=inout}
L 7 200 440 220 440 {}
T {VGND1} 196 435 0 1 0.15 0.15 {}
B 5 217.5 457.5 222.5 462.5 {name=VGND2 dir=inout}
L 7 200 460 220 460 {}
T {VGND2} 196 455 0 1 0.15 0.15 {}
B 5 217.5 477.5 222.5 482.5 {name=VGND3 dir=inout}
L 7 200 480 220 480 {}
T {VGND3} 196 475 0 1 0.15 0.15 {}
B 5 217.5 497.5 222.5 502.5 {name=VGND4 dir=inout}
L 7 200 500 220 500 {}
T {VGND4} 196 495 0 1 0.15 0.15 {}
B 5 217.5 517.5 222.5 522.5 {name=VGND5 dir=inout}
L 7 200 520 220 520 {}
T {VGND5} 196 515 0 1 0.15 0.15 {}
B 5 217.5 537.5 222.5 542.5 {name=VGND6 dir=inout}
L 7 200 540 220 540 {}
T {VGND6} 196 535 0 1 0.15 0.15 {}
B 5 217.5 557.5 222.5 562.5 {name=VGND7 dir=inout}
L 7 200 560 220 560 {}
T {VGND7} 196 555 0 1 0.15 0.15 {}
B 5 217.5 577.5 222.5 582.5 {name=VGND8 dir=inout}
L 7 200 580 220 580 {}
T {VGND8} 196 575 0 1 0.15 0.15 {}
B 5 217.5 597.5 222.5 602.5 {name=VGND9 dir=inout}
L 7 200 600 220 600 {}
T {VGND9} 196 595 0 1 0.15 0.15 {}
B 5 217.5 617.5 222.5 622.5 {name=VGND10 dir=inout}
L 7 200 620 220 620 {}
T {VGND10} 196 615 0 1 0.15 0.15 {}
B 5 217.5 637.5 222.5 642.5 {name=VGND11 dir=inout}
L 7 200 640 220 640 {}
T {VGND11} 196 635 0 1 0.15 0.15 {}
B 5 217.5 657.5 222.5 662.5 {name=VGND12 dir=inout}
L 7 200 660 220 660 {}
T {VGND12} 196 655 0 1 0.15 0.15 {}
B 5 217.5 677.5 222.5 682.5 {name=VGND13 dir=inout}
L 7 200 680 220 680 {}
T {VGND13} 196 675 0 1 0.15 0.15 {}
B 5 217.5 697.5 222.5 702.5 {name=VGND14 dir=inout}
L 7 200 700 220 700 {}
T {VGND14} 196 695 0 1 0.15 0.15 {}
B 5 217.5 717.5 222.5 722.5 {name=VGND15 dir=inout}
L 7 200 720 220 720 {}
T {VGND15} 196 715 0 1 0.15 0.15 {}

.subckt mycell BL BLB WL VDD VSS VNW VSUB
XMPUL Q QB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPDL Q QB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPGL BL WL Q VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPUR QB Q VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPDR QB Q VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPGR BLB WL QB VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

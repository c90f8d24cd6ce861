* vgndassist as first drawn (issue 5; replaced in issue 10): kept as a netlist for the
* before/after comparison of cells/assist/datasheet.md (make assist runs both in the
* same transient bench).  Raiser PMOS 0.15/0.5 on WAB against a 0.15/0.8 clamp,
* inverter 0.3/0.15, footer 2.0.
.subckt vgndassist WA VGND VDD VSS VNW VSUB
XMPI WAB WA VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNI WAB WA VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNF VGND WAB VSS VSUB sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMPR VGND WAB VDD VNW sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMNC VGND VDD VSS VSUB sg13_lv_nmos w=0.15u l=0.8u ng=1 m=1
.ends

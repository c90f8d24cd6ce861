* BL-sweep write margin of x1 on the column VGND of the drawn block: WA low,
* then WA high; the '1'-side bit line ramps down, the '0'-side current collapses
alter vwa dc = 0
if {q0} < 0.5*{vdd}
  dc vblb {vdd} {blmin} -{step}
  wrdata {out}/offbl_$&s vbl#branch v(x1.q) v(x1.qb) v(vgnd)
  alter vwa dc = {vdd}
  dc vblb {vdd} {blmin} -{step}
  wrdata {out}/onbl_$&s vbl#branch v(x1.q) v(x1.qb) v(vgnd)
else
  dc vbl {vdd} {blmin} -{step}
  wrdata {out}/offbl_$&s vblb#branch v(x1.q) v(x1.qb) v(vgnd)
  alter vwa dc = {vdd}
  dc vbl {vdd} {blmin} -{step}
  wrdata {out}/onbl_$&s vblb#branch v(x1.q) v(x1.qb) v(vgnd)
end

* hold butterfly of an unaccessed cell (x1, WL off) while the accessed cell of
* its column (xr) is written with BL = 0: WA low, then WA high (raised VGND)
alter vbl dc = 0
alter vblb dc = {vdd}
alter vwa dc = 0
alter rq = 1
alter rqb = 1e15
dc vq 0 {vdd} {step}
wrdata {out}/offfq_$&s v(x1.qb)
wrdata {out}/offvg_$&s v(vgnd)
alter rq = 1e15
alter rqb = 1
dc vqb 0 {vdd} {step}
wrdata {out}/offfqb_$&s v(x1.q)
alter vwa dc = {vdd}
alter rq = 1
alter rqb = 1e15
dc vq 0 {vdd} {step}
wrdata {out}/onfq_$&s v(x1.qb)
wrdata {out}/onvg_$&s v(vgnd)
alter rq = 1e15
alter rqb = 1
dc vqb 0 {vdd} {step}
wrdata {out}/onfqb_$&s v(x1.q)

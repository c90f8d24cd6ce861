* write butterflies with the drawn raised-VGND block: WA low (footer on) and
* then WA high; x1 is forced on a probe of the column VGND (v(vgnd) recorded
* per bias); the non-written bit line stays at the precharge level {vblhi}
alter vwa dc = 0
alter vbl dc = 0
alter vblb dc = {vblhi}
alter rq = 1
alter rqb = 1e15
dc vq 0 {vdd} {step}
wrdata {out}/offw0fq_$&s v(x1.qb)
wrdata {out}/offvg0_$&s v(vgnd)
alter rq = 1e15
alter rqb = 1
dc vqb 0 {vdd} {step}
wrdata {out}/offw0fqb_$&s v(x1.q)
alter vbl dc = {vblhi}
alter vblb dc = 0
alter rq = 1
alter rqb = 1e15
dc vq 0 {vdd} {step}
wrdata {out}/offw1fq_$&s v(x1.qb)
wrdata {out}/offvg1_$&s v(vgnd)
alter rq = 1e15
alter rqb = 1
dc vqb 0 {vdd} {step}
wrdata {out}/offw1fqb_$&s v(x1.q)
alter vwa dc = {vdd}
alter vbl dc = 0
alter vblb dc = {vblhi}
alter rq = 1
alter rqb = 1e15
dc vq 0 {vdd} {step}
wrdata {out}/onw0fq_$&s v(x1.qb)
wrdata {out}/onvg0_$&s v(vgnd)
alter rq = 1e15
alter rqb = 1
dc vqb 0 {vdd} {step}
wrdata {out}/onw0fqb_$&s v(x1.q)
alter vbl dc = {vblhi}
alter vblb dc = 0
alter rq = 1
alter rqb = 1e15
dc vq 0 {vdd} {step}
wrdata {out}/onw1fq_$&s v(x1.qb)
wrdata {out}/onvg1_$&s v(vgnd)
alter rq = 1e15
alter rqb = 1
dc vqb 0 {vdd} {step}
wrdata {out}/onw1fqb_$&s v(x1.q)

* transient write with the drawn raised-VGND block: first with WA held low
* (no assist), then with WA pulsed with the write enable; after each run the
* read-side trip voltage of the same sample with WA in the state of the run
alter @vwa[pulse] = [ 0 0 1e-9 2e-11 2e-11 1e-9 1 ]
tran {tstep} {tstop}
linearize v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb) v(vgnd) v(wa)
wrdata {out}/offtw_$&s v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb) v(vgnd) v(wa)
alter vwlin dc = {vdd}
alter vpchb dc = 0
alter vwe dc = 0
alter vwa dc = 0
alter rq = 1
dc vq 0 {vdd} {step}
wrdata {out}/offtrip_$&s v(x1.qb)
alter rq = 1e15
alter vwlin dc = 0
alter vpchb dc = 0
alter @vwa[pulse] = {{wa_on}}
tran {tstep} {tstop}
linearize v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb) v(vgnd) v(wa)
wrdata {out}/ontw_$&s v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb) v(vgnd) v(wa)
alter vwlin dc = {vdd}
alter vpchb dc = 0
alter vwe dc = 0
alter vwa dc = {vdd}
alter rq = 1
dc vq 0 {vdd} {step}
wrdata {out}/ontrip_$&s v(x1.qb)
alter vwa dc = 0
alter rq = 1e15
alter vwlin dc = 0

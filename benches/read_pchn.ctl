* read after a precharge (0 .. tpre) by the PMOS of colperiph (run "p": bit
* lines to VDD), then by the drawn NMOS precharge pchn (run "n": VDD - VT);
* the word line opens tpre + 50 ps for tw
alter @vpchb[pulse] = [ 0 {vdd} {{tpre}} {{tr}} {{tr}} 2e-9 4e-9 ]
alter @vpch[pulse] = [ 0 0 0 {{tr}} {{tr}} 1e-9 2e-9 ]
tran {tstep} {tstop}
linearize v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb)
wrdata {out}/prd_$&s v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb)
alter @vpchb[pulse] = [ {vdd} {vdd} 0 {{tr}} {{tr}} 2e-9 4e-9 ]
alter @vpch[pulse] = [ {vdd} 0 {{tpre}} {{tr}} {{tr}} 2e-9 4e-9 ]
tran {tstep} {tstop}
linearize v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb)
wrdata {out}/nrd_$&s v(bl) v(blb) v(wl0) v(x1.q) v(x1.qb)

* Supply rejection during a read (benches/ripple_read.sch), one sample.
* Reference read with every stimulus at zero amplitude: the word-line edges
* (50 % of VDD at the cell's word line) that align the stimuli, the minimum
* signed storage-node separation in the read window, the end state.
option noinit
alter @vrsin[sin] = [ 0 0 1e6 0 0 0 ]
alter @vgate[pulse] = [ 0 1 0 1e-10 5e-11 6e-10 2e-9 ]
alter @vrstep[pulse] = [ 0 0 1e-9 2e-11 2e-11 1e-6 2e-6 ]
alter @vbr[pulse] = [ 0 0 1e-9 2e-11 2e-11 5e-11 2e-6 ]
alter @vbf[pulse] = [ 0 0 1e-9 2e-11 2e-11 5e-11 2e-6 ]
alter @vrsq[pulse] = [ 0 0 0 2e-11 2e-11 1e-6 2e-6 ]
alter @vgsin[sin] = [ 0 0 1e6 0 0 0 ]
alter @vgsq[pulse] = [ 0 0 0 2e-11 2e-11 1e-6 2e-6 ]
tran {tstep} {tstop} 0 {tmax}
meas tran twl_r when v(wl0)={vhalf} rise=1
meas tran twl_f when v(wl0)={vhalf} fall=1
set twr = "$&twl_r"
set twf = "$&twl_f"
let sep = v(x1.q) - v(x1.qb)
let sgn = sep[0] / abs(sep[0])
set sgn = "$&sgn"
let ssep = $sgn * sep
meas tran ms0 min ssep from=$twr to=$twf
meas tran se0 find ssep at={tstop}
meas tran qbl0 max v(x1.qb) from=$twr to=$twf
meas tran ql0 max v(x1.q) from=$twr to=$twf
let r_sgn = $sgn
wrdata {out}/supref_$&s twl_r twl_f ms0 se0 r_sgn
linearize v(wl0) v(bl) v(blb) v(x1.q) v(x1.qb) v(vcp) v(vgp)
wrdata {out}/supwave_$&s v(wl0) v(bl) v(blb) v(x1.q) v(x1.qb) v(vcp) v(vgp)
destroy all

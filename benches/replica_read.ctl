* Replica timing: one read of the real column (x1 holds Q = 0: BL falls, BLB stays), SAE from
* the replica column; the next precharge from tpre + tw + 150 ps (SAE must reset).  Edges,
* delays, the differential at SAE and the fixed-delay comparison are taken from the
* linearized waveforms in Python (bitcellmargins.replica.parse_replica_read).
tran {tstep} {tstop}
linearize v(wlin) v(wl0) v(sae) v(bl) v(blb) v(rbl) v(dout) v(ch4)
wrdata {out}/rr_$&s v(wlin) v(wl0) v(sae) v(bl) v(blb) v(rbl) v(dout) v(ch4)

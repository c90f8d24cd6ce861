* ---- supply case {case}: VDD sine {asin} V / square {asq} V at {freq} Hz, VDD
* step -{astep} V; VGND: +{abounce} V pulses at both word-line edges, a +{bstep} V
* step over the whole read, a {bsin} V sine / {bsq} V square at {freq} Hz in
* {bphname} to the VDD wave; scaled by k (k=1: spec), the VGND parts {kbname}.
* Square waves: low half-period centred at the word-line rise for phase 0.
* Stage 0: k=1 at {nph} phases of the sine (phase 0: VDD minimum at the word-line
* rise), the worst phase (least separation) is kept.  Stage 1: k=kcap (primary
* amplitude {acap} V).  Stage 2: bisection of k until the primary amplitude is
* known to {atol} V (spec-only cases, kcap <= 1: stage 0 alone).  The sine fades in over 0..100 ps and out 100 ps after the
* word line falls, the step ends then too: the end state is judged on restored
* rails.  Upset = the signed node separation fell below {seplost} V after the
* word-line rise (crossed, or too close for the value to be recovered reliably),
* or the stored value is not clearly held at {tstop} s (separation < half the
* cell rail), or the rail itself is not restored then.
set stage = 0
set iph = 0
set kk = 1
set ph = 0
set best_ms = 1e9
set best_ph = 0
set up_spec = 0
set klo = 0
set khi = 0
set nup = 0
while $stage lt 3
  let t_a = $kk * {asin}
  let t_p = -90 - 360 * {freq} * $twr + $ph
  alter @vrsin[sin] = [ 0 $&t_a {freq} 0 0 $&t_p ]
  let t_g = $twf
  alter @vgate[pulse] = [ 0 1 0 1e-10 5e-11 $&t_g 2e-6 ]
  let t_s = -$kk * {astep}
  let t_d = $twr - 1e-11
  let t_w = $twf - $twr + 1e-10
  alter @vrstep[pulse] = [ 0 $&t_s $&t_d 2e-11 2e-11 $&t_w 2e-6 ]
  let t_b = $kk * {abounce}
  let t_d1 = $twr - 4.5e-11
  let t_d2 = $twf - 4.5e-11
  let t_w1 = 5e-11
  if {bstep} > 0
    let t_b = {kb} * {bstep}
    let t_d1 = $twr - 6e-11
    let t_w1 = $twf - $twr + 1.1e-10
  end
  alter @vbr[pulse] = [ 0 $&t_b $&t_d1 2e-11 2e-11 $&t_w1 2e-6 ]
  let t_b2 = $kk * {abounce}
  alter @vbf[pulse] = [ 0 $&t_b2 $&t_d2 2e-11 2e-11 5e-11 2e-6 ]
  let t_gs = {kb} * {bsin}
  let t_gp = t_p + {bph}
  alter @vgsin[sin] = [ 0 $&t_gs {freq} 0 0 $&t_gp ]
  let t_T = 1 / {freq}
  let t_fl = $twr - $ph / 360 * t_T - t_T / 4
  let t_fl = t_fl - floor(t_fl / t_T) * t_T
  let t_lo = t_fl gt t_T / 2
  let t_td = t_fl - t_lo * t_T / 2
  let t_pw = t_T / 2 - {sqedge}
  let t_v1 = $kk * {asq} * (1 - 2 * t_lo)
  let t_v2 = -t_v1
  alter @vrsq[pulse] = [ $&t_v1 $&t_v2 $&t_td {sqedge} {sqedge} $&t_pw $&t_T ]
  let t_g1 = {bsgn} * {kb} * {bsq} * (1 - 2 * t_lo)
  let t_g2 = -t_g1
  alter @vgsq[pulse] = [ $&t_g1 $&t_g2 $&t_td {sqedge} {sqedge} $&t_pw $&t_T ]
  tran {tstep} {tstop} 0 {tmax}
  let ssep = $sgn * (v(x1.q) - v(x1.qb))
  let rail = v(vcp) - v(vgp)
  meas tran t_ms min ssep from=$twr to=$twf
  meas tran t_mall min ssep from=$twr to={tstop}
  meas tran t_se find ssep at={tstop}
  meas tran t_re find rail at={tstop}
  let t_up = (t_mall lt {seplost}) or (t_se lt 0.5 * t_re) or (t_re lt 0.5 * {vdd})
  set ms = "$&t_ms"
  set up = "$&t_up"
  destroy all
  if $stage eq 0
    let t_c = $ms lt $best_ms
    if t_c
      set best_ms = $ms
      set best_ph = $ph
      set up_spec = $up
    end
    let t_i = $iph + 1
    set iph = "$&t_i"
    let t_ph = $iph * 360 / {nph}
    set ph = "$&t_ph"
    if $iph ge {nph}
      set ph = $best_ph
      set stage = 1
      set kk = {kcap}
      if $up_spec
        set stage = 2
        set klo = 0
        set khi = 1
        set kk = 0.5
      end
      if {kcap} le 1
        set stage = 3
        set klo = 1
        set khi = 1
        if $up_spec
          set klo = 0
        end
      end
    end
  else
    if $stage eq 1
      set stage = 2
      set klo = 1
      set khi = {kcap}
      if $up eq 0
        set stage = 3
        set klo = {kcap}
      end
    else
      if $up
        set khi = $kk
      else
        set klo = $kk
      end
    end
    if $stage eq 2
      let t_g = ($khi - $klo) * {aprim} gt {atol}
      if t_g
        let t_k = ($klo + $khi) / 2
        set kk = "$&t_k"
      else
        set stage = 3
      end
    end
  end
end
let r_ms = $best_ms
let r_up = $up_spec
let r_ph = $best_ph
let r_klo = $klo
let r_khi = $khi
wrdata {out}/sup_{case}_$&s r_ms r_up r_ph r_klo r_khi
destroy all

* Sense-amplifier input offset: bisection on vid = V(BL) - V(BLB) (common mode {vcm} V):
* SAE fires at 200 ps; DOUT read at 700 ps (after SAE falls, the latch holds it); DOUT = 1
* means the amplifier saw BL > BLB, so the offset is below vid.  {iters} halvings of
* [-{span}, {span}] V.
let lo = -{span}
let hi = {span}
let k = 0
while k < {iters}
  let mid = (lo + hi) / 2
  let vb = {vcm} + mid / 2
  let vbb = {vcm} - mid / 2
  alter vbl dc = vb
  alter vblb dc = vbb
  tran {tstep} 8e-10
  meas tran dq find v(dout) at=7e-10
  if dq > {vhalf}
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let k = k + 1
end
let off = (lo + hi) / 2
echo "sa_offset_result $&off" > {out}/so_$&s

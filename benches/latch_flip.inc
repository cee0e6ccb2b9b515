* latch bench flip-point search, after latch_cal.inc
.control
* Trials after a forced 1 (cycle 3) and a forced 0 (cycle 5), each bracket
* closed to 19.5 uV within +-10 mV. A-B is nearly linear in the imbalance below
* about 100 mV while it grows, so after two trials a secant on the latest
* reading both hold under 100 mV places the next one, 0.45 of the width
* past the zero. At ss Q's flip point lies past the pair's (a late decision
* leaves Q at the previous value), so a zero beyond the bracket steps on from
* the nearer end, doubling, and a step that fell short of the flip point
* goes twice as far past the next zero. A zero past the bound, or two first
* trials on one side with no reading under 100 mV, is tried at the bound.
* After six secant steps the search bisects, or, while a bracket still
* has one end on the bound, steps on from its other end, doubling.
* flip_on_pair = 1 reads the decision on the sign of A-B instead of Q.
alterparam s1 = 20
alterparam s2 = 20
alterparam s4 = -20

* search state in the constants plot, which outlives reset
setplot const
let reads = 24
let width = 20/1024
let near = 0.45*width
let lo = vector(2)*0 - 10
let hi = vector(2)*0 + 10
let trial = vector(2)*0
let last = vector(2)*0
let reach = vector(2)*0 + 2*near
let push = vector(2)*0 + near
let aim = vector(2)*0 - 1
let was = vector(2)*0 - 1
let prev = vector(48)*0
let now = vector(48)*0
let runs = 0
let secants = 0
setplot

while runs lt 16
  let x = trial[0]
  set xp_s = $&x
  let x = trial[1]
  set xm_s = $&x
  alterparam s3 = $xp_s
  alterparam s5 = $xm_s
  reset
  save v(vddp) v(a) v(b) v(q)
  tran 10p 122n 0 100p
  let vh = v(vddp)[0]/2
  let vab = v(a) - v(b)
  let t3 = 3*20e-9 + $tph1f_s
  let t5 = 5*20e-9 + $tph1f_s

  * growth of A-B
  let k = 0
  while k lt reads
    let ta = t3 + 0.5e-9 + 0.25e-9*k
    let tb = t5 + 0.5e-9 + 0.25e-9*k
    meas tran ra find vab at=$&ta
    meas tran rb find vab at=$&tb
    let now[k] = ra
    let kb = k + reads
    let now[kb] = rb
    let k = k + 1
  end

  * decisions
  let td3 = t3 + 9e-9
  let td5 = t5 + 9e-9
  meas tran q3 find v(q) at=$&td3
  meas tran q5 find v(q) at=$&td5
  meas tran ab3 find vab at=$&td3
  meas tran ab5 find vab at=$&td5
  let up = vector(2)*0
  let up[0] = q3 gt vh
  let up[1] = q5 gt vh
  if $flip_on_pair eq 1
    let up[0] = ab3 gt 0
    let up[1] = ab5 gt 0
  end

  * brackets and the next trials
  let step = 0
  let d = 0
  while d lt 2
    let u = up[d]
    if u
      let hi[d] = trial[d]
    else
      let lo[d] = trial[d]
    end
    let missed = (aim[d] ge 0) * (u ne aim[d])
    let aim[d] = -1
    let next = (lo[d] + hi[d])/2
    if runs eq 0
      let next = trial[d] + 1 - 2*u
    end
    let moved = abs(trial[d] - last[d])
    if (runs gt 0) * (secants lt 6) * (moved gt 0)
      let k = reads - 1
      let found = -1
      while k ge 0
        let kd = k + d*reads
        let va = now[kd]
        let vb = prev[kd]
        if (abs(va) lt 0.1) * (abs(vb) lt 0.1) * (abs(va - vb) gt 1e-6)
          let found = kd
          break
        end
        let k = k - 1
      end
      if (found lt 0) * (u eq was[d]) * (runs eq 1)
        let next = lo[d] + near
        if u eq 0
          let next = hi[d] - near
        end
      end
      if found ge 0
        let va = now[found]
        let vb = prev[found]
        let xhat = trial[d] - va*(trial[d] - last[d])/(va - vb)
        let p = near
        if missed
          let p = 2*push[d]
        end
        let push[d] = p
        if p gt (hi[d] - lo[d])/2
          let p = (hi[d] - lo[d])/2
        end
        let t = xhat + p
        let side = 1
        if (xhat - lo[d]) gt (hi[d] - xhat)
          let t = xhat - p
          let side = 0
        end
        let r = reach[d]
        if r gt (hi[d] - lo[d])/2
          let r = (hi[d] - lo[d])/2
        end
        if abs(xhat) ge 10
          let r = near
        end
        if xhat ge hi[d]
          let t = hi[d] - r
          let reach[d] = 2*reach[d]
        end
        if xhat le lo[d]
          let t = lo[d] + r
          let reach[d] = 2*reach[d]
        end
        if (t gt lo[d]) * (t lt hi[d])
          let next = t
          let step = 1
          if (xhat gt lo[d]) * (xhat lt hi[d])
            let aim[d] = side
          end
        end
      end
    end
    * past the secant steps a bracket still on the bound steps on from its
    * other end, doubling, instead of halving from the bound
    if (runs gt 0) * (secants ge 6) * ((hi[d] - lo[d]) gt 2*reach[d])
      if (u eq 0) * (hi[d] ge 10)
        let next = lo[d] + reach[d]
        let reach[d] = 2*reach[d]
      end
      if (u eq 1) * (lo[d] le -10)
        let next = hi[d] - reach[d]
        let reach[d] = 2*reach[d]
      end
    end
    let was[d] = u
    let last[d] = trial[d]
    let trial[d] = next
    let d = d + 1
  end
  let secants = secants + step
  let prev = now
  let runs = runs + 1
  if ((hi[0] - lo[0]) le width) * ((hi[1] - lo[1]) le width)
    break
  end
end

* a bracket on the bound or still open gives 1e6 mV, so no figure passes on it
let xp = (lo[0] + hi[0])/2
let xm = (lo[1] + hi[1])/2
let inside = (lo[0] gt -10) * (hi[0] lt 10) * (lo[1] gt -10) * (hi[1] lt 10)
let closed = ((hi[0] - lo[0]) le width) * ((hi[1] - lo[1]) le width)
if inside*closed eq 0
  let xp = 1e6
  let xm = 1e6
end
set flip_inside_s = $&inside
set xp_s = $&xp
set xm_s = $&xm
set flip_runs_s = $&runs
.endc

* DIRECTION
* I kicked alone starts both directions alike, and within 1 ns Q lags I by about a quarter period
* if the core runs the right way or leads it if not. Every trial gets its Q kick to match.
set qamp = 25m
tran 1p 1.5n 0 4p
let vi = v(xdut.ip) - v(xdut.in)
let vq = v(xdut.qp) - v(xdut.qn)
let irise = 0
let inext = 0
let qrise = 0
meas tran irise when vi=0 rise=1 td=0.5n
meas tran inext when vi=0 rise=2 td=0.5n
meas tran qrise when vq=0 rise=1 td=$&irise
if inext <= irise | qrise <= irise
  echo "$bench: no direction found in the pilot run"
  quit 1
end
if qrise - irise > 0.5*(inext - irise)
  set qamp = -25m
end
echo "Q kick $qamp"
alterparam qkick = $qamp
destroy all
setplot const

* SEARCH STATE
* Every vector that the loop keeps is made here, in the constant plot, so that it outlives the
* plot of each trial. The first trial is code 13, the code placed at tt.
let target = 3.96e9
let start = 13
let lower = start
let upper = start + 1
let flower = 0
let fupper = 0
let haslower = 0
let hasupper = 0
let trial = start
let ftrial = 0
let newlower = 0
let chosen = -1
let steps = 0
let runtrial = 0
let trials = 0
let lowerfull = 0
let upperfull = 0
let lastcode = -1
let full = 0
let chosenfull = 0
set lowerplot = none
set upperplot = none

* SEARCH BY TRANSISTOR FREQUENCY
* A pair of neighbouring codes moves until it brackets the target, by one code while only one
* side is known and by the bank's law (1/f^2 linear in code) once both are. Every trial is
* compared over the same window, six periods from 3.5 ns, once the kicked core and its bias lines
* have settled. The first trial, at the code placed at tt, runs the whole 9 ns measurement at
* once, because it was the code chosen at tt and in every mismatch sample of the sign-off run.
* Every later trial stops at 5.6 ns, which holds the six periods down to 3.34 GHz. The chosen code
* is resumed to 9 ns if it was the last trial, or run again whole if not. The measurement from
* 3.5 to 9 ns holds at least 20 whole periods of each edge down to 3.92 GHz, 1% below the target.
while steps < 12
  let steps = steps + 1
  let runtrial = 0

  if haslower = 1 & flower < target
    if lower = 0
      let chosen = 0
      break
    end
    let newlower = lower - 1
    if hasupper = 1
      let newlower = floor(lower + (1/target^2 - 1/flower^2)/(1/fupper^2 - 1/flower^2))
      let newlower = max(min(newlower, lower - 1), 0)
    end
  else
    if hasupper = 1 & fupper >= target
      if upper = 31
        let chosen = 31
        break
      end
      let newlower = lower + 1
      if haslower = 1
        let newlower = floor(lower + (1/target^2 - 1/flower^2)/(1/fupper^2 - 1/flower^2))
        let newlower = min(max(newlower, lower + 1), 30)
      end
    else
      if haslower = 1 & hasupper = 1
        let chosen = lower
        if abs(fupper - target) < abs(flower - target)
          let chosen = upper
        end
        break
      end
      let runtrial = 1
    end
  end

  * MOVE THE PAIR
  if runtrial = 0
    if newlower = lower - 1
      set upperplot = "$lowerplot"
      let fupper = flower
      let hasupper = haslower
      let upperfull = lowerfull
      let haslower = 0
    else
      if newlower = lower + 1
        set lowerplot = "$upperplot"
        let flower = fupper
        let haslower = hasupper
        let lowerfull = upperfull
        let hasupper = 0
      else
        let haslower = 0
        let hasupper = 0
      end
    end
    let lower = newlower
    let upper = newlower + 1
  end

  * TRIAL
  if runtrial = 1
    let trial = lower
    if haslower = 1
      let trial = upper
    end
    alterparam code = $&trial
    reset
    save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdd) i(vsupref) v(vdd) v(supref)
    save v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
    let full = 0
    if trials = 0
      let full = 1
    else
      delete all
      stop when time > 5.6n
    end
    tran 1p 9n 0 4p
    let trials = trials + 1
    let lastcode = trial
    let vi = v(xdut.ip) - v(xdut.in)
    let ta = 0
    let tb = 0
    meas tran ta when vi=0 rise=1 td=3.5n
    meas tran tb when vi=0 rise=7 td=3.5n
    if tb <= ta
      echo "$bench: no oscillation at code $&trial"
      quit 1
    end
    let ftrial = 6/(tb - ta)
    echo "trial code $&trial at $&ftrial Hz"
    if trial = lower
      let flower = ftrial
      let haslower = 1
      let lowerfull = full
      set lowerplot = $curplot
    else
      let fupper = ftrial
      let hasupper = 1
      let upperfull = full
      set upperplot = $curplot
    end
  end
end
if chosen < 0
  echo "$bench: no code brackets the target after $&steps steps"
  quit 1
end
echo "code = $&chosen"

* WHOLE RUN OF THE CHOSEN CODE
let chosenfull = lowerfull
if chosen = upper
  let chosenfull = upperfull
end
if chosenfull = 1
  if chosen = lower
    setplot $lowerplot
  else
    setplot $upperplot
  end
else
  delete all
  if chosen = lastcode
    resume
  else
    alterparam code = $&chosen
    reset
    save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdd) i(vsupref) v(vdd) v(supref)
    save v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
    tran 1p 9n 0 4p
  end
end

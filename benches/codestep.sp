* numqlo bank code step bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param code=16 next=16 tstep=5n

* ENABLE
ven ensrc 0 {vdd}
renlead ensrc en 100

* CODE STEP
* The bank's bit lines carry only gates, so a current of vdd over the 1 kohm lead of drive.spice
* moves a line from one rail to the other. Each line whose bit differs between code and next gets
* that current from tstep, with a 50 ps edge.
.param step0={(floor(next/1)-2*floor(next/2)) - (floor(code/1)-2*floor(code/2))}
.param step1={(floor(next/2)-2*floor(next/4)) - (floor(code/2)-2*floor(code/4))}
.param step2={(floor(next/4)-2*floor(next/8)) - (floor(code/4)-2*floor(code/8))}
.param step3={(floor(next/8)-2*floor(next/16)) - (floor(code/8)-2*floor(code/16))}
.param step4={(floor(next/16)-2*floor(next/32)) - (floor(code/16)-2*floor(code/32))}
istep0 0 b0 pwl(0 0 {tstep} 0 {tstep+50p} {step0*vdd/1k})
istep1 0 b1 pwl(0 0 {tstep} 0 {tstep+50p} {step1*vdd/1k})
istep2 0 b2 pwl(0 0 {tstep} 0 {tstep+50p} {step2*vdd/1k})
istep3 0 b3 pwl(0 0 {tstep} 0 {tstep+50p} {step3*vdd/1k})
istep4 0 b4 pwl(0 0 {tstep} 0 {tstep+50p} {step4*vdd/1k})

.control
set wr_singlescale
set wr_vecnames

* DIRECTION
* As in the quad bench, a pilot run with I kicked alone sets the sign of the Q kick.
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
  echo "codestep: no direction found in the pilot run"
  quit 1
end
if qrise - irise > 0.5*(inext - irise)
  set qamp = -25m
end
echo "Q kick $qamp"
alterparam qkick = $qamp
destroy all
setplot const

* STATE
* The windows are given from the step, which comes 5 ns after the start, once the kicked core has
* settled. Every run ends 102 ns after the step.
let tstep = 5n
let wstart = vector(3)
let wstop = vector(3)
let wstart[0] = 15n
let wstop[0] = 40n
let wstart[1] = 40n
let wstop[1] = 100n
let wstart[2] = 15n
let wstop[2] = 100n
let fheld = vector(3)
let fstep = vector(3)
let frequency = vector(3)
let error = vector(3)
let window = 0
let run = 0
let periods = 0
let ta = 0
let te = 0
let tb = 0
let t0 = 0
let t1 = 0

* RUNS
* Each step is compared window by window with a run held at the new code from the start, so the
* integration error and any slow drift of the other bits fall out of the comparison.
foreach first 16 31
  if $first = 16
    set last = 8
    set label = step_16_to_8
  else
    set last = 0
    set label = step_31_to_0
  end

  let run = 0
  while run < 2
    if run = 0
      alterparam code = $last
    else
      alterparam code = $first
    end
    alterparam next = $last
    reset
    save v(xdut.ip) v(xdut.in)
    tran 1p 107n 0 4p
    let vi = v(xdut.ip) - v(xdut.in)

    * FREQUENCY BY WINDOW
    * The period comes from ten cycles at the window start, and the window is then closed on the
    * last whole cycle before its end.
    let window = 0
    while window < 3
      let t0 = tstep + wstart[window]
      let t1 = tstep + wstop[window]
      meas tran ta when vi=0 rise=1 td=$&t0
      meas tran te when vi=0 rise=11 td=$&t0
      let periods = floor((t1 - ta)/((te - ta)/10)) - 1
      let rises = periods + 1
      meas tran tb when vi=0 rise=$&rises td=$&t0
      let frequency[window] = periods/(tb - ta)
      let window = window + 1
    end
    if run = 0
      let fheld = frequency
    else
      let fstep = frequency
    end
    destroy all
    let run = run + 1
  end

  * ERRORS AGAINST THE HELD RUN
  let held_ghz_code_$last = 1e-9*fheld[2]
  print held_ghz_code_$last
  let error = 100*(fstep/fheld - 1)
  let error_15_to_40ns_$label = error[0]
  let error_40_to_100ns_$label = error[1]
  let error_15_to_100ns_$label = error[2]
  print error_15_to_40ns_$label
  print error_40_to_100ns_$label
  print error_15_to_100ns_$label
end
.endc
.end

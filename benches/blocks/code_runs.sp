* numqlo frequency at each bank code
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param code=0
.param qkick=25m
.csparam supply={vdd}

* ENABLE
* As in the quad bench, the IP is enabled at the operating point and kicked near its settled
* oscillation. Every run of the quad bench has found I leading Q with this sign of the Q kick, and
* each run here checks it.
ven ensrc 0 {vdd}
renlead ensrc en 100

* RUNS
* The caller sets first, last, start, periods and stop with .csparam. Each code runs alone from
* its operating point, and its frequency is the mean over the given number of periods from start.
* The bit sources are altered in place, which spares a reload for every code. Each later run
* stops a period and a half after its last edge, on the frequency of the code before it.
.control
let code = first
let stop_time = stop
let bit = 0
let level = 0
while code <= last
  let bit = floor(code/16) - 2*floor(code/32)
  let level = bit*supply
  alter vb4 dc = $&level
  let bit = floor(code/8) - 2*floor(code/16)
  let level = bit*supply
  alter vb3 dc = $&level
  let bit = floor(code/4) - 2*floor(code/8)
  let level = bit*supply
  alter vb2 dc = $&level
  let bit = floor(code/2) - 2*floor(code/4)
  let level = bit*supply
  alter vb1 dc = $&level
  let bit = code - 2*floor(code/2)
  let level = bit*supply
  alter vb0 dc = $&level
  save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.xcore.gqp) v(xdut.xcore.gqn) v(b4) v(b0)
  tran 1p $&stop_time 0 4p
  let vi = v(xdut.ip) - v(xdut.in)
  let vq = v(xdut.qp) - v(xdut.qn)
  let vg = v(xdut.xcore.gqp) - v(xdut.xcore.gqn)
  let ta = 0
  let tb = 0
  let tq = 0
  let tg = 0
  let last_rise = periods + 1
  meas tran ta when vi=0 rise=1 td=$&start
  meas tran tb when vi=0 rise=$&last_rise td=$&start
  meas tran tq when vq=0 rise=1 td=$&ta
  meas tran tg when vg=0 rise=1 td=$&tq
  meas tran vmax max vi from=$&ta to=$&tb
  meas tran vmin min vi from=$&ta to=$&tb
  meas tran b4_at_start find v(b4) at=$&ta
  meas tran b0_at_start find v(b0) at=$&ta
  if tb <= ta
    echo "code_runs: no oscillation at code $&code"
    quit 1
  end
  let frequency = periods/(tb - ta)
  let q_lag = (tq - ta)*frequency
  let coupling_lag = (tg - tq)*frequency
  let amplitude = (vmax - vmin)/2
  let b4_level = b4_at_start/supply
  let b0_level = b0_at_start/supply
  print code frequency q_lag coupling_lag amplitude b4_level b0_level
  let stop_time = start + (periods + 1.5)/frequency
  destroy all
  let code = code + 1
end
.endc
.end

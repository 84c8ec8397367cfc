* numqlo quadrature bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param code=16

.control
set wr_singlescale
set wr_vecnames
let ftarget = 3.96e9
let freq = vector(32)*0
let code = 0
let bit = 16
let runs = 0

* SEARCH BY TRANSISTOR FREQUENCY
* Each trial is a short transient. The search keeps the largest code still at or above
* the target, then looks at its neighbour and takes the nearer of the two.
while runs < 8
  if bit >= 1
    let trial = code + bit
  else
    if freq[code] = 0
      let trial = code
    else
      if code < 31
        if freq[code+1] = 0
          let trial = code + 1
        else
          break
        end
      else
        break
      end
    end
  end
  alterparam code = $&trial
  reset
  save v(xdut.ip) v(xdut.in)
  tran 1p 14n 0 2p
  let vi = v(xdut.ip) - v(xdut.in)
  let ta = 0
  let tb = 0
  meas tran ta when vi=0 rise=1 td=6n
  meas tran tb when vi=0 rise=21 td=6n
  if tb <= ta
    echo "quad: no oscillation at code $&trial"
    quit 1
  end
  let ftrial = 20/(tb - ta)
  let freq[trial] = ftrial
  echo "trial code $&trial at $&ftrial Hz"
  if bit >= 1
    if freq[trial] >= ftarget
      let code = trial
    end
    let bit = floor(bit/2)
  end
  let runs = runs + 1
  destroy all
end
if code < 31
  if abs(freq[code+1] - ftarget) < abs(freq[code] - ftarget)
    let code = code + 1
  end
end
echo "code = $&code"

* MEASUREMENT AT THE SEARCHED CODE
alterparam code = $&code
reset
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdd) i(vsupref) v(vdd) v(supref)
save v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
tran 1p 60n 0 2p
let supply = -(v(vdd)*i(vdd) + v(supref)*i(vsupref))
meas tran psupply avg supply from=40n to=60n
let power_mw = 1e3*psupply
print power_mw

wrdata quad.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
wrdata stress.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_in) v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
.endc
.end

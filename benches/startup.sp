* numqlo start-up bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.param nsigma=1u first=0 second=1

* ENABLES
* Three enables at code 0, then three at code 31. Each is 25 ns on and 10 ns off. Once disabled
* the tank rings down by 12 dB/ns or more (10.8 dB/ns from the inductor loss alone), so it falls
* by more than 100 dB in the off time and every start grows from noise.
ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 61n {vdd} 61.1n 0
+ 71n 0 71.1n {vdd} 96n {vdd} 96.1n 0 106n 0 106.1n {vdd} 131n {vdd} 131.1n 0
+ 141n 0 141.1n {vdd} 166n {vdd} 166.1n 0 176n 0 176.1n {vdd} 201n {vdd})
renlead ensrc en 100
vcode codesrc 0 pwl(0 {first*vdd} 98n {first*vdd} 98.1n {second*vdd})
rb0 codesrc b0 1k
rb1 codesrc b1 1k
rb2 codesrc b2 1k
rb3 codesrc b3 1k
rb4 codesrc b4 1k

* TANK NOISE
* Seeded random currents across both tanks at the thermal level found by the noise run. Each
* new value is a breakpoint that restarts the time step, so the values are held for 100 ps.
inoisei xdut.ip xdut.in dc 0 trrandom(2 100p 0 {nsigma} 0)
inoiseq xdut.qp xdut.qn dc 0 trrandom(2 100p 0 {nsigma} 0)
iprobe xdut.ip xdut.in dc 0 ac 1

* DIVIDER START
* The latches are symmetric, so each divider stage gets a 2 ns offset current after every enable.
ikickdiv1 0 xdut.xdiv.q1p pulse(0 50u 1.5n 1n 1n 2n 35n)
ikickdiv2 0 xdut.xdiv.q3p pulse(0 50u 1.5n 1n 1n 2n 35n)
ikickdummy1 0 xdut.xdummy.q1p pulse(0 50u 1.5n 1n 1n 2n 35n)
ikickdummy2 0 xdut.xdummy.q3p pulse(0 50u 1.5n 1n 1n 2n 35n)

.control
set wr_singlescale
set wr_vecnames

* NOISE LEVEL
* With en low the tank is passive. Its noise voltage over its impedance at the peak is the
* current that the tank's own losses inject. The start uses the smaller of the two code ends.
let level = 1
let flow = 1e12
let codes = vector(2)
let codes[1] = 31
let k = 0
while k < 2
  let thiscode = codes[k]
  let fraction = k
  alterparam first = $&fraction
  reset
  ac lin 81 2.5e9 5.5e9
  let z = mag(v(xdut.ip) - v(xdut.in))
  let zpeak = vecmax(z)
  let fpeak = 0
  let n = 0
  while n < length(z)
    if z[n] = zpeak
      let fpeak = n
    end
    let n = n + 1
  end
  noise v(xdut.ip, xdut.in) iprobe lin 81 2.5e9 5.5e9
  setplot const
  let zp = ac1.zpeak
  let fp = ac1.fpeak
  let spectrum = noise1.onoise_spectrum
  let vnoise = spectrum[fp]
  let inoise = vnoise/zp
  let fhz = 2.5e9 + fp*3e9/80
  echo "code $&thiscode: tank peak $&zp ohm at $&fhz Hz, noise $&inoise A/rtHz"
  if fhz < flow
    let flow = fhz
  end
  if k = 0
    let level = inoise
  else
    if inoise < level
      let level = inoise
    end
  end
  destroy all
  let k = k + 1
end

* HOLD LOSS
* A held value loses density near the peak as sinc^2(f*hold). The level is raised to give the
* density of a 20 ps hold at the lower peak frequency. The higher code end then gets about 1 dB
* less, which can only delay its start.
let hold = 100e-12
let xshort = pi*flow*20e-12
let xlong = pi*flow*hold
let sigma = level/sqrt(2*hold)*(sin(xshort)/xshort)/(sin(xlong)/xlong)
echo "tank noise current sigma $&sigma A"
alterparam first = 0
alterparam nsigma = $&sigma
reset

* SIX ENABLES
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
tran 2p 201n 0 10p
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
.end

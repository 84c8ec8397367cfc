* numqlo start-up bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.param nsigma=1u first=0 second=1

* ENABLES
* Three enables at code 0, then three at code 31. Each is 25 ns on and 14 ns off, and the
* tank rings down by more than 100 dB in the off time, so every start grows from noise.
ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0 40n 0 40.1n {vdd} 65n {vdd} 65.1n 0
+ 79n 0 79.1n {vdd} 104n {vdd} 104.1n 0 118n 0 118.1n {vdd} 143n {vdd} 143.1n 0
+ 157n 0 157.1n {vdd} 182n {vdd} 182.1n 0 196n 0 196.1n {vdd} 221n {vdd})
renlead ensrc en 100
vcode codesrc 0 pwl(0 {first*vdd} 106n {first*vdd} 106.1n {second*vdd})
rb0 codesrc b0 1k
rb1 codesrc b1 1k
rb2 codesrc b2 1k
rb3 codesrc b3 1k
rb4 codesrc b4 1k

* TANK NOISE
* Seeded random currents across both tanks at the thermal level found by the noise run.
inoisei xdut.ip xdut.in dc 0 trrandom(2 20p 0 {nsigma} 0)
inoiseq xdut.qp xdut.qn dc 0 trrandom(2 20p 0 {nsigma} 0)
iprobe xdut.ip xdut.in dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* NOISE LEVEL
* With en low the tank is passive. Its noise voltage over its impedance at the peak is the
* current that the tank's own losses inject. The start uses the smaller of the two code ends.
let level = 1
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
  echo "code $&thiscode: tank peak $&zp ohm, noise $&inoise A/rtHz"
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
let sigma = level/sqrt(2*20e-12)
echo "tank noise current sigma $&sigma A"
alterparam first = 0
alterparam nsigma = $&sigma
reset

* SIX ENABLES
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
tran 2p 221n 0 5p
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
.end

* numqlo tuning bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param code=13

* ENABLE
ven ensrc 0 {vdd}
renlead ensrc en 100

.control
set wr_singlescale
set wr_vecnames

* SEARCH AND WHOLE RUN OF THE CODE NEAREST 3960 MHZ
set bench = tune
.include $ROOT/benches/code_search.spice
wrdata tune_mid.dat v(xdut.ip) v(xdut.in)
destroy all
setplot const

* TUNING POINTS
* The search may have left another trial's code in place, so the chosen code is set again. Each
* point runs alone from its own operating point, because a vtune step within one run was still
* 0.12% off that point's frequency 250 ns after the step at tt.
alterparam code = $&chosen
let vsupply = @vdd[dc]
let vlow = 0.15
let vhigh = vsupply - 0.15
let vminus = vsupply/2 - 0.05
let vplus = vsupply/2 + 0.05
let vzero = 0
let vfull = vsupply

* RUN LENGTHS
* The ends run to 10 ns, so that the phase error holds 20 periods of each edge from 3.5 ns down
* to 3.4 GHz. The Kvco steps stop at 5.6 ns like the search's trials, and the bad inputs at 6 ns,
* which holds six periods from 3.5 ns down to 3.2 GHz.
let tlow = 10n
let thigh = 10n
let tminus = 5.6n
let tplus = 5.6n
let tzero = 6n
let tfull = 6n

* VTUNE CURRENT
* The DC draw of vtune is the varactors' gate tunnelling, taken at the operating point of each
* tuning end. A transient window holds the relaxation of the charge that the starting oscillation
* pumps into vtune, which lasts well over 100 ns.
let tunekick_full = tunekick_mid
let gatekick_full = gatekick_mid
let currents = vector(2)
let k = 0
foreach point low high
  let level = v{$point}
  alterparam vtune_dc = $&level
  reset
  op
  let drawn = abs(i(vtunesrc))
  set drawn = "$&drawn"
  destroy all
  setplot const
  let currents[k] = $drawn
  let k = k + 1
end
let vtune_current_na = 1e9*vecmax(currents)
print vtune_current_na

set tunesaves = ( v(xdut.ip) v(xdut.in) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vtune) v(xdut.xcore.vgip) v(xdut.xcore.vgin) v(xdut.xcore.vgqp) v(xdut.xcore.vgqn) )

* The varactor charge kicks of drive.spice are sized at mid-range, where the rectified charge
* peaks. The ends start from operating points that a 120 ns run at 0.15 V held within 0.003% at tt,
* so they run without kicks.
let klow = 0
let khigh = 0
let kminus = 1
let kplus = 1
let kzero = 0
let kfull = 0

foreach point low high minus plus zero full
  let level = v{$point}
  let runstop = t{$point}
  let tunekickset = tunekick_full*k{$point}
  let gatekickset = gatekick_full*k{$point}
  alterparam vtune_dc = $&level
  alterparam tunekick = $&tunekickset
  alterparam gatekick = $&gatekickset
  reset
  delete all
  save $tunesaves
  tran 1p $&runstop 0 4p
  wrdata tune_{$point}.dat $tunesaves
  destroy all
  setplot const
end
.endc
.end

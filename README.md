# numqlo

numqlo is a quadrature LC VCO for the 3960 MHz local oscillator of a UWB ranging receiver, built at
transistor level on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 125 C.
Two NMOS cross-coupled LC cores inject into each other through parallel coupling pairs, so the
tanks lock 90 degrees apart with I leading Q. A 5-bit MIM bank in each tank is set at start-up by
a binary search in SystemVerilog, which counts the divided VCO against the 66 MHz reference and is
co-simulated with the analog circuit in ngspice (d_cosim). The PLL then tunes the residue through
`vtune`, which drives an NMOS varactor pair in each tank, coupled through MIM capacitors. The
quadrature core, both banks and the varactors are drawn in Magic, and every transistor bench
simulates the core from its extracted layout. A Python
model gives the frequency at each code, the search's result over every window phase and a Leeson
estimate of the phase noise, with its parameters taken from block runs at the same corner. The
[datasheet](doc/datasheet.rst) gives the IP's pins, operating conditions and figures.

```
                 iref (100 uA)                 en (series switches in every tail)
                      |
                   [bias] --> nb_core, nb_cpl, nb_buf, nb_div
   vdd -L-+-L- vdd                                  vdd -L-+-L- vdd
       ip | in                                          qp | qn
   [qvco_core: I core + bank + varactors | Q core + bank + varactors, coupling I <- Q, Q <- -I]
        |                    ^ vtune (from the loop filter)  |
   [cml_buffer I] -> out_ip/out_in (100 fF)       [cml_buffer Q] -> out_qp/out_qn (100 fF)
        |                                                |
   [div4: 4 x cml_latch, cml2cmos] -> div_out     [div2_dummy: 4 x cml_latch]
        |
   ref_clk (66 MHz) -> [bank_search] -> b4..b0 to both banks
```

## Results

The figures below come from the sign-off run of CI on commit 88cda22 (2026-12-21), in a clean
clone under a folder named with capitals, with an empty HOME. The corners are the four of the
specification, tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot
(1.32 V, 125 C), and one crossing of our own, ss_bcs_hot (slow transistors with low-resistance
passives, 1.08 V, 125 C), with 30 mismatch samples at tt. The quadrature core, both banks and the
varactors are simulated from their extracted layout (capacitance only, fingers merged); the bias,
buffers, divider and inductors are schematic, with estimated wire loads. Every bench holds vtune
at vdd/2 through 10 kohm except the tune bench, which sets it. `signoff/core.toml` signed off as
SIGNOFF PASS and `signoff/numqlo.toml` as SIGNOFF OPEN, with the one row that stands in
`signoff/pending`, the current into vtune (below). The sign-off's own table calls the IP's rows
met on the schematic, because the bias, buffers and divider have no layout. In the column Netlist,
extracted core means the IP with its core from the extracted layout, and model means the Python
model, whose parameters come from block runs of that same netlist (Model, below). The six rows on
vtune, from the frequency at vtune = vdd - 0.15 V to the peak gate to vtune voltage, are our own,
beside the specification's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist |
|---|---|---|---|---|---|---|---|
| Frequency error from 3960 MHz after the search, model | at least -1, at most 1 | 0.505 | % | ss_cold | 0 | 0.505 | model |
| Code picked by the transistor run with the logic, less the model's code | at least 0, at most 0 | 0 | codes | tt | 0 | 0 | extracted core and model |
| Frequency error from 3960 MHz after the co-simulated search, transistors | at least -1, at most 1 | 0.14882 | % | tt | 0.14882 | 0.14882 | extracted core and logic |
| Model frequency against transistor frequency, worst of all 32 codes | at least -1, at most 1 | 0.0682 | % | ss_cold | -0.0392 | 0.0682 | model and extracted core |
| Phase noise at 1 MHz offset, Leeson estimate from .noise (stretch) | at most -105 | -111.43 | dBc/Hz | ss_bcs_hot | -115.13 | -111.43 | model, Leeson estimate |
| Self-checking bench of the search logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | RTL, Icarus |
| Outputs unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | RTL, Icarus |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | routed logic |
| Worst setup or hold slack at the slow library corner | at least 0 | 0.0833 | ns | tt | 0.0833 | 0.0833 | routed logic |
| Worst setup or hold slack at the fast library corner | at least 0 | 0.113 | ns | tt | 0.113 | 0.113 | routed logic |
| On-chip variation derate applied in both slack figures | at least 5 | 5 | % | tt | 5 | 5 | routed logic |
| Enables after which Q leads I | at most 0 | 0 | enables | tt | 0 | 0 | extracted core |
| Enable to 90% of the settled amplitude, worst enable | at most 20 | 10.235 | ns | ss_hot | 5.807 | 10.235 | extracted core |
| Quadrature phase error at the searched code, I leading Q by 90 degrees | at least -3, at most 3 | -0.013159 | deg | tt | -0.013159 | 0.002305 | extracted core |
| Quadrature phase error, mean and three sigma over mismatch at typical | at least -6, at most 6 | -1.72 | deg | tt, 3sigma of 30 samples | -1.72 | 1.6525 | extracted core |
| Buffer differential swing into 100 fF a side, peak, worse of I and Q | at least 400 | 417.76 | mV | ss_bcs_hot | 417.76 | 541.85 | extracted core |
| Frequency error from 3960 MHz at the searched code, transistors | at least -1, at most 1 | 0.24034 | % | ss_hot | -0.14654 | 0.24034 | extracted core |
| Total power at typical process, 1.2 V and 27 C | at most 40 | 28.493 | mW | tt | 28.493 | 28.493 | extracted core |
| Frequency at code 0 | at least 4.16 | 4.2846 | GHz | ff_hot | 4.2846 | 4.4623 | extracted core |
| Frequency at code 31 | at most 3.76 | 3.7127 | GHz | ss_bcs_hot | 3.4557 | 3.7127 | extracted core |
| VCO to divider output period ratio at code 0 | at least 3.99, at most 4.01 | 3.9998 |  | tt | 3.9998 | 4.0001 | extracted core |
| VCO to divider output period ratio at code 31 | at least 3.99, at most 4.01 | 4.0002 |  | ss_bcs_hot | 3.9999 | 4.0002 | extracted core |
| Frequency at vtune = vdd - 0.15 V against vdd/2, at the searched code | at least 2 | 2.9302 | % | ss_cold | 2.9302 | 7.4371 | extracted core |
| Frequency at vtune = 0.15 V against vdd/2, at the searched code | at most -2 | -2.757 | % | ff_hot | -6.1196 | -2.757 | extracted core |
| Quadrature phase error at the LO outputs, vtune = 0.15 V | at least -3, at most 3 | -0.02448 | deg | ss_hot | -0.02448 | -0.001207 | extracted core |
| Quadrature phase error at the LO outputs, vtune = vdd - 0.15 V | at least -3, at most 3 | -0.00868 | deg | ff_hot | -0.00868 | 0.005535 | extracted core |
| Current into vtune at the operating point, worse of the two tuning ends (not met, pending) | at most 10 | 175.17 | nA | ff_hot | 1.0694 | 175.17 | extracted core |
| Peak gate to vtune voltage of any varactor, vtune at 0, 0.15 V, vdd - 0.15 V and vdd | at most 1.5 | 1.3108 | V | ff_hot | 1.0773 | 1.3108 | extracted core |
| Quadrature phase error of the extracted core at code 14, with its tanks, buffers, mixer loads and dividers | at least -1, at most 1 | -0.016522 | deg | ss_cold | -0.016522 | 0.00068 | extracted core, rest schematic |

The quad bench takes its phase error at the buffer outputs into their mixer loads, which the
mixer sees, and prints the tanks' phase error beside it (`quad.tank_phase_error_deg`, a figure
with no row). Both are the mean of the rising-edge and falling-edge phases.

| Phase error, same run | Buffer outputs (the rows) | Tanks |
|---|---|---|
| At the searched code, over the five corners | -0.0132 to +0.0023 degree | -0.0135 to +0.0009 degree |
| Mismatch at tt, mean | -0.034 degree | -0.039 degree |
| Mismatch at tt, sigma | 0.562 degree | 0.523 degree |
| Mismatch at tt, mean less and plus three sigma | -1.720 and +1.653 degrees | -1.609 and +1.530 degrees |

Taken sample by sample, the buffers add 0.113 degree of sigma to the tanks' 0.523. Two other draws
of the 30 samples (`make mismatch-seeds`, seeds 2 and 3 on 2423416, whose circuits are those of
88cda22) read -1.673 to +1.855 degrees (seed 2) and -1.538 to +1.569 degrees (seed 3), so the worst of
the three draws is seed 2's +1.855 degrees, beside CI's -1.720 at worst at the outputs (design notes, Phase error at the LO outputs).

At tt the co-simulated search picked code 13, the model's code and the code that the quad bench
finds nearest 3960 MHz by transistor frequency, at +0.149%, and asserted done 1.46 us after en. The
inductor places code 13 0.110% above 3960 MHz there and code 14 0.516% below, in short runs from
the kicked start, at the centre of the window in which every window phase gives code 13 (design
notes, Placement at the window's centre). The search reads the frequency about 1 us after enable,
0.04% above the quad bench's short run. The quad bench picked code 13 in all 30 mismatch samples.
The peak voltage across any device (own check, budget 1.5 V) was 1.33 V, at ff_hot in the quad
bench. At ff, 1.32 V and -40 C, a crossing outside CI (`signoff sim signoff/numqlo.toml quad
--corner ff_hot --at temp=-40` on 682d5a3, whose circuits differ from 88cda22 only in the
inductor), it was 1.34 V in the quad bench. Power is 20.7 to 34.5 mW over the corners. The logic
rows are met in Icarus and the flow's rows on the routed block (Search logic, below), and the
rows at tt of the logic and the flow are those of benches that no analog corner bears on. The
planted logic fault, a tie sent to the lower-frequency code, was caught by row logic_bench
(114 failed results of 564). The planted circuit fault, the Q tank nets swapped at the core, was caught by row
phase_error (180 degrees at all five corners). The planted inductance fault (21% high) was caught by row search_error
(-1.62% at ff_hot and -1.57% at ss_hot).

The tune bench runs the searched code at vtune = 0.15 V, vdd - 0.15 V, vdd/2 and 50 mV either side,
0 and vdd, each from its own operating point, and met every row of its own but one: at least
+2.93% up (ss_cold) and -2.76% down (ff_hot), Kvco of 655 to 805 MHz/V at vdd/2, phase error
within 0.025 degree at both ends and the gate to vtune voltage at most 1.31 V. The current into
vtune, the varactors' gate tunnelling at the operating point, reads 175 nA at ff_hot and 13.8 nA at
tt against our 10 nA, and 1.1 to 2.9 nA at the slow corners. Three recorded attempts did not bring
it down without losing the tuning range, so the row stands open in `signoff/pending` (design
notes, Current into vtune over its limit). The datasheet gives the tuning per corner and the phase
noise that the tuning path adds, which the Leeson estimate leaves out.

The start-up time at ss_hot is 10.2 ns in CI's run (noise seed 1). Over the noise seeds 1, 2, 5 and
9 (`make startup-seeds` on 2423416, twelve enables at code 31) the worst enable also took 10.2 ns, the same enable as CI's, and the mean was 9.2 ns, within the 15 ns
that we set ourselves and the plan's budget of 12 ns. The envelope grows with a
time constant of 0.92 ns at ss_hot and code 31 (`make envelope CORNER=ss_hot` on 682d5a3), within
the plan's 1.18 ns. A cleared bank bit settles within 0.006% of its code's frequency by 15 ns after
the step (`make codestep` at tt and ss_cold on ad9446e, before the varactors).

Outside CI, the range rows fail at ff transistors with wcs passives (1.32 V, 125 C), where code 0
falls to 4.119 GHz, below 4.16 GHz, and at ss transistors with bcs passives (1.08 V, -40 C), where
code 31 stays at 3.777 GHz, above 3.76 GHz. 3960 MHz stays inside the bank at both. The
specification's corners pair ff with bcs and ss with wcs passives, and the passives' corner moves
the band by more than the margin (code 0 at ff, 1.32 V and 125 C reads 4.285 GHz with bcs
passives in CI's run). At the other five crossings the range rows held, with code 0 at
4.183 GHz at worst (ff, wcs, 1.32 V, -40 C) and code 31 at 3.627 GHz at worst (ff, bcs, 1.08 V,
125 C). These figures come from the range bench alone at the seven crossings of `make crossed`
(`signoff sim benches/records.toml range` on 291c07d, extracted core). The quad and start-up
benches were last run at these crossings before the varactors (`make crossed` on 5412c4f).

## Model

`model/` holds the model and `benches/blocks/` the decks of its block runs. The model bench, the
agreement bench and the search bench each make these runs themselves at their corner, through
signoff's header and netlist, so no bench reads another's results. Every run uses the extracted
core and the trapezoidal integration with a 4 ps step limit of the transistor benches.

| Parameter | Block run |
|---|---|
| Series L and R of a tank inductor | AC run of `tank_inductor` at 3.96 GHz |
| Capacitance and loss on one tank node at each code | AC runs of the disabled core and its bias at 3.96 GHz, less the inductors |
| Coupling to core tail current ratio m | operating points of two enabled cores, one with its coupling tails off |
| Coupling lag, fixed capacitance, bank scale and the varactors' swing capacitance | runs of the whole IP at codes 0, 16 and 31, each frequency the mean of four periods from 2 ns |
| Noise current at the I tank | `.noise` of the enabled IP at the searched code, referred to a test current across the tank |

The tank half is the inductor in parallel with the capacitance and loss of the code. It runs off
resonance until its admittance has the phase psi of the coupling current, with
tan psi = m cos phi / (1 + m sin phi), and phi the coupling gates' RC lag, taken from the code 0
run and scaled with frequency. For these tanks (loaded Q of 7 to 9) that is the resonance times
(1 + tan psi / 2Q) to within about 1% of the offset. The AC runs see the bank about 4% wider than
the oscillating tank does, so the two end-code runs set both the fixed capacitance and one scale on
the bank (design notes, Bank capacitance from the AC run). The varactors hold more capacitance at a
larger swing, which follows the tank's parallel resistance from code to code, so each code also
carries a slope times its swing relative to code 0's, and the run at code 16 sets that slope
(design notes, Model bowed with the varactors). Every block run holds vtune at vdd/2 through 10k.

The search applies the logic's integer rule to the counts that the model's frequencies give: 16
cycles of 66 MHz, the bit kept above a count of 240, then the nearer of the two bracketing codes
from counts already taken, with a tie to the higher-frequency code. Windows open 18 reference
cycles apart, so each has its own phase and reads one of two counts. The model walks both counts
of every window and reports the set of codes that some combination of phases reaches, and
`model.search_error_pct` is the error of its worst code. The error before the search is that of
code 16, where the search starts. The phase noise is Leeson's estimate at 1 MHz with no flicker
corner. Its noise factor is the `.noise` current over the thermal noise of the tank's loss, and its
signal power comes from the code 0 amplitude scaled by the tank's parallel resistance, which reads
6% below the transistor amplitude at code 13 and tt.

Figures of the same CI run on 88cda22 (model, with the transistor frequencies of the agreement
bench on the extracted core).

| Figure | tt | ss_cold | ss_hot | ff_hot | ss_bcs_hot |
|---|---|---|---|---|---|
| Fixed capacitance a tank node | 1424.7 fF | 1409.7 fF | 1452.1 fF | 1459.3 fF | 1345.8 fF |
| Varactors' capacitance per unit of relative swing | 228 fF | 317 fF | 219 fF | 101 fF | 197 fF |
| Coupling ratio m | 0.431 | 0.421 | 0.434 | 0.437 | 0.434 |
| Coupling delay (lag at code 0) | 73.0 ps (63.3 deg) | 78.4 ps (65.0 deg) | 82.7 ps (65.8 deg) | 67.7 ps (61.2 deg) | 67.2 ps (62.0 deg) |
| Error before the search (code 16) | -1.91% | -2.40% | -4.13% | -1.89% | +1.64% |
| Codes that the model's search reaches | 13 | 12, 13 | 10 | 12, 13 | 19 |
| Error after the search, worst reachable code | +0.117% | +0.505% | +0.207% | +0.425% | +0.000% |
| Codes that the transistor frequencies reach by the same rule | 13 | 12, 13 | 10 | 12, 13 | 19 |
| Model against transistors, worst code | +0.032% (6) | +0.068% (7) | -0.009% (9) | -0.018% (15) | -0.039% (15) |
| Model against transistors, at the model's searched codes | +0.012% | +0.044% | -0.004% | -0.018% | -0.004% |
| Noise factor | 7.05 | 6.51 | 6.13 | 6.99 | 6.53 |
| Phase noise at 1 MHz, Leeson estimate | -114.0 dBc/Hz | -115.1 dBc/Hz | -111.8 dBc/Hz | -112.7 dBc/Hz | -111.4 dBc/Hz |

Codes 0, 16 and 31 agree by construction, because the model is fitted to them, so the other 29
codes decide the agreement row. The model now agrees within 0.07% at every code and corner, and
at tt within 0.012% at code 13, against the 0.10% that the placement leaves on either side, and
the co-simulated search picked the model's code. Before the swing term it bowed to -0.22% at tt
and -0.40% at ss_cold (design notes, Model bowed with the varactors). At every corner the model's
reachable codes are the ones that the transistor frequencies reach by the same rule. Outside CI,
the co-simulated search on the present counter picked code 9 at ss_cold (-0.138%) and code 18 at
ff_hot (+0.198%), both within the model's set then (`make search-corner` at dcec312, before the
varactors, design notes, Searches off typical); it has not been run off typical since. The
planted model fault, 21% more tank inductance, moved the model's search error to -1.62% at ff_hot
and -1.57% at ss_hot, so row search_error caught it.

## Search logic

`rtl/bank_search.sv` runs the search in the reference domain. It applies each trial code, lets the
VCO settle for one reference cycle, and counts divider edges over the next 16 cycles. The divider
domain holds only a free-running counter, a 4-bit Johnson prescaler that steps a 6-bit high count
through registered toggles, so every div_clk path has at most one gate and none has an enable or
a clear. The reference domain samples the counter at every edge, and a window's count is the
difference of the samples at its two edges. A sample is read one cycle after it is taken, which
leaves a metastable bit over 10 ns to settle, and it is coherent because at most one prescaler bit
changes at an edge and the high bits come from whichever of two copies, four edges apart, is
further from its own change. The count keeps the resolution of one divider edge (design notes,
Divider counter too slow for the slow library).

The logic bench (`benches/logic.py`) runs `bank_search` in Icarus with a 66 MHz reference and a
behavioural divider that follows the applied code. Each case of `tests/cases/logic_cases.txt` runs
from 32 divider start phases, and every result must equal the search model's code at the window
phases that the testbench read back and lie in the model's reachable set. The cases are placed,
unplaced and tied tables, both ends of the bank, and the model's table at each corner, with a reset,
an `en` restart and a 10 ns `en` pulse in the middle of a search, and a divider that never starts
or stops. Its reset test counts unknown output bits from power-up with the clocks running and
stopped.

The flow bench (`benches/flow.py`) takes `bank_search` through the stock OpenROAD flow for
ihp-sg13g2 with `flow/config.mk` and `flow/bank_search.sdc`: ref_clk at 66 MHz, div_clk at
1.2 GHz, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate. The counter's
sample paths are held to one div_clk period with the clock latency left out, which keeps each
sample within one divider edge, and `en` and `rst_n` to one reference period. The flow's `make lvs`
fails as installed, so the bench stops after the final report and the logic's layout has no LVS
here.

In CI's run on 88cda22, whose RTL is that of 3280ac0, the logic bench read no failure in 564
searches over 22 cases, and no unknown output bit after reset. The flow routed with no violation,
and the worst slack was +0.083 ns at the slow library, a high count bit's toggle back to itself,
and +0.113 ns at the fast library, a hold check in the delayed copy of the high count. In the run
on 3280ac0 it placed 582 cells of synthesis (11,543 um2 of standard cells with its buffers) on a
49,872 um2 die at 33% utilisation. The counter's
sample paths ended 0.25 ns inside their bound.

## Layout

![quadrature core layout](doc/qvco_core_layout.png)

`layout/qvco_core.tcl` draws the core from the kit's Magic generators, and `layout/cap_bank.tcl`
the bank cell that it places twice. The cell is 148.1 um by 433.8 um (64,231 um2).

- The Q half is the mirror image of the I half, and the p and n sides of each tank mirror about
  the half's own axis.
- Each cross-coupled pair (15 fingers a device) and coupling pair (5 fingers a device) is a row
  of 4 um fingers alternating A and B, with shorted dummies at both ends.
- The four coupling gate lines run through one channel on Metal4, the I pair and the Q pair on
  their own tracks with vss shields between them. Every line spans the channel, so each drop of
  one pair crosses both lines of the other. Short Metal5 tabs cancel the 0.27 fF that each
  coupling device puts from its tank onto its own gate.
- The tank nodes are 6 um straps on both top metals, from the varactor coupling capacitors below
  the rails up to the ports. In the merged netlist of `make extract` (7e57a9f), each node's grounded
  capacitance (its total less the coupling to the other node of its tank and to that tank's two
  varactor gates) is 128.68 to 128.71 fF, the p and n nodes of a tank within 0.008 fF and the I and
  Q nodes within 0.035 fF. A Metal1 plate under each p strap balances the fixed capacitor's bottom
  plate.
- In every bank bit the p and n capacitors, their pull-downs and their bias dividers mirror
  about the switch.
- Below the rails, each tank node has its coupling capacitor (bottom plate on the tank, top plate
  on the varactor gate), a varactor drawn as two generated devices of 32 fingers under it, and its
  gate resistor beside them. vtune and vbv come up the centre line and branch to the two half
  axes, so every varactor and gate resistor sees the same path. vdd passes between the two
  capacitors of a half on its axis, with vss on both sides of it. The gate resistors run 0.9 um
  either side of vdd, inside the vss lines, which leaves room for the 32-finger rows under the
  capacitors. The coupling capacitors are 30 um across the half and 38.5 um tall, past the
  generator's 30 um limit, which is raised as for xcvt.
- The vbv divider sits under the branches, and xcvt at the bottom of the cell on the centre line.
  The kit's rules allow at most 5625 um2 in one MIM, so xcvt is four 58 um capacitors in a
  square, in the schematic as in the drawing. Their bottom plates merge on
  vss, and a TopMetal1 cross over the gaps joins the top plates and carries vtune from the port up
  to the trunk. The generator stops cap_cmim at 30 um a side, which the rules do not, so the limit
  is raised.
- xcvb is five rows of two 10 um by 30 um fingers under xcvt's bottom plate, which ties their
  sources and drains to vss. Two Metal2 risers take the gates up to the vbv branch.
- The n nodes of the two tanks face each other across the centre line, where the p nodes have no
  neighbour. A vss shield on Metal5 and TopMetal1 runs between the two n coupling capacitors, with
  twins outside the p capacitors, and the same extraction holds no capacitance between vgin and
  vgqn or between in and qn.

`make layout` writes `build/layout/qvco_core.gds` and adds the resistor markers that Magic leaves
out. `make extract` runs the LVS match and merges Magic's per-finger devices into one device each
(`layout/merge_fingers.py`), which simulates four times faster with the same result.
`signoff/core.toml` holds the drawn core to zero DRC errors, an LVS match and its own row: the
extracted core with the lumped inductors, a bench mirror, the buffers, their mixer loads and both
dividers must keep the phase error at code 14 within 1 degree. In CI's run on 88cda22 it read
-0.0165 to +0.0007 degree over tt, ss_cold and ff_hot. Its planted layout fault (Q straps 8 um
wide) read 0.942 to 1.126 degrees and was caught at ff_hot alone. Before the varactors it read
1.03 to 1.08 degrees at all three corners (design notes, Planted layout fault caught at one corner).

## Run time

Elapsed time of each run in the same sign-off (commit 88cda22), one ngspice thread a run on an
Intel Xeon at 2.00 GHz with 8 cores. `.ci/run` lets signoff start at most four runs at once, so a
run's elapsed time is close to its CPU time. The model, agreement and search benches each include
the model's block runs, now with three reference codes, about 40 s a corner. The flow runs
OpenROAD on two threads, so its CPU time is its own count.

| Bench | What it runs | Runs | Time at tt | All runs |
|---|---|---|---|---|
| search | model's block runs, a 120 ns preflight of the logic, then the whole IP with the logic under d_cosim, to done and 30 ns more (about 1.49 us) | 1 | 3992 s | 66.5 min |
| agreement | model's block runs, then the whole IP at codes 1 to 30, one run a code of about 3.3 ns | 5 | 294 s | 26.1 min |
| quad | direction pilot of 1.5 ns, a first trial of 9 ns, then trials to 5.6 ns and the chosen code resumed or run again to 9 ns | 35 | 44 s | 26.0 min |
| startup | noise runs, then six enables at codes 0 and 31 (211 ns) | 5 | 243 s | 18.5 min |
| tune | the quad bench's search, two operating points, then runs of 10, 10, 5.6, 5.6, 6 and 6 ns at six levels of vtune | 5 | 145 s | 13.8 min |
| range | direction pilot, then 26 ns at code 0 and 31 ns at code 31 | 5 | 129 s | 11.1 min |
| quad, planted circuit fault | as quad, at every corner | 5 | 82 s | 8.5 min |
| model, planted inductance fault | as model, at every corner | 5 | 81 s | 6.1 min |
| flow | stock OpenROAD flow of `bank_search` from synthesis to the final report | 1 | 306 s | 6.1 CPU-min |
| model | 32 AC runs, two operating points, the whole IP at codes 0, 16 and 31, one `.noise` run | 5 | 46 s | 3.7 min |
| core | extracted core with buffers and dividers, 25 ns at code 14 | 3 | 59 s | 2.8 min |
| core, planted layout fault | layout rebuilt, then as core | 3 | 53 s | 2.6 min |
| logic | 564 searches and the reset test in Icarus | 1 | 52 s | 0.9 min |
| logic, planted tie fault | as logic | 1 | 44 s | 0.7 min |
| DRC, LVS, extraction and the faults' builds | | | | about 1.5 min |

The runs add up to 179.2 CPU-minutes of user time and 2.6 of system time (the shell's count for
the whole of `.ci/run`), and the whole of CI took 76 minutes, with the search as its longest run.
That is over the 170 CPU-minutes that we hold the sign-off to. The search took 66.5 minutes against
48.9 in the sign-off of 3280ac0, and for its last 19 minutes our seeded start-up and mismatch
draws (`make startup-seeds`, `make mismatch-seeds`) ran beside it on six more cores. How much of
its rise came from that and how much from the varactors' devices was not measured. The benches
without the search took 112.7 minutes against 92.3 on 3280ac0, of which the new tune bench is
13.8. Every bench's time-out is more than twice its run here (search 140 minutes, agreement 12,
tune 10, flow 15, model 4, logic 3).

CI's run on eaa3e8e, whose circuits and benches are those of 88cda22, ran on an
AMD EPYC with 8 cores in a clean clone with an empty HOME. It took 71.0 CPU-minutes of user time
and 0.7 of system time, within the 170 CPU-minutes, and 27.5 minutes in all, of which the search
took 23.7. It gave the same verdicts and the same open row, and the search picked code 13 at
+0.149% again. The table above stays that of 88cda22 on the Xeon, the slower of the two machines.

The search needs about 370,000 time points at the 4 ps step limit that the accuracy rule allows,
so its step cannot bring it down. The agreement bench pays for 30 runs of the whole IP a corner.
Stepping the codes in one transient would cost about 15 ns of settling a code (design notes,
Cleared bits settle slowly), so each code runs alone from its operating point and is read over
four periods from 2 ns, which at the codes checked at tt and ss_cold is within 0.04% of a long
run (design notes, Bank capacitance from the AC run). The tune bench runs each level of vtune
alone from its operating point, which cost about a fifth of one run stepped through the levels
(design notes, Tuning points run alone). The decks of 2719ded took 80.7 CPU-minutes in one CI run
and 109.4 in another on 8b31521, whose decks differ only in comments, so this machine's speed
varies from run to run by about a third. The design notes give the runs behind the earlier cuts
in cost.

## Blocks

| Block | File | Ports |
|---|---|---|
| Quadrature core with both banks | `circuits/qvco_core.spice`, `circuits/cap_bank.spice`, drawn by `layout/qvco_core.tcl` and `layout/cap_bank.tcl` | ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl en vtune vdd vss |
| Bias mirror | `circuits/bias.spice` | iref nb_core nb_cpl nb_buf nb_div vdd vss |
| Tank inductor (lumped, Q = 10) | `circuits/tank_inductor.spice` | a b |
| CML buffer | `circuits/cml_buffer.spice` | inp inn outp outn nb en vdd vss |
| CML latch | `circuits/cml_latch.spice` | dp dn cp cn qp qn cb en vdd vss |
| Latch clock bias, one per divider | `circuits/clock_bias.spice` | cb nb en vdd vss |
| CML to CMOS | `circuits/cml2cmos.spice` | inp inn out nb en vdd vss |
| Divide-by-4 | `circuits/div4.spice` | cp cn div_out nb en vdd vss |
| Q-side divider twin | `circuits/div2_dummy.spice` | cp cn nb en vdd vss |
| Top level | `circuits/numqlo.spice` | vdd vss iref en vtune b0 b1 b2 b3 b4 out_ip out_in out_qp out_qn div_out |
| Bank search | `rtl/bank_search.sv` | ref_clk div_clk rst_n en, code[4:0] done count[8:0] |

Code 0 is the highest frequency and b4 is the MSB. `en` is a CMOS input, active high.

The bank search has these pins:

| Pin | Direction | Clock | Function |
|---|---|---|---|
| `ref_clk` | in | | 66 MHz reference |
| `div_clk` | in | | VCO divided by 4, up to 1.2 GHz |
| `rst_n` | in | asynchronous | Reset, active low. Clears the code, `done` and `count` |
| `en` | in | asynchronous | VCO enable. A search starts three reference cycles after `en` rises. Any low level or pulse on `en` before `done` clears its synchroniser at once and restarts the search from code 0 |
| `code[4:0]` | out | `ref_clk` | Trial code during the search, then the result |
| `done` | out | `ref_clk` | Asserted 1.46 us after `en` at tt (CI's run on 88cda22) and held, with the code, until reset |
| `count[8:0]` | out | `ref_clk` | Divider edges in the last window |

The divider clock must run within the two wake cycles after the search starts. A divider clock
that stops reads no edges, so every later trial is cleared.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design machines. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list (`signoff/pending`), which CI prints.

Run the main job, the co-simulated search at typical:

    make search

ngspice lowercases the d_cosim line, path included, so the search bench copies
`build/rtl/bank_search_cosim.vvp` into its run folder and names it there without a path. Before the
model's block runs it runs the logic alone for 120 ns on the same d_cosim model, and it stops at
once if vvp cannot open the file, the co-simulator reports mismatched port counts or the first
trial code never appears.

Run the tests:

    python3 -m pytest -q tests

`make layout` and `make extract` build the core's GDS and its extracted netlist. `make quad`,
`make tune`, `make startup`, `make range`, `make model`, `make agreement` and `make core` run one
bench at one corner (`CORNER=ss_cold` and so on) on the extracted core, and `make check` runs the whole of CI (`.ci/run`), which also runs
`signoff run` on `signoff/core.toml` (the drawn core) and `signoff/numqlo.toml` (the IP).

`make logic` and `make flow` run the logic bench and the flow (Search logic, above). `make
logic-cases` writes the logic bench's case file again from the model bench at every corner, which
takes about 3 CPU-minutes. `make plots RUN=build/signoff/numqlo COMMIT=88cda22` draws the
datasheet's plots from a sign-off run folder, and needs matplotlib, which CI does not install.
Each plot is labelled with the configuration and commit of its run (`signoff/numqlo.toml on
88cda22`). signoff does not record the commit, so it must be given (`RUN_CONFIG` names another
configuration).

Seven recorded runs stay outside CI, and the design notes give their results:

- `make startup-seeds` runs the start-up bench at ss_hot (`SEED_CORNER` selects another corner)
  with the noise seeds 1, 2, 5 and 9, and prints every enable's 90% time and the worst at code 31.
- `make codestep CORNER=tt` steps the bank from code 16 to 8 and from 31 to 0 in one transient and
  prints the frequency error after each step against a run held at the new code, through its own
  configuration `benches/records.toml`.
- `make crossed` runs the quad, start-up and range benches at the crossings of process, passives,
  supply and temperature that the sign-off does not hold, defined in `benches/records.toml`.
- `make mismatch-seeds` draws the 30 mismatch samples of the quad bench at tt again with seeds 2
  and 3 (`MISMATCH_SEEDS`), where CI uses seed 1.
- `make search-corner CORNER=ss_cold` runs the co-simulated search at another corner and prints
  the code that it picked beside the model's reachable codes there.
- `make settle CORNER=tt` runs code 13 from the quad bench's kicked start to 100 ns and prints the
  frequency over twenty periods from 3.5 ns against twenty from 90 ns.
- `make envelope CORNER=ss_hot` enables the IP at code 31 with a 0.1 fC kick and prints the time
  constant of the envelope's small-signal growth.

Tools used: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Magic and netgen, Python 3 with numpy, scipy and pytest
(matplotlib for the plots), the klayout module under `$PYTHON_EXE`, and the IHP SG13G2 PDK under
`$PDK_ROOT`. The design notes and the design review are in `doc/`.

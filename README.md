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

The figures below come from the sign-off run of CI on commit 3280ac0 (2026-12-21), in a clean
clone with an empty HOME. The corners are the four of the specification, tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C), and one crossing of
our own, ss_bcs_hot (slow transistors with low-resistance passives, 1.08 V, 125 C), with 30
mismatch samples at tt. The quadrature core and both banks are simulated from their extracted
layout (capacitance only, fingers merged); the bias, buffers, divider and inductors are
schematic, with estimated wire loads. `signoff/core.toml` and `signoff/numqlo.toml` both signed off as
SIGNOFF PASS. The sign-off's own table calls the IP's rows met on the schematic, because the
bias, buffers and divider have no layout. In the column Netlist, extracted core means the IP with
its core from the extracted layout, and model means the Python model, whose parameters come from
block runs of that same netlist (Model, below).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist |
|---|---|---|---|---|---|---|---|
| Frequency error from 3960 MHz after the search, model | at least -1, at most 1 | -0.3689 | % | ss_cold | -0.3689 | 0.2803 | model |
| Code picked by the transistor run with the logic, less the model's code | at least 0, at most 0 | 0 | codes | tt | 0 | 0 | extracted core and model |
| Frequency error from 3960 MHz after the co-simulated search, transistors | at least -1, at most 1 | 0.10912 | % | tt | 0.10912 | 0.10912 | extracted core |
| Model frequency against transistor frequency, worst of all 32 codes | at least -1, at most 1 | -0.3302 | % | ss_cold | -0.3302 | 0.1351 | model and extracted core |
| Phase noise at 1 MHz offset, Leeson estimate from .noise (stretch) | at most -105 | -111.82 | dBc/Hz | ss_bcs_hot | -116.02 | -111.82 | model, Leeson estimate |
| Self-checking bench of the search logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | RTL, Icarus |
| Outputs unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | RTL, Icarus |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | routed logic |
| Worst setup or hold slack at the slow library corner | at least 0 | 0.0833 | ns | tt | 0.0833 | 0.0833 | routed logic |
| Worst setup or hold slack at the fast library corner | at least 0 | 0.113 | ns | tt | 0.113 | 0.113 | routed logic |
| On-chip variation derate applied in both slack figures | at least 5 | 5 | % | tt | 5 | 5 | routed logic |
| Enables after which Q leads I | at most 0 | 0 | enables | tt | 0 | 0 | extracted core |
| Enable to 90% of the settled amplitude, worst enable | at most 20 | 12.595 | ns | ss_hot | 5.825 | 12.595 | extracted core |
| Quadrature phase error at the searched code, I leading Q by 90 degrees | at least -3, at most 3 | -0.014681 | deg | ss_cold | -0.014681 | -0.0036 | extracted core |
| Quadrature phase error, mean and three sigma over mismatch at typical | at least -6, at most 6 | 1.7367 | deg | tt, 3sigma of 30 samples | -1.6577 | 1.7367 | extracted core |
| Buffer differential swing into 100 fF a side, peak, worse of I and Q | at least 400 | 464.29 | mV | ss_bcs_hot | 464.29 | 567.13 | extracted core |
| Frequency error from 3960 MHz at the searched code, transistors | at least -1, at most 1 | 0.19812 | % | ff_hot | -0.14541 | 0.19812 | extracted core |
| Total power at typical process, 1.2 V and 27 C | at most 40 | 26.698 | mW | tt | 26.698 | 26.698 | extracted core |
| Frequency at code 0 | at least 4.16 | 4.2188 | GHz | ss_hot | 4.2188 | 4.4841 | extracted core |
| Frequency at code 31 | at most 3.76 | 3.7127 | GHz | ss_bcs_hot | 3.4151 | 3.7127 | extracted core |
| VCO to divider output period ratio at code 0 | at least 3.99, at most 4.01 | 3.9998 |  | tt | 3.9998 | 4.0001 | extracted core |
| VCO to divider output period ratio at code 31 | at least 3.99, at most 4.01 | 3.9998 |  | tt | 3.9998 | 4.0001 | extracted core |
| Quadrature phase error of the extracted core at code 14, with its tanks, buffers, mixer loads and dividers | at least -1, at most 1 | -0.013081 | deg | ss_cold | -0.013081 | -0.006796 | extracted core, rest schematic |

The quad bench takes its phase error at the buffer outputs into their mixer loads, which the
mixer sees, and prints the tanks' phase error beside it (`quad.tank_phase_error_deg`, a figure
with no row). Both are the mean of the rising-edge and falling-edge phases.

| Phase error, same run | Buffer outputs (the rows) | Tanks |
|---|---|---|
| At the searched code, over the five corners | -0.0147 to -0.0036 degree | -0.0164 to -0.0036 degree |
| Mismatch at tt, mean | +0.040 degree | +0.080 degree |
| Mismatch at tt, sigma | 0.566 degree | 0.528 degree |
| Mismatch at tt, mean less and plus three sigma | -1.658 and +1.737 degrees | -1.503 and +1.664 degrees |

Taken sample by sample, the buffers add 0.112 degree of sigma to the tanks' 0.528. The tanks'
sigma was 0.388 degree before the core pairs were widened and the bank was rebiased. Two other
draws of the 30 samples (`make mismatch-seeds`, seeds 2 and 3 on the circuits of 5412c4f) read
-1.630 to +1.580 degrees at worst at the outputs, so CI's seed gives the worst of the three (design
notes, Phase error at the LO outputs).

At tt the co-simulated search picked code 13, the code that the quad bench finds nearest 3960 MHz by
transistor frequency, and asserted done 1.46 us after en. The inductor places code 13 0.107% above
3960 MHz there and code 14 0.517% below, at the centre of the window in which every window phase
gives code 13 (design notes, Placement at the window's centre). The quad bench picked code 13 in all
30 mismatch samples. The peak voltage across any device (own check, budget 1.5 V) was 1.33 V, at
ff_hot in the quad bench. At ff, 1.32 V and -40 C, a crossing outside CI (`signoff sim
signoff/numqlo.toml quad --corner ff_hot --at temp=-40` on 5412c4f, and the same for range), it was
1.34 V in the quad bench and 1.28 V in the range bench. Power is 19.5 to 32.2 mW over the corners.
The logic rows are met in Icarus and the flow's rows on the routed block (Search logic, below), and
the rows at tt of the logic and the flow are those of benches that no analog corner bears on. The
planted logic fault, a tie sent to the lower-frequency code, read 114 failed results of 564, so row
logic_bench caught it.

The start-up time at ss_hot is 12.6 ns in CI's run (noise seed 1). Over the noise seeds 1, 2, 5 and
9 (`make startup-seeds` on ad9446e, whose circuits are those of 5412c4f, twelve enables at code 31)
the worst enable also took 12.6 ns and the mean was 10.5 ns. That is within the 15 ns that we set
ourselves and the 20 ns of the specification, but 0.6 ns over the plan's budget of 12 ns. A cleared
bank bit now settles within 0.006% of its code's frequency by 15 ns after the step (`make codestep`
at tt and ss_cold on ad9446e). The design notes give both runs. Outside CI, the quad, start-up and
range benches also held every row at the other crossings of process, passives, supply and
temperature that the specification allows (`make crossed` on the circuits of 5412c4f, design notes,
Crossed corners).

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

Figures of the same CI run on 3280ac0 (model, with the transistor frequencies of the agreement
bench on the extracted core). The bank scale is worked from the block runs' logs of that run.

| Figure | tt | ss_cold | ss_hot | ff_hot | ss_bcs_hot |
|---|---|---|---|---|---|
| Fixed capacitance a tank node | 1369.8 fF | 1445.7 fF | 1451.1 fF | 1293.6 fF | 1288.3 fF |
| Bank scale against its AC capacitance | 0.960 | 0.955 | 0.993 | 0.990 | 0.987 |
| Coupling ratio m | 0.430 | 0.420 | 0.433 | 0.437 | 0.433 |
| Coupling delay (lag at code 0) | 72.0 ps (63.0 deg) | 80.3 ps (64.9 deg) | 81.5 ps (65.2 deg) | 65.7 ps (61.6 deg) | 66.4 ps (61.9 deg) |
| Error before the search (code 16) | -1.93% | -5.14% | -5.61% | +1.42% | +1.70% |
| Codes that the model's search reaches | 13 | 8, 9 | 8 | 18, 19 | 19 |
| Error after the search, worst reachable code | +0.120% | -0.369% | -0.067% | +0.280% | +0.047% |
| Codes that the transistor frequencies reach by the same rule | 13 | 8, 9 | 8 | 18, 19 | 18, 19 |
| Model against transistors, worst code | -0.072% (24) | -0.330% (16) | -0.203% (16) | +0.097% (12) | +0.135% (8) |
| Model against transistors, at the model's searched codes | +0.013% | -0.224% | -0.122% | +0.083% | +0.067% |
| Noise factor | 6.73 | 6.37 | 5.85 | 6.86 | 6.15 |
| Phase noise at 1 MHz, Leeson estimate | -114.5 dBc/Hz | -116.0 dBc/Hz | -112.6 dBc/Hz | -112.4 dBc/Hz | -111.8 dBc/Hz |

Codes 0 and 31 agree by construction, because the model is fitted to them, so the other 30 codes
decide the agreement row. At tt the model is within 0.013% at code 13, against the 0.10% that the
placement leaves on either side, and the co-simulated search picked the model's code. We aimed for
0.15% at the searched code at every corner and miss it at ss_cold (-0.224%), where the model bows
between its two fitted ends. At ss_bcs_hot the model gives code 19 alone, while one combination of window
phases would take the transistor frequencies to code 18. Code 19 sits at -0.021% there and the
model reads it 0.067% higher, just above 3960 MHz. No row compares codes at that corner. Outside CI, the co-simulated search on the present counter
picked code 9 at ss_cold (-0.138%) and code 18 at ff_hot (+0.198%), both within the model's set
(`make search-corner` at dcec312, design notes, Searches off typical). The planted model fault, 20% more tank inductance, moved the model's search error to
-2.63% at ss_cold and -2.82% at ss_hot, so row search_error caught it.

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

In CI's run on 3280ac0 the logic bench read no failure in 564 searches over 22 cases, and no
unknown output bit after reset. The flow placed 582 cells of synthesis (11,543 um2 of standard
cells with its buffers) on a 49,872 um2 die at 33% utilisation and routed them with no violation.
The worst slack was +0.083 ns at the slow library, a high count bit's toggle back to itself, and
+0.113 ns at the fast library, a hold check in the delayed copy of the high count. The counter's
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
dividers must keep the phase error at code 14 within 1 degree. In CI's run on 3a279eb it read
-0.0164 to +0.0004 degree over tt, ss_cold and ff_hot. Its planted layout fault (Q straps 8 um
wide) read 0.938 to 1.122 degrees and was caught at ff_hot alone. Before the varactors it read
1.03 to 1.08 degrees at all three corners (design notes, Planted layout fault caught at one corner).

## Run time

Elapsed time of each run in the same sign-off (commit 3280ac0), one ngspice thread a run on an
Intel Xeon at 2.00 GHz with 8 cores. `.ci/run` lets signoff start at most four runs at once, so a
run's elapsed time is close to its CPU time. The model, agreement and search benches each include
the model's block runs, about 25 s a corner. The flow runs OpenROAD on two threads, so its CPU
time is its own count.

| Bench | What it runs | Runs | Time at tt | All runs |
|---|---|---|---|---|
| search | model's block runs, then the whole IP with the logic under d_cosim, to done and 30 ns more (about 1.49 us) | 1 | 2936 s | 48.9 min |
| agreement | model's block runs, then the whole IP at codes 1 to 30, one run a code of about 3.3 ns | 5 | 249 s | 21.9 min |
| quad | direction pilot of 1.5 ns, a first trial of 9 ns, then trials to 5.6 ns and the chosen code resumed or run again to 9 ns | 35 | 28 s | 20.9 min |
| startup | noise runs, then six enables at codes 0 and 31 (211 ns) | 5 | 216 s | 16.6 min |
| range | direction pilot, then 26 ns at code 0 and 31 ns at code 31 | 5 | 127 s | 10.5 min |
| quad, planted circuit fault | as quad, at every corner | 5 | 34 s | 7.4 min |
| flow | stock OpenROAD flow of `bank_search` from synthesis to the final report | 1 | 275 s | 6.2 CPU-min |
| model, planted inductance fault | as model, at every corner | 5 | 29 s | 4.2 min |
| core | extracted core with buffers and dividers, 25 ns at code 14 | 3 | 50 s | 2.6 min |
| model | 32 AC runs, two operating points, the whole IP at codes 0 and 31, one `.noise` run | 5 | 26 s | 2.2 min |
| core, planted layout fault | layout rebuilt, then as core | 3 | 43 s | 2.2 min |
| logic | 564 searches and the reset test in Icarus | 1 | 43 s | 0.7 min |
| logic, planted tie fault | as logic | 1 | 42 s | 0.7 min |
| DRC, LVS, extraction and the faults' builds | | | | about 1.5 min |

The runs add up to 141.2 CPU-minutes of user time and 1.9 of system time (the shell's count for
the whole of `.ci/run`), and the whole of CI took 58 minutes, with the search as its longest run.
This machine ran slower than in the sign-off of 9e9552d: the benches that both runs share took
137.4 minutes here against 101.1 there, 1.36 times more, and a co-simulated search of ours ran
beside CI for its first 10 minutes. Every bench's time-out is more than twice its run here (search
120 minutes, agreement 12, flow 15, model 4, logic 3).

The search needs about 370,000 time points at the 4 ps step limit that the accuracy rule allows,
so its step cannot bring it down. The agreement bench pays for 30 runs of the whole IP a corner.
Stepping the codes in one transient would cost about 15 ns of settling a code (design notes,
Cleared bits settle slowly), so each code runs alone from its operating point and is read over
four periods from 2 ns, which at the codes checked at tt and ss_cold is within 0.04% of a long
run (design notes, Bank capacitance from the AC run). The decks of
2719ded took 80.7 CPU-minutes in one CI run and 109.4 in another on 8b31521, whose decks differ
only in comments, so this machine's speed varies from run to run by about a third. The design notes
give the runs behind the earlier cuts in cost.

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
| `done` | out | `ref_clk` | Asserted 1.46 us after `en` at tt (CI's run on 3280ac0) and held, with the code, until reset |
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
takes about 3 CPU-minutes. `make plots RUN=build/signoff/numqlo COMMIT=3280ac0` draws the
datasheet's plots from a sign-off run folder, and needs matplotlib, which CI does not install.
Each plot is labelled with the configuration and commit of its run (`signoff/numqlo.toml on
3280ac0`). signoff does not record the commit, so it must be given (`RUN_CONFIG` names another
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

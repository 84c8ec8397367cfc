# numqlo

numqlo is a quadrature LC VCO for the 3960 MHz local oscillator of a UWB ranging receiver, built at
transistor level on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 125 C.
Two NMOS cross-coupled LC cores inject into each other through parallel coupling pairs, so the
tanks lock 90 degrees apart with I leading Q. A 5-bit MIM bank in each tank is set at start-up by
a binary search in SystemVerilog, which counts the divided VCO against the 66 MHz reference and is
co-simulated with the analog circuit in ngspice (d_cosim). The quadrature core and both banks are
drawn in Magic, and every transistor bench simulates the core from its extracted layout.

```
                 iref (100 uA)                 en (series switches in every tail)
                      |
                   [bias] --> nb_core, nb_cpl, nb_buf, nb_div
   vdd -L-+-L- vdd                                  vdd -L-+-L- vdd
       ip | in                                          qp | qn
   [qvco_core: I core + bank | Q core + bank, coupling I <- Q, Q <- -I]
        |                                                |
   [cml_buffer I] -> out_ip/out_in (100 fF)       [cml_buffer Q] -> out_qp/out_qn (100 fF)
        |                                                |
   [div4: 4 x cml_latch, cml2cmos] -> div_out     [div2_dummy: 4 x cml_latch]
        |
   ref_clk (66 MHz) -> [bank_search] -> b4..b0 to both banks
```

## Results

The figures below come from the sign-off run of CI on commit 2719ded (2026-12-20), in a clean
clone with an empty HOME. The corners are the four of the specification, tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C), and one crossing of
our own, ss_bcs_hot (slow transistors with low-resistance passives, 1.08 V, 125 C), with 30
mismatch samples at tt. The quadrature core and both banks are simulated from their extracted
layout (capacitance only, fingers merged); the bias, buffers, divider and inductors are
schematic, with estimated wire loads. `signoff/core.toml` signed off as SIGNOFF PASS and
`signoff/numqlo.toml` as SIGNOFF OPEN: every row that is not built yet stands in
`signoff/pending`. The sign-off's own table calls the IP's rows met on the schematic, because the
bias, buffers and divider have no layout. In the column Netlist, extracted core means the IP with
its core from the extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist |
|---|---|---|---|---|---|---|---|
| Frequency error from 3960 MHz after the co-simulated search, transistors | at least -1, at most 1 | 0.12897 | % | tt | 0.12897 | 0.12897 | extracted core |
| Enables after which Q leads I | at most 0 | 0 | enables | tt | 0 | 0 | extracted core |
| Enable to 90% of the settled amplitude, worst enable | at most 20 | 18.535 | ns | ss_hot | 7.3 | 18.535 | extracted core |
| Quadrature phase error at the searched code, I leading Q by 90 degrees | at least -3, at most 3 | -0.013901 | deg | ss_hot | -0.013901 | -0.002281 | extracted core |
| Quadrature phase error, mean and three sigma over mismatch at typical | at least -6, at most 6 | -1.3504 | deg | tt, 3sigma of 30 samples | -1.3504 | 1.1241 | extracted core |
| Buffer differential swing into 100 fF a side, peak, worse of I and Q | at least 400 | 465.49 | mV | ss_bcs_hot | 465.49 | 568.1 | extracted core |
| Frequency error from 3960 MHz at the searched code, transistors | at least -1, at most 1 | -0.32686 | % | ss_cold | -0.32686 | 0.12955 | extracted core |
| Total power at typical process, 1.2 V and 27 C | at most 40 | 26.448 | mW | tt | 26.448 | 26.448 | extracted core |
| Frequency at code 0 | at least 4.16 | 4.2125 | GHz | ss_hot | 4.2125 | 4.5029 | extracted core |
| Frequency at code 31 | at most 3.76 | 3.7097 | GHz | ss_bcs_hot | 3.3983 | 3.7097 | extracted core |
| VCO to divider output period ratio at code 0 | at least 3.99, at most 4.01 | 3.9997 |  | tt | 3.9997 | 4.0001 | extracted core |
| VCO to divider output period ratio at code 31 | at least 3.99, at most 4.01 | 3.9998 |  | tt | 3.9998 | 4.0001 | extracted core |
| Quadrature phase error of the extracted core at code 14, with its tanks, buffers, mixer loads and dividers | at least -1, at most 1 | -0.010795 | deg | ss_cold | -0.010795 | -0.006043 | extracted core, rest schematic |

At tt the co-simulated search picked code 13, the code that the quad bench finds nearest
3960 MHz by transistor frequency, and asserted done 1.44 us after en. The inductor places code
13 0.13% above 3960 MHz there. The quad bench picked code 13 in all 30 mismatch samples. The peak
voltage across any device (own check, budget 1.5 V) was 1.34 V, at ff_hot in the quad bench. Power
is 19.3 to 31.8 mW over the corners. The rows of the Python model (search error, agreement, phase
noise), the logic testbench, the reset test and the OpenROAD flow are not built yet.

The start-up time at ss_hot (18.5 ns) is within the 20 ns of the specification but over the plan's
12 ns budget. The design notes say why. Outside CI, the quad, start-up and range benches also held
every row at the other crossings of process, passives, supply and temperature that the
specification allows (design notes, Crossed corners).

## Layout

![quadrature core layout](doc/qvco_core_layout.png)

`layout/qvco_core.tcl` draws the core from the kit's Magic generators, and `layout/cap_bank.tcl`
the bank cell that it places twice. The cell is 148 um by 252 um (37,634 um2).

- The Q half is the mirror image of the I half, and the p and n sides of each tank mirror about
  the half's own axis.
- Each cross-coupled pair and coupling pair is a row of 4 um fingers alternating A and B, with
  shorted dummies at both ends.
- The four coupling gate lines run through one channel on Metal4, the I pair and the Q pair on
  their own tracks with vss shields between them. Every line spans the channel, so each drop of
  one pair crosses both lines of the other. Short Metal5 tabs cancel the 0.27 fF that each
  coupling device puts from its tank onto its own gate.
- The tank nodes are 6 um straps on both top metals and agree within 0.13 fF to vss (sum of
  the capacitors on each node in the extracted netlist of `make extract`). A Metal1
  plate under each p strap balances the fixed capacitor's bottom plate.
- In every bank bit the p and n capacitors and their pull-downs mirror about the switch.

`make layout` writes `build/layout/qvco_core.gds` and adds the resistor markers that Magic leaves
out. `make extract` runs the LVS match and merges Magic's per-finger devices into one device each
(`layout/merge_fingers.py`), which simulates four times faster with the same result.
`signoff/core.toml` holds the drawn core to zero DRC errors, an LVS match and its own row: the
extracted core with the lumped inductors, a bench mirror, the buffers, their mixer loads and both
dividers must keep the phase error at code 14 within 1 degree. It read -0.011 degree at worst over
tt, ss_cold and ff_hot. Its planted layout fault (Q straps 8 um wide) read 1.001 to 1.067 degrees,
outside the row at all three corners, so it was caught.

## Run time

Elapsed time of each run in the same sign-off (commit 2719ded), one ngspice thread a run on an
Intel Xeon at 2.00 GHz with 8 cores. `.ci/run` lets signoff start at most four runs at once, so a
run's elapsed time is close to its CPU time.

| Bench | What it runs | Runs | Time at tt | All runs |
|---|---|---|---|---|
| search | whole IP with the logic under d_cosim, to done and 30 ns more (about 1.47 us) | 1 | 2093 s | 34.9 min |
| quad | direction pilot of 1.5 ns, a first trial of 9 ns, then trials to 5.6 ns and the chosen code resumed or run again to 9 ns | 35 | 29 s | 17.5 min |
| startup | noise runs, then six enables at codes 0 and 31 (211 ns) | 5 | 166 s | 13.6 min |
| range | direction pilot, then 26 ns at code 0 and 31 ns at code 31 | 5 | 77 s | 6.8 min |
| quad, planted circuit fault | as quad, at every corner | 5 | 29 s | 4.1 min |
| core | extracted core with buffers and dividers, 25 ns at code 14 | 3 | 30 s | 1.6 min |
| core, planted layout fault | layout rebuilt, then as core | 3 | 29 s | 1.5 min |
| DRC, LVS, extraction and the faults' builds | | | | 0.8 min |

The runs add up to 80.7 CPU-minutes, within the 100 that we aimed at and the 150 that the sign-off
may take. The whole of CI took 38 minutes, with the search as its longest run. The search is over
the 20 CPU-minutes that we hoped for: it needs about 370,000 time points at the 4 ps step limit
that the accuracy rule allows, so its step cannot bring it down, and it sets CI's wall time.

This machine's speed varies from run to run, and runs side by side slow each other. In the CI run on
commit 1fe83f3 (which failed its planted circuit fault, see the design notes under Phase pairs lost
at 180 degrees), with eight runs at once, the same quad deck took 25 to 44 s a mismatch sample
against 25.3 s for a run alone while designing. The sign-off run on 80850d0, with eight runs at once
and quad runs of 10 ns, was counted at 110 CPU-minutes. We cut the cost from 147 CPU-minutes in four
ways: the IP has 167 PSP devices where it had 223 (shared clock bias of the latches, one inverter a
bank bit), the search reads its count one reference cycle after each window, the quad and range
benches start near the steady state and measure sooner, and the quad bench compares its codes over
six periods and runs its later trials only that far. The design notes give the runs behind each
step.

CI ran once more at the end, on commit 8b31521, whose decks differ from 2719ded only in comments.
It was green, gave the same figures to the last printed digit, and took 52 minutes and 109.4
CPU-minutes: the search took 2897 s against 2093 s, mostly as the only run on the machine, and the
other benches 11% to 57% longer. That is within the 150 CPU-minutes of the sign-off but over the
100 that we aimed at, so this machine's speed alone moves the total by about a third. The search's
time-out is now 100 minutes, more than twice its slower run.

## Blocks

| Block | File | Ports |
|---|---|---|
| Quadrature core with both banks | `circuits/qvco_core.spice`, `circuits/cap_bank.spice`, drawn by `layout/qvco_core.tcl` and `layout/cap_bank.tcl` | ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl en vdd vss |
| Bias mirror | `circuits/bias.spice` | iref nb_core nb_cpl nb_buf nb_div vdd vss |
| Tank inductor (lumped, Q = 10) | `circuits/tank_inductor.spice` | a b |
| CML buffer | `circuits/cml_buffer.spice` | inp inn outp outn nb en vdd vss |
| CML latch | `circuits/cml_latch.spice` | dp dn cp cn qp qn cb en vdd vss |
| Latch clock bias, one per divider | `circuits/clock_bias.spice` | cb nb en vdd vss |
| CML to CMOS | `circuits/cml2cmos.spice` | inp inn out nb en vdd vss |
| Divide-by-4 | `circuits/div4.spice` | cp cn div_out nb en vdd vss |
| Q-side divider twin | `circuits/div2_dummy.spice` | cp cn nb en vdd vss |
| Top level | `circuits/numqlo.spice` | vdd vss iref en b0 b1 b2 b3 b4 out_ip out_in out_qp out_qn div_out |
| Bank search | `rtl/bank_search.sv` | ref_clk div_clk rst_n en, code[4:0] done count[8:0] |

Code 0 is the highest frequency and b4 is the MSB. `en` is a CMOS input, active high. The search
starts two reference cycles after `en` is high and asserts `done` about 1.45 us after `en`.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design machines. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list (`signoff/pending`), which CI prints.

Run the main job, the co-simulated search at typical:

    make search

Run the tests:

    python3 -m pytest -q tests

`make layout` and `make extract` build the core's GDS and its extracted netlist. `make quad`,
`make startup`, `make range` and `make core` run one bench at one corner (`CORNER=ss_cold` and so
on) on the extracted core, and `make check` runs the whole of CI (`.ci/run`), which also runs
`signoff run` on `signoff/core.toml` (the drawn core) and `signoff/numqlo.toml` (the IP).

Tools used: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys, Magic and netgen, Python 3
with numpy and pytest, the klayout module under `$PYTHON_EXE`, and the IHP SG13G2 PDK under
`$PDK_ROOT`. The Python model with scipy is not built yet. The design notes and the
design review are in `doc/`.

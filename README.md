# numqlo

numqlo is a quadrature LC VCO for the 3960 MHz local oscillator of a UWB ranging receiver, built at
transistor level on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 125 C.
Two NMOS cross-coupled LC cores inject into each other through parallel coupling pairs, so the
tanks lock 90 degrees apart with I leading Q. A 5-bit MIM bank in each tank is set at start-up by
a binary search in SystemVerilog, which counts the divided VCO against the 66 MHz reference and is
co-simulated with the analog circuit in ngspice (d_cosim).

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
   [div4: 4 x cml_latch, cml2cmos] -> div_out     [div2_dummy: 2 x cml_latch]
        |
   ref_clk (66 MHz) -> [bank_search] -> b4..b0 to both banks
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no extracted
layout). They come from the sign-off run `signoff run signoff/numqlo.toml` of 2026-12-20 in a
clean clone, at the four corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
125 C) and ff_hot (1.32 V, 125 C), with 30 mismatch samples at tt. The verdict is SIGNOFF OPEN:
every row that is not built yet stands in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quadrature phase error at the searched code, I leading Q by 90 degrees | at least -3, at most 3 | 0.001396 | deg | ss_cold | 0.000122 | 0.001396 | met on the schematic |
| Quadrature phase error, mean and three sigma over mismatch at typical | at least -6, at most 6 | 1.2888 | deg | tt, 3sigma of 30 samples | -1.107 | 1.2888 | met on the schematic |
| Buffer differential swing into 100 fF a side, peak, worse of I and Q | at least 400 | 512.42 | mV | ss_hot | 512.42 | 565.56 | met on the schematic |
| Frequency error from 3960 MHz at the searched code, transistors | at least -1, at most 1 | 0.31212 | % | ss_cold | -0.12949 | 0.31212 | met on the schematic |
| Total power at typical process, 1.2 V and 27 C | at most 40 | 26.093 | mW | tt | 26.093 | 26.093 | met on the schematic |
| Enables after which Q leads I | at most 0 | 0 | enables | tt | 0 | 0 | met on the schematic |
| Enable to 90% of the settled amplitude, worst enable | at most 20 | 13.98 | ns | ss_hot | 6.5015 | 13.98 | met on the schematic |
| Frequency at code 0 | at least 4.16 | 4.2825 | GHz | ss_hot | 4.2825 | 4.6384 | met on the schematic |
| Frequency at code 31 | at most 3.76 | 3.6952 | GHz | ff_hot | 3.3736 | 3.6952 | met on the schematic |
| VCO to divider output period ratio at code 0 | at least 3.99, at most 4.01 | 3.9979 |  | tt | 3.9979 | 3.9986 | met on the schematic |
| VCO to divider output period ratio at code 31 | at least 3.99, at most 4.01 | 3.9977 |  | ss_cold | 3.9977 | 3.9984 | met on the schematic |
| Frequency error from 3960 MHz after the co-simulated search, transistors | at least -1, at most 1 | 0.10912 | % | tt | 0.10912 | 0.10912 | met on the schematic |

At tt the co-simulated search picked code 14, the code that the quad bench finds nearest 3960 MHz
by transistor frequency, and asserted done 1.60 us after en. The peak voltage across any device
(own check, budget 1.5 V) was 1.36 V, at ff_hot and code 0. The rows of the Python model (search
error, agreement, phase noise), the logic testbench, the reset test and the OpenROAD flow are not
built yet.

Bench run times in the same run, one ngspice thread each:

| Bench | What it runs | Time at tt |
|---|---|---|
| quad | search loop of short transients, then 60 ns at the chosen code | 318 s |
| startup | noise run, then six enables at codes 0 and 31 (221 ns) | 372 s |
| range | 50 ns at code 0 and at code 31 | 218 s |
| search | whole IP with the logic under d_cosim to done (about 1.7 us) | 1903 s |

The search took 22.4 minutes of CPU when it ran alone and 32 minutes in the full run, where it
shared the machine with the other benches. That is over the 25 minutes we aimed at. A larger step
limit under trapezoidal integration, checked against the tank frequency, would shorten it.

## Blocks

| Block | File | Ports |
|---|---|---|
| Quadrature core with both banks | `circuits/qvco_core.spice`, `circuits/cap_bank.spice` | ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl en vdd vss |
| Bias mirror | `circuits/bias.spice` | iref nb_core nb_cpl nb_buf nb_div vdd vss |
| Tank inductor (lumped, Q = 10) | `circuits/tank_inductor.spice` | a b |
| CML buffer | `circuits/cml_buffer.spice` | inp inn outp outn nb en vdd vss |
| CML latch | `circuits/cml_latch.spice` | dp dn cp cn qp qn nb en vdd vss |
| CML to CMOS | `circuits/cml2cmos.spice` | inp inn out nb en vdd vss |
| Divide-by-4 | `circuits/div4.spice` | cp cn div_out nb en vdd vss |
| Q-side divider twin | `circuits/div2_dummy.spice` | cp cn nb en vdd vss |
| Top level | `circuits/numqlo.spice` | vdd vss iref en b0 b1 b2 b3 b4 out_ip out_in out_qp out_qn div_out |
| Bank search | `rtl/bank_search.sv` | ref_clk div_clk rst_n en, code[4:0] done count[8:0] |

Code 0 is the highest frequency and b4 is the MSB. `en` is a CMOS input, active high. The search
starts two reference cycles after `en` is high and asserts `done` about 1.9 us later.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design machines. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list (`signoff/pending`), which CI prints.

Run the main job, the co-simulated search at typical:

    make search

Run the tests:

    python3 -m pytest -q tests

`make quad`, `make startup` and `make range` run one bench at one corner (`CORNER=ss_cold` and so
on), and `make check` runs the whole of CI (`.ci/run`), which also runs `signoff run
signoff/numqlo.toml`.

Tools used: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys, Python 3 with numpy and
pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. The Python model with scipy is not built yet.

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

RESULTS_TABLE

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

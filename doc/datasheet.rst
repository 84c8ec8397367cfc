numqlo datasheet
================

numqlo is a quadrature LC VCO for the 3960 MHz local oscillator of a UWB ranging receiver, on IHP
SG13G2 with sg13_lv devices. Two NMOS cross-coupled LC cores inject into each other through
parallel coupling pairs, so the tanks lock 90 degrees apart with I leading Q. Each tank has a 5-bit
MIM bank, which a binary search sets at start-up by counting the divided VCO against the 66 MHz
reference. A PLL then tunes the residue through ``vtune``, which drives an NMOS varactor pair in
each tank, coupled through MIM capacitors. CML buffers drive the mixer, and a CML divide-by-4 on the
I side feeds the search. The phase error is held without trim.

Block diagram
-------------

::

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

The four inductors are lumped models with a Q of 10 and sit outside the drawn core.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``iref``
     - in
     - Bias current, 100 uA into the mirror's diode
   * - ``en``
     - in
     - Enable, CMOS, active high. Switches every tail and starts a search
   * - ``vtune``
     - in
     - Tuning input from the PLL's loop filter, 0 to vdd. Frequency rises with ``vtune``. It
       carries 20 pF to ``vss`` on chip, and must be held (at vdd/2 before the search) by the
       filter, since the varactors' gate leakage flows out through it
   * - ``b4`` to ``b0``
     - in
     - Bank code, b4 the MSB, from ``bank_search``. Code 0 is the highest frequency
   * - ``out_ip``, ``out_in``
     - out
     - I buffer outputs, CML, for 100 fF a side
   * - ``out_qp``, ``out_qn``
     - out
     - Q buffer outputs, CML, for 100 fF a side
   * - ``div_out``
     - out
     - I output divided by 4, CMOS, to ``div_clk``

.. list-table:: ``bank_search``
   :header-rows: 1
   :widths: 18 10 16 56

   * - Pin
     - Direction
     - Clock
     - Function
   * - ``ref_clk``
     - in
     -
     - 66 MHz reference
   * - ``div_clk``
     - in
     -
     - ``div_out``, up to 1.2 GHz
   * - ``rst_n``
     - in
     - asynchronous
     - Reset, active low
   * - ``en``
     - in
     - asynchronous
     - Starts the search three reference cycles after it rises. A low level or pulse before
       ``done`` restarts the search from code 0
   * - ``code[4:0]``
     - out
     - ``ref_clk``
     - Trial code, then the result, to ``b4`` to ``b0``
   * - ``done``
     - out
     - ``ref_clk``
     - Asserted at the end of the search and held with the code until reset
   * - ``count[8:0]``
     - out
     - ``ref_clk``
     - Divider edges in the last 16-cycle window

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Bias current into ``iref``
     -
     - 100
     -
     - uA
   * - Reference clock
     -
     - 66
     -
     - MHz
   * - Load at each buffer output
     -
     - 100
     -
     - fF
   * - ``vtune``, range of the tuning rows
     - 0.15
     - vdd/2
     - vdd - 0.15
     - V
   * - ``vtune``, allowed input
     - 0
     -
     - vdd
     - V
   * - Source resistance behind ``vtune`` during the search
     -
     - 10
     -
     - kohm

Electrical characteristics
--------------------------

The figures come from the sign-off run of CI on commit 3280ac0 (2026-12-21) over the corners tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_hot (1.32 V, 125 C) and
ss_bcs_hot (slow transistors with low-resistance passives, 1.08 V, 125 C). Min and max are over
those corners and typ is tt, unless the condition says otherwise. In the column Source, extracted
core means the whole IP with the quadrature core and banks from their extracted layout
(capacitance only) and the bias, buffers, divider and inductors as schematic with estimated wire
loads. Model means the Python model, whose parameters come from block runs of that netlist at the
same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 7 13

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency at code 0
     -
     - 4.219
     - 4.345
     - 4.484
     - GHz
     - extracted core
   * - Frequency at code 31
     -
     - 3.415
     - 3.569
     - 3.713
     - GHz
     - extracted core
   * - Frequency error before the search
     - code 16, where the search starts
     - -5.61
     - -1.93
     - +1.70
     - %
     - model
   * - Frequency error after the search
     - worst code that any window phase reaches
     - -0.369
     - +0.120
     - +0.280
     - %
     - model
   * - Frequency error after the co-simulated search
     - tt only, code 13, the model's code
     -
     - +0.109
     -
     - %
     - extracted core and logic
   * - Frequency error at the code that the transistors place nearest 3960 MHz
     -
     - -0.145
     - +0.107
     - +0.198
     - %
     - extracted core
   * - Search time, ``en`` to ``done``
     - tt
     -
     - 1.46
     -
     - us
     - extracted core and logic
   * - Quadrature phase error at the buffer outputs
     - searched code, I leading Q
     - -0.0147
     - -0.0087
     - -0.0036
     - degree
     - extracted core
   * - Quadrature phase error at the tanks
     - searched code
     - -0.0164
     - -0.0106
     - -0.0036
     - degree
     - extracted core
   * - Quadrature phase error, mean less and plus three sigma
     - tt, 30 mismatch samples, seed 1
     - -1.658
     - +0.040
     - +1.737
     - degree
     - extracted core
   * - Start-up to 90% of the settled amplitude, worst of six enables
     - noise seed 1
     - 5.8
     - 6.1
     - 12.6
     - ns
     - extracted core
   * - Enables after which Q leads I
     - six enables a corner
     -
     - 0
     - 0
     -
     - extracted core
   * - Buffer differential swing, peak, into 100 fF a side
     - searched code
     - 464
     - 562
     - 567
     - mV
     - extracted core
   * - Total power
     - searched code
     - 19.5
     - 26.7
     - 32.2
     - mW
     - extracted core
   * - Peak voltage across any device
     - quad and range benches
     -
     -
     - 1.33
     - V
     - extracted core
   * - Divider output to VCO period ratio
     - codes 0 and 31
     - 3.9998
     - 3.9998
     - 4.0001
     -
     - extracted core
   * - Phase noise at 1 MHz offset, Leeson estimate from ``.noise``
     - searched code, no flicker corner
     - -116.0
     - -114.5
     - -111.8
     - dBc/Hz
     - model
   * - Model against transistor frequency, worst of all codes
     -
     - -0.330
     - -0.072
     - +0.135
     - %
     - model and extracted core

CI draws one noise seed and one mismatch seed. Over the noise seeds 1, 2, 5 and 9 (``make
startup-seeds`` at ss_hot and code 31, on ad9446e, whose circuits are those of 5412c4f) the worst
of twelve enables took 12.6 ns, the same as CI's seed. Two other mismatch draws of 30 samples
(``make mismatch-seeds``, seeds 2 and 3, on the circuits of 5412c4f) read -1.630 to +1.580 degrees
at worst at the buffer outputs, inside CI's seed 1.

The co-simulated search runs at tt in CI. Outside CI it picked code 9 at ss_cold (-0.138%) and
code 18 at ff_hot (+0.198%), each in the model's reachable set there (``make search-corner`` at
dcec312, whose RTL and circuits are those of 3280ac0, extracted core and logic).

Plots
-----

The plots are drawn by ``make plots`` (``doc/plots.py``) from the run folder of CI's run on 3280ac0.

.. figure:: frequency_per_code.png

   Frequency at each code and corner, the model as lines and the extracted core as points.

.. figure:: phase_error_mismatch.png

   Quadrature phase error at the buffer outputs of the 30 mismatch samples at tt (extracted core).

.. figure:: startup.png

   The I and Q tank voltages after the first enable at tt and code 0 (extracted core).

.. figure:: leeson.png

   Leeson estimate of the phase noise at the searched code of each corner (model, from ``.noise``).

.. figure:: qvco_core_layout.png

   Layout of the quadrature core and both banks (``make layout-image``), 148 um by 249 um.

Search logic
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Logic bench, failed results of 564 searches over 22 cases
     - 0
     - Icarus, against the model
   * - Unknown output bits after reset
     - 0
     - Icarus
   * - Routing violations
     - 0
     - stock OpenROAD flow
   * - Worst slack, slow library (1.08 V, 125 C), 5% derate
     - +0.083 ns (setup)
     - stock OpenROAD flow
   * - Worst slack, fast library (1.32 V, -40 C), 5% derate
     - +0.113 ns (hold)
     - stock OpenROAD flow
   * - Cells after synthesis, and standard-cell area
     - 582, 11,543 um2
     - stock OpenROAD flow
   * - Die at 33% utilisation
     - 49,872 um2
     - stock OpenROAD flow

What is not verified
--------------------

- The inductors are lumped models with a Q of 10. No inductor is drawn or simulated with its
  field, and Magic extracts no inductance.
- Only the quadrature core and banks are drawn. The bias, buffers, divider and the logic's routed
  block are simulated as schematic or RTL, and the analog blocks carry estimated wire loads.
- The logic's layout from the flow has no LVS here, because the flow's ``make lvs`` fails as
  installed. The logic is co-simulated as RTL, not as its gate netlist.
- The phase noise is a Leeson estimate from ``.noise`` with no flicker corner. ngspice has no
  periodic noise analysis, and its devices are silent in transient.
- Mismatch runs at tt only, with 30 samples.
- The co-simulated search runs at tt in CI. The other corners rest on the model and the two
  recorded searches above.
- Supply rejection, ESD, ageing and the other two Mode 1 bands (3432 and 4488 MHz) are not
  covered.

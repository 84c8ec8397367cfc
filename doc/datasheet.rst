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
   * - Time from ``vdd`` and ``iref`` steady to ``en`` rising
     - 100
     -
     -
     - ns

Electrical characteristics
--------------------------

The figures come from the sign-off run of CI on commit 88cda22 (2026-12-21) over the corners tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_hot (1.32 V, 125 C) and
ss_bcs_hot (slow transistors with low-resistance passives, 1.08 V, 125 C). Min and max are over
those corners and typ is tt, unless the condition says otherwise. In the column Source, extracted
core means the whole IP with the quadrature core, banks and varactors from their extracted layout
(capacitance only) and the bias, buffers, divider and inductors as schematic with estimated wire
loads. Model means the Python model, whose parameters come from block runs of that netlist at the
same corner. ``vtune`` is held at vdd/2 through 10 kohm unless the condition gives it.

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
     - 4.285
     - 4.331
     - 4.462
     - GHz
     - extracted core
   * - Frequency at code 31
     -
     - 3.456
     - 3.566
     - 3.713
     - GHz
     - extracted core
   * - Frequency error before the search
     - code 16, where the search starts
     - -4.13
     - -1.91
     - +1.64
     - %
     - model
   * - Frequency error after the search
     - worst code that any window phase reaches
     - 0.000
     - +0.117
     - +0.505
     - %
     - model
   * - Frequency error after the co-simulated search
     - tt only, code 13, the model's code
     -
     - +0.149
     -
     - %
     - extracted core and logic
   * - Frequency error at the code that the transistors place nearest 3960 MHz
     -
     - -0.147
     - +0.111
     - +0.240
     - %
     - extracted core
   * - Search time, ``en`` to ``done``
     - tt
     -
     - 1.46
     -
     - us
     - extracted core and logic
   * - Tuning up from vdd/2
     - ``vtune`` = vdd - 0.15 V, searched code
     - +2.93
     - +5.00
     - +7.44
     - %
     - extracted core
   * - Tuning down from vdd/2
     - ``vtune`` = 0.15 V, searched code
     - -6.12
     - -4.76
     - -2.76
     - %
     - extracted core
   * - Kvco
     - ``vtune`` = vdd/2, searched code
     - 655
     - 720
     - 805
     - MHz/V
     - extracted core
   * - Current into ``vtune``, operating point
     - worse of 0.15 V and vdd - 0.15 V; over its 10 nA at tt and ff_hot
     - 1.07
     - 13.8
     - 175
     - nA
     - extracted core
   * - Peak gate to ``vtune`` voltage of any varactor
     - ``vtune`` at 0, 0.15 V, vdd - 0.15 V and vdd
     - 1.077
     - 1.226
     - 1.311
     - V
     - extracted core
   * - Quadrature phase error at the buffer outputs
     - searched code, I leading Q
     - -0.0132
     - -0.0132
     - +0.0023
     - degree
     - extracted core
   * - Quadrature phase error at the buffer outputs
     - ``vtune`` at 0.15 V and at vdd - 0.15 V
     - -0.0245
     - -0.0082
     - +0.0055
     - degree
     - extracted core
   * - Quadrature phase error at the tanks
     - searched code
     - -0.0135
     - -0.0135
     - +0.0009
     - degree
     - extracted core
   * - Quadrature phase error, mean less and plus three sigma
     - tt, 30 mismatch samples, seed 1
     - -1.720
     - -0.034
     - +1.653
     - degree
     - extracted core
   * - Start-up to 90% of the settled amplitude, worst of six enables
     - noise seed 1
     - 5.8
     - 5.8
     - 10.2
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
     - 418
     - 542
     - 542
     - mV
     - extracted core
   * - Total power
     - searched code
     - 20.7
     - 28.5
     - 34.5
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
     - 4.0002
     -
     - extracted core
   * - Phase noise at 1 MHz offset, Leeson estimate from ``.noise``
     - searched code, no flicker corner, without the tuning path (Tuning, below)
     - -115.1
     - -114.0
     - -111.4
     - dBc/Hz
     - model
   * - Model against transistor frequency, worst of all codes
     -
     - -0.039
     - +0.032
     - +0.068
     - %
     - model and extracted core

CI draws one noise seed and one mismatch seed. Over the noise seeds 1, 2, 5 and 9 (``make
startup-seeds`` at ss_hot and code 31, on 2423416, whose circuits are those of 88cda22) the worst
of twelve enables took 10.2 ns, the same as CI's seed, and the mean 9.2 ns. Two other mismatch
draws of 30 samples (``make mismatch-seeds``, seeds 2 and 3, on 2423416) read -1.673 to +1.855
degrees and -1.538 to +1.569 degrees at the buffer outputs, so the worst of the three draws is
+1.855 degrees, beside CI's -1.720. The envelope's time constant at ss_hot and code 31 is 0.92 ns
(``make envelope``, on 682d5a3, whose circuits differ from 88cda22 only in the inductor).

The start-up figures are for a settled bias, since every start-up bench enables the IP from its
operating point. When ``en`` rises with a supply that ramps within 20 ns, the start-up fails
the specification's 20 ns at the slow corners, because the bias lines are still charging from
``iref``.

The co-simulated search runs at tt in CI. Outside CI it picked code 9 at ss_cold (-0.138%) and
code 18 at ff_hot (+0.198%), each in the model's reachable set there (``make search-corner`` at
dcec312, whose RTL and circuits are those of 3280ac0, extracted core and logic). Those circuits
had no varactors, and the searches off typical have not been run since.

Tuning
------

``vtune`` drives four inversion-mode NMOS varactors, one on each tank node, with drain and source on
``vtune``. Each gate is coupled to its tank node through a 30 um by 38.5 um MIM capacitor and biased
at 0.8 vdd through 4 kohm from a line decoupled by a 40 pF MOS capacitor, so no oxide takes the
tank's DC level. The frequency rises with ``vtune``. ``vtune`` carries 20 pF of MIM to ``vss`` on
chip, which with the loop filter's resistance sets a pole (0.8 MHz with 10 kohm).

The tune bench runs the code that the quad bench's search finds nearest 3960 MHz, at ``vtune`` =
vdd/2, 0.15 V, vdd - 0.15 V, vdd/2 plus and minus 50 mV, 0 and vdd, each from its own operating
point (CI's run on 88cda22, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - At vdd/2
     - Up, vdd - 0.15 V
     - Down, 0.15 V
     - Kvco at vdd/2
     - Phase error at 0.15 V and vdd - 0.15 V
     - Peak gate to ``vtune``
   * - tt
     - 13
     - 3.9644 GHz
     - +5.00%
     - -4.76%
     - 720 MHz/V
     - -0.0045 and -0.0082 degree
     - 1.226 V
   * - ss_cold
     - 13
     - 3.9542 GHz
     - +2.93%
     - -6.12%
     - 683 MHz/V
     - -0.0213 and -0.0073 degree
     - 1.113 V
   * - ss_hot
     - 10
     - 3.9695 GHz
     - +4.63%
     - -4.90%
     - 805 MHz/V
     - -0.0245 and +0.0027 degree
     - 1.089 V
   * - ff_hot
     - 13
     - 3.9575 GHz
     - +7.44%
     - -2.76%
     - 655 MHz/V
     - -0.0012 and -0.0087 degree
     - 1.311 V
   * - ss_bcs_hot
     - 19
     - 3.9616 GHz
     - +4.32%
     - -4.40%
     - 753 MHz/V
     - -0.0065 and +0.0055 degree
     - 1.077 V

The rows hold every corner to at least 2% each way, the phase error within 3 degrees at both ends
and the gate to ``vtune`` voltage within 1.5 V. At the bad-input ends (``vtune`` = 0 and vdd) the
frequency falls a further 0.15% to 0.47% from 0.15 V to 0 and rises 0.04% to 0.24% from
vdd - 0.15 V to vdd, and the gate to ``vtune`` voltage above is the largest over 0, 0.15 V,
vdd - 0.15 V and vdd. At ff, 1.32 V and
-40 C, a crossing outside CI (``signoff sim signoff/numqlo.toml tune --corner ff_hot --at
temp=-40`` on 682d5a3, whose circuits differ from the final ones only in the inductor), it
reached 1.353 V. The gate to ``vss`` voltage reached 1.52 V there, at the moments when the channel
is off and the depletion layer under the gate takes most of it.

The Leeson estimate of the electrical characteristics leaves out the noise that reaches the frequency through the varactors.
Worked by hand from Kvco at tt (720 MHz/V) at 1 MHz offset:

.. list-table::
   :header-rows: 1

   * - Source
     - Noise at the varactors
     - Phase noise at 1 MHz
   * - 10 kohm behind ``vtune``, rolled off by the 20 pF on chip
     - 8.0 nV/rtHz
     - -107.8 dBc/Hz
   * - Four 4 kohm gate resistors, each moving a quarter of Kvco
     - 8.1 nV/rtHz each
     - -113.7 dBc/Hz
   * - vbv divider, 0.92 kohm on 40 pF
     - 3.8 nV/rtHz
     - -114.3 dBc/Hz
   * - All three
     -
     - -106.1 dBc/Hz

With the Leeson estimate at tt (-114.0 dBc/Hz) the total comes to about -105.4 dBc/Hz.

Plots
-----

The plots are drawn by ``make plots`` (``doc/plots.py``) from the run folder of CI's run on 88cda22.

.. figure:: frequency_per_code.png

   Frequency at each code and corner, the model as lines and the extracted core as points.

.. figure:: phase_error_mismatch.png

   Quadrature phase error at the buffer outputs of the 30 mismatch samples at tt (extracted core).

.. figure:: startup.png

   The I and Q tank voltages after the first enable at tt and code 0 (extracted core).

.. figure:: leeson.png

   Leeson estimate of the phase noise at the searched code of each corner (model, from ``.noise``).

.. figure:: tuning.png

   Frequency against its value at vdd/2 over ``vtune`` at the searched code of each corner, from
   the tune bench's five levels (extracted core). ss_cold has the least range up and ff_hot the
   least down.

.. figure:: qvco_core_layout.png

   Layout of the quadrature core, both banks and the varactors (``make layout-image``), 148 um by
   434 um.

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
- Only the quadrature core, banks and varactors are drawn. The bias, buffers, divider and the logic's routed
  block are simulated as schematic or RTL, and the analog blocks carry estimated wire loads.
- The logic's layout from the flow has no LVS here, because the flow's ``make lvs`` fails as
  installed. The logic is co-simulated as RTL, not as its gate netlist.
- The phase noise is a Leeson estimate from ``.noise`` with no flicker corner. ngspice has no
  periodic noise analysis, and its devices are silent in transient.
- Mismatch runs at tt only, with 30 samples.
- The co-simulated search runs at tt in CI. The other corners rest on the model and the two
  recorded searches above.
- The current into ``vtune`` is over its 10 nA at ff_hot (175 nA) and at tt (13.8 nA), from the
  varactors' gate tunnelling. That row is open (design notes, Current into vtune over its limit).
- The tune bench gives static levels of ``vtune`` from their operating points. The small-signal
  response from ``vtune`` to frequency, with the 20 pF on ``vtune`` and the gates' 4 kohm bias,
  is not simulated.
- After enable the varactors pump charge into ``vtune`` and their gates, which the 20 pF and the
  bias absorb within about 0.01% of frequency at tt (``make settle``). The benches that start
  from a kick add that charge with the kick, sized at tt and mid-range.
- No bench ramps the supply or ``iref``, so the operating condition on when ``en`` may rise is
  not checked in CI.
- Supply rejection, ESD, ageing and the other two Mode 1 bands (3432 and 4488 MHz) are not
  covered.

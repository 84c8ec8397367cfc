Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification, the
locked limits and the plan. They worked concrete cases through it by hand, with no simulation.
A second reading of the plan against the specification added cases 6 and 7. Every fault below
was fixed in the plan or the design, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. Enable by switching tail gates misses start-up
     - At ss_cold, 1 pF of tail gates switched onto a line decoupled by 10 pF drops the line by
       55 to 64 mV, and the 100 uA diode needs 8 to 11 ns to restore it. 90% amplitude comes at
       about 20 ns.
     - Serious
     - Gate lines stay biased. ``en`` drives series switches, placed in the core above the tails so
       that their sources stay on vss. Loop gain at least 3 at ss_hot and code 31.
     - ``startup`` bench (real bias network, codes 0 and 31, three enables each, every corner),
       rows startup_time and startup_direction.
   * - 2. The divider loads the I buffer twice as much as the dummy loads Q
     - The first divide-by-2 stage clocks master and slave from the I buffer. One clock pair on Q
       against two on I costs 1 to 3 degrees.
     - Serious
     - The Q buffer drives a full toggling master-slave stage (``div2_dummy``) with the same output
       load.
     - ``quad`` bench, rows phase_error (every corner) and phase_error_mismatch.
   * - 3. Count quantisation makes the search code a coin toss
     - One count is 0.42% and a step about 1.9 counts, so a window's phase decides near ties and
       the phaseless model can name another code.
     - Serious
     - One code is placed 0.05% to 0.15% above 3960 MHz at typical by the inductor value. Ties go
       to the higher-frequency code in the logic and in the model.
     - ``search`` bench (row search_code, pending with the model), the logic testbench's tie cases.
   * - 4. The bank range is short at both ends
     - 3.76 GHz times the square root of 0.9 is 3.567 GHz, and the coupled mode runs 0.8% to 1.6%
       above the tank. At ff_hot and code 31 the plan's bank gives 3.77 GHz.
     - Serious
     - The bank is sized on the simulated quadrature frequency for 3.50 to 4.45 GHz at typical.
       The divider covers 3.3 to 4.7 GHz.
     - ``range`` bench, rows range_high, range_low, divider_high and divider_low at every corner.
   * - 5. Off bank switches exceed the device voltage budget
     - With off plates biased at vdd, the gate-drain voltage of an off switch reaches 1.6 to 1.9 V
       at ff_hot and code 0.
     - Moderate
     - Off plates are biased at vdd/2 and pulled to vss when on. The peak device voltage is printed
       at code 0 as well.
     - ``range`` bench, figure peak_device_v at code 0 (own check, limit 1.5 V in the datasheet).
   * - 6. Phase error and range are never judged on the extracted core
     - An inverted coupling crossover adds 8 fF to one tank, 0.25% of frequency, which is 3 to 6
       degrees of phase error. The schematic tanks stay twins, so only an extracted run shows it.
     - Serious
     - ``quad`` and ``range`` run on the extracted core with transistor buffers and divider at all
       four corners, once the core is drawn.
     - Not built yet: listed in the pending list with the layout.
   * - 7. A search released before the enable finishes on code 0
     - With rst_n released and en low, div_clk is static, every count is 0 and the search reports
       done on code 0. The VCO then runs 12% high when enabled.
     - Serious
     - ``bank_search`` has a synchronised ``en`` input. The wait starts only when en is high, and a
       search that has not finished restarts when en falls.
     - Logic testbench cases for reset before en and en falling mid-search, and the ``search``
       bench, which releases reset 40 ns before en.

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
     - ``search`` bench, row search_code, with the model's code from the bench's own block runs.
       The logic bench's exact tie and near ties in both orders, and its planted tie fault
       (CI's run on 3280ac0).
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
     - ``core`` bench of ``signoff/core.toml`` (row core_phase_error, tt, ss_cold and ff_hot),
       and ``quad``, ``startup``, ``range`` and ``search`` of ``signoff/numqlo.toml``, which
       simulate the extracted core at every corner and over the mismatch samples.
   * - 7. A search released before the enable finishes on code 0
     - With rst_n released and en low, div_clk is static, every count is 0 and the search reports
       done on code 0. The VCO then runs 12% high when enabled.
     - Serious
     - ``bank_search`` has a synchronised ``en`` input. The wait starts only when en is high, and a
       search that has not finished restarts when en falls.
     - Logic testbench cases for reset before en and en falling mid-search, and the ``search``
       bench, which releases reset 40 ns before en.

Second round
------------

After the first landing, the plan, the landed design and the next steps were read again by a
reviewer with no part in them, by reading only. Findings 8 to 12 are from that reading, findings 13
to 15 from the first landing's waveforms. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8. The planted coupling fault stops being simulated once the core is drawn
     - The fault patched ``qvco_core.spice``. With the core drawn, every bench simulates its
       extraction, so the patch changes nothing and the fault is not caught.
     - Serious
     - The circuit fault now swaps the Q tank nets at the core instance of the top level, which
       stays a schematic. A slip in the drawn core is the layout fault.
     - The phase_error fault of ``signoff/numqlo.toml`` and the layout fault of
       ``signoff/core.toml``, both in every sign-off run.
   * - 9. The CPU budget did not close
     - The plan's estimate left out the faults' reruns and the drawn core's configuration. On a
       machine half as fast a thread, the first landing took about 470 CPU-minutes and 111 of CI's
       120 minutes.
     - Serious
     - One integration method and step, chosen by an accuracy check against gear at 1 ps, in every
       bench that measures frequency. Fewer trial runs in quad, a shorter window after the bias
       fix, no idle lead before the search. The extracted core's fingers are merged into one
       device each. Quad compares its codes over six periods, and CI starts at most four runs at
       once.
     - The README's CPU table from the named sign-off run.
   * - 10. The inductance is set in two places
     - The inductor model held 1.0 nH and the top level overrode it with 1.0006 nH, so a model
       reading the inductor block would be 0.03% high, and a slip planted in one place would move
       only model or transistors.
     - Serious
     - The value is defined once, in the inductor model.
     - Every bench includes the same inductor model, and the model reads it through its own AC
       run. The model fault (20% more inductance) is caught by row search_error at the slow
       corners in CI's run on 9e9552d (README).
   * - 11. Window phase decides the code where none is placed
     - Where the nearest codes sit at -0.13% and +0.66%, the counts read 241 or 242 and 239 or 240,
       and 13% of window phases tie to the far code. A placement set on the schematic is moved by
       10 fF of extraction a node.
     - Serious
     - The inductor is placed again on the extracted core at tt. The model gives the code for
       each window phase and the set that every phase reaches.
     - ``search`` bench on the extracted core, row search_code, and row search_error on the
       model's reachable set, in CI's run on 9e9552d.
   * - 12. The logic bench would read tables that another bench writes
     - A model bench writing tables into ``build/`` for the logic bench makes a race in CI, and the
       model fault's rerun rewrites them.
     - Serious
     - The logic bench builds its own cases in ``tests/cases/``, with the model's table at
       every corner copied in by ``make logic-cases``.
     - The logic bench reads only its committed case file and ran alone in a fresh clone in CI's
       run on 3280ac0.
   * - 13. The tails overshoot after enable
     - At tt the tank amplitude is 1.096 V 5 to 10 ns after enable and 0.934 V at 55 to 60 ns, and
       the frequency moves 0.24% over that time. The tail lines jump 45 mV at enable and recover
       in about 12 ns.
     - Moderate
     - A 1 mA diode with 100 ohm line resistors takes the tails' channel charge out fast, and the
       divider line has its own diode so that its kick stays off the reference.
     - The settling runs recorded in the design notes, and the quad bench's shorter window.
   * - 14. No DC operating point at ss_cold
     - Every quad run at ss_cold failed gmin and source stepping and started from a transient
       operating point.
     - Moderate
     - Nodes of disabled blocks are held only by the leakage of off devices. A 1 Tohm shunt on
       every node in the simulator options gives gmin stepping a path.
     - Every bench's log at every corner in the sign-off run.
   * - 15. A symmetry aid sits inside a product cell
     - ``cml_latch`` carried 0.5 fF more wire load on one output so that a simulated divider left
       its balance point.
     - Minor
     - The cell is symmetric, and the benches start the dividers.
     - ``range`` (divider ratio at both codes) and ``quad``.

Third round
-----------

Three changes made to cut the sign-off's cost (one clock-bias replica per divider, bank switch
gates on the bit lines through 10 kohm, the count read one reference cycle after the window) were
read by a reviewer with no part in them, by reading only. The reviewer worked the impedance and
settling of the shared cb line, the mismatch and I/Q symmetry of the two replicas, the gate
settling, stress and coupling through the shared bit lines, and the count bus's crossing at the
slowest div_clk, and found no serious or moderate fault in them. Findings 16 and 17 are minor;
finding 18 is older than the changes and was measured with a code step at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16. The gate resistor's comment gave a mechanism that was not shown
     - The comment said a gate held at AC ground adds loss to an on switch. By symmetry the gate is
       a differential AC ground for any resistor, and only the tanks' common mode at twice the
       frequency sees it.
     - Minor
     - The comment gives the measured figures instead (0.28% lower in frequency and 4% less swing
       with the gates tied hard to the bit lines).
     - The runs in the design notes (Every PSP device costs the same).
   * - 17. The one-cycle read was never shown near its slowest div_clk
     - The logic testbench ran div_clk at 600 MHz or more, while the read holds down to about
       140 MHz.
     - Minor
     - A testbench case runs every code at 640 MHz (div_clk 160 MHz) and expects code 0 and an
       exact count.
     - ``slow_divider`` case of the logic testbench. A read at the window's close fails it.
   * - 18. A cleared bit's plates settle slowly
     - When a bit is cleared, its plates climb from vss to vdd/2 through the bias resistors. For
       bit 4 at tt this takes about 84 ns, so the count window after it sees the off capacitance
       drift.
     - Minor
     - None yet. A code step from 16 to 8 at tt read the frequency 0.20% low 15 to 40 ns after
       the step and 0.076% low on average over the count window, against 4.0986 GHz settled. That
       is 0.18 of a count, in a trial that sits 8 counts from the target at tt. At the slow
       corners the same trial sits close to the target (code 8 or 9 is the searched code), so the
       model's search rows must weigh it.
     - The code-step run in the design notes (Cleared bits settle slowly). The search's transistor
       code at tt is judged by the ``search`` bench.

Fourth round
------------

The drawn core at 787c274 was read again by a reviewer with no part in it, with runs of the same
decks at other noise seeds, another mismatch seed and ff at -40 C (findings 19 to 22). A second
reader then went through the specification, the plan, the landed design and the work still to
come, by reading and hand arithmetic, with one synthesis and static timing run of the landed RTL
(findings 23 to 27). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19. Start-up at ss_hot rests on one noise draw
     - At ss_hot and code 31 (extracted core), eleven enables over noise seeds 1, 2, 5 and 9
       reached 90% amplitude in 13.7 to 18.5 ns (mean 16.3, sigma 1.6), so about one enable in a
       hundred would pass 20 ns while CI's one seed read 18.5 ns.
     - Serious
     - The core pairs are 60 um wide at the same tail current, which takes the growth time
       constant at ss_hot and code 31 from 1.53 to 0.99 ns with about 6% more amplitude. The
       worst of the twelve seeded enables now takes 12.6 ns.
     - ``make startup-seeds`` (four seeds, twelve enables at code 31, worst within 15 ns, design
       notes), and the startup rows at every corner in CI.
   * - 20. Cleared bank bits settle for about 100 ns
     - When the search clears bit 4, its plates climb to vdd/2 through 150 kohm, and the count
       window reads 0.076% low at tt (finding 18). At the slow corners the next trial sits close
       to the target, so the drift can flip a bit that the model keeps.
     - Moderate
     - Each plate has its own divider from the inverted bit, about 6 kohm seen from a bit 4
       plate, which settles it in about 3 ns. The off-state Q of bit 4 falls from 115 to 13.5,
       still less loss than the bit takes when on. The worst window read -0.0060%.
     - ``make codestep`` at tt and ss_cold (16 to 8 and 31 to 0, within 0.01% of the held code
       from 15 ns after the step, design notes). The agreement bench runs each code from its
       own operating point and so does not see the step.
   * - 21. Phase error is measured at the tanks, not where the mixer sees it
     - 30 mismatch samples read at the buffer outputs gave a sigma of 0.71 degree against the
       tanks' 0.39.
     - Serious
     - The quad bench already measured at the buffer outputs, as the mean of the rising-edge and
       falling-edge phases. The 0.71 degree is the rising edges alone, which the buffers' offsets
       move. On both edges the buffers add 0.114 degree of sigma to the tanks' 0.388 (0.112 to
       0.528 on the present core and bank), so their sizes stay. The tanks' phase error is now
       printed beside the row's figure.
     - Rows phase_error and phase_error_mismatch at the buffer outputs, and
       ``quad.tank_phase_error_deg`` in every run. The circuit fault is still caught.
   * - 22. The transistor search runs at typical alone
     - At ss_cold the searched code sits 0.33% below the target and the next one about a step
       above it, so the cleared-bit drift or the window phase can tip a trial there.
     - Moderate
     - A co-simulated search at ss_cold and ff_hot, recorded against the model's reachable codes.
     - ``make search-corner`` at ss_cold (code 9 of the model's 8 and 9) and ff_hot (code 18 of
       18 and 19), on the earlier counter and again on the present one at dcec312, design notes,
       Searches off typical.
   * - 23. The divider-clock counter cannot close at the slow library corner
     - At 1.2 GHz, slow library and a 5% derate, the landed counter reads -0.66 ns of slack with
       no wires (three gates between flops where one fits).
     - Serious
     - A free-running counter with at most one gate between div_clk flops and no enable or
       clear, sampled by the reference domain at each window edge, the count taken as the
       difference of the two samples (design notes, Divider counter too slow for the slow
       library). The sample paths get a stated max-delay with its reason in the SDC.
     - Rows flow_slack_slow and flow_slack_fast of the stock OpenROAD flow, the logic bench and
       the co-simulated search on the new counter (CI's run on 3280ac0, +0.083 ns at the slow
       library and +0.113 ns at the fast one).
   * - 24. The model's allowance is wider than the placement's margin
     - The logic picks code 13 at every window phase only while code 13 sits at or above
       3960 MHz and code 14 at or below -0.417%. A model 0.14% low, within its allowance, names
       code 12 in 2.4% of window phases.
     - Serious
     - Code 13 is placed at the centre of that window at tt on the extracted core (design notes,
       Placement at the window's centre). The search bench fails when the model's code depends on
       the window phase.
     - The placement run in the design notes, and row search_code in CI's run on 9e9552d. The
       agreement bench prints the model's error at its searched code (README).
   * - 25. One window phase for the whole search does not describe five windows
     - Windows open 18 reference cycles apart, which is no whole number of divider periods, so
       each window has its own phase and a model holding one phase disagrees with correct RTL
       about half the time near a tie.
     - Serious
     - The model's search takes one phase per window and gives the set of codes that every
       combination reaches. The logic testbench checks against that.
     - Row search_error takes the worst code of the model's reachable set (CI's run on 9e9552d).
       The logic bench checks every result against the model's code at the phases that its own
       divider clock had in each window and against the reachable set, over 32 start phases a
       case (CI's run on 3280ac0).
   * - 26. The agreement sweep does not fit the budget as planned
     - Stepping 32 codes in one transient needs about 15 ns of settling a code, 12 to 17
       CPU-minutes a corner.
     - Serious
     - Each code gets its own short run from near its steady state, as the quad trials do.
     - The agreement bench, one run a code from the operating point, and the README's CPU table
       from CI's run on 9e9552d.
   * - 27. A short low pulse on en is missed and leaves a wrong code with done high
     - A 10 ns low pulse on ``en`` during the bit-3 trial is not seen by the synchroniser, but the
       tank collapses and restarts, so the search ends 4% to 5% high with ``done`` held.
     - Moderate
     - The ``en`` synchroniser is cleared asynchronously while ``en`` is low, and the README's pin
       table says so.
     - The logic bench's 10 ns ``en`` pulse 2 ns after a reference edge in the bit-3 trial, which
       must restart the search and end on the model's code (CI's run on 3280ac0).

Fifth round
-----------

The design was signed off at 3960 MHz on 963d498. The plan was then extended with a tuning input
(``vtune``) for the PLL and the other two Mode 1 bands, 3432 and 4488 MHz. Two reviewers with no
part in it read the specification, the plan, the locked rows and the landed design, by reading and
hand arithmetic, one after the other. The first read the bands alone (findings 28 to 30), and the
second the tuning input and the revised bands (findings 31 to 35). Each finding was checked against
the model's frequency tables and the RTL and fixed in the plan. No limit was eased. The bands are
not built yet, and the rows on them say so.

.. list-table::
   :header-rows: 1
   :widths: 22 34 9 35 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28. The step near 4488 MHz breaks search_error at the slow corners
     - A bank widened to 850 fF a node, so that one 5-bit bank covers all three bands, steps 1.07%
       on average near 4488 MHz at tt. Its switched capacitance is 1.15 times larger at ss_hot,
       and the bit-3 carry makes single steps of up to 1.42%. Above a 1.37% step the model's
       reachable codes include one 1.05% off.
     - Serious
     - Not built yet. The bank stays at 660 fF (0.96% on average near 4488 MHz at ss_hot), and
       the lowest band, which needs 846 fF, gets two sub-bands chosen by one extra search window.
       Every step is held within 1.25% at every corner and within 1.15 times the average.
     - Not built yet. Row search_error_4488 at every corner, the logic bench with each band's
       tables, and the range rows of every band.
   * - 29. A band change after done leaves a wrong band with done high
     - The search has ended on code 13 at tt and ``band`` goes from 01 to 10. The sequencer is
       frozen while ``done`` is high, so the coarse bits switch under code 13 and the VCO runs at
       4.25 GHz, 5.3% below 4488 MHz, with ``done`` still high. Both band bits change at once, so
       the logic can read 00 or 11 for a cycle.
     - Moderate
     - Not built yet. ``band`` passes through two reference flops, and a value is taken only when
       two successive samples agree. A change that is taken clears ``done`` and the code and
       restarts the search.
     - Not built yet. Logic bench cases with a band change before and after ``done``, through 00
       and through 11, in the same cycle as ``en`` and during reset.
   * - 30. The CPU budget leaves out the faults' reruns
     - The landed sign-off took 143 CPU-minutes and the plan added 126 against 270. The planted
       inductance fault reruns the model bench at every corner, which grows with the bands, so the
       total is about 277 before any change. That run was also 1.36 times slower than the one
       before it.
     - Moderate
     - Not built yet. Every fault's reruns are counted in each band. The sign-off is held within
       290 CPU-minutes and CI within 100 minutes, with six runs at once on eight cores where that
       measures faster and every time-out at twice its run.
     - Not built yet. The README's CPU table from the named run.
   * - 31. The highest band cannot reach its top once the varactor and coarse capacitors are counted
     - Code 0 of 4488 MHz needs about 1076 fF a node with the present inductor. Of the present
       1370 fF, 616 fF is devices, wiring and the bank's off state. Coarse capacitors built like
       bank bits keep about 388 fF when off and the varactor at least 132 fF at vdd/2, so with no
       fixed MIM the node holds 1136 fF. Code 0 then runs at 4.77 GHz at tt and 4.63 GHz at
       ss_hot, short of the 4.712 GHz that the band's range row needs.
     - Serious
     - Not built yet. Block runs close the capacitance budget before anything is drawn (the
       varactor in large signal with its coupling capacitors, a coarse bit on and off at the
       corners, the whole node at code 0 of the highest band). The levers are a smaller inductor
       with scaled tails, coarse switches with less off-state capacitance and a smaller fixed part
       of the varactor.
     - Not built yet. The block runs, recorded in the design notes, and the range rows of every
       band at every corner.
   * - 32. The loop gain falls short of the plan, and start-up at 3432 MHz misses 20 ns
     - The envelope time constant of 0.99 ns at ss_hot and code 31 gives a loop gain of about 1.7
       against the plan's 3. At code 31 of 3432 MHz and ss_hot the loop gain is about 1.25, and
       90% amplitude comes at about 34 ns. The varactor and a coarse bit also cost the 3960 MHz
       band about 0.8 mS, about 15.5 ns at its worst.
     - Serious
     - The envelope time constant must be at most 1.18 ns at ss_hot and code 31 in every band.
       The core and coupling tails follow the band (about 1.6 times at 3432 MHz), and the stress
       check covers code 0 of every band at ff, 1.32 V and -40 C. The bands are not built yet.
     - The varactor's loss against start-up is covered by the ``startup`` bench at every corner
       and by ``make startup-seeds``. The other bands' startup rows, seeded start-ups and stress
       check are not built yet.
   * - 33. The tuning range leaves out the varactor's own drift
     - The first figure of 1.5% each way was the search residue (1%) plus the tank's drift at a
       held code (about 0.5%), taken with no varactor. The varactor's C-V curve moves with its
       threshold, which falls by about 0.5 to 0.9 mV/K in sg13_lv and adds 0.3% to 0.6% at
       3432 MHz. A search at -40 C that ends 1% low, followed by a rise to 125 C, needs 1.8% to
       2.0% of tuning.
     - Moderate
     - 2% each way at the searched code for ``vtune`` between 0.15 V and vdd less 0.15 V at every
       corner, or a varactor bias that tracks the threshold. The varactor is sized for 2% on the
       short side of the corner whose curve sits furthest off centre (ss_cold up, ff_hot down).
     - The tune bench's rows tune_up and tune_down at every corner.
   * - 34. The CPU estimate for the new benches was too low
     - A tune bench that sets three ``vtune`` points in separate settled runs needs 36 to 45 runs
       of the whole IP over the bands and corners, at least 17 CPU-minutes against the 8 planned.
       At 3432 MHz the sub-band trial at ss_hot reads about 210 counts against 208, so the
       agreement must cover all 64 code states, 22 CPU-minutes more. The total is about 314
       against 290.
     - Moderate
     - Each new bench's cost is measured before it is added, and the sign-off is held within
       330 CPU-minutes and CI within 100 minutes. The plan stepped ``vtune`` within one settled
       run. With the AC-coupled varactor a step took over 250 ns to settle and cost about five
       times the separate runs, so each tuning point runs alone from its own operating point
       (design notes, Tuning points run alone). The band parts are not built yet.
     - The tune bench's cost in the README's CPU table. The agreement over 64 code states and the
       bands' CPU figures are not built yet.
   * - 35. No code at 3432 MHz has a window of its own, and vtune noise is left out
     - At 3432 MHz a step near the target is 0.44% to 0.49% at tt and one count is 0.48%, so the
       target cannot be placed at the centre of a code's window as at 3960 MHz. Separately,
       10 kohm behind ``vtune`` gives -112.5 dBc/Hz at 1 MHz at 4488 MHz (12.9 nV/rtHz at
       260 MHz/V), and the Leeson estimate from ``.noise`` leaves it and the varactor's bias
       resistors out.
     - Minor
     - No placement at 3432 MHz, where the search error must stay within 0.5% at every corner on
       the scaled tables (not built yet). The datasheet states Kvco times the ``vtune`` noise
       beside the Leeson estimate.
     - The datasheet, beside the Leeson estimate. Row search_error of the 3432 MHz band is not
       built yet.

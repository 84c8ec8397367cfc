Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulations at typical (tt, 1.2 V, 27 C) unless a corner or the extracted core is
named. They come from block
and whole-IP decks run while designing, which are not kept in the repository, except where an
entry names the sign-off run of the README.

Bank bits did not add up
------------------------

The first bank biased every off plate from one shared vdd/2 divider (100 kohm each side) through
50 kohm resistors, and pulled on plates to vss. Every bit that was on drew 24 uA out of the 6 uA
divider, so the off plates of the other bits sagged and their capacitance rose. Code 15 came out
36 fF below the sum of its bits, and code 16 stood only 4 fF above code 15 where an LSB is 35 fF.

We then derived each bit's plate bias from its own divider, fed by the inverted bit. The node sat
at vdd/2 when the bit was off and at vss when it was on, so no bias current flowed in either state
and the bits added exactly (AC admittance of the bank alone at 3.96 GHz). Each plate now has a
divider of its own (Cleared bits settle slowly), which keeps both properties.

Enable kicked the core's gate line
----------------------------------

With the enable switch under each tail, a disabled tail sits in triode with its source near vss
and its drain pulled down too. Enabling it moves the tail into saturation and shifts its channel
charge onto the gate line, which rose by 49 mV and took tens of ns to recover through the 10 kohm
line resistor. The core then ran 40% above its current for the whole first transient.

The core's enable switches now sit between each pair and its tail, where they act as cascodes when
on. The tail sources stay on vss, so the core lines come from a diode of their own with no switch
drop under it. The core lines also have 5 pF (2.5 pF for the coupling line) in place of 1.5 pF.

A smaller kick remains, because a disabled tail sits in triode and an enabled one in saturation,
with less channel charge. With the core diode at 50 uA and 1 kohm lines, the line settled with a
time constant of about 70 ns after enable and the VCO drifted up by 0.22% over 300 ns (code 14,
tt). The first counts of the search see that drift. The core diode now takes 200 uA through a 1:4
PMOS mirror and the lines have 250 ohm, so the same run settles within 60 ns and drifts 0.1% from
15 ns on. This was still too slow (see the tail lines below).

Range too high and too wide
---------------------------

With 3 mA cores, 1.35 mA coupling and a 34 fF LSB, the first core ran from 5.10 GHz at code 0
to 3.79 GHz at code 31, and the LSB was 1.06% of frequency near 3960 MHz, above the 0.9% that the
search error allows. We scaled the bank to 0.73 of its area (25 fF LSB, 0.79 pF switched) and
added a differential MIM of 18.1 um a side across each tank. The range is now about 3.51 to
4.43 GHz at typical.

Core amplitude above the device budget
--------------------------------------

At code 0 the first core reached 1.95 V peak differential, which is also the peak gate-drain
voltage of the cross-coupled devices, against our own budget of 1.5 V. We cut the core tails to
2.4 mA and the coupling tails to 1.1 mA (coupling ratio 0.46), which brought code 0 to about
1.3 V at typical.

Buffers starved after enable
----------------------------

In the first whole-IP run the buffers gave 269 mV of swing where the block bench had given
540 mV. Their enable switches sat under the tails, so a disabled tail's source floated up and its
channel emptied. At enable the two 280 um by 1 um tails drew their channel charge out of the
buffer gate line, which dropped from 0.53 V to 0.38 V and recovered through 10 kohm over tens of
ns. The buffers ran at about half current for the whole quad transient, and the divider did not
toggle at code 0.

The buffer switch now sits above its tail, as in the core (it drops about 20 mV with its gate at
vdd), and the buffer line comes from the core's diode with 5 pF (250 ohm since the change below).
The latches take only one small mirror unit each from their line, so the divider line keeps its 10
kohm.

Divider latches did not fit at 1.08 V
-------------------------------------

A latch with its clock DC-coupled from a CML output puts the clock pair in triode, and the second
stage did not toggle. With a current source under the clock pair, the tail node fell to 0.16 V at
ss_hot and each latch got 0.42 mA of its 0.6 mA, so the second stage failed at both hot corners.
The clock is now AC-coupled (100 fF) and re-biased through 10 kohm from a replica branch, and the
clock pair sits directly on the enable switch, mirroring the replica (0.6 mA at balance).

Other latch and buffer fixes
----------------------------

- A perfectly symmetric divider stayed at its metastable balance in simulation. A 0.5 fF load on
  one latch output started it, but left an asymmetry in the product cell. The latch is now
  symmetric, and every bench injects a short offset current of 50 uA into one output of each
  divider stage, which leaves no load behind.
- Tails drawn with 10 um fingers ran 19% above the current of the 2 um bias unit. Every tail now
  uses the unit's finger width.
- At ss_hot, 4.7 GHz and 0.35 V of tank swing, the second stage failed with 780 ohm latch loads,
  because the first stage's output was too small to clock it. The loads were raised to 950 ohm,
  and later to 1.15 kohm for low-resistance passives (see Latch loads at low-resistance passives).
- The cml2cmos tail sits in triode at the slow corners (source node about 0.06 V at ss_cold). The
  stage then draws 0.2 to 0.3 mA where 0.4 mA was planned, and still swings rail to rail with a duty
  cycle of 0.48 to 0.51. This is accepted and noted beside the device.

Changes to the planned ports and blocks
---------------------------------------

- ``bank_search`` has an ``en`` input, synchronised by two flops. A search released by ``rst_n``
  while the VCO was still disabled counted a static ``div_clk``, rejected every bit and reported
  done on code 0. The wait for the VCO now starts only when ``en`` is high, and a search that has
  not finished restarts when ``en`` falls.
- ``div2_dummy`` holds four latches, not two. Its first stage is loaded by a toggling copy of the
  divider's second stage, so the Q buffer sees the same clock load in state as well as in size. It
  costs about 1.2 mA more than planned.
- The enable switches of the core and the buffers sit above their tails (see above). The latches
  and cml2cmos keep theirs under the mirror devices, and their line comes from the bias diode that
  stands on an always-on replica switch.
- Each divider has one ``clock_bias`` block that biases the clock gates of its four latches on
  ``cb``, in place of a replica inside every latch, so ``cml_latch`` takes ``cb`` where it took
  ``nb`` (see Every PSP device costs the same).
- Each bank bit has one inverter, for the complement that biases the off plates, and its switch
  gate and pull-downs take the bit line through 10 kohm, where the plan had a local driver.

Start-up at ss_hot over its budget
----------------------------------

The start-up budget of the plan is 12 ns to 90% amplitude. On the extracted core with 40 um core
pairs, ss_hot and code 31 took 13.7 to 18.5 ns over twelve enables, three at code 31 for each of
the noise seeds 1, 2, 5 and 9 (``make startup-seeds`` on the circuits of 787c274, mean 16.2 ns,
sigma 1.6 ns). That is within the 20 ns of the specification, but about one enable in a hundred
would pass it. The extraction adds about 110 fF across each tank, which lowers the tank's parallel
resistance at code 31, and the envelope grew from the thermal level near 0.1 mV with a time
constant of 1.53 ns (26 ns runs kicked with 0.1 fC after enable, made while designing and not
kept). At the operating point of the same runs, each 40 um device gave 9.1 mS at 1.14 mA with
0.18 V of gate overdrive, so the small-signal loop gain at code 31 was well under the 3 that the plan asked for.

We widened the core pairs to 60 um (15 fingers of 4 um a device) at the same tail current. In the
same kicked run the time constant fell to 0.99 ns, and the settled amplitude rose only from 508 to
539 mV. A 2.85 mA tail in place of 2.4 mA gave 1.11 ns but 22% more amplitude, which the device
budget of 1.5 V cannot take at code 0 and the fast corners, so the current was kept.

The wider pairs and their longer buses add about 34 fF across each tank. The fixed tank capacitor
went from 16.5 um to 15.8 um a side to make up for it. The smaller capacitor puts less bottom plate
on n, so the balance plate under each p strap went from 8.2 um to 7.2 um, and the four tank nodes
now agree within 0.03 fF to vss. The pair rows run past the tank straps, and their drain and gate
buses reach the last finger. The first drawing stopped the buses at the straps and failed LVS.

With the bank of Cleared bits settle slowly and code 13 placed again (ad9446e), the start-up at
ss_hot reads as follows (``make startup-seeds``, extracted core). Enables 1 to 3 are at code 0 and
enables 4 to 6 at code 31. Seed 1 is the run that CI makes.

.. list-table::
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - 1
     - 5.08 ns
     - 4.41 ns
     - 4.99 ns
     - 11.14 ns
     - 9.68 ns
     - 12.60 ns
   * - 2
     - 4.43 ns
     - 5.25 ns
     - 5.41 ns
     - 10.38 ns
     - 10.78 ns
     - 9.36 ns
   * - 5
     - 4.90 ns
     - 4.49 ns
     - 4.99 ns
     - 10.17 ns
     - 10.63 ns
     - 9.96 ns
   * - 9
     - 4.99 ns
     - 5.07 ns
     - 4.61 ns
     - 10.28 ns
     - 11.28 ns
     - 10.09 ns

The worst of the twelve enables at code 31 takes 12.6 ns (seed 1, enable 6) against 18.5 ns
before, and their mean is 10.5 ns against 16.2 ns. That is more than a quarter under the 20 ns of
the specification, but still 0.6 ns over the plan's budget of 12 ns. The pairs keep the device
stress within our budget of 1.5 V: at ff, 1.32 V and -40 C the peak voltage across any device is
1.34 V in the quad bench and 1.28 V in the range bench (``signoff sim signoff/numqlo.toml quad
--corner ff_hot --at temp=-40`` on 5412c4f, and the same for range), and 1.33 V at ff_hot (CI run
of the README).

``make startup-seeds`` runs the start-up bench through signoff at ss_hot (``SEED_CORNER`` selects
another corner), which gives seed 1 as in CI. Trrandom draws from the first ``.option seed`` of
the deck, and signoff allows no other seed in a deck without mismatch, so the script copies that
run for seeds 2, 5 and 9, changes only that line, and runs the copies two at a time with the same
ngspice settings. It prints every enable's 90% time and the worst enable at code 31.

Co-simulated search too slow
----------------------------

The first search bench ran the whole IP with the logic under gear integration at reltol 1e-4 and a
4 ps step limit. It reached 1.7 s of CPU per ns of transient (about 57 minutes for 2.06 us) and
hit its time-out. The co-simulation adds about 60% per ns over the plain decks, because its bridge
thresholds and events cut the time step at every divider edge. Trapezoidal integration at reltol
1e-3 ran 2.4 times faster, and the transient pauses when done rises and runs only 30 ns more.

The search still cannot reach 20 CPU-minutes. It now starts 1 ns after reset with no idle lead,
but the logic needs about 1.6 us to finish, and at the 4 ps step limit that the accuracy rule
allows (see below) this is about 400,000 time points and 1.3 million iterations, one step a
point. The time per iteration then sets the CPU time. On the schematic core the search took
3020 s on a loaded machine, and on the extracted core 3761 s in the sign-off run on commit
09fe2da. On a machine half as fast it would have taken about two hours, longer than CI's limit.

The search now reads its count one reference cycle after the window closes, where it read three
cycles after. The counter stops two div_clk edges after the window falls, so the bus is static at
the read for any div_clk above 150 MHz (the logic testbench runs it at 160 MHz). A trial then takes
18 reference cycles, and at tt done came 1.44 us after en against 1.59 us. With this and the smaller
device count (Every PSP device costs the same), the search took 2075 s in the CI run on commit
934a9d7, 2484 s in that on 80850d0 and 2093 s in the sign-off run of the README (2719ded), on the
same deck. In the last CI run, on 8b31521 with the same deck, the machine ran slower and the search
took 2897 s, so its time-out is now 100 minutes, more than twice that. It is still the longest run
and sets CI's wall time, and it still needs about 370,000 time points at the 4 ps step limit, so 20
CPU-minutes stays out of reach by the step. The co-simulation itself now costs little: 120 ns of the
search deck at tt (run while designing, extracted core) took 203 s with the logic and 191 s with the
bank code held by sources in its place, both with 30,144 time points and about three Newton
iterations a point.

Integration error in the tank frequency
---------------------------------------

Gear integration with a 4 ps step limit read the tank frequency 0.32% low against runs with a 1 ps
limit. We now use one setting in every bench that measures frequency (quad, range, search and the
core bench): trapezoidal integration at reltol 1e-3 with a 4 ps step limit and the sparse solver.
It was chosen against gear at reltol 1e-4 with a 1 ps limit, on the whole IP at code 14 and tt
(schematic, 100 ns runs, old latch), by the rule of 0.1% in frequency and 0.05 degree in phase:

.. list-table::
   :header-rows: 1

   * - Setting
     - Frequency, 60 to 100 ns
     - Frequency, 20 to 40 ns
     - Phase error, buffers
     - CPU
     - Time points
   * - Gear, 1 ps (reference)
     - 3.96662 GHz
     - 3.96455 GHz
     - 0.00055 degree
     - 865 s
     - 100,026
   * - Trapezoidal, 4 ps
     - -0.063%
     - -0.063%
     - 0.00053 degree
     - 139 s
     - 25,040
   * - Gear, 8 ps, order 4
     - -1.24%
     -
     - 0.00056 degree
     - 102 s
     -

KLU gave the same figures as the sparse solver and saved only about 5% of a run, and it breaks
``.noise``, so it is not used. The trapezoidal error grows with the square of the step, so 5 ps
would come to about 0.1% and was not taken. The start-up bench judges amplitude and direction,
not frequency, and keeps a 10 ps limit with its noise held for 100 ps. Against 5 ps it read the
90% times 0.02 to 0.18 ns later at ss_hot. The check decks were made while designing and are not
kept in the repository.

We ran the check again on the extracted core with the shared clock bias, at code 13 and tt, with
60 ns runs measured from 40 to 60 ns (phase error at the buffer outputs):

.. list-table::
   :header-rows: 1

   * - Setting
     - Frequency
     - Phase error
     - Time points
     - Newton iterations
   * - Gear, reltol 1e-4, 1 ps (reference)
     - 3.96660 GHz
     - -0.008640 degree
     - 60,032
     - 178,879
   * - Trapezoidal, 4 ps
     - -0.0675%
     - -0.008655 degree
     - 15,034
     - 45,552
   * - Trapezoidal, 4.5 ps
     - -0.0913%
     - -0.008688 degree
     - 13,366
     - 41,087
   * - Trapezoidal, 5 ps
     - -0.1180%
     - -0.008809 degree
     - 12,034
     - 37,689
   * - Trapezoidal, 1 ps
     - +0.0168%
     - -0.008632 degree
     - 60,032
     - 178,591

5 ps fails the rule, and 4.5 ps meets it by only 0.009% against a reference that itself reads
about 0.02% low, for about 10% fewer iterations. We keep 4 ps. The same 4 ps run also tried the
solver settings. Every run needs about three Newton iterations a point, and every PSP instance is
evaluated in each of them, because the OSDI devices have no bypass. abstol of 1e-9 saved 1.6% of
the iterations, KLU gave the same iterations and figures, and vntol, chgtol, bypass and noopiter
changed nothing, so the options stay as they were. These decks were made while designing and are
not kept in the repository.

Operating point by transient fallback
-------------------------------------

In the first sign-off run, every bench at ss_cold found its operating point only through
ngspice's transient fallback, after gmin and source stepping failed. A DC run of the whole IP with
en low at ss_cold failed the same way in 7 s, and passed with the divider latches and their twin
removed, or with a shunt of 1 Tohm (``rshunt=1e12``) on every node. Comparing shunts of 100 Gohm
and 1 Tohm showed which nodes have no DC path of their own while the IP is disabled: the clock
bias of every latch (the gates of its PMOS copy and of its clock pair, which move by 40 to 60 mV),
the mirror of cml2cmos, and the source nodes of both core pairs and both coupling pairs (about
0.9 V, set by the leakage of the pair against its off switch). These are set by leakage in the
picoampere range at -40 C, and every one of them is driven again within a nanosecond of enable.

We treat this as a matter of the simulator and add ``rshunt=1e12`` to the simulator options of both
configurations. With it the operating point converges directly. Trapezoidal integration at reltol
1e-3 alone also let dynamic gmin stepping converge, but we keep the shunt. At 1.3 V the shunt
carries 1.3 pA, far below any current in the IP, and its noise is below the tank's by five orders of
magnitude.

Tail lines settled slowly after enable
--------------------------------------

Enabling moves every core and buffer tail from triode to saturation and hands its channel charge
back to the gate lines, which jumped by about 45 mV. The 200 uA line diode took it out with a time
constant of about 12 ns, and the frequency at code 14 read 0.12% low 15 ns after enable and was
still 0.02% low at 40 ns (schematic, tt, 200 ns run under trapezoidal integration with a 4 ps step
limit).

A 1 mA line diode (40 mirror units, through a 1:20 PMOS mirror) and 100 ohm line resistors took
the main part out in a few nanoseconds, but a slower part remained, 0.013% high at 30 ns. It came
from the divider line, which was fed from the reference diode through 10 kohm. The latches' kick
at enable pulled the reference node itself, and with it the copy that feeds the core mirror. The
divider line now has a diode of its own, fed by a second PMOS copy and standing on its own replica
switch, so the reference does not move at all.

With both changes the frequency stays within 0.01% of its value at 200 ns from 15 ns after
enable (20-cycle windows, schematic, code 14, 200 ns runs under trapezoidal integration with a
4 ps step limit):

.. list-table::
   :header-rows: 1

   * - After enable
     - 5 ns
     - 10 ns
     - 15 ns
     - 20 ns
     - 30 ns
     - 60 ns
   * - tt, error from the 200 ns value
     - -0.087%
     - -0.026%
     - -0.0087%
     - -0.0034%
     - -0.0010%
     - -0.0004%
   * - ss_cold
     - -0.039%
     - -0.011%
     - -0.0035%
     - -0.0016%
     - -0.0008%
     - -0.0005%

The settling decks were made while designing and are not kept in the repository. The diodes
cost 0.85 mA.

Extracted core far below the schematic
--------------------------------------

The first extraction of the drawn core put code 14 6.1% below the schematic in the core's own
bench at tt, and the range bench on the extracted core gave 3.964 GHz at code 0 at ss_hot, under
the 4.16 GHz row. The straps, the pair wiring and the bank's own switch and plate wiring add about
110 fF across each tank, and the bank adds more at code 0 (switches off) than at code 31. The wire
loads that stood in for the layout on the schematic were 20 fF a node.

The fixed tank capacitor went from 18.1 um to 16.5 um a side (494 fF to about 410 fF). On the
extracted core with the schematic buffers and divider, code 0 then runs at 4.194 GHz at ss_hot
and code 31 at 3.686 GHz at ff_hot (range bench, before the bench changes below). The balance plate
under each p strap was retuned to the smaller capacitor, which left the four tank nodes within
0.13 fF of each other to vss. The capacitor and plate changed again with the wider core pairs
(Start-up at ss_hot over its budget).

Phase error of the first extracted core
---------------------------------------

The first drawn core gave 1.75 degrees of phase error in its own bench at tt, against 0.00002
degree on the schematic. The four coupling gate lines ran side by side through one channel, and
the I coupling lines (gqp, gqn) coupled to the Q coupling lines (gip, gin) with a differential
capacitance of 8.9 fF, against about 66 fF on each gate node. That fed each phase into the other's
coupling path. The tank nodes also coupled 0.55 fF more to one line of a pair than to the other.

The channel now holds the gq pair and the gi pair on their own Metal4 tracks with vss shields
between, above and below, and every line spans the channel, so each drop of one pair crosses both
lines of the other. Metal5 vss plates cover the resistor drops under the straps. The coupling
devices themselves put 0.27 fF more from each tank node onto the gate of its own device, and a
short Metal5 tab from each strap over the twin line makes up the difference. The differential
coupling between the pairs is now below 0.01 fF, and the core bench gives 0.011 degree at worst
over tt, ss_cold and ff_hot.

Extracted core four times slower
--------------------------------

Magic extracts every finger as its own device, so the drawn core has 480 transistors where its
schematic has 86, and the core bench took 246 s of CPU against 38 s on the schematic. We merge the
fingers again (``layout/merge_fingers.py``): fingers with the same nets, model, width and length
become one device with ``m`` set to their count and their mean junction areas and perimeters. The
core bench then takes 71 s and gives the same phase error to six digits. An earlier version merged
them into one device with ``ng`` fingers and the summed areas, and read 2% high in frequency,
because the device model takes given junction areas per finger once ``ng`` is above one. The kit
scales mismatch with ``m`` times the area, so a merged device draws its mismatch as one device of
the whole area, as the schematic does.

Planted layout fault too small
------------------------------

The first layout fault left out the balance plate of the Q half, which takes about 2.4 fF off qp.
The core bench read 0.39 degree at tt, inside the 1 degree row, so the fault was not caught. A
capacitor added to the extracted netlist showed what it takes: 6 fF on qp gave 0.93
degree, and 5 fF on each Q coupling gate line 0.84 degree. The planted fault now draws the Q
half's straps 8 um wide against 6 um. With the 60 um core pairs and the shorter bank, the core
bench reads it as 1.0285 to 1.0845 degrees over its three corners, all outside the row, against
-0.013 to -0.007 degree without it (``signoff run signoff/core.toml`` on bcea178).

Quad bench cost and window
--------------------------

The first quad bench ran up to eight short trial transients and then 60 ns at the chosen code,
measured from 40 to 60 ns after enable, and took 5 to 10 minutes a run. Its 30 mismatch samples
made most of the sign-off's cost. The first trial is the code placed at tt, the next its
neighbour on the side that the first points to, and once a pair is known that does not bracket
3960 MHz the search jumps by the bank's law (1/f squared linear in code). It picks the nearer of
the two codes that bracket 3960 MHz, in two trials at tt and four at the other corners.

For a while every trial was the whole measurement, so the chosen code needed no second run, but at
tt and in every mismatch sample the second trial was thrown away. The codes are now compared over
six periods from 3.5 ns. The first trial runs the whole measurement at once, because it is the code
chosen at tt and in every sample of the sign-off run, and the later trials stop at 5.6 ns. The
chosen code is resumed to the end if it was the last trial (ss_cold, ss_hot) and run again whole if
not (ff_hot). Over six periods the trials read the frequencies of the twenty-period trials of the
sign-off run on 934a9d7 to within 18 ppm at tt, ss_cold, ss_hot and ff_hot (5 ppm or less at the two
codes that bracket 3960 MHz), and picked the same codes. The whole measurement also ends at 9 ns
instead of 10 ns, which still holds 20 whole periods of each edge down to 3.92 GHz, 1% below the
target. In runs while designing (extracted core), against the old deck, phase error moved by 0.0001
to 0.0005 degree and frequency by at most 0.0001% at those four corners. In runs while designing,
two at a time on this machine, a quad run took 29.5 s against 37.0 s at tt and 47.7 s against 63.8 s
at ss_hot.

The IP is enabled at the operating point in this bench, so the bias lines start settled, and a tank
kick and the divider offsets start the run. The core kicked in one tank settled within 0.003% in
frequency by 5.5 ns (core bench, extracted, tt), and the window ran from 7 to 13.5 ns, about 25
cycles of each edge. A quad run at tt then took about 60 s of CPU on the extracted core against 122
s with the enable at 0.6 ns and the window from 16 to 22.5 ns. Frequency moved by 0.005% and phase
error by 0.0006 degree between the two. Power read 2.6% higher with the IP enabled at the operating
point, because the divider line was still settling 16 ns after enable. Start-up after enable is
judged by the start-up bench. The present kicks and windows are given under Benches settled slowly
after their kick.

Divider started late after enable
---------------------------------

With the shorter range bench, the sign-off run at ss_cold found only 11 divider periods in the
window from 8 ns, against 20 needed. The divider's first stage stood at its balance point until
about 10 ns after enable and the output toggled from about 17 ns. At enable the cml2cmos tail,
whose switch sits under it, pulls the divider line down by about 55 mV, and the latches at
-40 C do not toggle at 4.3 GHz until the line has come back to within about 8 mV. A divider line
of its own diode at 100 uA with 2.6 kohm moved the first output edge only from about 17 to 16 ns,
and a longer offset current made no difference.

The range bench now enables the IP at the operating point, as the quad bench does, and the
divider then toggles within a few ns at ss_cold. At ss_hot and code 31 it still starts only about
12 ns after its offset current, also with six times that current, for a cause we have not found.
The divider was therefore measured from 14 ns, with 21 periods after that at the slowest corner.
In the IP, the search waits two reference cycles (30 ns) after en before its first count, which
covers the slow start at ss_cold. The cml2cmos switch above its tail, as in the core and the
buffers, would remove the line's kick and has not been tried.

Crossed corners
---------------

Outside CI, we ran the quad, range and start-up benches at corners that the specification's
ranges allow but the locked corners do not hold (extracted core, benches of the README's run with
the range bench's second divider offset): ff_hot at 1.08 V, ss_cold at 1.32 V, tt at -40 and
125 C (range only), and slow transistors against fast passives (ss, bcs, 1.08 V, -40 and 125 C)
and fast transistors against slow passives (ff, wcs, 1.32 V, -40 and 125 C). Every row held except
the range rows at ss transistors with bcs passives, 1.08 V and 125 C. There the divider did not
count at either code end. The first stage toggled, but the second stage stayed at its balance
point and div_out stayed high, also after the second offset current at 10 ns. The quad and
start-up benches held there (phase error -0.011 degree, swing 460 mV, 90% in 10.6 ns).

The other figures at the crossed corners: code 31 at 3.733 GHz (ss, bcs, -40 C, against 3.76 GHz),
code 0 at 4.213 GHz (ff, wcs, 125 C, against 4.16 GHz), swing at least 460 mV, frequency error
-0.33% to +0.29%, phase error within 0.018 degree, and 90% amplitude within 10.9 ns.

We ran the crossings again on the 60 um core pairs and the new bank (``make crossed`` on the
circuits of 5412c4f, extracted core). The corners are now defined in
``benches/records.toml``, which CI does not run. Every row held:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst over the crossings
     - Where
   * - 90% amplitude
     - 8.0 ns
     - ff, wcs, 1.32 V, 125 C
   * - Phase error at the outputs
     - -0.014 degree
     - ss, wcs, 1.32 V, -40 C
   * - Swing
     - 467 mV
     - ff, bcs, 1.08 V, 125 C
   * - Frequency error at the searched code
     - -0.23%
     - ff, wcs, 1.32 V, 125 C
   * - Code 0
     - 4.212 GHz
     - ff, wcs, 1.32 V, 125 C
   * - Code 31
     - 3.736 GHz
     - ss, bcs, 1.08 V, -40 C
   * - Divider ratio
     - 3.9993 to 4.0001
     - every crossing
   * - Peak device voltage
     - 1.35 V
     - ss, wcs, 1.32 V, -40 C (quad)

The range bench at tt, -40 and 125 C read code 0 at 4.341 GHz at worst and code 31 at 3.574 GHz
at worst. Q led I after none of the 30 enables.

The range bench's divider once started only about 12 ns after its offset at ss_hot and code 31,
for the same reason: its second stage waits at its balance point until the first stage runs. The
bench then gave the second stage a second offset at 10 ns and measured from 16 ns. Its four
locked corners gave the same frequencies as the README's run and divider ratios of 3.9997 to
3.9999.

Latch loads at low-resistance passives
--------------------------------------

Probe runs of the range deck at code 0 (extracted core) showed in the failing case the first stage's
output (q2) at 0.30 V peak differential, which reached the second stage's clock gates as 0.24 V. At
ss_hot with wcs passives the same nodes read 0.36 V and 0.30 V. The second stage stayed balanced
within 1 mV. The offset current at 10 ns moved it to 0.18 V differential, and it fell back to
balance within 3 ns after the pulse, so its balance point was stable and the stage could not hold a
state. The 950 ohm loads read 866 ohm at bcs and 125 C, against 1044 ohm at wcs.

Longer loads in the second stage alone (1.05 kohm there) made it toggle with an even smaller clock
(0.23 V at the gates), and longer loads in the first stage alone, which raised the clock to 0.27 V,
did too. The cause is the second stage's loop gain at the low load, which a larger clock can partly
make up. With every latch load drawn longer, the second stage toggled with 913 ohm at bcs and 125 C
and failed with 866 ohm.

The latch loads are now 4.2 um long, about 1.15 kohm. They read 1.05 kohm at bcs and 125 C, close
to the 1.04 kohm that the old loads had at wcs, and 1.27 kohm at wcs. The clock pair's replica sets
the latch current, so power does not rise (26.32 mW at tt against 26.57 mW). The range figures at
the four locked corners and at the three other crossed corners (ss with bcs at -40 C, ff with wcs
at -40 and 125 C) did not move in their fourth decimal. At ss, bcs and 125 C the divider now
counts, with 4.503 GHz at code 0 and 3.709 GHz at code 31. The quad and start-up benches have not
been run again at the crossed corners.

The crossing of slow transistors, bcs passives, 1.08 V and 125 C is now a corner of the sign-off
(ss_bcs_hot), so every row is held there in CI. On the circuits of commit 934a9d7, which are those
of the README's sign-off run, we ran the quad, start-up and range benches once more at the other
crossings, outside CI: ss with bcs at 1.08 V and -40 C, ff with wcs at 1.32 V and -40 and 125 C, ff
with bcs at 1.08 V and 125 C, ss with wcs at 1.32 V and -40 C, and tt at -40 and 125 C (range only).
Every row held:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - Phase error
     - -0.0126 degree
     - ff, wcs, 1.32 V, 125 C
   * - Buffer swing
     - 469 mV
     - ff, bcs, 1.08 V, 125 C
   * - Frequency error at the searched code
     - -0.33%
     - ss, wcs, 1.32 V, -40 C
   * - Enable to 90% amplitude
     - 10.7 ns
     - ff, wcs, 1.32 V, 125 C
   * - Enables with Q leading
     - 0
     - every crossing
   * - Code 0
     - 4.212 GHz
     - ff, wcs, 1.32 V, 125 C
   * - Code 31
     - 3.736 GHz
     - ss, bcs, 1.08 V, -40 C
   * - Divider ratio
     - 3.9993
     - ff, wcs, 1.32 V, -40 C

The largest voltage across a device was 1.346 V, at ss with wcs, 1.32 V and -40 C.

Benches settled slowly after their kick
---------------------------------------

The quad and range benches started the core with a 0.1 ns, 200 uA pulse into one tank node and each
divider stage with a 2 ns offset current at 1 ns. The quad trials ran 13.5 ns and were measured from
7 ns, the range runs 38 and 43 ns from 16 ns. We ran the IP (extracted core) for 30 ns at the
searched code of each corner and measured 6.5 ns windows against the window from 20 to 26.5 ns.
Three things settled slowly:

- The core grew from about 10 mV and locked its phase over 5.5 to 7 ns.
- Once the core and the latches switch, their tail and clock gates move charge onto the bias
  lines. The core line rose by about 1 mV, each clock bias line fell by about 15 mV and the
  divider line by about 5 mV. They recovered with time constants of 4 to 6 ns, and frequency,
  swing and supply current followed them.
- At ss_hot the divider toggled only from about 5 ns, and the window from 7 ns read a phase error
  of -0.034 degree against -0.012 degree settled.

``benches/drive.spice`` now starts the IP near the steady state:

- I gets a 40 ps pulse of 0.75 pC, about its settled swing at 3.96 GHz, and Q the same pulse a
  quarter period later.
- The sign of the Q pulse comes from a pilot run of 1.5 ns with I kicked alone, in which Q lags
  or leads I within 1 ns. A Q pulse of fixed sign started the core of the planted fault (Q ports
  swapped) running the wrong way. It read -0.85 degree from 3.5 ns and was still turning round at
  7 ns, so the fault would have passed. With the pilot it reads 180 degrees at tt and ss_hot.
- The first divider stages get their offset from 0.2 ns and the second stages from 0.6 ns, once
  the first stage toggles. The divider output then toggles from 1.6 to 2.2 ns at every corner and
  both code ends, so the range bench needs no second offset.
- The core line, each clock bias line and the divider line get a pulse of opposite charge
  (25 fC, 60 fC and 10.5 fC) as their blocks start.

With I kicked alone and the line pulses, the phase error at ss_hot was still 0.006 degree off in
the window from 7 ns, so the pilot run of 1.5 ns costs far less than the later window it avoids.
The quad trials then ran 10 ns (9 ns since, see Quad bench cost and window) and are measured from
3.5 ns, the range runs 26 and 31 ns from 4 ns.
Against the 30 ns runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - Phase error
     - Swing
     - Power
   * - tt
     - -1.4 ppm
     - +0.0005 degree
     - +0.04%
     - -0.43%
   * - ss_cold
     - -9.9 ppm
     - +0.0004 degree
     - +0.29%
     - -0.31%
   * - ss_hot
     - +0.4 ppm
     - -0.0016 degree
     - +0.33%
     - +0.06%
   * - ff_hot
     - +2.4 ppm
     - +0.0002 degree
     - -0.03%
     - -0.04%

The old bench read -13.5, -19.4, -11.7 and -2.8 ppm, 0.0011 to 0.022 degree and 0.8 to 1.1% low
in power at the same corners. The range frequencies are within 6.5 ppm at both code ends and every
corner (old bench 4.7 ppm), and the divider ratios within 0.00021 (old bench 0.00022), against
runs of 45 and 50 ns measured from 20 ns. A quad run at tt takes 42 s of CPU against 56 s and a
range run 103 s against 152 s, two runs at a time on the shared machine.

Every PSP device costs the same
-------------------------------

In a 5 ns quad run at tt (extracted core), 82% of the CPU went into loading the matrix and 10% into
factoring and solving it. The PSP devices are evaluated in every Newton iteration, static or not,
and taking out 40 static bank drivers cut the load time about as much as taking out 48 devices of
the latches. The IP had 223 PSP devices, so we took out those that do no work of their own:

- Each latch had its own clock-bias replica. One replica per divider (``clock_bias``, four units
  at 25 uA and four replica fingers) now sets cb for all four latches, which takes out 36
  devices. With four times the current it charges four times the clock gates, so cb settles
  after enable as fast as before.
- Each bank bit had two inverters, one for the complement of the off bias and one to drive the
  switch gate. The switch gates now take the bit lines through 10 kohm, which takes out 20
  devices. A first version tied the gates hard to the bit lines. Code 13 at tt then read
  3.9527 GHz against 3.9639 GHz and 538 mV of swing against 560 mV. With 10 kohm the same run
  read 3.9651 GHz and 564 mV.

The IP now has 167 PSP devices. The README gives the CPU time of every bench from the sign-off run.


Cleared bits settle slowly
--------------------------

When the search clears a bit, the bit's plates must rise from vss to about vdd/2, and the off
capacitance falls as they rise. In the first bank each plate hung on a node of its bit through
50 kohm, and that node on a 100 kohm divider, so the plates settled with a time constant near
100 ns. They also started below vss. The switch's gate charge pulls them down as it turns off,
and a plate below vss forward-biases its junctions on the negative peaks of the tank swing, which
holds it there. After a step from code 31 to 0, the plate of bit 4 still stood at -0.18 V 15 ns
after the step (tt, extracted core, a code-step run with a plate probe made while designing and
not kept). The count window, which opens one reference cycle after the
step, then read a drifting frequency.

``benches/codestep.sp`` measures the effect outside CI (``make codestep CORNER=tt``, through
``benches/records.toml``, extracted core). It steps the bit lines 5 ns into one transient and
compares the frequency in windows after the step with a run held at the new code, under the
quad bench's trapezoidal integration with a 4 ps step limit.

A linear bias network ties the plate's settling to the loss that it puts on the tank. A bit 4 plate
swings with 0.86 of its tank node and has about 0.56 pF to AC ground, so a resistance R from the
plate to AC ground settles it with a time constant of R times 0.56 pF and costs the tank a
differential conductance of 0.86 squared over 2R. To settle before the count window opens, R must
be near 6 kohm. Switched paths that set the plates and let go did not help in runs of one bit
while designing. A switch that ends at vdd/2 is weak at 1.08 V and -40 C, and with the tank signal
on the plate a conducting MOS pumps the plate off its target (0.1 V for an NMOS, 20 mV for a
transmission gate, with ideal gate pulses). A first attempt kept the shared node and made it
stiffer (5 kohm plate resistors from a 2 kohm divider on bit 4). On the schematic it read -0.0123%
from 15 to 40 ns after the step from 31 to 0 at ss_cold, because the divider's resistance adds to
the time constant but not to the loss.

Each plate now has its own divider from the inverted bit to vss (xta, xba and their twins). No
leg is shared with the other plate or another bit, and both legs sit at vss when the bit is on,
so no current flows when on and the bits add exactly (the five bits sum to code 31 within
0.001 fF in an AC run of the bank alone, schematic, made while designing). Seen from a plate the legs are 6 kohm on bit 4, 10 kohm on bit 3 and 20 kohm on bit 2.
Bits 0 and 1 use the longest legs that fit a row, 35 kohm seen from the plate, which settle
faster than they need. Bit 4 uses rppd, whose resistance hardly moves with temperature, so the
time constant holds at ss_cold. Each upper leg is shorter than the lower one by twice the
on-resistance of the inverter PMOS, which feeds both dividers of its bit. That PMOS is three
1 um devices on bit 4 (100 uA) and two on bit 3 (60 uA). The off plates sit at 0.486 to 0.506 of
vdd at tt, ss_cold, ss_hot, ff_hot and ff at -40 C (DC runs of the bank, schematic, made while
designing and not kept).

The off-state Q of bit 4 falls from 115 to 13.5, but its loss stays well below that of the same
bit when on (AC runs of the bank alone, schematic, tt, 3.96 GHz, differential, made while
designing):

.. list-table::
   :header-rows: 1

   * - State
     - Old bank
     - New bank
   * - Bit 4 off
     - 7.4 uS, Q = 115
     - 65 uS, Q = 13.5
   * - Bit 4 on
     - 161 uS, Q = 37
     - 161 uS, Q = 37
   * - Bank at code 0
     - 32 uS
     - 135 uS
   * - Bank at code 13
     - 143 uS
     - 204 uS
   * - Bank at code 31
     - 312 uS
     - 312 uS

The tank is lossiest at code 31, where start-up is hardest, and that does not change. At code 13
the added 61 uS is 3% of the inductors' loss. With the old core (b6e6615), the dividers added
0.24 mW at tt, the buffer swing at ss_bcs_hot fell from 465 to 459 mV, code 0 at ss_hot moved from
4.212 to 4.209 GHz, and the largest device voltage of the range bench at ff and -40 C fell from
1.33 to 1.29 V, because code 0 swings less. The legs add thermal noise in proportion to their loss,
which the model's phase-noise estimate must include.

Frequency error after the step against the held run (``make codestep``, extracted core; before on
the circuits of 787c274, after on ad9446e with the 60 um core pairs and code 13 placed):

.. list-table::
   :header-rows: 1

   * - Corner and step
     - 15 to 40 ns, before
     - 15 to 40 ns, after
     - 40 to 100 ns, before
     - 40 to 100 ns, after
   * - tt, 16 to 8
     - -0.205%
     - -0.0014%
     - -0.118%
     - -0.0001%
   * - tt, 31 to 0
     - -0.355%
     - -0.0019%
     - -0.153%
     - +0.0001%
   * - ss_cold, 16 to 8
     - -0.204%
     - -0.0030%
     - -0.145%
     - +0.0001%
   * - ss_cold, 31 to 0
     - -0.365%
     - -0.0060%
     - -0.220%
     - 0.0000%

Every window from 15 ns after the step is within 0.01% of the held code. The legs replace the old
divider rows, so the bank cell is 5.2 um shorter and so are the tank straps.

Gate resistor's via over the generator's terminal
-------------------------------------------------

The first drawing of the bank's gate resistors stacked our own Metal1 to Metal3 via on each of
the resistor generator's terminals, which already carry Via1 and Metal2. The two Via1 shapes
merged into cuts that were not 0.19 um square, and DRC found 20 errors of rule V1.a, one at each
end of the ten resistors. The stack now starts at Metal2, and DRC and LVS pass.

Core bench without the dividers
-------------------------------

The core bench of the drawn core loaded the buffers with the 100 fF mixer capacitors but not with
the divider and its twin, which the IP benches do. It now carries both dividers on their own
divider line, the routes of the top level and the logic input on div_out. At tt the phase error
moved from -0.0095 to -0.0097 degree (extracted core, runs while designing), and the planted
layout fault read 1.001 to 1.067 degrees over the three corners, outside the 1 degree row at all
of them.


Phase pairs lost at 180 degrees
-------------------------------

With the quad measurement ending at 9 ns, the CI run on 1fe83f3 failed its planted circuit fault
(Q ports swapped): at tt, ff_hot and ss_bcs_hot the measure found only 17 to 19 rising pairs of I
and Q edges in the window, against 20 needed, so those runs gave no phase error. The measure
paired each I edge with the Q edge nearest a quarter period after it and dropped pairs more than
half a period away. At 180 degrees of error the Q edge sits exactly half a period from that point,
so rounding dropped some pairs. Each I period is now paired with the Q edge of the same direction
inside it, which counts every period whatever the phase. A test with 21 whole periods at 180
degrees fails on the old pairing and passes on the new. On the normal circuit the phase errors of
the runs at tt, ss_hot and ff_hot read the same to the last printed digit, and the faulted IP read
179.99 and 180.00 degrees at tt and ff_hot (runs while designing, extracted core).

Runs slowed each other
----------------------

In the same CI run, eight runs at a time on eight cores, the 30 mismatch samples of the quad
bench took 25 to 44 s each for the same work. In runs while designing (extracted core), a quad
run at tt alone took 25.3 s, eight copies of it side by side 28 to 33 s each, and four copies 26
to 28 s. The
co-simulated search is one run and sets CI's wall time either way, so `.ci/run` now lets signoff
start at most four runs at once.

Phase error at the LO outputs
-----------------------------

The quad bench has always taken its phase error at the buffer outputs into their mixer loads,
from the mean of the rising-edge and falling-edge phases. The tanks' phase error is now printed
beside it as ``quad.tank_phase_error_deg``, so the buffers' own share can be read in every run and
sample.

We ran the 30 mismatch samples of the quad bench at tt on the circuits of 787c274 (extracted core,
``signoff sim signoff/numqlo.toml quad --corner tt --samples 30``) and measured both figures in
each sample from its waveforms:

.. list-table::
   :header-rows: 1

   * - Where
     - Mean
     - Sigma
     - Mean less and plus three sigma
   * - Buffer outputs, both edges (the row)
     - -0.113 degree
     - 0.412 degree
     - -1.350 and +1.124 degrees
   * - Tanks, both edges
     - -0.069 degree
     - 0.388 degree
     - -1.231 and +1.094 degrees
   * - Outputs less tanks, each sample
     - -0.044 degree
     - 0.114 degree
     - -0.386 and +0.297 degree
   * - Buffer outputs, rising edges only
     - -0.216 degree
     - 0.706 degree
     -
   * - Buffer outputs, falling edges only
     - -0.011 degree
     - 0.554 degree
     -

The buffers add 0.114 degree of sigma, 0.29 of the tanks' 0.388, within the half that we allow
them, so the input pairs and loads keep their sizes. Read on one edge alone, the outputs show 0.55
to 0.71 degree. The buffers' offsets (input pair and load resistors) move the rising and falling
crossings of a differential output by equal and opposite amounts, which changes the duty cycle but
not the phase of the fundamental that the mixer uses, so the mean of both edges is the figure that
sets image rejection.

The wider core pairs and the bank's new plate bias (Start-up at ss_hot over its budget, Cleared
bits settle slowly) each raised the tanks' sigma. We ran the same 30 samples, with the same seeds,
on each change alone and on both (extracted core, ``signoff sim signoff/numqlo.toml quad --corner
tt --samples 30``):

.. list-table::
   :header-rows: 1

   * - Circuits
     - Tanks, sigma
     - Buffer outputs, sigma
     - Outputs less tanks, sigma
   * - 787c274
     - 0.388 degree
     - 0.412 degree
     - 0.114 degree
   * - 60 um core pairs alone (284b40c)
     - 0.484 degree
     - 0.496 degree
     - 0.112 degree
   * - New plate bias alone (aca92ac)
     - 0.434 degree
     - 0.478 degree
     - 0.110 degree
   * - Both (5412c4f, the CI run of the README)
     - 0.528 degree
     - 0.566 degree
     - 0.112 degree

The two rises add as independent variances (0.388 squared plus both rises gives 0.522 degree).
We expect that the wider pairs put more of the core's transconductance against the same coupling
pairs, and that the low bias legs of bits 4 and 1, which are off at code 13, add loss whose
mismatch reaches the tank, but no run has separated these causes. Mean plus three sigma is now 1.74 degrees at the
outputs against the specification's 6, so we accept the rise for the start-up and settling that
the two changes give. The buffers still add about 0.11 degree, a fifth of the tanks' sigma.

CI draws its 30 samples with seed 1. ``make mismatch-seeds`` draws them again with seeds 2 and 3
on the circuits of 5412c4f (extracted core):

.. list-table::
   :header-rows: 1

   * - Seed
     - Outputs, sigma
     - Outputs, mean less and plus three sigma
     - Tanks, sigma
     - Outputs less tanks, sigma
   * - 1 (CI run of the README)
     - 0.566 degree
     - -1.658 and +1.737 degrees
     - 0.528 degree
     - 0.112 degree
   * - 2
     - 0.496 degree
     - -1.520 and +1.459 degrees
     - 0.482 degree
     - 0.091 degree
   * - 3
     - 0.535 degree
     - -1.630 and +1.580 degrees
     - 0.509 degree
     - 0.092 degree

CI's own seed gives the worst of the three, 1.737 degrees against the 6 of the specification.
Every sample of the three draws picked code 13.

Placement at the window's centre
--------------------------------

One count of the search is 1/240 of the target, 0.417%. The logic picks code 13 at every window
phase only while code 13 sits at or above 3960 MHz and code 14 at or below -0.417%, so with a step
s between the two codes, code 13 must sit between 0 and s - 0.417%. We place it at the centre of
that window by the inductance, which is defined once in ``tank_inductor.spice``.

With the 60 um core pairs, the new bank and lval at 0.986 nH, the quad bench at tt read code 13 at
+0.167% and code 14 at -0.458% (extracted core, run while designing). The step between these two
codes is 0.624%, less than the 0.79% that the plan assumed, so the window runs from 0 to +0.208%,
with its centre at +0.104%.
With lval at 0.9872 nH the quad bench at tt read code 13 at +0.107% and code 14 at -0.517%
(``signoff sim signoff/numqlo.toml quad --corner tt --samples 0`` on ad9446e, extracted core), which
left 0.107% to the lower edge and 0.100% to the upper one. The model must agree with the
transistors at code 13 well within that, or the search code at tt will depend on the window phase.

The varactors add about 300 fF a node at mid-range, and the fixed capacitor shrank from 15.8 to
11.9 um a side to make up most of it. With the final varactors and lval at 0.9626 nH, code 13 read
-0.046% and code 12 +0.551% (quad bench at tt on the merge of the wider varactors, extracted
core). With lval at 0.9597 nH the quad bench at tt reads code 13 at +0.105% and code 14 at -0.531%
(same command on the commit that sets it, extracted core). The step is 0.636%, so the window runs
from 0 to +0.219% and code 13 sat 0.005% below its centre. The tails then rose by 10% (Buffer
swing at ss_bcs_hot below its row), and with lval at 0.9555 nH the quad bench at tt reads code 13
at +0.110% and code 14 at -0.516% (on 88cda22, extracted core). The window runs from 0 to +0.209%,
and code 13 sits 0.005% above its centre.

Bank capacitance from the AC run
--------------------------------

The model takes the bank's capacitance at each code from AC runs of the disabled extracted core at
3.96 GHz. Its first version took the fixed capacitance from one short run of the whole IP at code
0 and nothing else from the transistors. Against the transistors at tt it read -0.33% at code 13,
the placed code, and -0.66% at code 31 (the model's block runs and 32 short runs of the whole IP,
extracted core, run while designing). That is three times the 0.10% that the placement leaves on
either side, so the model would have named code 12, or a code that depends on the window phase.

The AC run finds the bank about 4% wider than the oscillating tank sees it. Least squares on the
transistor frequencies at tt gave each bit 95% to 98% of its AC capacitance. The off switches'
junctions swing with the tank around their bias, and their capacitance is convex in voltage, so an
off bit holds more capacitance in oscillation than at its operating point and the step from off
to on shrinks. The model now takes a second short run at code 31 and fits the fixed capacitance
and one scale on the bank so that both end codes read their transistor frequencies. In CI's run
on 9e9552d the scale came out at 0.960 at tt, where every code agreed within 0.072% and code 13
within 0.013% (agreement bench, extracted core).

At ss_cold the scale is 0.955, but the model still bows to -0.33% at code 16 between its exact
ends (same run). The bits do not add there. Giving each bit its own scale left up to 11 fF (0.3%)
unexplained at ss_cold, against 2.4 fF at tt, so a scale per bit would not remove the bow. A
term in the number of off bits times the amplitude took the residual at ss_cold to 2.2 fF, but it
needed the opposite sign at tt, so we did not adopt it. The short transistor runs are not the
cause: at ss_cold, codes 8 and 16 read within 0.013% of a 14 ns run from 2 ns. Read the same way
(four periods from 2 ns), code 13 at tt was within 0.0005% of a 9 ns run, and at ss_cold code 0
was within 0.013% and code 31 within 0.039% (whole IP, extracted core, runs while designing). The bow stays well
inside the 1% of the agreement row, and at ss_cold the model and the transistor frequencies reach
the same pair of codes (8 and 9).

Searches off typical
--------------------

CI runs the co-simulated search at tt alone, where the model's code must be the only one that the
window phases can reach. At ss_cold and ff_hot no code is placed, so the model's reachable set
holds two codes and the transistor search may pick either. We ran the search once at each
(``make search-corner CORNER=ss_cold`` and ``CORNER=ff_hot``, extracted core, on the tree that
became 9e9552d, whose model and search bench differ from that commit only in how errors are
reported):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's reachable codes
     - Code picked by the co-simulated search
     - Frequency error after the search, transistors
     - done after en
   * - ss_cold
     - 8 and 9
     - 9
     - -0.148%
     - 1.44 us
   * - ff_hot
     - 18 and 19
     - 18
     - +0.189%
     - 1.44 us

Both picks lie in the model's set, so neither is a finding. Each run took about 40 CPU-minutes.
Both runs used the counter before the present one (Divider counter too slow for the slow library).
We ran both again on the present counter (``make search-corner`` at dcec312, whose RTL and
circuits are those of 3280ac0), about 55 minutes each with the two side by side:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's reachable codes
     - Code picked by the co-simulated search
     - Frequency error after the search, transistors
     - done after en
   * - ss_cold
     - 8 and 9
     - 9
     - -0.138%
     - 1.46 us
   * - ff_hot
     - 18 and 19
     - 18
     - +0.198%
     - 1.46 us

The codes are those of the earlier counter. The errors read about 0.010% higher than before at
both corners, for the same codes, while tt read the same +0.109% in CI. We did not trace that
difference.

Divider counter too slow for the slow library
---------------------------------------------

The first counter took its window from the reference domain through a synchroniser, started with
a synchronous clear and counted under an enable. At 1.2 GHz (0.833 ns) with the slow library and a
5% derate, clock to Q and setup leave about 0.2 ns, room for one gate, and the prescaler's next
state took three. A Yosys synthesis to the slow library timed by OpenSTA with no wires read
-0.66 ns of worst slack at 1.2 GHz and -0.49 ns at 1.0 GHz, which the trial codes reach at ss_hot.

A second cut kept a free-running counter and took snapshots of it at the synchronised window edges
through hold muxes. The same synthesis read -0.09 ns, because the mux's select input is slow with
six snapshot bits on it.

The counter now runs free in the divider domain with no window input at all. A 4-bit Johnson
prescaler steps a 6-bit high count through registered toggles, so every path has one inverter, AND
or XOR gate. A copy of the high count four edges later lets the reference domain sample the
counter at each reference edge and always take high bits that are at least two divider edges
from their own change, while at most one prescaler bit changes at an edge. The window count is the
difference of the samples at the window's two reference edges, with the resolution of one
divider edge as before. The same synthesis of the RTL of 95ea2bf reads +0.14 ns, and the stock
flow's figures are in the README (Search logic). Every landed Icarus case passes on the
new counter, including the exact counts of the tie and threshold cases and the 160 MHz divider.

Logic bench missed an exact count
---------------------------------

The first logic bench allowed either count only when a divider edge fell within its slack of a
window's closing. In the threshold case every code reads an exact whole count, and at one start
phase (0.125 of a period) an edge fell within 0.5 fs of both the opening and the closing of a
window. The logic read 251 edges where the model's rule gives 250, which was the testbench's own
rounding and not the logic. The bench now allows either count at both window edges, within 2 fs
(about 2e-6 of a divider period). Its start phases later moved to the middles of 32 equal steps.
With the earlier steps, which include 0.125, the present bench also reads no failure (a run of
`benches/logic.py` outside signoff).

Flow routing slowed by pins beside the ring
-------------------------------------------

With the flow's default pin placement, pins on the left and right edges sat beside the power
ring's via stacks, which stand at every row. The detailed router left a spacing violation there
and took several minutes to clear it, and the whole flow took 426 to 619 CPU-seconds. Pins are now
kept off those two edges (`PLACE_PINS_ARGS` in `flow/config.mk`), and the flow took 372
CPU-seconds in CI's run on 3280ac0 with no routing violation.

Tuning varactor
---------------

Each tank carries an inversion-mode NMOS varactor on each node, with drain and source on vtune and
the gate coupled to the tank through a MIM capacitor and biased from vbv through a resistor. A
varactor tied straight from a tank node to vtune would see vdd plus the swing less vtune, up to
1.87 V at ff. Through the coupling capacitor the gate sits at vbv and swings with the tank, so the
gate to vtune voltage stays near 1.3 V at ff_hot (tune bench).

The curve moves with the threshold. In block runs (one varactor pair and its coupling capacitors
driven with the tank's swing at 3.96 GHz, schematic, run while designing) the capacitance in
oscillation fell by half between vtune = 0.15 V and vdd/2 at ss_cold, while at ff_hot most of the
change lay above vdd/2. The gate bias therefore sits high, at 0.8 of vdd, where the curve's centre
falls near vdd/2 of vtune at tt, and the device is sized so that the corner whose curve sits
furthest off centre still tunes 2% on its short side.

The first size (100 um, 30 um coupling capacitors, bias at 0.78 vdd) tuned +1.86% up at ss_cold,
short of 2%, and -2.38% down at ff_hot (tune bench on the extracted core of 1b8c829). The varactors
are now 128 um wide with 30 um by 38.5 um coupling capacitors, which are drawn tall to keep the
shields' spacing in the half, and the bias is 0.8 vdd. The same bench then read +2.75% up at
ss_cold and -2.77% down at ff_hot (extracted core, on the merge of the wider varactors with lval at
0.9626 nH), and Kvco came to about 700 MHz/V at both corners. With the tails raised by 10% (Buffer
swing at ss_bcs_hot below its row), CI's run on 88cda22 reads +2.93% up at ss_cold and -2.76%
down at ff_hot, and Kvco of 655 to 805 MHz/V over the corners. A bias that tracked the threshold
would allow a smaller device, which the bands will need (design review, fifth round).

Varactors pumped vtune at start
-------------------------------

On the first cut, with 20k gate resistors, vbv from a 66k divider on 2.4 pF and nothing on vtune
but the 10k of the bench, the frequency at code 13 and tt fell by 0.73% between 3.5 ns and 190 ns
after the quad bench's kicked start (a 200 ns run, extracted core, run while designing). As the
oscillation grows, the varactors' charge is convex in voltage, so its average rises above the
operating point's. That charge is drawn out of vtune, which rose by about 70 mV through the 10k,
and out of the gates, which fell about 10 mV below vbv and pulled the line down 9 mV. Both return
over tens to hundreds of ns. Every bench that reads the frequency a few ns after its start then
ran 0.7% to 1% high, while the co-simulated search, whose closing trials run more than 1 us after
enable, sees the settled value. The model and the search would not have agreed on a code at tt.

In runs of the schematic at code 13 we tried 10 pF on vtune (0.11% between 3.5 ns and 55 ns, with
vtune still 7 mV high at 55 ns), the same with a 7k vbv divider and 5k gate resistors (0.17%), and
20 pF on vtune with a 1k divider and 2k gate resistors (0.21% between 3.5 ns and 140 ns). Each left
0.1% to 0.2% that relaxed over about 100 ns, because the gate and line capacitances are large
against what any resistor can charge quickly. The
bias now has:

- 20 pF of MIM on vtune (four plates of 58 um), which holds the jump of vtune to about 10 mV,
- a 0.9k vbv divider with a 40 pF NMOS capacitor, whose gate leakage goes to vss and not to vtune,
- 4k gate resistors, which let a gate settle in about 6 ns for 4% more tank loss,
- in the benches that start from a kick (``benches/drive.spice``), a current pulse of the pumped
  charge into vtune and into each gate as the tank starts, as the bias lines already had.

``make settle CORNER=tt`` runs code 13 from the quad bench's start to 100 ns and reads -0.0055%
between the twenty periods from 3.5 ns and the twenty from 90 ns (extracted core, on 3586177).
With the tails 10% higher and the pulses raised with the swing it reads -0.0099% (on 682d5a3,
whose circuits differ from the final ones only in the inductor). The same deck with the code set
to 0 and 31 read +0.044% and -0.037% (on 3586177). The pulses are sized at tt and mid-range. At
the other corners the pumped charge moves with the swing, and the tune bench runs its ends, where the charge falls off,
without them. On the first cut a 120 ns run held at 0.15 V was within 0.003% of the bench's 10 ns
reading at tt (schematic).

Current into vtune over its limit
---------------------------------

vtune draws the varactors' gate tunnelling current, which enters the gates from vbv and leaves
their channels through vtune. At 125 C and ff it reads 175 nA at vtune = 0.15 V (tune bench at
ff_hot, at the operating point, extracted core), against 10 nA. With the oscillation running the
gate's peaks raise it further, to 176 nA on the first 100 um varactors in a 120 ns run at ff_hot,
against 119 nA at their operating point (schematic, run while designing). In CI's run on 88cda22
it reads 175 nA at ff_hot, 13.8 nA at tt and 1.1 to 2.9 nA at the slow corners. The row stands in
``signoff/pending`` with the tune bench's figure.

Three attempts, each with the figure at ff, 125 C and 0.15 V, four varactors:

- the first cut, 100 um varactors with the gates at 0.78 vdd: 118 nA (tune bench at ff_hot,
  operating point, extracted core of 1b8c829), and 1.86% up at ss_cold, short of its own row;
- the same varactors with the gates at 0.66 vdd, which lowers the gate to channel voltage by
  0.16 V: 45 nA (block run, operating point, schematic), but the curve's centre then falls below
  vdd/2 at every corner and the up side loses a third of its range;
- a PMOS varactor with its well on vtune and its gate at 0.15 V, since holes tunnel less: 36 nA at
  the other end, vtune = vdd - 0.15 V (block run, operating point, schematic), with the same
  coupling and a Kvco of the other sign.

Any MOS varactor of sg13_lv oxide with the area that 2% needs draws tens of nA at 125 C, and its
DC path runs through whichever terminal vtune drives. The cure is a buffer between the pin and the
varactors, and a unity-gain buffer whose input and output reach from 0.15 V to vdd - 0.15 V at
1.08 V has no room for a complementary input pair at ss_cold. We leave the row open.

Tuning points run alone
-----------------------

The tune bench first stepped vtune inside one settled run. At tt, on the first cut and the
schematic at code 23, a step from vdd/2 to 0.15 V at 5 ns in one 255 ns run took 469 CPU-seconds
and was still 0.12% above the point's own frequency 250 ns after the step, falling by 0.002% per
10 ns, because the gates relaxed through the 20k gate resistors and the soft vbv line. Six points
in separate runs, each from its own operating point, took about 99 CPU-seconds. Each point now
runs alone from its operating point, which also holds the varactor bias at its settled value.

Varactor capacitors coupled across the centre line
--------------------------------------------------

The first drawing of the tuning rows put the n coupling capacitors of I and Q 7 um apart across the
centre line, with nothing between them. The extraction gave 0.62 fF from vgin to vgqn and 0.28 fF
from in to qn, where the p sides had no neighbour, and the core bench read -0.103 degree at tt,
against -0.013 degree before the varactors. A vss shield on Metal5 and TopMetal1 now runs between
the two n capacitors, and a twin runs outside each p capacitor at the same spacing. Both couplings
went to zero in the extraction, and the core bench read -0.0136 degree at tt. The shields add more
to the n nodes, so the balance plate under each p strap was raised, and it now sits at 4.6 um with
the final capacitors.

Planted layout fault caught at one corner
-----------------------------------------

The planted slip, Q straps 8 um wide in place of 6 um, moves the core bench by about +0.99 degree,
as it did before the varactors. On the drawn core with the final varactors it read 0.976 degree at
tt, 1.122 at ff_hot and 0.938 at ss_cold (core bench on a copy with the patch, made while
designing), so it fails the row at ff_hot alone. Before the varactors it read 1.03 to 1.08 degrees
at all three corners. We kept the slip as it is.

Model bowed with the varactors
------------------------------

The model fits its fixed capacitance and one scale on the bank to the runs at codes 0 and 31. With
the varactors in, it read -0.22% at code 13 at tt and -0.40% at code 12 at ss_cold against the
agreement bench's transistor runs (CI's run on 3a279eb, extracted core). At tt that named codes 12
and 13 as reachable, and the search bench stopped before the co-simulation. The varactors sit
below the centre of their C-V curve at vdd/2, so a larger swing reaches further into inversion and
holds more capacitance. The swing follows the tank's parallel resistance, which changes from code
to code, and the two end runs cannot see that.

The model now carries a capacitance equal to a slope times each code's swing relative to code 0's,
with the swing worked from the tank's loss as in the phase-noise estimate. A third run at code 16
sets the slope, while the end codes still set the fixed capacitance and the bank's scale. Worked
on the block runs and agreement runs of that same CI run, the model came within 0.05% of the
transistors at every code and corner (0.011% at code 13 at tt), and the slope came out positive
at all five corners, between 105 and 298 fF. The model bench at tt then named code 13 alone.

Buffer swing at ss_bcs_hot below its row
----------------------------------------

In the same CI run the buffer swing at ss_bcs_hot read 384 mV against the row's 400 mV, and 503 mV
at tt, against 464 mV and 562 mV before the varactors. The varactors add about 300 fF a node, so
the inductance that places code 13 fell by about 3% and with it the tank's parallel resistance,
and the varactors and their gate resistors add about 3% more loss. The buffers follow the tank's
swing at the slow corners. The bias block's 1:20 mirror for the core, coupling and buffer lines
is now 1:22, which raises those tails by 10% together, so the coupling ratio holds. The quad bench
then read 418 mV at ss_bcs_hot and 445 mV at ss_hot (extracted core, run while designing on the
commit that raises the lines), and the peak device voltage at ff, 1.32 V and -40 C stayed at
1.34 V. The larger swing lowered code 13 by 0.22%, and the inductor moved to 0.9555 nH, which
reads code 13 at +0.110% and code 14 at -0.516% at tt (quad bench on 88cda22, extracted core).

Start-up with the varactors
---------------------------

The varactors, their gate resistors and the smaller inductor cost start-up margin at ss_hot and
code 31. ``make envelope CORNER=ss_hot`` kicks the I tank with 0.1 fC after enable and fits the
growth of its half-cycle peaks between 1 mV and 50 mV. Before the varactors it read 1.017 ns (on the
circuits of 963d498, extracted core), with the first varactors 1.067 ns (on 3586177), and with the tails
raised by 10% 0.925 ns (on 682d5a3), within the plan's 1.18 ns. ``make startup-seeds`` at ss_hot
(noise seeds 1, 2, 5 and 9, twelve enables at code 31, on 2423416, whose circuits are those of
88cda22) read 10.2 ns at worst and 9.2 ns on average, against 12.6 ns and 10.5 ns before the
varactors.


Search failed under a folder named with capitals
------------------------------------------------

ngspice lowercases every netlist line, the path in the d_cosim ``sim_args`` included. In a clone
under a folder whose name had a capital, Icarus could not open ``bank_search_cosim.vvp``, the
co-simulator came up with no inputs or outputs and only a warning, and ngspice ran the whole IP with
no logic for 67 CPU-minutes before the measures failed (a review run of ``.ci/run`` on 963d498).
The search bench now copies the ``.vvp`` into its run folder and names it there without a path,
and runs the logic alone for 120 ns before the model's block runs. It stops at once on vvp's open
error, on the warning about port counts, or when the first trial code never appears
(``tests/test_search_bench.py``). ``make search`` ran in a clone under a folder with capitals on
2738a5d and picked code 13, and CI's run on 88cda22 ran in such a clone too.

In a clone under a folder with a space, the synthesis test failed, because the RTL path reached
Yosys unquoted, and ``read_slang`` keeps quotes as part of a file name. The test now copies the RTL
into its scratch folder and reads it by bare name. The test command passed in such a clone on
c7017af. The benches were not run from a folder with a space, and their ``.include $ROOT`` lines
are unquoted.

The datasheet's plots printed the absolute run folder of the machine that drew them. ``plots.py``
now takes the configuration and commit of the run and prints those instead.

Bank range at the crossed passives
----------------------------------

The varactors narrowed the bank's margin at the crossed corners. The range bench alone at the
seven crossings of ``make crossed`` (on 291c07d, extracted core) read code 0 at 4.119 GHz at ff,
wcs, 1.32 V and 125 C, against 4.16 GHz, and code 31 at 3.777 GHz at ss, bcs, 1.08 V and -40 C,
against 3.76 GHz. Before the varactors the same ends read 4.212 GHz and 3.736 GHz (on the circuits
of 934a9d7). The passives' corner moves the band by more than the margin that remains, because
code 0 at ff, 1.32 V and 125 C reads 4.285 GHz with bcs passives (CI's run on 88cda22). The
specification's corners pair ff with bcs and ss with wcs passives, so no limit binds at these two
crossings and the bank was not widened. 3960 MHz stays inside the bank at both. The README states
the two failures. The quad and start-up benches have not been run at the crossings since 5412c4f.

Start-up with en raised at power-up
-----------------------------------

Every start-up bench enables the IP from its operating point, with the bias settled. When ``en``
rises with the supply, ``nb_core`` is still low, because it comes up only as the PMOS mirror's gate
line (``xpmirror``, ``xpdiv`` and ``xpdiode``) charges from the 50 uA copy (``xcopy``). Runs of the
whole IP with the supply ramped in 2 ns at ss_hot and in 20 ns at ss_cold, ``en`` driven from the
same rail, missed the specification's 20 ns to 90% amplitude at code 0. With ``en`` raised 10 ns
after the ramp the start met it. Those runs were made with decks that the project does not hold,
and they were not repeated on 291c07d. The bias has no enable, so the datasheet now requires
100 ns from a steady ``vdd`` and ``iref`` to ``en``. No bench checks that condition.

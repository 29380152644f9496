Versions built from the studied histories
=========================================

These figures belong to the builds of version 0.6.0 and later, each built at the histories the history studies gave (``doc/history.rst``). The figures of the sample, the budgets, the first release and the releases up to version 0.5.2 are in ``doc/figures.rst``.

Version 0.6.0: every check from its most restrictive history
------------------------------------------------------------

Version 0.6.0 builds every check at the history that the history study (``doc/history.rst``) found most restrictive for its class, as ``lib/history.toml`` gives it, from the operating point with the stored state held on the closed loops or a stated time after a prelude. The six cells were built with ``umpire-sheets char --corner TT --cells lib/cells.txt --jobs 8`` on the committed grid, in three passes over one run cache as the rule and the anchoring of kept values were settled (rows R66, R71), and the sample twin with ``umpire-sheets char --sample --jobs 8`` from the same cache:

.. list-table::
   :header-rows: 1

   * - Liberty
     - Run id
     - Runs, simulated and from the cache
   * - DFFASRHQNx1 (partial)
     - ``3eaf661567c5``
     - 3,596
   * - DFFHQNx2
     - ``a70a84aca028``
     - 1,693
   * - SDFHx1
     - ``8716e1afc287``
     - 8,843
   * - DHLx1
     - ``6e43c8784c0e``
     - 1,298
   * - DLLx1
     - ``8692e21b536c``
     - 1,286
   * - ICGx2
     - ``2bd86e0626af``
     - 2,529
   * - DFFASRHQNx1 sample twin
     - ``966cc2ed9aab``
     - 2,379

A start from the operating point simulates no prelude. At the shortest history, 50 ps, the prelude and its settling take 51 to 56 ps of every run where an asynchronous pin or a latch sets the state, 112 ps for DFFASRHQNx1's recovery and removal and DFFHQNx2's checks, 169 ps for DFFHQNx2's clock pulses and 225 ps for SDFHx1's checks, the time from zero to the first check edge less the 10 ps lead. A check built at a settled history of 300 or 1,000 ps spends that much again.

Against version 0.5.2 (``umpire-sheets moves`` over the seven files, every table of each compared on its own index), no delay, slew or capacitance moves, and the constraint classes move as below (the sign being version 0.6.0 less 0.5.2):

.. list-table::
   :header-rows: 1

   * - Cell
     - Class
     - Median move
     - Largest up, table and point
     - Largest down
   * - DFFASRHQNx1
     - removal
     - +0.86 ps
     - +2.43 ps, RESETN removal at (320, 80) ps
     - none
   * - DFFASRHQNx1
     - hold
     - -0.00 ps
     - +0.40 ps, D hold fall at (320, 10) ps
     - -0.23 ps
   * - DFFASRHQNx1
     - setup, recovery, pulse width
     - 0.00 ps
     - +0.03 ps
     - -0.20 ps (RESETN low pulse with CLK low at 20 ps)
   * - DFFHQNx2
     - setup
     - -0.03 ps
     - +2.00 ps, D setup fall at (5, 5) ps
     - -0.43 ps
   * - DFFHQNx2
     - hold
     - +0.04 ps
     - +0.88 ps, D hold fall at (320, 10) ps
     - -0.33 ps
   * - SDFHx1
     - setup
     - 0.00 ps
     - +5.53 ps, D setup fall under (!SE * SI) at (160, 40) ps
     - -3.23 ps, SE setup fall under (!D * SI) at (320, 80) ps (row R72)
   * - SDFHx1
     - hold
     - +0.01 ps
     - +1.65 ps, D hold fall at (160, 40) ps
     - -0.51 ps
   * - DHLx1
     - hold
     - +0.95 ps
     - +1.86 ps, D hold rise at (160, 40) ps
     - none
   * - DLLx1
     - hold
     - +0.96 ps
     - +3.24 ps, D hold rise at (160, 160) ps
     - none
   * - ICGx2
     - hold
     - +1.14 ps
     - +3.09 ps, ENA hold fall at (160, 320) ps
     - -0.01 ps
   * - ICGx2
     - setup, pulse width
     - 0.00 ps
     - +0.25 ps (CLK high pulse at 5 ps)
     - -0.38 ps (SE setup fall at (160, 320) ps)

DHLx1's and DLLx1's setups and pulse widths, and DFFHQNx2's and SDFHx1's pulse widths, do not move, because their classes are built from the operating point where version 0.5.2 had no prelude, or at the 50 ps that version 0.5.2 used. The entries of the issue that found the fault move towards the kit's: SDFHx1's D fall setup under (!SE * !SI) at (20, 20) ps from 4.84 to 8.19 ps (the kit 8.67 ps) and at (160, 5) ps from 33.03 to 37.91 ps, and its SE rise setup under (D * !SI) at (20, 20) ps from 22.19 to 26.34 ps (the kit 28.92 ps). DFFHQNx2's D fall setup is built at 300 ps, because its operating point lies 2.87 ps below its settled transient; at (20, 20) ps it is 1.49 ps (the kit 3.21 ps).

The release run of signoff on the six libraries of version 0.6.0 (``make release-signoff``, ``reports/signoff-release.md``) ended SIGNOFF OPEN: ``arcs`` 326 of 326, with SDFHx1's D fall setup at (160, 5) ps, which failed it in versions 0.5.1 and 0.5.2, now passing; ``liberty`` open only on the SS and FF corners; ``logic`` 6 of 6; and the eight faults caught in 521 s on 6 cores. Signoff's arcs check first failed DFFASRHQNx1's SETN removal at (SETN 10 ps, CLK 5 ps), 38.67 ps written against QN working at 27.07 ps (37.64 ps in version 0.5.2), because a removal is a kept value judged on the storage nodes too, so ``signoff/umpire.toml`` declares the removal's definition under ``[models] differs`` beside the hold's, and signoff still checks that the cell works at every removal.

``umpire-sheets kit`` on the report of that run (SHA-256 ``77bd178cd98d``) against the same on version 0.5.2 (``signoff run signoff/umpire.toml --only reference`` on the committed files of version 0.5.2, SHA-256 ``cf58034fb728``), over the six cells (delays and slews in per cent, constraints in ps, the sign being the library less the kit):

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Median magnitude, 0.5.2
     - Median signed, 0.5.2
     - Median magnitude, 0.6.0
     - Median signed, 0.6.0
   * - delay
     - 2,597
     - 4.15 %
     - +4.15 %
     - 4.15 %
     - +4.15 %
   * - slew
     - 2,597
     - 3.09 %
     - +3.05 %
     - 3.09 %
     - +3.05 %
   * - setup
     - 1,764
     - 3.25 ps
     - -0.06 ps
     - 2.89 ps
     - +0.09 ps
   * - hold
     - 1,764
     - 8.62 ps
     - +8.48 ps
     - 8.76 ps
     - +8.74 ps
   * - recovery
     - 196
     - 3.05 ps
     - -2.94 ps
     - 3.05 ps
     - -2.94 ps
   * - removal
     - 196
     - 12.80 ps
     - +12.80 ps
     - 13.96 ps
     - +13.96 ps
   * - pulse width
     - 455
     - 0.83 ps
     - -0.41 ps
     - 0.80 ps
     - -0.41 ps

The setups moved towards the kit's, and the holds and removals, already above it under the kept-value rule, moved further up by their shortest histories.

``.ci/run`` of commit ``fcab61b`` on a clean clone with an empty HOME, under ``taskset -c 0,1``, beside the release run of signoff on cores 2 to 7 for its first 13 min, was green in 29.1 min against the 30 min target and the 60 min bound (37.9 min for version 0.5.2 on an idle machine, 49.6 and 50.0 min for 0.5.1 beside other builds): install and tests 6.1 min (1,234 passed, 2 listed misses), the sample 10.0 min (2,379 runs, 592 s of build), the gates 4.0 min (106 of 106 unseen points, 4 of 4 sweep entries, 10 of 10 timed paths) and signoff 9.0 min (``arcs`` 318 of 318, the eight faults caught in 476 s). The sample's runs cost 0.32 (recovery) to 0.63 CPU-s (removal) on the median, a delay run 0.40 and a capacitance run 0.35 CPU-s, against 0.51 to 0.69, 0.86 to 0.90 and 0.96 CPU-s in the runs of version 0.5.1 beside a 4-worker build; the sample's recovery, most of its pulses and part of its removals now start from the operating point.


Version 0.6.1: removal and the flip-flop holds judged on QN
-----------------------------------------------------------

Version 0.6.1 judges a removal and a flip-flop's static hold on QN alone, and keeps the latch nodes for the latch holds and the disabled clock gate (``doc/method.rst``, Criteria and Kept-value study). The six cells were built with ``umpire-sheets char --corner TT --cells lib/cells.txt`` on the committed grid, from an empty cache: DFFASRHQNx1, DFFHQNx2 and SDFHx1 with 5 workers, and DHLx1, DLLx1 and ICGx2 with 3 workers from a copy of the same tree whose cells file listed only those three, so their header names the same command. The sample twin was built with ``umpire-sheets char --sample --jobs 5`` from the first cache, every run of it cached. The pulse grid was not refined again, as for version 0.6.0.

.. list-table::
   :header-rows: 1

   * - Liberty
     - Run id
     - Runs
     - Build time
   * - DFFASRHQNx1 (partial)
     - ``1491af48f4f6``
     - 3,798
     - 809 s
   * - DFFHQNx2
     - ``3d1d09b5e824``
     - 1,850
     - 369 s
   * - SDFHx1
     - ``390f1dd7b922``
     - 9,840
     - 3,449 s
   * - DHLx1
     - ``49207ac213cd``
     - 1,298
     - 269 s
   * - DLLx1
     - ``ea2b28b2440a``
     - 1,286
     - 284 s
   * - ICGx2
     - ``af8ba75bd282``
     - 2,529
     - 1,356 s
   * - DFFASRHQNx1 sample twin
     - ``981fa8dfb249``
     - 2,441
     - from the cache

The build times carry the load of the runs beside them (the kept-value study, the other build and the test suite). Against version 0.6.0 (``umpire-sheets moves`` over the seven files), only the removals and the flip-flop holds move, and every move is downward. DHLx1, DLLx1 and ICGx2 differ from version 0.6.0 in their header alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Class
     - Entries
     - Median move
     - Largest move, table and point
   * - DFFASRHQNx1
     - removal
     - 196
     - -12.35 ps
     - -62.45 ps, RESETN removal at (320, 20) ps
   * - DFFASRHQNx1
     - hold
     - 196
     - -11.44 ps
     - -39.90 ps, D hold rise at (320, 320) ps
   * - DFFHQNx2
     - hold
     - 98
     - -8.98 ps
     - -32.36 ps, D hold rise at (320, 5) ps
   * - SDFHx1
     - hold
     - 882
     - -9.86 ps
     - -51.24 ps, D hold rise at (320, 320) ps

The sample's removals take 522 runs on QN alone, against 460 with their parked runs in version 0.6.0, because a margin on QN saturates near the output's flip and regula falsi narrows them in 2.29 runs an entry against 1.80 by bisection.

The release run of signoff on the six libraries (``make release-signoff``, ``reports/signoff-release.md``) ended SIGNOFF OPEN: ``arcs`` 326 of 326, ``liberty`` open only on the SS and FF corners, ``logic`` 6 of 6 and the eight faults caught in 994 s. ``signoff/umpire.toml`` now declares only the hold's definition under ``[models] differs``. Run without any ``differs`` (``signoff run`` with ``--only arcs`` on a copy of the configuration), ``arcs`` passed 318 of 326, and the eight it failed were all latch and clock-gate holds that signoff judged longer than the cell needs (DHLx1's D hold fall at (D 10 ps, CLK 40 ps) 9.44 ps against 5.746 ps, ICGx2's ENA hold with SE low at (ENA 10 ps, CLK 20 ps) -17.45 ps against -22.69 ps). No removal and no flip-flop hold failed, so the removal's entry was taken out of ``differs``.

The storage-node fault is now caught by the sweep's ICGx2 entry. Its build, ``make fault-build-gate``, simulated the 490 runs of ICGx2's ENA hold group in 746 s on the one core that signoff gives each fault, and wrote the disabled hold at (20, 20) ps as -36.722 ps, which the sweep measured past 0.75 ps (every offset up to -22.750 ps failing, against -20.250 ps for the committed -20.184 ps).

``umpire-sheets kit`` on the report of that run (SHA-256 ``68620b148de3``), against version 0.6.0 (report ``77bd178cd98d``), over the six cells (delays and slews in per cent, constraints in ps, the sign being the library less the kit):

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Median magnitude, 0.6.0
     - Median signed, 0.6.0
     - Median magnitude, 0.6.1
     - Median signed, 0.6.1
   * - delay
     - 2,597
     - 4.15 %
     - +4.15 %
     - 4.15 %
     - +4.15 %
   * - slew
     - 2,597
     - 3.09 %
     - +3.05 %
     - 3.09 %
     - +3.05 %
   * - setup
     - 1,764
     - 2.89 ps
     - +0.09 ps
     - 2.89 ps
     - +0.09 ps
   * - hold
     - 1,764
     - 8.76 ps
     - +8.74 ps
     - 3.21 ps
     - +0.63 ps
   * - recovery
     - 196
     - 3.05 ps
     - -2.94 ps
     - 3.05 ps
     - -2.94 ps
   * - removal
     - 196
     - 13.96 ps
     - +13.96 ps
     - 2.02 ps
     - +0.74 ps
   * - pulse width
     - 455
     - 0.80 ps
     - -0.41 ps
     - 0.80 ps
     - -0.41 ps

The holds still count 54 entries 20 ps or more above the kit's, all in the latch tables judged on their latch nodes (DHLx1 25, DLLx1 29; row H3).

``.ci/run`` of commit ``9604207`` on a clean clone with an empty HOME, under ``taskset -c 0,1``, was green in 50.1 min against the 30 min target and the 60 min bound: install and tests 11.8 min (1,261 passed, 2 listed misses), the sample 17.1 min (2,441 runs, 1,011 s of build), the gates 4.9 min (106 of 106 unseen points, 5 of 5 sweep entries, 10 of 10 timed paths) and signoff 16.3 min (``arcs`` 318 of 318, the eight faults caught in 880 s). The storage fault's build simulated ICGx2's ENA hold group, 490 runs, in 604 s on the one core that signoff gives it, and its sweep 66 batch runs. The sample's unchanged delay decks cost 0.67 CPU-s a run in that run against 0.40 in the run of commit ``fcab61b``, and its capacitance runs 0.59 against 0.35, so the machine ran about 1.7 times slower than for version 0.6.0's figures, and the stage times carry that. The removal runs cost 1.00 CPU-s on the median.

Version 0.6.2: clock histories
------------------------------

Version 0.6.2 builds the 22 check classes that ``lib/clock.toml`` lists at a clock history, where the cell rests with its clock at the other level and the stored value held, and the check begins 50, 300 or 1,000 ps after the clock returns (``doc/history.rst``, Clock histories); every other class keeps the history of version 0.6.1. The six cells were built with ``umpire-sheets char --corner TT --cells lib/cells.txt`` on the committed grid, from a cache that held only the clock history study's runs: SDFHx1 with 5 workers, and the other five with 3 workers, each from a copy of the same tree whose cells file listed only the cells it built, so every header names the same command. The first pass failed three tables, SDFHx1's D fall setups under ``(!SE * !SI)`` and ``(!SE * SI)`` and ICGx2's enabled SE setup, on a run that lost its step inside its window; SDFHx1 and ICGx2 were built again with 4 workers each once such a run is made again with half the ``tmax`` (row R17), every other run taken from the cache. The sample twin was built with ``umpire-sheets char --sample --jobs 2``, every run of it cached. The pulse grid was not refined again.

.. list-table::
   :header-rows: 1

   * - Liberty
     - Run id
     - Runs
     - Build time
   * - DFFASRHQNx1 (partial)
     - ``a8d48cba65c0``
     - 3,752
     - 1,353 s
   * - DFFHQNx2
     - ``d95257e98627``
     - 1,849
     - 538 s
   * - SDFHx1
     - ``b7f4f75810ae``
     - 9,720
     - 2,560 s for the first pass, 234 s for the second (177 runs)
   * - DHLx1
     - ``853b30fba0e6``
     - 1,298
     - 215 s
   * - DLLx1
     - ``583ece7d37d3``
     - 1,291
     - 225 s
   * - ICGx2
     - ``c514e21cbeb6``
     - 2,523
     - 200 s for the second pass (113 runs)
   * - DFFASRHQNx1 sample twin
     - ``99bd2835e349``
     - 2,438
     - from the cache

The build times carry the load of the builds beside them. Against version 0.6.1 (``umpire-sheets moves`` over the seven files), only setups, holds and DFFASRHQNx1's CLK low pulse move; a median over a class counts its tables that do not move:

.. list-table::
   :header-rows: 1

   * - Cell
     - Class
     - Entries
     - Median move
     - Largest up, largest down, and where the largest lies
   * - DFFASRHQNx1
     - setup
     - 196
     - +1.02 ps
     - +5.71 ps, none; D setup fall at (320, 160) ps
   * - DFFASRHQNx1
     - hold
     - 196
     - +0.73 ps
     - +2.23 ps, -0.66 ps; D hold rise at (80, 320) ps
   * - DFFASRHQNx1 (and its sample)
     - pulse width
     - 156
     - 0.00 ps
     - +1.29 ps, -0.60 ps; CLK low pulse at 5 ps
   * - DFFHQNx2
     - setup
     - 98
     - 0.00 ps
     - +1.72 ps, -0.14 ps; D setup fall at (320, 160) ps
   * - DFFHQNx2
     - hold
     - 98
     - 0.00 ps
     - +0.48 ps, -0.25 ps; D hold rise at (10, 20) ps
   * - SDFHx1
     - setup
     - 882
     - 0.00 ps
     - +2.52 ps, -0.90 ps; D setup fall at (10, 20) ps
   * - SDFHx1
     - hold
     - 882
     - +0.09 ps
     - +2.38 ps, -0.42 ps; SI hold rise under ``(D * SE)`` at (5, 5) ps
   * - DHLx1
     - setup
     - 98
     - 0.00 ps
     - +0.47 ps, -0.37 ps; D setup rise at (10, 20) ps
   * - DLLx1
     - setup
     - 98
     - +0.14 ps
     - +4.18 ps, none; D setup fall at (320, 10) ps
   * - ICGx2
     - setup
     - 392
     - 0.00 ps
     - +1.56 ps, -0.14 ps; ENA setup rise at (10, 320) ps

An entry moves down where its class's mean rises but the entry itself lies lower at the clock history than at its own (doc/history.rst, Clock histories). The clocked gate (``umpire-sheets clocked``) on the rebuilt libraries measures every entry within 2 ps: DFFASRHQNx1's D fall setup at (20, 20) ps 2.704 ps after a capture pulse against 3.872 ps written (run ``019ad92c4cab``) and at (320, 320) ps -12.707 against -11.506 ps (``a3e8c1b8460e``), SDFHx1's under ``(!SE * SI)`` 15.768 against 15.113 ps (``ca1d3da91d3c``), and DLLx1's 8.149 against 8.520 ps (``cab0b87df529``). On version 0.6.1 it measured them 2.34 to 4.41 ps past the Liberty.

The release run of signoff on the six libraries (``make release-signoff``, ``reports/signoff-release.md``) ended SIGNOFF OPEN: ``arcs`` 326 of 326, ``liberty`` open only on the SS and FF corners, ``logic`` 6 of 6 and the eight faults caught in 659 s. ``signoff/umpire.toml`` declares only the hold classes under ``differs``, as in version 0.6.1; the raised setups pass signoff's check 30 % short of them as they stand.

``umpire-sheets kit`` on the report of that run (SHA-256 ``2b7e79b3d2e2``), against version 0.6.1 (report ``68620b148de3``), over the six cells (delays and slews in per cent, constraints in ps, the sign being the library less the kit):

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Median magnitude, 0.6.1
     - Median signed, 0.6.1
     - Median magnitude, 0.6.2
     - Median signed, 0.6.2
   * - delay
     - 2,597
     - 4.15 %
     - +4.15 %
     - 4.15 %
     - +4.15 %
   * - slew
     - 2,597
     - 3.09 %
     - +3.05 %
     - 3.09 %
     - +3.05 %
   * - setup
     - 1,764
     - 2.89 ps
     - +0.09 ps
     - 2.70 ps
     - +0.56 ps
   * - hold
     - 1,764
     - 3.21 ps
     - +0.63 ps
     - 3.08 ps
     - +0.78 ps
   * - recovery
     - 196
     - 3.05 ps
     - -2.94 ps
     - 3.05 ps
     - -2.94 ps
   * - removal
     - 196
     - 2.02 ps
     - +0.74 ps
     - 2.02 ps
     - +0.74 ps
   * - pulse width
     - 455
     - 0.80 ps
     - -0.41 ps
     - 0.83 ps
     - -0.41 ps

Version 0.6.3: every side state a class of its own
--------------------------------------------------

Version 0.6.3 builds each side state of a check class at the history that both history studies found for that state alone (``doc/history.rst``): 107 classes where version 0.6.2 had 63, 33 of them at a clock history. The six cells were built with ``umpire-sheets char --corner TT --cells lib/cells.txt`` on the committed grid, from a cache that held the two studies' runs: SDFHx1 with 4 workers, DFFASRHQNx1 with 2, ICGx2 and DFFHQNx2 with 2, and DHLx1 and DLLx1 with 2 once DFFASRHQNx1 had ended, each from a copy of the same tree whose cells file listed only the cells it built, so every header names the same command. The sample twin was built with ``umpire-sheets char --sample --jobs 2``, every run of it cached. The pulse grid was not refined again.

.. csv-table::
   :header: "Liberty", "Run id", "Runs", "Build time"

   "DFFASRHQNx1 (partial)", "``dbbeedd345d5``", "3,751", "700 s"
   "DFFHQNx2", "``8743b2690eb7``", "1,818", "279 s"
   "SDFHx1", "``e880e08864ae``", "9,843", "1,186 s"
   "DHLx1", "``9c8589ba2fea``", "1,299", "118 s"
   "DLLx1", "``827c886a4d5e``", "1,288", "108 s"
   "ICGx2", "``bfda1825e09b``", "2,517", "640 s"
   "DFFASRHQNx1 sample twin", "``5a9ad37a0d93``", "2,437", "from the cache"

The build times carry the load of the builds beside them. Against version 0.6.2, compared table by table with the project's Liberty reader (``umpire-sheets moves`` gives the same largest moves by class), only these tables move; the unconditional tables of SDFHx1 and the pulse tables without a ``when`` move with the state that rules them:

.. csv-table::
   :header: "Cell", "Table", "Entries moved", "Largest up, largest down"

   "SDFHx1", "SE setup fall under ``(!D * SI)``", "49 of 49", "+3.61 ps at (320, 160) ps, none (the least move +0.68 ps)"
   "SDFHx1", "SE setup rise under ``(!D * SI)``", "49 of 49", "+1.33 ps, none"
   "SDFHx1", "D setup rise under ``(!SE * !SI)``", "49 of 49", "+0.28 ps, -0.22 ps"
   "SDFHx1", "SI setup fall under ``(!D * SE)``", "49 of 49", "+0.49 ps, -0.34 ps"
   "SDFHx1", "SE hold rise under ``(!D * SI)``", "49 of 49", "+1.66 ps at (5, 5) ps, -0.36 ps"
   "SDFHx1", "SE hold fall under ``(!D * SI)``", "49 of 49", "+0.36 ps, -0.50 ps"
   "SDFHx1", "SI hold fall under ``(!D * SE)``", "49 of 49", "+0.36 ps, -0.66 ps"
   "SDFHx1", "CLK high pulse under ``(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)``", "4 of 13", "+0.77 ps, none"
   "DFFASRHQNx1 (and its sample)", "CLK low pulse under ``(!D * RESETN * SETN)``", "4 of 13", "+0.60 ps, none"
   "DFFASRHQNx1 (and its sample)", "CLK high pulse under ``(!D * RESETN * SETN)``", "5 of 13", "none, -0.11 ps"
   "DFFHQNx2", "CLK high pulse under ``!D``", "5 of 13", "+0.58 ps, none"
   "DHLx1", "CLK high pulse under ``!D``", "4 of 13", "+0.62 ps, none"
   "DLLx1", "CLK low pulse under ``!D``", "4 of 13", "+0.29 ps, none"

ICGx2 moves nowhere. Every other table of the six cells is as in version 0.6.2. An entry moves down where its state is now built at a history whose studied mean is the most restrictive, while the entry itself lies lower there (SDFHx1's SI hold fall with D low is built at 50 ps after its own prelude, where version 0.6.2 built its class at a 50 ps clock history), or where a flat state is built from the operating point within the study's 0.1 ps (DFFASRHQNx1's CLK high pulse with D low).

The clocked gate (``umpire-sheets clocked``) on the rebuilt libraries measures every entry within 2 ps: SDFHx1's SE fall setup under ``(!D * SI)`` at (20, 20) ps 10.822 ps after a capture pulse against 10.802 ps written (run ``f6b66a07870d``), where version 0.6.2 wrote 8.211 ps, and the four earlier entries as in version 0.6.2 (+1.168, +1.201, -0.655 and +0.371 ps).

The release run of signoff on the six libraries (``make release-signoff``, ``reports/signoff-release.md``) ended SIGNOFF OPEN: ``arcs`` 326 of 326, ``liberty`` open only on the SS and FF corners, ``logic`` 6 of 6 and the eight faults caught in 289 s. The release's unseen points (``make release-unseen``) found 425 of 425 points within 2 ps of a direct search: 122 of DFFASRHQNx1, 53 of DFFHQNx2, 116 of SDFHx1, 32 each of DHLx1 and DLLx1, and 70 of ICGx2.

``umpire-sheets kit`` on the report of that run (SHA-256 ``7207e5e52ec1``), against version 0.6.2 (report ``2b7e79b3d2e2``), over the six cells (delays and slews in per cent, constraints in ps, the sign being the library less the kit):

.. csv-table::
   :header: "Class", "Entries", "Median magnitude, 0.6.2", "Median signed, 0.6.2", "Median magnitude, 0.6.3", "Median signed, 0.6.3"

   "delay", "2,597", "4.15 %", "+4.15 %", "4.15 %", "+4.15 %"
   "slew", "2,597", "3.09 %", "+3.05 %", "3.09 %", "+3.05 %"
   "setup", "1,764", "2.70 ps", "+0.56 ps", "2.67 ps", "+0.69 ps"
   "hold", "1,764", "3.08 ps", "+0.78 ps", "3.06 ps", "+0.74 ps"
   "recovery", "196", "3.05 ps", "-2.94 ps", "3.05 ps", "-2.94 ps"
   "removal", "196", "2.02 ps", "+0.74 ps", "2.02 ps", "+0.74 ps"
   "pulse width", "455", "0.83 ps", "-0.41 ps", "0.80 ps", "-0.41 ps"

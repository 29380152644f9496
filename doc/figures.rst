Figures
=======

These figures belong to the sample of run ``02625e9d76a5`` (DFFASRHQNx1_ASAP7_75t_R at TT, the asynchronous tables and every delay arc of the kit's ``when`` list, written by ``make sample``) and to the signoff and gate runs made on it. The run before the method repairs, ``8261ae50583f``, is quoted where a figure moved. Budgets are held by run counts; the times are what the runs took on this project's machine.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
     - Target
   * - runs per constraint entry, median
     - 5
     - 4
   * - runs per constraint entry, 95th percentile
     - 11
     - 12
   * - runs for the whole sample: 4 recovery and removal tables of 49 entries (918 runs), 8 pulse-width tables of 9 (557), 18 delay tables of 49 (882), 4 capacitances over 20 side states each (80)
     - 2,437 (1,914 at ``8261ae50583f``)
     - about 1,300
   * - sample wall time, 2 workers under ``taskset -c 6,7``, empty cache
     - 1,137 s (19.0 min), 0.93 s a run, the same bytes as the committed twin, which was built with 7 workers (16.7 min for 1,914 runs at ``8261ae50583f``)
     - 9 min
   * - whole ``.ci/run`` under ``taskset -c 0,1``
     - 41 min 4 s on a clean clone of commit ``1739e4a`` with an empty HOME: install and tests 7.0 min (the interrupt tests add two builds of 94 runs), sample 21.6 min, gates 3.1 min, signoff 9.3 min (its six faults 529 s); 17 min 13 s with 8 cores (38 min 14 s before the repairs of the gates and interrupts, 30 min 48 s at ``8261ae50583f``)
     - 30 min, bound 60
   * - peak memory of a worker
     - 98 MB
     -

The sample takes more runs than the first budget because the delay tables run every side state that the kit's ``when`` list allows (four for RESETN to QN, eight for the SETN clear arcs, four for the SETN preset arcs), because the pulse-width tables need about 7 runs an entry besides their reference, and because each pin capacitance is measured in 20 side states.

Kit median
----------

Signoff's ``reference`` check compares every delay and slew entry with the kit's table at the same index. Its median error over 1,862 entries is 3.47 % (bound 25 % for the plain netlist), and the median over the 500 constraint entries, which signoff reports but does not judge, is 6.57 %. By class, from ``models/reference.tt.csv`` of the same signoff run:

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Median error
     - Largest error
   * - delay
     - 931
     - 3.99 %
     - 12.5 % (SETN to QN fall with CLK, D and RESETN low, at 320 ps and 0.72 fF)
   * - slew
     - 931
     - 2.25 %
     - 5.9 %
   * - recovery
     - 196
     - 13.8 %
     - large where the kit's value is near zero
   * - removal
     - 196
     - 5.34 %
     - 254 %, same reason
   * - pulse width
     - 108
     - 0.70 % (7.67 % at ``8261ae50583f``)
     - 9.6 %, SETN low with CLK low at 20 ps

The pulse-width class moved because every written width now reaches the rail, as the kit's widths do (321 ps at 320 ps slew).

Pin capacitance
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - ``rise_capacitance``, range (fF)
     - ``fall_capacitance``, range (fF)
     - Signoff's own measurement (fF)
   * - CLK
     - 0.45754 (0.45745 to 0.45754)
     - 0.4576 (0.45753 to 0.4576)
     - 0.4568 to 0.4576
   * - D
     - 0.56337 (0.44004 to 0.56337)
     - 0.55766 (0.43987 to 0.55766)
     - 0.4486 to 0.4494
   * - RESETN
     - 0.75509 (0.60365 to 0.75509)
     - 0.75462 (0.60121 to 0.75462)
     - 0.6052 to 0.6536
   * - SETN
     - 1.0959 (0.83307 to 1.0959)
     - 1.0979 (0.83349 to 1.0979)
     - 0.8302 to 0.923

The largest values come from states that signoff's own run does not visit (D with CLK low, RESETN and SETN with the other asynchronous pin asserted). Every pin is within signoff's factor of 1.35. A second simulation with 1.00 fF added at D reads back 1.000 fF more on both edges (``tests/test_capacitance.py``).

Gates
-----

.. list-table::
   :header-rows: 1

   * - Gate
     - Result
   * - signoff ``arcs``
     - 72 of 72 items pass; the SETN preset arcs and the clear arcs with RESETN low are not simulated by signoff, which cannot reach a state with both asynchronous pins asserted, so ``tests/test_second_delay.py`` compares one entry of each with an ngspice batch run
   * - unseen points, 64 comparisons
     - all within 2 ps; largest 0.98 ps (SETN low pulse with CLK high at 55 ps)
   * - sweep, 4 entries, 18 batch runs each judged from ngspice's ``.meas``
     - all within 0.75 ps (recovery -24.302 ps against -24.000, removal 28.747 against 28.500, RESETN low pulse 30.929 against 30.750, CLK high pulse 44.540 against 44.250); read-back shifts 0.000 ps
   * - timed paths
     - CLK to QN fall +3.01 %, rise +2.60 %, RESETN to QN rise max +3.36 %, min +1.91 %
   * - faults
     - 6 of 6 caught; ``pushout_doubled`` writes the RESETN low pulse at 20 ps as 29.585 ps against the sweep's 30.750 ps

First release at TT
-------------------

The committed library in ``lib/TT/`` holds the six cells of the first release, built by ``umpire-sheets char`` on the committed grid with the kept-value rule on the storage nodes, the band rule for captures and ``abstol`` 1e-11. DFFASRHQNx1 is written as ``.partial.lib``, because its twelve non-sequential groups are not built. Grid refinement was not run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Run
     - Tables
     - Runs
     - Constraint entries
     - Runs per entry, median and 95th percentile
   * - DFFASRHQNx1 (partial)
     - ``1e2ef1eb0205``
     - 40
     - 3,792
     - 570
     - 4, 9
   * - DFFHQNx2
     - ``d83f452c1cc7``
     - 14
     - 1,777
     - 334
     - 4, 9
   * - SDFHx1
     - ``8e0ff712e561``
     - 64
     - 9,768
     - 1,924
     - 4, 9
   * - DHLx1
     - ``4cc1ce098b88``
     - 12
     - 1,403
     - 216
     - 4, 8
   * - DLLx1
     - ``f55442a4d5d2``
     - 12
     - 1,389
     - 216
     - 4, 8
   * - ICGx2
     - ``527f2a782e1e``
     - 25
     - 2,772
     - 462
     - 4, 10

The six cells take 21,901 runs in all. At ``abstol`` 1e-11 an SDFHx1 run costs about 1.5 CPU-s, and its first build took 1,751 s with 8 workers on a machine shared with a test run. The sample twin is run ``dbb963f90d68``, 2,441 runs.

Errors against the kit's tables at the same index, from ``umpire-sheets kit`` on the five cells of the earlier release, before this library (runs ``94c2d8fc6789``, ``994335a37a61``, ``dcaffcf6ccbc``, ``562246c3db2d`` and ``9b6c5332e388``) and in it, with SDFHx1 on its own (delays and slews in per cent, constraints in ps, the sign being this library less the kit).

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Before, median size and median error
     - Now, median size and median error
     - SDFHx1, median size and median error
   * - delay
     - 1,519
     - 3.89 %, +3.89 %
     - 3.89 %, +3.89 %
     - 4.95 %, +4.95 %
   * - slew
     - 1,519
     - 2.38 %, +2.35 %
     - 2.38 %, +2.35 %
     - 3.71 %, +3.71 %
   * - setup
     - 882
     - 2.18 ps, +0.01 ps
     - 3.59 ps, +2.52 ps
     - 2.84 ps, -2.13 ps
   * - hold
     - 882
     - 4.77 ps, -4.51 ps
     - 6.66 ps, +4.94 ps
     - 11.30 ps, +11.30 ps
   * - recovery
     - 196
     - 3.14 ps, -3.14 ps
     - 3.14 ps, -3.13 ps
     -
   * - removal
     - 196
     - 2.24 ps, +0.04 ps
     - 12.75 ps, +12.75 ps
     -
   * - pulse width
     - 133
     - 1.05 ps, -0.57 ps
     - 1.05 ps, -0.57 ps
     - 1.05 ps, +0.05 ps

The table above was made by the project's own comparison, which is gone. The same classes now come from signoff's: ``umpire-sheets kit`` on the report of ``signoff run signoff/umpire.toml --only reference`` (SHA-256 ``e0975080c154``), which judged the committed sample with the five other committed cells, gives the figures below (sample run ``dbb963f90d68`` for DFFASRHQNx1).

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Median size
     - Median error
   * - delay
     - 2,597
     - 4.15 %
     - +4.15 %
   * - slew
     - 2,597
     - 3.09 %
     - +3.05 %
   * - setup
     - 1,568
     - 3.24 ps
     - +0.17 ps
   * - hold
     - 1,568
     - 8.40 ps
     - +8.00 ps
   * - recovery
     - 196
     - 3.14 ps
     - -3.13 ps
   * - removal
     - 196
     - 12.75 ps
     - +12.75 ps
   * - pulse width
     - 350
     - 1.05 ps
     - -0.39 ps

The holds and removals moved from under the kit to over it, because a kept value now leaves every storage node within 10 % of the supply (rows 30 and R31 of ``doc/design_review.rst``). The setups moved up with the band rule (row 31).

The release gates below were run on the earlier release and not again on this library.

The release's unseen points (``make release-gates``: two off-grid pairs of every constraint table, six slews of every pulse table, and each unconditional table against the largest of its states) give 262 comparisons on the five libraries, all within 2 ps. The largest errors per cell are 0.91 ps (DFFASRHQNx1, D hold fall at (240, 200) ps), 0.82 ps (DFFHQNx2, D hold fall, same point), 0.45 ps (DHLx1, D setup fall), 0.37 ps (DLLx1, CLK low pulse with D low at 15 ps) and 1.62 ps (ICGx2, SE hold rise at (240, 200) ps).

The release run of signoff, ``signoff run signoff/umpire.toml -D dff=lib/TT/DFFASRHQNx1_ASAP7_75t_R.partial.lib``, judges the committed whole DFFASRHQNx1 with the four other committed cells and ends SIGNOFF OPEN: ``arcs`` 240 of 240 (setup, hold and pulse widths of every written cell among them), ``logic`` 5 of 5, ``reference`` with a kit median of 3.62 % for delays and slews (10.8 % for constraints, not judged), the six faults caught, and ``liberty`` open only on SDFHx1 and the SS and FF corners. Its summary is ``reports/signoff-release.md``, which names the run of every library.

CI at commit ``83fe163``, on a clean clone under ``taskset -c 0,1`` with an empty HOME, took 55 min 30 s against the 30 min target and the 60 min bound: install and tests 11.0 min (723 tests and 2 listed misses), sample 23.6 min, gates 6.2 min, signoff 14.7 min (its six faults 801 s). It ended SIGNOFF OPEN with ``arcs`` 232 of 232 on the fresh sample and the four other committed cells. Its timed paths on the sample with the committed DHLx1 and ICGx2:

.. list-table::
   :header-rows: 1

   * - Path
     - Edge
     - OpenSTA (ps)
     - ngspice (ps)
     - Error
   * - CLK to QN
     - fall, rise
     - 59.226, 57.576
     - 57.483, 56.109
     - +3.03 %, +2.61 %
   * - RESETN to QN, max and min
     - rise
     - 67.497, 52.976
     - 65.294, 51.976
     - +3.37 %, +1.92 %
   * - CLK through ICGx2 to GCLK, then CLK to QN
     - fall, rise
     - 83.403, 80.421
     - 83.093, 80.226
     - +0.37 %, +0.24 %
   * - DHLx1 CLK to Q
     - rise, fall
     - 47.837, 45.168
     - 47.921, 45.180
     - -0.17 %, -0.03 %
   * - DHLx1 D to Q
     - fall, rise
     - 35.405, 32.180
     - 35.201, 31.635
     - +0.58 %, +1.72 %


Cost after the operating-point, window, search and narrowing changes
--------------------------------------------------------------------

Two ``.ci/run`` of commit ``92f0295`` on clean clones with an empty HOME, under ``taskset -c 0,1`` and ``taskset -c 2,3``, ran side by side with a third CI run on cores 4 to 7, so each measures 2 cores of a loaded machine. Both ended SIGNOFF OPEN with ``arcs`` 317 of 318 and the eight faults caught.

.. list-table::
   :header-rows: 1

   * - Stage
     - First run, min
     - Second run, min
   * - install and tests (1,032 tests, 1 listed miss, pytest-xdist on 2 workers)
     - 7.1
     - 6.8
   * - sample (2,293 runs, run ``73a648e05b62``)
     - 17.9
     - 17.5
   * - gates
     - 7.7
     - 7.4
   * - signoff, with its eight faults (774 s and 825 s)
     - 15.2
     - 16.0
   * - all
     - 48.0
     - 47.7

The sample's figures from its summary (``umpire-sheets bench``, first run), against the first release's measured costs of the architecture (section Budgets):

.. list-table::
   :header-rows: 1

   * - Class
     - Runs
     - CPU-s a run, median and 95th percentile
     - Runs an entry, median and 95th percentile
   * - recovery
     - 344
     - 0.78, 1.33
     - 3, 7
   * - removal
     - 451
     - 0.78, 2.84
     - 3, 6
   * - pulse
     - 536
     - 0.52, 1.28
     - 5, 12.05
   * - delay
     - 882
     - 0.65, 1.83
     -
   * - capacitance
     - 80
     - 2.18, 2.58
     -

Before these changes the sample took 2,441 runs with 4 runs an entry on the median (run ``dbb963f90d68``), and the first release measured 0.45 CPU-s a constraint run and 1.6 CPU-s a delay run on average. A recovery table built alone on one core takes 175 runs at 0.36 CPU-s on the median, against 200 runs before, so the per-run figures above carry the load of the runs beside them. The 0.3 CPU-s target, the 9 min sample and the 30 min CI are not met and stand on ``signoff/pending``.


Cost after the capacitance gap
------------------------------

Version 0.5.1 measures pin capacitance with a 200 ps gap that doubles only while a pin current flows, and every summary carries the narrowing runs of each class (``doc/method.rst``, Capacitance and Search). Two ``.ci/run`` of commit ``6e9cbf1`` on clean clones with an empty HOME, under ``taskset -c 0,1`` and ``taskset -c 2,3``, ran side by side with a 4-worker build of SDFHx1's refinement searches on cores 4 to 7, so each measures 2 cores of a loaded machine, as the two runs of ``92f0295`` above did beside a third CI. Both were green and ended SIGNOFF OPEN with ``arcs`` 317 of 318 and the eight faults caught.

.. list-table::
   :header-rows: 1

   * - Stage
     - First run, min
     - Second run, min
     - Runs of ``92f0295``, min
   * - install and tests (1,144 tests, 1 listed miss, pytest-xdist on 2 workers)
     - 6.4
     - 6.4
     - 7.1, 6.8
   * - sample (2,293 runs, run ``5c01c94e3216``)
     - 17.4
     - 17.6
     - 17.9, 17.5
   * - gates
     - 8.9
     - 8.8
     - 7.7, 7.4
   * - signoff, with its eight faults (910 s and 922 s)
     - 17.0
     - 17.2
     - 15.2, 16.0
   * - all
     - 49.6
     - 50.0
     - 48.0, 47.7

The sample's figures from its summary (``umpire-sheets bench``, as ``.ci/run`` printed them in the first and second run):

.. list-table::
   :header-rows: 1

   * - Class
     - Runs
     - CPU-s a run, median and 95th percentile
     - Runs an entry, median and 95th percentile
     - Narrowing runs an entry, as run and by bisection
   * - recovery
     - 344
     - 0.51, 1.07; 0.53, 0.97
     - 3, 7
     - 0.44, 0.69
   * - removal
     - 451
     - 0.64, 2.43; 0.65, 2.50
     - 3, 6
     - 0.55, 0.87
   * - pulse
     - 536
     - 0.69, 1.70; 0.64, 1.59
     - 5, 12.05
     - 1.80, 2.31
   * - delay
     - 882
     - 0.86, 2.10; 0.90, 2.11
     -
     -
   * - capacitance
     - 80
     - 0.96, 1.11; 0.96, 1.16
     -
     -

A capacitance run costs 0.96 CPU-s against 2.18 before, which saves about 80 times 1.2 CPU-s, 1.6 CPU-min, a sample. The other classes moved up or down by as much as a quarter between the two pairs of runs, with the same runs and decks, because the load beside them differed; the stage times carry the same load, so the saving does not show in them. Narrowing by regula falsi costs fewer runs than bisection would in every class of the sample, so removal keeps it. The 0.3 CPU-s target, the 9 min sample and the 30 min CI are not met and stand on ``signoff/pending``.

The release run of signoff on the six libraries of version 0.5.1 (``make release-signoff``, ``reports/signoff-release.md``) ended SIGNOFF OPEN: ``arcs`` 325 of 326, open only on the pending SDFHx1 setup, ``liberty`` open only on the SS and FF corners, ``logic`` 6 of 6 and the eight faults caught in 826 s on 4 workers. ``umpire-sheets kit`` on its report (SHA-256 ``2b37636a6278``) gives, over the six cells (delays and slews in per cent, constraints in ps, the sign being this library less the kit):

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Median size
     - Median error
   * - delay
     - 2,597
     - 4.15 %
     - +4.15 %
   * - slew
     - 2,597
     - 3.09 %
     - +3.05 %
   * - setup
     - 1,764
     - 3.25 ps
     - -0.06 ps
   * - hold
     - 1,764
     - 8.62 ps
     - +8.48 ps
   * - recovery
     - 196
     - 3.05 ps
     - -2.94 ps
   * - removal
     - 196
     - 12.80 ps
     - +12.80 ps
   * - pulse width
     - 350
     - 1.05 ps
     - -0.39 ps


Release refinement: the pulse grid refined, the constraint grid not
-------------------------------------------------------------------

``umpire-sheets refine --corner TT --cells lib/cells.txt`` ran on the six libraries of version 0.5.1, with ICGx2 rebuilt on the window of review row R61. It made 2,799 direct searches, one at the centre of every grid cell of every constraint and pulse-width table (DFFASRHQNx1 432, DFFHQNx2 252, SDFHx1 1,440, DHLx1 162, DLLx1 162, ICGx2 351), each compared with the bilinear interpolation of the written table there. Its report gives the worst miss of each interval over every table of a template:

.. list-table::
   :header-rows: 1

   * - Template, axis
     - Interval, ps
     - Worst miss, ps
     - Where
   * - constraint, index_1
     - 5-10, 10-20, 20-40, 40-80, 80-160, 160-320
     - 1.19, 1.37, 1.19, 1.88, 1.49, 1.65
     - SDFHx1 SI and SE setups, ICGx2 SE disabled setup
   * - constraint, index_2
     - 5-10, 10-20, 20-40, 40-80, 80-160, 160-320
     - 1.10, 1.19, 0.96, 1.37, 1.88, 1.65
     - SDFHx1 SE hold and setup, ICGx2 ENA disabled hold (20-40), ICGx2 SE disabled setup
   * - pulse width, index_1
     - 20-40, 55-60, 60-80
     - 4.33, 1.05, 1.60
     - ICGx2 disabled CLK low pulse at 30 ps, DFFASRHQNx1 CLK high pulse at 57.5 ps and SETN pulse at 70 ps

The other six intervals of the pulse template miss by 0.92 ps or less. With the 1 ps limit the constraint template would gain 11 points (7 by 7 to 13 by 12) and the pulse template 3 (10 to 13), in one release run of the two allowed. Refined on each cell's own misses, DFFASRHQNx1 gains 7 constraint and 2 pulse points, DFFHQNx2 3 and 1, SDFHx1 11 and 1, DHLx1 none and 1, DLLx1 2 and 1, ICGx2 10 and 1.

The sample searches the committed grid, so with the constraint template refined its four recovery and removal tables would grow from 196 to 624 entries. With its runs scaled by its entries (795 recovery and removal runs now) and its measured 2,293 runs in 17.5 min on 2 cores, it would take about 4,200 runs and 32 min, and ``.ci/run`` about 65 min against its 60 min bound. The constraint template is therefore left as it was, and its refinement stands on ``signoff/pending`` (review row R63). The pulse template's refinement costs little and is applied: ``umpire-sheets refine --template mpw_constraint_template_7x7`` wrote 30, 57.5 and 70 ps into ``lib/grids.toml``, the six cells and the sample were rebuilt on it as version 0.5.2, and the sample's eight pulse tables grew from 80 to 104 entries. Without the 30 ps point, the release's unseen points found DFFHQNx2's CLK low pulse with D high at 30 ps 2.48 ps over the table (32.477 against 30.000 ps, where the table joins two floored entries), past the 2 ps limit. The same run found rows R61 and R62.

The six cells of version 0.5.2 were built with ``umpire-sheets char --corner TT --cells lib/cells.txt --jobs 8`` on this grid, from a cache that held the constraint runs of a build on the old pulse grid, and the sample twin from the same cache:

.. list-table::
   :header-rows: 1

   * - Library
     - Run
     - Runs
   * - DFFASRHQNx1, partial
     - ``6f002a56e159``
     - 3,589
   * - DFFHQNx2
     - ``3fbe450b5489``
     - 1,703
   * - SDFHx1
     - ``ea8570c98d55``
     - 8,877
   * - DHLx1
     - ``59bc19c1afd5``
     - 1,301
   * - DLLx1
     - ``5e2c3e29768b``
     - 1,287
   * - ICGx2
     - ``41b263652c3a``
     - 2,531
   * - sample twin
     - ``08e0bdad7e70``
     - 2,373

Against version 0.5.1 (``read_tables`` over every table of the seven files): every delay, slew, capacitance and constraint table is the same, but ICGx2's four disabled setup and hold tables and their unconditional worst (row R61, -0.58 to +0.45 ps); the pulse tables gained 30, 57.5 and 70 ps, and at their old points they move by at most 0.35 ps (DFFASRHQNx1's SETN low pulse), within the 0.5 ps bracket, because each entry's search starts from a prediction made from the entries finished before it. The sample's pulse tables take 616 runs against 536, at 4 runs an entry on the median against 5.

The release's unseen points (``make release-unseen JOBS=4`` on the seven committed files of version 0.5.2, 902 s) give 425 comparisons, all within 2 ps: DFFASRHQNx1 122, DFFHQNx2 53, SDFHx1 116, DHLx1 32, DLLx1 32 and ICGx2 70. The largest errors per cell (the table less the direct search) are 1.23 ps (DFFASRHQNx1, SETN low pulse with CLK high at 65 ps), 1.42 ps (DFFHQNx2, CLK low pulse with D low at 35 ps), 1.38 ps (SDFHx1, CLK high pulse at 35 ps), 1.34 ps (DHLx1, CLK high pulse with D low at 35 ps), 1.29 ps (DLLx1, CLK low pulse with D high at 35 ps) and -1.45 ps (ICGx2, SE's disabled setup rise at (240, 200) ps, the one of them on the optimistic side). The pulse entries at 35 ps lie in the new interval from 30 to 40 ps, where the floor begins.

The release run of signoff on these libraries (``make release-signoff``, ``reports/signoff-release.md``, report SHA-256 ``1a22979c90e7``) ended SIGNOFF OPEN: ``arcs`` 325 of 326, open only on the pending SDFHx1 setup; ``liberty`` open only on the SS and FF corners; ``logic`` 6 of 6; ``rebuilt`` 1 of 1; and the eight faults caught in 717 s. ``umpire-sheets kit`` on its report gives the same figures as for version 0.5.1 above for every class but the pulse widths, which now count 455 entries with a median size of 0.83 ps and a median error of -0.41 ps.


The builds of version 0.6.0 and later, from the studied histories, are in ``doc/versions.rst``.

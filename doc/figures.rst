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

Figures of the sample
=====================

These figures belong to the sample of run ``8261ae50583f`` (DFFASRHQNx1_ASAP7_75t_R at TT, the asynchronous tables, written by ``make sample``) and to the signoff and gate runs made on it. Budgets are held by run counts; the times are what the runs took on this project's machine.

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
   * - runs for the whole sample: 4 recovery and removal tables of 49 entries (918 runs), 8 pulse-width tables of 7 (502), 10 delay tables of 49 (490), 4 capacitances
     - 1,914 (1,910 simulated, 4 from the tmax study's cache)
     - about 1,300
   * - average CPU seconds per run
     - 0.87
     - 0.8
   * - sample wall time, 8 workers
     - 235 s
     -
   * - sample wall time, 2 workers under ``taskset -c 0,1``
     - 1,000 s (16.7 min), 1.05 s a run, the same run id and bytes as the 8-worker build
     - 9 min
   * - whole ``.ci/run`` under ``taskset -c 0,1``
     - 30 min 48 s on a clean clone with an empty HOME: install and tests 2.5 min, sample 16.8 min, gates 1.7 min, signoff 9.8 min (its faults 556 s)
     - 30 min, bound 60
   * - peak memory of a worker
     - 99 MB (largest resident size of any worker, 2-worker build)
     -

The sample takes more runs than the first budget because the delay tables run every side state (four each for RESETN to QN and SETN to QN, 392 runs), and because the pulse-width tables need about 8 runs an entry besides their reference: their first prediction is the ramp, far below the width, and each slew has its own reference run.

Kit median
----------

Signoff's ``reference`` check compares every delay and slew entry with the kit's table at the same index. Its median error over 392 entries is 3.80 % (bound 25 % for the plain netlist), and the median over the constraint entries, which signoff reports but does not judge, is 8.80 %. By class, from ``models/reference.tt.csv`` of the same signoff run:

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Median error
     - Largest error
   * - delay
     - 196
     - 4.37 %
     - 11.0 %
   * - slew
     - 196
     - 3.10 %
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
     - 84
     - 7.67 %
     - 72.9 %, at 320 ps where the kit's width equals its slew

The kit states its pulse widths at large slews as no shorter than the pin's own slew, while the pushout criterion here accepts a shorter pulse that turns short of the rail.

Gates
-----

.. list-table::
   :header-rows: 1

   * - Gate
     - Result
   * - signoff ``arcs``
     - 40 of 40 items pass
   * - unseen points, 40 comparisons
     - all within 2 ps; largest 1.66 ps (SETN low pulse at 240 ps)
   * - sweep, 4 entries
     - all within 0.75 ps; read-back shifts 0.000 ps
   * - timed paths
     - CLK to QN fall +2.77 %, rise +2.55 %, RESETN to QN rise +3.32 %
   * - faults
     - 4 of 4 caught

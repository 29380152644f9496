Figures of the sample
=====================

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

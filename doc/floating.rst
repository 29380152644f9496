Floating nets
=============

Every net of an extracted ASAP7 cell normally carries its wiring capacitance, either through the net's ``PM_`` subcircuit or through a ``cc_`` coupling capacitor. SDFHx1_ASAP7_75t_R has three nets that carry neither. ``noxref_15``, ``noxref_17`` and ``noxref_21`` are the NMOS stack nodes of its scan multiplexer and appear only on transistor lines, so their only capacitance is that of the BSIM-CMG devices on them. Some SDFHx1 capacitance runs end with "timestep too small" at one of these nets or next to them.

Netlist preparation (``src/umpire_sheets/kit/netlist.py``) can place a capacitor from each such net to VSS. A net is floating when it appears in the cell's own ``.subckt`` on no subcircuit instance and on no capacitor line, the ports and node 0 excepted. The capacitor is named after its net and is placed inside the cell's ``.subckt`` before its ``.ends``, at 0.05 fF for example as::

   cfloat_noxref_15 noxref_15 VSS 5e-17

The value is ``FLOATING_FF`` in the same file, in fF, and ``prepare`` and ``prepare_text`` take another one as the keyword ``floating_ff``. At 0 no line is added. The rule finds no floating net in DFFASRHQNx1, DFFHQNx2, DHLx1, DLLx1 or ICGx2, so their prepared netlists are the same byte for byte at any value (``tests/test_floating.py`` holds their SHA-256).

Study
-----

The first two tables were made by ``umpire-sheets floating --jobs 4 --abstol default`` (``src/umpire_sheets/floating.py``) on SDFHx1_ASAP7_75t_R at TT with ``tmax`` 1 ps and ngspice's own ``abstol`` of 1e-12 A. For each candidate the netlist is prepared in ``build/floating/netlists`` and two sets of jobs are run. The first is the four pin capacitance jobs, 32 side states a pin. The second is CLK to QN in its 8 measured side states, four a direction, at (20 ps, 1.44 fF) and (160 ps, 23.04 fF). The candidate 0 fF is the kit netlist as it stands.

A run converges when its transient reaches the stop time. When the first table was made, the characteriser ran a window that failed inside it once more at half the ``tmax``, and both attempts are counted there; the retry has since gone. A capacitance job ends at the first side state that fails at both steps, so the later states of that pin are not run and the failure counts are a lower bound. CPU time is the worker's process time of each simulated run, loading and transient together, averaged over the runs of each kind. Iterations are ngspice's transient iterations over its accepted time points.

.. list-table::
   :header-rows: 1

   * - Capacitance
     - Runs
     - Failed runs
     - Pins that failed at both steps
     - CPU time, capacitance run
     - CPU time, delay run
     - Iterations a time point
   * - none
     - 117
     - 4
     - SI
     - 13.3 s
     - 9.3 s
     - 13.2
   * - 0.0001 fF
     - 66
     - 7
     - D, SE, SI
     - 13.1 s
     - 12.6 s
     - 14.0
   * - 0.001 fF
     - 90
     - 4
     - SE, SI
     - 12.1 s
     - 10.3 s
     - 13.4
   * - 0.01 fF
     - 125
     - 4
     - CLK
     - 11.5 s
     - 9.4 s
     - 13.7
   * - 0.05 fF
     - 115
     - 2
     - SE
     - 12.3 s
     - 12.6 s
     - 14.1

Every failed run stops with "Timestep too small" between 0.3 ns and 1.4 ns, with the trouble named at ``xdut.n_m2_g`` (the SE gate of NM2, which ties ``noxref_15`` to VSS), ``xdut.noxref_15`` or ``xdut.noxref_21``. For example, at 0.05 fF the SE capacitance run ``2c8b47c86f04`` ends with "Timestep too small; time = 1.24393e-09, timestep = 6.25e-25: trouble with node xdut.noxref_21" at 0.5 ps. Every delay run converges at every candidate.

CLK to QN below is the slowest side state at each point, as the unconditional arc takes it, in ps. The last row is the largest change of any side state against the next larger candidate at which the same run converges.

.. list-table::
   :header-rows: 1

   * - Quantity
     - none
     - 0.0001 fF
     - 0.001 fF
     - 0.01 fF
     - 0.05 fF
   * - CLK to QN rise, 20 ps, 1.44 fF
     - 60.120
     - 60.120
     - 60.120
     - 60.121
     - 60.146
   * - CLK to QN rise, 160 ps, 23.04 fF
     - 180.687
     - 180.687
     - 180.688
     - 180.697
     - 180.722
   * - CLK to QN fall, 20 ps, 1.44 fF
     - 60.198
     - 60.198
     - 60.199
     - 60.202
     - 60.215
   * - CLK to QN fall, 160 ps, 23.04 fF
     - 171.716
     - 171.716
     - 171.716
     - 171.716
     - 171.714
   * - Largest change of a side state
     - 0.002
     - 0.004
     - 0.023
     - 0.055
     -

At the chosen abstol
--------------------

The same study at the decks' ``abstol`` of 1e-11 A (``doc/abstol.rst``), made by ``umpire-sheets floating --jobs 8``, converges in every run at every candidate, the kit netlist included, and the Newton effort falls to 2.2 iterations a time point. The floating nets were never short of capacitance, but the solver could not close 1e-12 A on stack nodes whose only conductance is the leakage of off devices.

.. list-table::
   :header-rows: 1

   * - Capacitance
     - Runs
     - Failed runs
     - CPU time, capacitance run
     - Iterations a time point
     - CLK to QN rise, 20 ps, 1.44 fF
     - CLK to QN rise, 160 ps, 23.04 fF
     - Largest change of a side state against the next value
   * - none
     - 144
     - 0
     - 1.90 s
     - 2.19
     - 60.120
     - 180.685
     - 0.0004
   * - 0.0001 fF
     - 144
     - 0
     - 2.15 s
     - 2.20
     - 60.120
     - 180.685
     - 0.004
   * - 0.001 fF
     - 144
     - 0
     - 2.55 s
     - 2.21
     - 60.120
     - 180.686
     - 0.025
   * - 0.01 fF
     - 144
     - 0
     - 2.50 s
     - 2.20
     - 60.125
     - 180.694
     - 0.055
   * - 0.05 fF
     - 144
     - 0
     - 2.31 s
     - 2.20
     - 60.146
     - 180.720
     -

Value
-----

The smallest value with which every run of the study converges is none, so ``FLOATING_FF`` is 0 and every prepared netlist, SDFHx1's included, is the kit's own. The preparation step stays, at that value. At ngspice's default ``abstol`` no candidate helped: the capacitor moved the failures from one pin to another and left the Newton effort at 13 to 14 iterations a time point. The per-run figures are in ``build/study/floating-runs-default.csv`` and ``floating-runs-1e-11.csv``.

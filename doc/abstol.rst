abstol study
============

Every deck runs with ``.options klu method=gear abstol=1e-11``, ten times ngspice's default current tolerance of 1e-12 A. At the default, SDFHx1's scan multiplexer stack nodes (``noxref_15``, ``noxref_17`` and ``noxref_21``), whose only conductance is the leakage of off devices, keep Newton at 13 to 14 iterations a time point against 2.2 on the other cells, a run costs 3 to 13 CPU-s, and some capacitance runs end with "timestep too small" at every ``tmax`` and at every capacitance tried on those nets (``doc/floating.rst``). At 1e-11 A every SDFHx1 run of that study converges at 2.2 iterations a time point.

A solver option that departs from ngspice's default is taken only where it moves no figure of any cell beyond a bound: a delay by no more than 0.01 ps, and a constraint by no more than the 0.5 ps search bracket. The constraint is compared by its regula falsi root inside a 0.05 ps bracket, so that the bracket does not hide the option's effect, and a pulse width by its tolerance.

The table was made by ``umpire-sheets abstol --jobs 8`` (``src/umpire_sheets/solver.py``) at TT. It runs every delay job of the six cells at (20 ps, the second load index) and (160 ps, the sixth), and every setup, hold, recovery, removal and pulse-width job at 20 ps slews, once at ngspice's default and once at 1e-11 A. Every run converged at both settings. Differences are 1e-11 A less default, in ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Delays
     - Largest delay difference
     - Constraints
     - Largest constraint difference
   * - DFFASRHQNx1
     - 36
     - 0.0016
     - 18
     - 0.0111
   * - DFFHQNx2
     - 4
     - 0.0064
     - 10
     - 0.0598
   * - SDFHx1
     - 16
     - 0.0040
     - 52
     - 0.0019
   * - DHLx1
     - 8
     - 0.0007
     - 6
     - 0.0001
   * - DLLx1
     - 8
     - 0.0009
     - 6
     - 0.0001
   * - ICGx2
     - 14
     - 0.0009
     - 15
     - 0.0018

The largest delay difference is DFFHQNx2's CLK to QN fall at (160 ps, 46.08 fF), 187.577 against 187.570 ps, and the largest constraint difference its D fall hold in the static state, 20.194 against 20.135 ps. All 193 figures lie within their bounds, so ``abstol`` is 1e-11 A for every cell and corner built, and it is written in the header comment of every Liberty file. The sweep renders the same deck templates and so runs at 1e-11 A too. The timed-paths run and the second delay computation of ``tests/test_second_delay.py`` write decks of their own and keep ngspice's default.

tmax study
==========

Every deck runs its transient with ``.options klu method=gear`` and a fixed largest time step (``tmax``). The value is chosen by comparing candidates with a reference step on the two kinds of figure that the sample writes: the CLK to QN delay and a recovery entry. The recovery entry is searched with a 0.05 ps bracket and compared by its regula falsi root, so that the bracket does not hide the step's effect.

The reference step is 0.099 ps. A step of exactly 0.1 ps ends some windows with "timestep too small" at their last point in ngspice 45, which the reference cannot afford.

The table was made by ``umpire-sheets tmax --jobs 5`` (``src/umpire_sheets/study.py``) on DFFASRHQNx1_ASAP7_75t_R at TT, with a constraint load of 1.44 fF for the recovery entry. Errors are against the 0.099 ps reference, in ps.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Reference
     - 0.25 ps
     - 0.5 ps
     - 1 ps
     - 2 ps
   * - CLK to QN fall, 20 ps, 1.44 fF
     - 66.888
     - +0.000
     - -0.000
     - +0.005
     - +0.012
   * - CLK to QN fall, 160 ps, 23.04 fF
     - 182.383
     - +0.003
     - +0.007
     - +0.018
     - +0.061
   * - CLK to QN rise, 20 ps, 1.44 fF
     - 64.180
     - -0.000
     - +0.004
     - +0.020
     - +0.097
   * - CLK to QN rise, 160 ps, 23.04 fF
     - 187.857
     - +0.001
     - +0.007
     - +0.027
     - +0.109
   * - RESETN recovery (D * SETN), 20 ps, 20 ps
     - -24.246
     - -0.001
     - -0.003
     - -0.008
     - -0.025

``tmax`` is 1 ps. Its largest error is 0.027 ps, under a tenth of the 0.5 ps search bracket and far under the 5 % or 2 ps that signoff allows a delay. The value is written in the header comment of every Liberty file.

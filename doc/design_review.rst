Design review
=============

This is the project's review table. Rows 1 to 11 are the findings of the design review of the architecture, each with what the project does about it and the test or run that covers it. Rows 12 to 14 were found while the first cell was built. Rows 15 to 18 are the cases of a second reading of the architecture, found without simulation. A row whose part is not built yet says so and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - DFFASRHQNx1 recovery is negative at small slews, so a bracket that starts at zero passes at both ends and the table cannot be built. Pulse searches could reach negative widths.
     - high
     - Searches start from a prediction with a 0.49 ps probe pair and step outward in both directions. Pulse widths stop at a 1 ps floor. PWL times that do not increase are refused before ngspice.
     - ``tests/test_search.py`` (roots at -13.5 ps and +40 ps, the floor), ``tests/test_stimulus.py`` (refused PWL), the sample's recovery tables built by ``make sample`` in CI (-16.6 ps at 5 ps slews)
   * - 2
     - The SS-labelled-TT and doubled-length faults change the model and netlist hashes, so their builds would re-simulate the whole cell, and a ``fails = "arcs"`` re-check would simulate every cell.
     - high
     - ``char --arcs`` rebuilds only the named tables (pin capacitances always come along), and every ``fails`` names the cell and arc.
     - the ``faults`` check of ``signoff run signoff/umpire.toml`` in CI, whose log gives each fault's build time
   * - 3
     - The sample's first budget undercounted runs by a factor of three to five.
     - high
     - Probe-pair search, one reference run per table row, the asynchronous tables only in the sample, budgets held by run counts.
     - ``.ci/run`` prints runs per constraint entry (median, 95th percentile) and runs per table; figures in ``doc/method.rst``
   * - 4
     - One clock-to-output criterion cannot judge latch closing-edge checks or clock-gate hold.
     - high
     - The flip-flop criterion is built and tested; the latch and clock-gate criteria come with those cells.
     - ``tests/test_criteria.py`` for the flip-flop class; latch and clock-gate classes not built (the ``umpire:liberty`` rows of DHLx1, DLLx1 and ICGx2 on ``signoff/pending``)
   * - 5
     - OpenSTA's ``write_sdf`` writes preset and clear IOPATHs as zero unless those arcs are enabled, and ``read_sdf`` warns on COND IOPATHs for them.
     - medium
     - The timed-paths gate sets ``sta::set_preset_clr_arcs_enabled 1``. Emit is not built.
     - the RESETN to QN row of ``umpire-sheets paths`` in CI; emit and the SDF check stand on ``signoff/pending``
   * - 6
     - Warm starts from the nearest finished neighbour depend on the worker count, so a 2-core build could differ from an 8-core one.
     - medium
     - A table is one job searched in a fixed order (index 2 outer, index 1 inner); the grid is committed in ``lib/grids.toml``.
     - ``tests/test_determinism.py`` (one and three workers, byte-identical), ``[[rebuilt]]`` in CI
   * - 7
     - A positive DELVTRAND lowers the threshold magnitude of both device types, so a +vtn step applied as +DELVTRAND has the wrong sign.
     - high
     - Sensitivities are not built; the rule (a step is DELVTRAND = -0.010) stands in the architecture.
     - not built (``project:command:sens``)
   * - 8
     - A vtp sign flip hides under the 1 ps floor of the linearity bound.
     - high
     - Sensitivities are not built; the sign and scale comparison comes with them.
     - not built (``project:check:sign-and-scale``, ``project:fault:vtp_sign``)
   * - 9
     - A reset pulse timed on the wrong edge shifts the width by at most the 6.25 ps ramp at 5 ps slew, the only index at which signoff tries it.
     - high
     - The planted fault keeps the search bracketing. The catch is the waveform-read sweep at 160 ps slew.
     - ``[[fault]] reset_pulse_wrong_edge`` (``make fault-sweep``), and ``umpire-sheets sweep`` on the clean sample in CI
   * - 10
     - Whole plus and minus step libraries cost far more runs than CI has.
     - medium
     - Sensitivities are not built.
     - not built (``project:command:sens``)
   * - 11
     - Trace files beside the committed Liberty would add about 1 MB per corner at every rebuild.
     - medium
     - Trace and summary files are written beside the Liberty in ``build/`` only; ``make twin`` copies the Liberty alone.
     - ``.gitignore`` (``build/``), ``tests/test_layout.py``
   * - 12
     - ngspice 45 can fail the very last step of a window with "timestep too small" at exactly the stop time (seen with ``tmax`` of 0.1 ps and 0.5 ps), which would end a whole table.
     - medium
     - The failed run is kept as failed in the cache and the window is run again 1.37 ps longer. Any other failure still ends the search.
     - ``tests/test_jobs.py``; the tmax study in ``doc/tmax.rst``
   * - 13
     - At slews of 80 ps and more, the shortest working pulse is shorter than its own ramps, so the two edges of the PWL overlap and ngspice would run a distorted waveform.
     - medium
     - Overlapping edges of one pin turn where their ramps meet, so the 50 % crossings keep the stated width and the pulse stops short of the rail.
     - ``tests/test_stimulus.py``; the sweep reads the width back from the waveform at 160 ps slew
   * - 14
     - The recovery and removal tables of the kit list conditional arcs only for the state that changes QN; the other state gives no race.
     - low
     - A conditional job is made only for a ``when`` state whose capture changes the output; the unconditional table is the entry-by-entry maximum over those jobs.
     - ``tests/test_plan.py``, ``tests/test_worst.py``
   * - 15
     - Flip-flop hold searched only with QN static can be too short when capturing the old D must toggle QN.
     - high
     - Not built. Hold will also be searched in the state whose capture of the old D toggles QN, under the pushout and hold-to-end criterion, and the larger result written.
     - not built (``project:case:flop-hold-toggle``)
   * - 16
     - Negative recovery, removal and hold limits written as ``$recovery``, ``$removal``, RECOVERY or REMOVAL, which take only non-negative values. The sample's recovery is -16.6 ps at 5 ps slews, so the case holds.
     - high
     - Not built. Emit will write ``$recrem`` and ``$setuphold`` in Verilog and RECREM and SETUPHOLD in SDF, with a test on a negative limit.
     - not built (``project:case:recrem-construct``)
   * - 17
     - One reference per clock slew is wrong for latch closing-edge checks, whose watched delay starts at D and depends on D's slew.
     - high
     - Not built. Latch references will be keyed by every slew that affects the watched delay (D's too) and by any parameter shift.
     - not built (``project:case:latch-d-slew``)
   * - 18
     - A clock-gate high pulse shorter than CLK to GCLK passes as a runt GCLK pulse.
     - high
     - Not built. ICGx2 high pulses will require GCLK to reach 90 % of the supply and keep a stated 50 % width; the low pulse gets the matching rule.
     - not built (``project:case:icg-runt-pulse``)

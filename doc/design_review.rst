Design review
=============

This is the project's review table. Rows 1 to 11 are the findings of the design review of the architecture, each with what the project does about it and the test or run that covers it. Rows 12 to 14 were found while the first cell was built. Rows 15 to 18 are the cases of a second reading of the architecture, found without simulation. Rows 19 to 22 are the faults that a review of the landed sample (run ``8261ae50583f``) found in the method, and rows R1 to R5 are the findings of the review of the change that repairs them. Rows 23 to 29 are the faults that a probe of the landed tree, used as a new user would, found in the gates, the file names, interrupts and input handling, and rows R6 to R8 are the findings of the review of their repair. Rows R9 to R15 are the findings of the review of the change that adds the five other cells (the cell classes, the stored-state preludes and the per-cell load index), made with the requirements, the architecture and the built tree, and each checked by a run or by reading as it says. Rows 30 to 32 are the faults of kept values judged on the output alone, of captures accepted while the output hangs and of SDFHx1's floating nets, found in the committed libraries of ``deffbd0``, and rows K1 and K2 are the traps of the new rule that the review of that change to the architecture found. Rows R20 to R34 are the findings of building that change, of the review of the built change made with the issue, the architecture and the tree, of its abstol study and of its runs of signoff, each checked by a run or by reading as it says. Rows R35 to R57 are the findings of the three repairs that followed: three outcomes for every gate, the cost measurement of the architecture (section Budgets), and probes of every command with bad input. Rows R58 to R60 are the findings of the last two levers of that cost measurement. Rows R61 to R63 were found by the first refinement searches of the release (``make release``). Row R64 is the fault of checks written too soon after their prelude, rows S1 to S5 are the findings of the review of the settled-history rule that answers it (architecture, section Stimulus and thresholds), and rows R65 to R73 were found while that rule was built and studied. Rows H3, H5, H6, H8 and H9 are the findings of the review of the kept-value rule per class (removal and the flip-flop holds on QN, the latches on their nodes), and row R74 was found while it was built. Rows R75 and R76 are setups after a clock capture that the committed libraries missed. A row whose part is not built yet says so and stands on ``signoff/pending``.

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
     - ``tests/test_search.py`` (roots at -13.5 ps and +40 ps, the floor), ``tests/test_stimulus.py`` (refused PWL), the sample's recovery tables built by ``make sample`` in CI (-16.6 ps at 5 ps slews), ``tests/test_class_runs.py`` (the SDFHx1 SE and ICGx2 SE holds at 5 ps slews, negative in the kit, searched to a negative value), and the hold tables of SDFHx1, DHLx1, DLLx1 and ICGx2 in the committed library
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
     - A criterion per cell class (``ClockedTest`` and ``PulseTest`` in ``measure/jobs.py``): a flip-flop is judged on QN from the clock edge, a latch's closing-edge checks on Q from D's 50 % point with the new D held after closing, and the clock gate on GCLK up to the clock's falling edge, enabled (GCLK rises and stays high) or disabled (GCLK stays low). The rules are in ``doc/method.rst``.
     - ``tests/test_criteria.py`` (the flip-flop class on made waveforms), ``tests/test_class_runs.py`` (a passing and a failing run each for the latch closing edge, setup and hold, the clock gate enabled and disabled, the SDFHx1 scan select, and the clock-gate high and low pulses), and the DHLx1, DLLx1 and ICGx2 tables in the committed library
   * - 5
     - OpenSTA's ``write_sdf`` writes preset and clear IOPATHs as zero unless those arcs are enabled, and ``read_sdf`` warns on COND IOPATHs for them.
     - medium
     - The timed-paths gate sets ``sta::set_preset_clr_arcs_enabled 1``. Emit is not built.
     - the RESETN to QN row of ``umpire-sheets paths`` in CI; emit and the SDF check stand on ``signoff/pending``
   * - 6
     - Warm starts from the nearest finished neighbour depend on the worker count, so a 2-core build could differ from an 8-core one.
     - medium
     - A table is one job searched in a fixed order (index 2 outer, index 1 inner); the grid is committed in ``lib/grids.toml``.
     - ``tests/test_determinism.py`` (one and three workers, byte-identical), ``[[rebuilt]]`` in CI; the six cells of the committed library are built on the committed grid of ``lib/grids.toml``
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
     - Every flip-flop hold table is searched twice, with QN static (QN never moves more than 10 % of the supply) and with QN toggling to the old D (pushout and hold to the end), and the larger is written.
     - ``tests/test_classes.py`` (both stored states planned for every hold table), ``tests/test_unseen.py`` (the unseen point of a hold table is the larger of the two), the hold tables of DFFASRHQNx1, DFFHQNx2 and SDFHx1 in the committed library
   * - 16
     - Negative recovery, removal and hold limits written as ``$recovery``, ``$removal``, RECOVERY or REMOVAL, which take only non-negative values. The sample's recovery is -16.6 ps at 5 ps slews, so the case holds.
     - high
     - Not built. Emit will write ``$recrem`` and ``$setuphold`` in Verilog and RECREM and SETUPHOLD in SDF, with a test on a negative limit.
     - not built (``project:case:recrem-construct``)
   * - 17
     - One reference per clock slew is wrong for latch closing-edge checks, whose watched delay starts at D and depends on D's slew.
     - high
     - A latch's closing-edge reference run is made at every pair of slews (D's and the clock's). Parameter shifts come with sensitivities, which are not built.
     - ``ClockedTest.reference_key`` in ``measure/jobs.py``, exercised by ``tests/test_class_runs.py`` and the DHLx1 and DLLx1 tables in the committed library
   * - 18
     - A clock-gate high pulse shorter than CLK to GCLK passes as a runt GCLK pulse.
     - high
     - A high pulse passes only when GCLK is inside the upper band (90 % of the supply) before the clock's falling edge crosses 50 %, within the pushout of the long-pulse CLK to GCLK delay. That bounds GCLK's 50 % width from below by the time from its own 50 % crossing to the clock's fall plus its fall delay, so no separate width is stated. A low pulse passes only when GCLK comes within 10 % of the supply of ground after the clock falls and the next rise passes under the pushout.
     - ``tests/test_class_runs.py`` (an 8 ps high pulse at 10 ps slew fails as a runt and a 60 ps one passes, likewise for the low pulse), the ICGx2 pulse tables in the committed library
   * - 19
     - Only the slowest side state of each preset and clear arc was written, so early analysis read a late value. RESETN to QN rise at (5 ps, 0.72 fF) is 50.1 ps with CLK low and 64.4 ps with CLK high, and the sample wrote 64.373 ps alone, so OpenSTA reported 64.4 ps as min and max. A hold-type check after a reset assertion was optimistic by about 14 ps.
     - high
     - Every side state is measured, and each kit ``when`` of a preset or clear arc is written as its own arc with ``when`` and ``sdf_cond``, the slowest of the minterms it allows with that minterm's slew. The unconditional arc stays the slowest state. Where the kit lists no ``when`` for an arc of several states, the project's own minterms are written.
     - ``tests/test_arcs.py`` (slowest allowed state in both orders, a state outside the ``when`` never picked), ``tests/test_plan.py`` (side states), the min row of ``umpire-sheets paths`` (RESETN to QN with CLK low, ``report_checks -path_delay min``, 10 %) in CI, and ``[[fault]] fastest_state_dropped``, which writes every conditional arc as its arc's slowest state and is caught by that row (+28 %)
   * - 20
     - At 80, 160 and 320 ps slews the written widths were pulses that turn before the rail (CLK high at 320 ps was 110.25 ps, peaking at 64 % of the supply), which no slew that STA carries can describe.
     - high
     - A written pulse width is the larger of the measured tolerance and the slew index, the width at which a straight-ramp pulse reaches 90 % of the supply (a low pulse 10 %). The tolerance is still searched below the floor and kept in the trace. The rule is stated in the Liberty header and in ``doc/method.rst``. The pending row ``project:case:flop-runt-pulse`` is gone.
     - ``tests/test_stimulus.py`` (a pulse as wide as its slew turns at 90 %, 0.5 ps less turns below), ``tests/test_criteria.py`` (the larger of tolerance and floor, both orders), ``umpire-sheets unseen`` and ``sweep`` in CI
   * - 21
     - Each input's capacitance came from one quiet state over a fixed tail. RESETN fall was 0.606 fF there and 0.66 to 0.68 fF where the edge switches QN, while SETN landed on its largest value by chance.
     - medium
     - Every edge of every input is measured in every side state (each level of the other inputs, both edge orders, and both stored states where no asserted pin fixes it), integrated until the pin current has died away (less than 0.2 % of the edge's charge in the last 50 ps before the next edge, else the run fails). The largest is written as ``rise_capacitance`` and ``fall_capacitance``, the larger of the two as ``capacitance``, and the least and largest as the ``_range`` attributes.
     - ``tests/test_capacitance.py`` (settling just inside and just past its limit, and a second simulation with 1.00 fF added at D that reads back 1.000 fF more on both edges, within 2 %), signoff's capacitance item in CI
   * - 22
     - The kit's SETN to QN ``preset`` arcs, its ``clear`` arcs with RESETN low and its twelve ``non_seq_setup_rising`` and ``non_seq_hold_rising`` groups were left out of the sample without a word.
     - high
     - The build compares the kit cell's timing groups (pin, related pin, timing type, ``when`` matched by logical equivalence) with what it writes, names every group not written in the Liberty header, and fails unless the group is on ``signoff/pending`` under its own name. The sample compares with its declared table list (setup and hold of D are left out on purpose, and its header says so), and an ``--arcs`` build names the groups it did not select. The SETN preset arcs and the clear states with RESETN low are built. The non-sequential checks stand on ``signoff/pending`` by name.
     - ``tests/test_coverage.py`` (a made-up kit group fails, an equivalent ``when`` in another order matches), ``tests/test_arcs.py`` (a kit group without its pending row fails the build), ``make sample`` in CI
   * - R1
     - With the full-swing floor, both pulse entries swept at 160 ps slew are written as 160 ps, every swept width passes, and the sweep fails a correct build while a factor-2 criterion error would still be written as 160 ps.
     - high
     - The written value is the larger of tolerance and floor, and the tolerance is still searched and traced. The pulse sweep moved to 20 ps slew, where nothing is floored.
     - ``umpire-sheets sweep`` in CI at 20 ps, and ``[[fault]] reset_pulse_wrong_edge`` caught there (a 12.5 ps shift)
   * - R2
     - The floor begins inside 40 to 80 ps, where linear interpolation between 47.6 ps and the floored 80 ps reads 63.8 ps at 60 ps against a true 60 ps, and no unseen point looked there.
     - high
     - The pulse grid gained 50 and 60 ps (``lib/grids.toml``, written by ``umpire-sheets grids``). ``unseen`` gained points at 45 and 55 ps, the centres of the intervals in which the floor now begins, keeps 15 ps below every floor, and compares with the larger of the direct tolerance and the floor.
     - ``umpire-sheets unseen`` in CI, ``tests/test_gates.py`` (point placement)
   * - R3
     - OpenSTA warns on a COND IOPATH for a preset arc and applies a COND-less IOPATH to every conditional arc, so an SDF that copies ``write_sdf``'s slowest entry would undo the fastest-state arcs.
     - high
     - Not built. Emit will write the COND-less asynchronous IOPATH with the fastest state as min and the slowest as max, in full triples. The rule stands in ``doc/method.rst``.
     - not built (``project:command:emit``, ``project:case:sdf-async-iopath``)
   * - R4
     - Comparing ``when`` strings fails a correct build, because the kit merges D into ``(CLK * SETN)`` while the project measures four CLK and D minterms, and the sample leaves setup and hold of D out on purpose.
     - medium
     - Conditional delay arcs follow the kit's ``when`` list, each the slowest minterm it allows. ``when`` expressions match by truth table. The sample is compared with its declared table list.
     - ``tests/test_coverage.py`` (a made-up kit group fails, an equivalent ``when`` in another order matches), ``tests/test_arcs.py``
   * - R5
     - A floored pulse entry has no failing end, so a step that lifts the tolerance near the floor gives a one-sided shift twice the central one and fails the sign and scale check on a correct build. The nominal-plus-sensitivity sum can also fall below the floor.
     - medium
     - Not built. Sensitivities will be taken from the tolerance, the floor applied after the sum, and entries where the floor binds at minus one step, nominal or plus one step marked and kept out of the sign and scale check. The rule stands in ``doc/method.rst``.
     - not built (``project:command:sens``, ``project:check:sign-and-scale``)
   * - 23
     - ``umpire-sheets unseen`` skipped every planned table that the Liberty lacked, so the sample with 15 of its 16 constraint tables deleted gave "2 passed, 0 failed" and exit 0.
     - high
     - The gate lists the tables the sample plans (every recovery, removal and pulse-width job, and the unconditional table of each of those arcs) and writes a failed row naming each one the Liberty lacks. The unconditional row is compared with the largest of its ``when`` states.
     - ``tests/test_unseen.py`` (the sample with the RESETN recovery ``(D * SETN)`` table deleted fails by name, the committed sample holds all 40 planned tables, the unconditional pick with unequal states in both orders), ``umpire-sheets unseen`` in CI
   * - 24
     - The sweep called the search's own trial, reference and criterion code, so an error in the criterion moved both. With ``PUSHOUT = 0.20``, RESETN recovery at (20, 20) ps moved from -24.06 to -26.16 ps and the sweep still agreed within 0.09 ps.
     - high
     - The sweep runs each offset as an ngspice batch deck outside the loaded session, reads the offsets and the output's crossing times from ngspice's own ``.meas``, and judges them with its own arithmetic, which restates the 10 % pushout and the 10 % band and imports nothing from the criteria or waveform modules. Its reference delay is measured in its own batch run. ``[[fault]] pushout_doubled`` doubles the pushout fraction in a copy.
     - ``tests/test_sweep.py`` (the 0.75 ps limit, the pushout, the band and the overshoot each just inside and just past, unreadable ngspice output refused, a real batch run of an RC step against a hand calculation, no import of the criteria or waveform modules); ``[[fault]] pushout_doubled``, caught by ``make fault-sweep`` (RESETN low pulse at 20 ps written as 29.585 ps against the sweep's 30.750 ps in fault build ``9dedb9c74f54``); ``[[fault]] reset_pulse_wrong_edge`` still caught there (12.5 ps read-back shift); ``umpire-sheets sweep`` in CI
   * - 25
     - ``char`` without ``--sample`` could write the sample's tables under the full library name ``DFFASRHQNx1_ASAP7_75t_R.lib``, with no setup or hold of D.
     - high
     - ``CELL.lib`` is written only when the library holds every kit timing group of the cell. A build without ``--sample`` that lacks any group is written as ``CELL.partial.lib`` with the missing groups named in its header.
     - ``tests/test_arcs.py`` (the name in every combination of ``--sample``, ``--arcs`` and completeness, and a build without ``--sample`` written as ``.partial.lib`` whose header names ``setup_rising``)
   * - 26
     - An ``--arcs`` build overwrote the whole sample Liberty under the same name (20,824 bytes shrank to 3,934 with ``--arcs D/capacitance``).
     - medium
     - A narrowed build is written as ``CELL.arcs.lib`` or ``CELL.sample.arcs.lib``. ``make fault-build``, which runs in signoff's copy of the tree, copies the narrowed library to the path where signoff reads the sample.
     - ``tests/test_arcs.py`` (a narrowed build leaves an existing ``.sample.lib`` as it was), the ``faults`` check of ``signoff run signoff/umpire.toml`` in CI
   * - 27
     - After SIGINT the workers kept simulating queued tables for minutes and the parent ended in a traceback. About 7 minutes of three-worker runs were lost, because the cache was written only when a table ended. After SIGKILL of the parent its workers ran on.
     - medium
     - Each worker writes every run to the cache as it finishes, in a transaction of its own. Workers ignore SIGINT and ask the kernel to kill them when their parent dies. On SIGINT the parent cancels the queued tables, kills the workers and stops with one line that gives the runs in the cache, and exit status 130. The same command resumes from the cache.
     - ``tests/test_interrupt.py`` (a build interrupted after 12 finished runs resumes, simulates exactly the runs the cache lacks and writes the same bytes as an uninterrupted build; the workers of a killed parent are gone and the cache reads back whole; the worker start-up in a child process)
   * - 28
     - Bad input gave a traceback, a bare ``StopIteration`` or a silent success: a missing cells file, an empty or comment-only one, ``grids --corners nokit`` or ``tt``, a missing, empty or truncated Liberty or an unknown corner or cell in ``unseen`` and ``sweep``, FLOW_HOME unset, a cell whose class has no planner yet, ``--out`` under a regular file, ``--jobs 0`` or ``three``, a truncated trace file and a malformed cache. ``sweep`` had no ``--jobs`` and always started four workers.
     - medium
     - One handler in ``cli.py`` turns the input error types into a one-line message and exit 2 for every command, the gates included, and leaves a traceback for anything else. Cells, corners, grids, ``--arcs``, the cell's class and the output folder are checked before the first run. Every command that simulates takes ``--jobs`` of one positive-integer type, and ``make gates JOBS=N`` passes it on.
     - ``tests/test_cli.py`` (one test for each input above, and the worker count of every simulating command)
   * - 29
     - Several limits were tested on one side only or not at all: the sweep's 0.75 ps, the unconditional pick of ``unseen``, the 40-run search limit (only by a search that never passes), the timed-paths slew bound, the operating-conditions tolerance and the last-step retry.
     - medium
     - Each limit is tested just inside and just past, and every worst pick with unequal values in both orders.
     - ``tests/test_search.py`` (a search of exactly 40 runs passes, one of 41 fails), ``tests/test_timed_paths.py`` (slew and load just inside and past, paths in either order), ``tests/test_kit.py`` (the operating-conditions tolerance above and below), ``tests/test_jobs.py`` (the last-step match within and beyond 1 fs, one retry with a fake session), ``tests/test_sweep.py`` (0.75 ps both ways), ``tests/test_unseen.py`` (the unconditional pick in both orders), ``tests/test_worst.py``, ``tests/test_criteria.py`` and ``tests/test_stimulus.py`` (the other picks in both orders)
   * - R6
     - The sweep's window runs 400 ps past the last ramp, longer than the search's 1.1 times the reference plus 100 ps, so a late disturbance of the output that the search never sees would fail the sweep's run.
     - low
     - None. A longer window can only fail more runs, so it makes the sweep stricter than the search and never more lenient.
     - ``umpire-sheets sweep`` on the clean sample in CI (every entry within 0.75 ps)
   * - R7
     - ``[[fault]] pushout_doubled`` moves the swept RESETN pulse entry by 1.17 ps against the 0.75 ps limit, a thin margin, while the recovery entry moves by about 2 ps.
     - low
     - None. The runs are deterministic, so the catch repeats exactly, and the pulse build (two tables of nine entries) costs a fraction of the 49-entry recovery table in every CI run.
     - ``[[fault]] pushout_doubled`` in CI
   * - R8
     - The sweep's batch runs are not cached, so every CI run repeats its 72 runs.
     - low
     - None. The four entries take 36 s with four workers on the committed twin of run ``02625e9d76a5``, which does not pay for a cache keyed on batch decks.
     - ``umpire-sheets sweep`` in CI
   * - R9
     - The clock-gate disabled hold (ENA or SE rising after the clock with the other pin low) is judged only on GCLK staying within 10 % of ground, which puts the written value on the latch's cliff. At (10, 10) ps the search writes -32.15 ps with a 0.8 % glitch; at -32.53 ps GCLK makes a full pulse 54 ps after the clock. The kit writes -16.53 ps. Checked by a run.
     - medium
     - Answered by row 30: a disabled hold is a kept value judged on the latch's storage nodes as well. The hold at (10, 10) ps is now -15.83 ps, and 1 ps short of it GCLK stays low.
     - ``tests/test_class_runs.py::test_gate_disabled_hold_keeps_a_picosecond_of_margin`` (no longer a listed miss), ``tests/test_class_runs.py::test_kept_values_leave_the_storage_nodes_within_the_band``
   * - R10
     - The clock-gate high pulse is judged on GCLK up to the clock's falling 50 % crossing, which fails a GCLK pulse that is full-rail but rises after that point. An 18 ps pulse at 10 ps slew gives a GCLK pulse peaking at 102 % and fails; the written width is 23 ps against the kit's 13.4 ps. Checked by a run.
     - low
     - None in this change. The rule errs on the long side, so the written width is pessimistic and never lets a runt through. The case stands as a listed miss.
     - ``tests/test_class_runs.py::test_gate_high_pulse_of_a_full_rail_gclk_passes`` (listed miss, expected to fail)
   * - R11
     - The clock-gate low pulse started with the latch already holding the side state's enable, so it never had to take a new one. The enabled width came out near half the true one (15.75 ps against 30.67 ps at 10 ps slew), and the disabled width was written at the floor while a 20 ps pulse let a full GCLK pulse through. Checked by a run.
     - high
     - The low pulse now starts with the latch holding the other enable, taken while the clock was low, and the side state is set while the clock is high. The enabled check times GCLK's rise from the clock's rising edge at the end of the pulse; the disabled check requires GCLK within 10 % of ground from that edge on.
     - ``tests/test_classes.py::test_gate_low_pulse_starts_from_the_other_enable``, ``tests/test_class_runs.py`` (the low pulse, enabled and disabled, passing and failing)
   * - R12
     - A conditional pulse width was measured at the first minterm of its ``when`` only. SDFHx1's CLK low pulse is 28.09 ps at the measured minterm and 33.75 ps at the slowest (10 ps slew), so the unconditional width was 5 ps short. Checked by a run.
     - high
     - Every minterm of each kit ``when`` has a pulse job; the ``when``'s table is the largest of its minterms and the unconditional one the largest of all.
     - ``tests/test_classes.py::test_every_minterm_of_a_pulse_when_gets_a_job``, ``tests/test_unseen.py`` (a table against the largest of its jobs)
   * - R13
     - A clocked prelude moves the loaded output, and at 11.5 fF and above the output was still moving when a delay's measured edge came, so the ICGx2 fall delays had no full output edge. Found by the release build.
     - high
     - A delay whose prelude goes through the clock waits the expected clock-to-output delay at its load before the measured edge.
     - ``tests/test_classes.py::test_a_loaded_prelude_waits_longer``, the DFFHQNx2 and ICGx2 delay tables in the committed library
   * - R14
     - No check confirms that a prelude left the intended stored level before the first event. A constraint or delay search would fail loudly, but a capacitance state could be measured in the wrong stored state. Found by reading; a risk at SS rather than at TT.
     - low
     - None in this change; it comes with the SS corner (``umpire:liberty:ss/present``).
     - not built
   * - R15
     - The x2 cells' kit tables carry a load index of their own, 1.44 to 92.16 fF, up to their ``max_capacitance``, while the template stops at 46.08 fF, so loads above 46.08 fF were extrapolated.
     - medium
     - ``umpire-sheets grids`` writes a cells section for every cell whose kit tables carry index values of their own, and those cells' delay tables take them.
     - ``tests/test_classes.py`` (the x2 cells reach their ``max_capacitance``, a garbled cells section fails), the DFFHQNx2 and ICGx2 delay tables in the committed library
   * - R16
     - DFFHQNx2's clock high pulse with D set meets the full-swing floor at 55 ps (tolerance 54.33 ps at 50, 55.70 ps at 60), so the table read 57.17 ps at 55 ps against a direct 55 ps, 2.17 ps over the bound. Found by the release's unseen points (run ``bf038eec9865``).
     - medium
     - The pulse grid gained 55 ps, and ``unseen`` gained the centres of the two new intervals, 52.5 and 57.5 ps. It keeps 55 ps, now a grid point.
     - ``umpire-sheets unseen`` on every committed library at release, ``tests/test_gates.py`` (point placement)
   * - R17
     - One of SDFHx1's 32 SE capacitance states (SI, D and CLK low, SE rising first, QN stored high) failed at 461 ps with "timestep too small" on an internal node, which failed the whole cell. The same run passes with a ``tmax`` of 0.5 or 0.9 ps. Found by the release build.
     - medium
     - A run that fails with "timestep too small" inside its window is made once more with half the ``tmax``, and a second failure fails it. The retry was dropped while no build needed it at ``abstol`` 1e-11 (row 32); version 0.6.2 needs it again, for SDFHx1's D fall setups and ICGx2's enabled SE setup at a 1,000 ps clock history (run ``f2594c71b2bc`` lost its step at 1.0983 ns, where CLK's ramp ends while D's runs, and passes at 0.5 ps).
     - ``tests/test_jobs.py::test_failure_inside_the_window_is_run_once_more_with_half_the_largest_step``, ``test_a_second_failure_inside_the_window_fails``, the builds of version 0.6.2
   * - R18
     - SDFHx1's SI capacitance failed its settling check in four states (SE low, D high, SI rising while the mux does not select it): the last 50 ps of the 300 ps window held 0.20 to 0.26 % of the edge's charge against 0.2 %, decaying by about a fifth every 50 ps. Found by the release build.
     - medium
     - The capacitance window was made 600 ps for every pin and cell, which leaves such a tail near 0.06 %. Row R58 replaces it with a gap of 200 ps that doubles only while a pin current has not died away. The settling bound is unchanged.
     - ``tests/test_capacitance.py`` (settling just inside and past the bound, the 1.00 fF read-back), the capacitances of the committed library, SDFHx1's included
   * - R19
     - One SDFHx1 SI capacitance state (SE, D and CLK low, SI rising first, from the other stored state) fails with "timestep too small" on an internal node at every ``tmax`` tried (at 922 ps with 1 ps and 0.5 ps, at 591 ps with 0.9 ps, at 7 ps with 0.25 ps), in a worker and in a fresh process alike. The cell's build therefore fails, and no SDFHx1 Liberty is written.
     - high
     - Answered by row 32: at ``abstol`` 1e-11 every run of SDFHx1 converges, and its Liberty is written and committed.
     - the SDFHx1 build of this change (9,720 runs, none failed), ``lib/TT/SDFHx1_ASAP7_75t_R.lib``
   * - 30
     - A kept value (removal, a flip-flop hold in the static state, a latch hold, the setup and hold of a disabled clock gate) was judged on the output alone, which cannot see the stored node behind a buffer or an AND gate. ICGx2 ENA ``hold_rising`` rise with SE low at (10, 10) ps was written -32.0 ps, where GCLK moved 0.7 % while the latch node reached 69 % of the supply, 0.45 ps from a full GCLK pulse (kit -16.53 ps). ENA ``setup_rising`` fall, disabled, was written 33.23 ps, 0.23 ps from a full upset. DHLx1 D ``hold_falling`` rise at (5, 5) ps was written 2.28 ps, with the storage node dipping to 40 % of the supply, 1.4 ps from a full upset (kit 6.08 ps). Against the kit the holds were 4.51 ps shorter on the median. Checked by a run.
     - high
     - The storage nodes of each cell are found from its prepared netlist, listed in ``lib/storage_nodes.toml`` and saved by every kept-value deck. A kept value passes when the output moves less than 10 % of the supply from its old rail and every judged storage node stays within 10 % of the supply of what a parked reference run predicts for it (``doc/method.rst``, Criteria). In the committed library (runs ``527f2a782e1e`` and ``4cc1ce098b88``) the three cases are -15.66 ps, 40.69 ps and 8.94 ps, where the latch node ``N_M3_d`` departs 9.4 %, 9.4 % and 9.9 % of the supply from its prediction.
     - ``tests/test_criteria.py`` (a node at 9.9 % and 10.1 %, only judged nodes counting, unequal departures in both orders), ``tests/test_recorded.py`` (the same on a recorded DHLx1 hold), ``tests/test_parked.py`` (the prediction and the choice of judged nodes), ``tests/test_storage.py`` and ``tests/test_storage_force.py`` (the rule, the file, and every listed node flipping its cell's output when forced), ``tests/test_class_runs.py::test_kept_values_leave_the_storage_nodes_within_the_band`` (the three cases, departures read from the waveforms), ``[[fault]] storage_nodes_unjudged``, the rebuilt libraries in ``lib/TT/``
   * - 31
     - A capture was timed at the output's 50 % crossing only. DFFHQNx2's CLK high pulses at the written widths crossed 50 % in time and entered their band 135 to 233 ps after the edge, against 72 to 84 ps in the reference run, and 0.125 ps narrower QN moved about 66 % and fell back. DFFASRHQNx1's SETN low pulse with CLK and RESETN high did the same (band at 85.4 ps against 59.8 ps). Checked by a run.
     - high
     - A capture must also enter its far band (above 90 % of the supply for a rise, below 10 % for a fall) no more than 10 % later than in the reference run, whose band entry is measured with its delay.
     - ``tests/test_criteria.py`` (a band entry 10 % late and just past, the margin of the tighter rule), ``tests/test_recorded.py`` (the recorded DFFHQNx2 pulse of 50.24 ps at 10 ps slew enters its band 73.3 % late), ``tests/test_sweep.py`` (the sweep's own band rule), ``[[fault]] band_entry_ignored``, the rebuilt libraries
   * - 32
     - SDFHx1's ``noxref_15``, ``noxref_17`` and ``noxref_21`` (NMOS stack nodes of the scan multiplexer) carry no extracted capacitor. With SE and SI low they were driven to -0.18 V and 0.86 V, one capacitance run stopped with "timestep too small" at every ``tmax``, and Newton took about 13 iterations a time point against 2.5 on DFFHQNx2.
     - high
     - Preparation can place a capacitor to ground on every net without one, and its study (``doc/floating.rst``) tried none to 0.05 fF. At ngspice's default ``abstol`` no value made every SDFHx1 run converge: the failures moved between pins and Newton stayed at 13 to 14 iterations a time point. The decks take ``abstol`` 1e-11 A after a study over every cell (``doc/abstol.rst``: 193 figures, delays within 0.0064 ps and constraints within 0.06 ps of the default), at which every run of the study converges with no capacitor at 2.2 iterations a time point, so none is placed.
     - ``tests/test_floating.py``, ``umpire-sheets floating`` and ``umpire-sheets abstol`` (``doc/floating.rst``, ``doc/abstol.rst``), the SDFHx1 build
   * - K1
     - With a latch setup among the kept values, DHLx1 rising-D setup at (5, 5) ps compares its storage node with a reference in which D moved 113 ps earlier, so no offset passes and the search never brackets.
     - high
     - A latch setup is a capture. A node that changes level in the parked run is never judged, so a legitimate edge at another time is never compared.
     - the DHLx1 and DLLx1 setup tables in ``lib/TT/``, ``tests/test_parked.py::test_a_node_that_changes_level_in_the_parked_run_is_not_judged``
   * - K2
     - Listing every hold as a kept value fails every run of a flip-flop hold in its toggling state, where QN must switch.
     - high
     - The toggling state is a capture judged on the output; the kept-value rule applies to the static state.
     - the hold tables of DFFASRHQNx1 and DFFHQNx2 in both states in ``lib/TT/``, ``tests/test_classes.py`` (both stored states planned for every hold table)
   * - R20
     - Judged from the enable's change, the storage nodes of a disabled clock gate's setup differ from the parked run at once, because the latch must take the off value that the parked run took long before, so no offset would pass. Judged from the closing clock edge instead, ICGx2 ENA ``setup_rising`` fall at (10, 10) ps came out 52.48 ps against the kit's 33.11 ps, because at 40 ps the latch node still stood at 26 % of the supply at the closing edge and settled about 20 ps later with GCLK flat. Found while building row 30, by runs.
     - high
     - The nodes of a disabled clock gate's setup are judged from the clock's 50 % crossing plus 1.1 times the CLK to GCLK delay of a run in which the enable is kept, since from then on the AND gate shows the latch: 40.69 ps at (10, 10) ps in run ``527f2a782e1e``.
     - ``tests/test_class_runs.py::test_kept_values_leave_the_storage_nodes_within_the_band`` (within 10 ps of the kit), the ICGx2 setup tables in ``lib/TT/``
   * - R21
     - The clock's feedthrough lifts DHLx1's storage node ``N_M3_d`` about 10 % over the rail in the parked run itself. Judged against a constant level, the node was left out as moving and its 40 % dip went unjudged (2.62 ps written at (5, 5) ps). Found while building row 30, by a run.
     - high
     - Each node is compared with the parked run's prediction instant by instant, so what both runs share drops out: 8.94 ps.
     - ``tests/test_criteria.py::test_what_the_prediction_holds_is_left_out``, ``tests/test_recorded.py``
   * - R22
     - The parked run was aligned on the clock edge, but a flip-flop's check events start 50 ps after its prelude, so a hold whose change leads the clock by more than about 44 ps started its window in the parked run's prelude settling. DFFHQNx2's static hold at (320, 5) ps was written 161.7 ps (kit -20.0 ps), every offset from 0 to 150 ps failing on ``N_M3_d`` 17 % off. ICGx2's ENA hold, with no prelude, started before the parked run's first point. Found by the review of this change, by runs.
     - high
     - The parked run's check events come a further both ramps plus 100 ps after its prelude, and a window that would start before the parked run rests fails the run instead of reading the prelude: 4.99 ps at (320, 5) ps.
     - ``tests/test_parked.py::test_the_window_must_start_where_the_parked_run_rests``, the DFFHQNx2 hold tables in ``lib/TT/``
   * - R23
     - The sweep sampled the storage nodes up to the stop time itself, where ngspice's ``find ... at=`` can fall past the end of the transient, so the removal entry ended as undecided on a correct build (RESETN at 31.75 ps). Found by the review of this change, by a run.
     - high
     - The samples stop short of the stop time.
     - ``tests/test_sweep.py::test_samples_stop_short_of_the_end_of_the_run``, ``umpire-sheets sweep`` in CI
   * - R24
     - The constrained edge's own coupling onto a storage node counted as a disturbance: DFFASRHQNx1's SETN release moves ``N_M8_d`` by 8.4 % even 100 ps after the clock, which left 1.6 % of the band for a real disturbance, and SETN ``removal_rising`` ``(!D * RESETN)`` at (5, 5) ps came out 56.61 ps (kit 27.07 ps). Found by the review of this change, by runs.
     - high
     - The prediction of a hold or a removal is the parked run's response to the clock, up to its own constrained edge, plus its response to that edge moved onto the run's own, and the parked run is made at each pair of slews, since that response depends on the constrained slew: 38.66 ps.
     - ``tests/test_parked.py::test_a_hold_is_predicted_from_both_of_its_edges``, the sweep's own prediction in ``gates/sweep.py`` (``tests/test_sweep.py``), the removal tables in ``lib/TT/``
   * - R25
     - Nodes were left out where the superposed prediction crossed half the supply, which depends on the offset tried, so DFFASRHQNx1's master node ``N_M3_d`` was judged at some offsets and not at others. RESETN ``removal_rising`` ``(D * SETN)`` at (10, 5) ps then passed at 28.21 ps, failed from 28.7 to 29.7 ps and passed again at 29.93 ps, and the whole table failed its search as not monotonic. Found while building row 30, by a run.
     - high
     - A node is left out when the parked run itself changes level after its rest (the master takes the new D at the clock while the slave is held), which does not depend on the offset: 26.10 ps. The sweep makes the same choice from the parked run's extremes.
     - ``tests/test_parked.py`` (the choice, and half the supply on both sides), ``tests/test_sweep.py::test_a_node_that_crosses_half_the_supply_in_the_parked_run_is_not_judged``, the removal tables in ``lib/TT/``
   * - R26
     - The disabled CLK low pulse of ICGx2 never looked at its latch: at the written 20.44 ps (10 ps slew) ``N_M3_d`` stood at 49 % of the supply when the clock rose and hovered at 41 to 43 % for 40 ps. Found by the review of this change, by a run.
     - medium
     - It is a kept value too, with the nodes judged from the clock's rising 50 % crossing plus 1.1 times the CLK to GCLK delay of a long pulse that keeps the enable, against a long pulse: 27.54 ps in run ``527f2a782e1e``.
     - ``tests/test_class_runs.py`` (the disabled low pulse passing and failing), the ICGx2 pulse tables in ``lib/TT/``
   * - R27
     - A kept value could fall back to its output alone without a word: a context without storage nodes, a setup without them, or a parked run in which every node changes level. Found by the review of this change, by reading.
     - medium
     - A kept value whose context names no storage node stops, and a check that would judge no node fails, in the search and in the sweep.
     - ``tests/test_criteria.py::test_a_check_that_judges_no_node_fails``, ``tests/test_sweep.py::test_a_sweep_that_judges_no_storage_node_cannot_decide``
   * - R28
     - Some tests could not fail: the class-run check of the three cases read its node departure from the passing end's own margin, and the floating-net test added capacitors to a netlist that already had them. Found by the review of this change, by reading.
     - low
     - The departure is read from the waveforms against the prediction, with the kit's value as a bound of 10 ps, and the floating-net test compares every other cell with hashes taken before the change.
     - ``tests/test_class_runs.py::test_kept_values_leave_the_storage_nodes_within_the_band``, ``tests/test_floating.py``
   * - R29
     - The sweep states the storage-node rule again only on the sample's removal entry. No clocked kept value (a static hold, a latch hold, a disabled clock gate) has a second computation, and sampling every 1 ps can miss a sub-picosecond peak. Found by the review of this change, by reading.
     - low
     - None in this change. The sweep runs on the CI sample, which has no setup or hold table, and the rule is one function for every kept value. The removal entry costs 34 batch runs of about 1,700 ``.meas`` lines each.
     - ``umpire-sheets sweep`` in CI
   * - R30
     - A pulse exactly as wide as its ramp (25 ps at 20 ps slew) ended its first ramp where its second began, and the stimulus refused the equal PWL times, so DFFHQNx2's CLK low pulse search failed when a step landed there. Found by the abstol study.
     - medium
     - Two ramps that meet turn at their shared point.
     - ``tests/test_stimulus.py::test_pulse_whose_ramps_meet_exactly_reaches_the_rail_once``
   * - R31
     - With a slow constrained edge the storage-node rule writes holds and removals far above the kit's. DHLx1 D ``hold_falling`` rise at (320, 5) ps is -6.58 ps against the kit's -22.4 ps, because the 400 ps data ramp starts while the latch is still open and the storage node follows its first part. DFFASRHQNx1 RESETN ``removal_rising`` ``(D * SETN)`` at (320, 5) ps is 113.7 ps against 52.9 ps on the output alone (runs ``1e2ef1eb0205`` and ``94c2d8fc6789``), because RESETN is partly released before the clock edge. On the five cells of the last release the hold moved from 4.51 ps under the kit to 4.94 ps over it on the median, and the removal from +0.04 ps to +12.75 ps (``umpire-sheets kit``). Found by the review of this change, by runs.
     - low
     - None. The rule is the specification's, and the stored value is disturbed by more than 10 % of the supply below these values. Signoff still checks that every cell works at them (row R33).
     - ``umpire-sheets kit`` on ``lib/TT/``, and the closing note of this change
   * - R32
     - A prelude's clock edges leave a slave node settling for about 100 ps: 50 ps after DFFHQNx2's prelude, ``N_M7_d`` stood 23 % of the supply from where the parked run, which rests far longer, predicted it, and fell to 3.4 % only about 86 ps after it. A static hold whose change starts soon after the prelude was failed by that tail, not by its change, so DFFHQNx2's D fall hold at (80, 10) ps came out 62.33 ps, where signoff finds the output working at 43.63 ps. Found by signoff's arcs check on this change, and by a run.
     - high
     - The check events of a kept value start 250 ps after its prelude (the events of a capture keep 50 ps), and an asynchronous pin's prelude takes the same settling time as a clocked one. Superseded in version 0.6.0 by the history rule (rows R64 and R66): every check starts at its class's history, and a kept value's parked run shares it.
     - ``tests/test_stimulus.py::test_events_start_the_settling_time_after_either_kind_of_prelude``, the static hold tables of DFFASRHQNx1, DFFHQNx2 and SDFHx1 in ``lib/TT/``
   * - R33
     - Signoff's arcs check counts a hold as working with no glitch and under 1 % push-out on the output, and a setup likewise, and fails a table entry that is more than 30 % longer than that. Every hold judged on the storage nodes is longer by design, so 18 hold items failed as too much (DHLx1 D fall at (10, 40) ps: 9.15 ps written, the output working at 5.45 ps). One SDFHx1 setup with a 160 ps D ramp, written at 9.8 % push-out, still pushed out 6.7 % 2 ps later, which signoff reads as not working. Found by signoff on this change.
     - medium
     - ``signoff/umpire.toml`` declares the hold's definition under ``[models] differs``, so signoff still checks that the cell works at every hold but not how long it is. The SDFHx1 setup stands on ``signoff/pending`` with a ``tool:`` reason, because the 10 % push-out is the specification's, and a test of its own stands in.
     - ``signoff run signoff/umpire.toml`` in CI, ``tests/test_class_runs.py::test_scan_flop_setup_with_a_slow_d_is_the_ten_percent_pushout``
   * - R34
     - Both new faults were caught only because their sweeps could not decide: with the band entry ignored, the CLK high pulse at 20 ps was written 44.24 ps, and with the storage nodes left out, the RESETN removal at (20, 20) ps 28.75 ps, both more than 2 ps below the cell's boundary, so the ±2 ps span held no passing end and the entry was printed as a miss. An undecided sweep is no catch. Found in the faults log of a CI run of this change.
     - high
     - A sweep whose span holds no boundary goes on in further 2 ps spans towards it, at most six, so a Liberty value up to 14 ps from the cell's is measured. A clean entry costs no more runs.
     - ``tests/test_sweep.py::test_a_sweep_goes_on_until_it_holds_a_boundary``, ``tests/test_sweep.py::test_a_sweep_stops_after_its_count_of_spans``, ``[[fault]] band_entry_ignored`` and ``storage_nodes_unjudged`` in CI
   * - R35
     - An entry that a gate could not decide read as a measured miss. The sweep printed a failed entry as differing from it by more than 0.75 ps, the text that ``pushout_doubled`` and ``reset_pulse_wrong_edge`` look for, so a sweep that failed to run caught both faults. The timed-paths summary counted a missing number as outside 10 %, so ``fastest_state_dropped`` was caught by ``3 of 4 within 10 %`` whatever the cause. Found by a reading of the test suite and of the project's own checks at ``deffbd0``.
     - high
     - Every gate sorts its entries into within, measured past and undecided, and exits 0, 1 or 3. The measured-miss line is printed only for a measured miss and is the only text a ``[[fault]]`` catch looks for. A sweep whose probes cannot place the boundary is measured past only when they reach more than 0.75 ps beyond the Liberty value.
     - ``tests/test_sweep.py::test_an_undecided_entry_fails_and_is_no_fault_catch``, ``test_a_measured_miss_is_the_fault_catch``, ``test_a_boundary_outside_the_probes_is_measured_only_past_the_tolerance``, ``tests/test_timed_paths.py::test_a_missing_number_is_undecided_and_no_fault_catch``, ``tests/test_verdict.py``
   * - R36
     - A gate with nothing to judge passed. ``unseen`` with no planned table printed ``0 passed, 0 failed`` and exited 0, and the signoff summary showed a check with no items as ``0 of 0``. Found by the same reading.
     - medium
     - A gate with nothing to judge fails with one line and exit 3. The summary shows such a check as judging nothing, with signoff's note.
     - ``tests/test_unseen.py::test_nothing_to_judge_fails_with_one_line``, ``tests/test_timed_paths.py::test_an_empty_table_has_nothing_to_judge``, ``tests/test_signoff_summary.py::test_a_check_with_no_items_is_shown_as_judging_nothing``
   * - R37
     - ``spice/session.py`` exempted every ngspice line holding "warning" or "Note:" from its failure pattern, a singular-matrix warning among them, and no test covered the filter. A resistor with one node (``is not a valid resistor instance line, ignored``) passed too, and ngspice simulated the circuit without it. Found by the same reading.
     - high
     - The filter is a list of named patterns, each with its reason and a test on a line that ngspice printed (``tests/cases/spice/ngspice_lines.txt``, recorded from one table of each kind of every cell and from small decks that provoke each failure). A singular-matrix line fails the run. The one exception is ICGx2's first operating-point solve, which 24 of 79 recorded runs start singular on ``n.xdut.nm8#t`` or ``xdut.n_se_3``: those two lines pass only when ngspice then prints that dynamic gmin stepping completed, and the ICGx2 library built under the new filter equals the committed one. The two convergence messages that no deck provoked are tested on their text in ngspice's sources.
     - ``tests/test_session_filter.py``
   * - R38
     - ``umpire-sheets kit`` compared every table entry with the kit's table itself, which is signoff's ``reference`` check, skipped tables the kit lacks without a word, and always exited 0. Found by the same reading.
     - medium
     - The command reads ``models/reference.CORNER.csv`` of the signoff run whose report lists the given Liberty files with the same SHA-256, and refuses any other run, a missing or garbled file, an unparsed row and a cell with no entry. It keeps the seven classes and adds histograms.
     - ``tests/test_kit_median.py``, ``make kit`` in CI after signoff
   * - R39
     - ``tests/test_writer.py`` and ``tests/test_library_kinds.py`` tested that OpenSTA and Yosys read the written Liberty with no warning, which is signoff's ``liberty`` check, and two of them tested the tools' own warnings. Found by the same reading.
     - low
     - The tests are removed. Signoff's ``liberty`` check judges every written library in CI, and the project's own Yosys mapping of small designs stays.
     - ``signoff run signoff/umpire.toml`` in CI, ``tests/test_yosys_map.py``
   * - R40
     - ``tests/test_writer.py`` wrote ``made_up_dffasrhqn.lib``, ``broken_timing_sense.lib`` and ``truncated.lib`` under ``tests/cases/liberty`` at every run, and ``tests/test_cli.py`` read them, so committed cases were the code's last output and a test run changed the tree. Found by the same reading.
     - medium
     - The cases are committed inputs, no test writes under the tree, and ``broken_timing_sense.lib`` is gone with the test that used it. ``.ci/run`` fails when ``git status`` is not clean after ``make test`` or when a tracked file is newer than the start of the tests.
     - ``.ci/run``, stage "install and tests"
   * - R41
     - Four tests could not fail for the fault they named. ``tests/test_unseen.py`` stubbed the search with the Liberty's own value and compared the Liberty with itself, ``tests/test_gates.py`` checked that 0.75 is 0.5 plus 0.25, ``tests/test_classes.py`` asserted inside a loop over DFFHQNx2's setup jobs with no count, and ``tests/test_kit_median.py`` checked only an exit code, two words and a file. Found by the same reading.
     - medium
     - The unseen stub lands 1.99 and 2.01 ps from the Liberty on either side, and every written error must equal that shift. The sweep's tolerance is tested against the characteriser's own search and the sweep's probes on one made-up cell over many roots. The loops count their jobs first. The kit tests compare hand-computed medians.
     - ``tests/test_unseen.py::test_direct_values_the_liberty_does_not_hold``, ``tests/test_gates.py::test_sweep_tolerance_covers_a_search_and_a_sweep_of_the_same_root``, ``tests/test_classes.py::test_flop_setup_starts_from_the_other_state``, ``tests/test_kit_median.py::test_figures_by_class_from_the_signoff_run``
   * - R42
     - ``gates/unseen.py`` listed 55 ps among its off-grid pulse points, but 55 ps is on the committed grid, and the test named for points off the grid asserted that it was on it. Found by the same reading.
     - low
     - 70 ps, the centre of the 60 to 80 ps interval, takes its place, and the test asserts that no unseen pulse point is on the grid.
     - ``tests/test_gates.py::test_unseen_points_lie_off_the_grid_and_one_in_the_last_interval``
   * - R43
     - The sweep's 1 fs tolerance on a failure at the stop time was tested at exactly the stop and 250 ps away, never just inside and just past 1 fs. Found by the same reading.
     - low
     - The test takes 0.9 fs and 1.1 fs on both sides of the stop.
     - ``tests/test_sweep.py::test_a_failure_within_1_fs_of_the_stop_is_the_last_step``
   * - R44
     - The ``.ci/run`` guard against an accuracy gate on ``signoff/pending`` was a regular expression of its own, so a gate added or renamed could stand on the list unseen. Found by the same reading.
     - medium
     - The gates and their pending keys are listed once in ``gates/verdict.py``, the gates print their names from it, and ``make pending`` reads it, refusing a garbled list.
     - ``tests/test_verdict.py``, ``make pending`` in CI
   * - R45
     - Every ``--arcs`` build added the four pin capacitance tables (80 runs at 2.1 to 2.3 CPU-s, because of two 600 ps gaps), and CI made about 480 such runs in test builds and fault builds. Found by the cost measurement of the architecture (section Budgets).
     - medium
     - A narrowed build simulates only the tables it selects. An input whose capacitance it did not select is written with none, and the header names it. A fault build judged by signoff therefore lacks pin capacitance, which fails signoff's ``liberty`` items in the fault's copy only, never the item a fault names.
     - ``tests/test_arcs.py::test_a_narrowed_build_simulates_and_writes_only_the_capacitance_it_selects``, ``tests/test_jobs.py::test_select_takes_only_what_it_names_and_refuses_an_empty_choice``
   * - R46
     - Fault builds rebuilt more tables than their catches read: ``fastest_state_dropped`` built all 18 QN delay tables where the timed paths read the CLK and RESETN ones, and the two pulse faults both RESETN low pulses where the sweep reads one. Found by the same cost measurement.
     - low
     - Each fault's build names the tables its catch reads, in a comment above it in ``signoff/umpire.toml``. The clock pulse fault keeps both of its groups, because a narrowed build writes a pulse group only with both.
     - the ``faults`` check of ``signoff run signoff/umpire.toml`` in CI
   * - R47
     - A delay run lasted two watch times after its input edge, a 1,028 ps window on average over the sample's 882 delay runs against about 495 ps needed, at about 1.3 ms of CPU a picosecond. Found by the same cost measurement.
     - medium
     - The window is predicted from the table's finished entries (1.5 times the delay and transition plus 50 ps), and a run whose output has not reached its final band is made again with twice the window, at most three runs, then fails. A shortened window gives the same delay and slew within 0.001 ps on the sample's slowest entry.
     - ``tests/test_windows.py``
   * - R48
     - Each run found its operating point from a cold start, which the architecture (section Simulator) gives as 360 to 500 Newton iterations, a third of a constraint run. A point kept from whichever run a worker loads first would depend on the worker count and the order of tables (finding K4 of the design review). Found by the same cost measurement.
     - medium
     - The point is solved from a cold start once for each set of time-zero levels and kept in the cache under that key, and every run with those levels carries it as ``.nodeset`` lines, which makes it part of the run's key. A point that failed, cannot be read, or holds an input away from the run's level fails the run with one line.
     - ``tests/test_kept_point.py``, ``tests/test_determinism.py``
   * - R49
     - A search whose first pair agreed stepped outward by 1, 2, 4 ps even when both runs carried a margin that placed the boundary, so recoveries took 3.97 runs an entry, removals 5.11 and pulses 6.17. Found by the same cost measurement.
     - low
     - The next run goes where the line through the pair's margins crosses zero, at most 8 ps from the pair and never below a pulse's floor, and stepping outward resumes from it when it agrees too. A line that points back through the pair is not used.
     - ``tests/test_search.py::test_secant_of_an_agreeing_pair_in_either_order``, ``test_no_secant_where_the_margins_cannot_place_it``, ``test_an_agreeing_pair_with_margins_brackets_in_one_more_run``, ``test_the_secant_stops_at_the_floor``
   * - R50
     - Tests ran one at a time (``test_determinism`` alone over 240 CPU-s). Run side by side, two of them shared a ngspice working folder, and a netlist being prepared could be read half written by a process beside it. Found by running the tests in parallel.
     - medium
     - ``make test`` runs the tests over the cores with pytest-xdist. The prepared netlist is written aside and renamed, and left alone when unchanged, and each test session has a folder of its own process.
     - ``tests/test_prepare.py``, ``make test`` in CI
   * - R51
     - Under the SS model cards, DFFASRHQNx1's pin capacitance runs print "singular matrix: check node xdut.n_7_17" at their operating point, which the filter of row R37 fails, so the ``ss_models_labelled_tt`` fault build, which then still built the four capacitance tables, failed and the fault counted as not caught. Found by signoff's faults check in the CI run of commit ``9897379``.
     - medium
     - A narrowed build no longer simulates capacitance it did not select (row R45), so the fault builds only the CLK to QN delays its catch reads. The singular start under SS stays a failure. The SS corner is not characterised, and its row on ``signoff/pending`` names this.
     - the ``faults`` check of ``signoff run signoff/umpire.toml`` in CI
   * - R52
     - With an old report holding PASS and ``signoff`` not on PATH, the release target's signoff line failed, ``|| true`` hid it, and the summary printed SIGNOFF PASS and rewrote ``reports/signoff-release.md``. A report whose verdict said PASS while a check failed also gave PASS. Found by probes of every command with bad input at ``deffbd0``.
     - high
     - ``make release-signoff`` removes the old report first and stops unless signoff's last line is SIGNOFF PASS or SIGNOFF OPEN. The summary refuses a report whose verdict its checks do not give.
     - ``tests/test_signoff_summary.py::test_the_release_stops_when_signoff_cannot_run_and_leaves_no_summary``, ``test_a_verdict_its_checks_do_not_give_is_refused``
   * - R53
     - Bad input was answered three ways: FAIL on stdout with exit 1, a traceback (a ``checks`` entry of the wrong type, a garbled ``--lib``, ``--out`` under a file), or a run that failed only at its end (``unseen``, ``sweep`` and ``tmax`` with ``--out`` under a file). ``sweep`` on a latch ended in a ValueError. Found by the same probes.
     - medium
     - Every command refuses bad input with one line on stderr and exit 2 before any run, an option parser of the project's own answers a bad option in one line, and every output folder is checked as an option. ``sweep`` refuses a cell that is not an asynchronous flip-flop by its class. The README states the exit codes once.
     - ``tests/test_cli.py::test_an_output_folder_under_a_file_is_refused``, ``test_sweep_refuses_a_cell_of_another_class``, ``test_a_bad_option_is_one_line``, ``tests/test_signoff_summary.py::test_garbled_report_is_refused``, ``tests/test_yosys_map.py::test_a_library_without_the_cells_is_refused_in_one_line``
   * - R54
     - The command in every Liberty header could not be run: ``--cells`` named a cell where the option takes a file, and an ``--arcs`` pattern was unquoted. An ``--arcs`` build that selected one state of SETN's pulse wrote the unconditional group from that state alone. Found by the same probes.
     - medium
     - The header names the cells file by path and quotes every pattern. A narrowed build writes a group with no ``when`` only when every state of it was built, and otherwise names it in the header.
     - ``tests/test_jobs.py::test_the_header_command_runs_as_written``, ``tests/test_arcs.py::test_a_narrowed_build_writes_an_unconditional_group_only_with_all_its_states``
   * - R55
     - A committed number could not be traced: ``lib/TT`` holds no trace, and ``trace ID --out lib`` found no table. ``trace SETN/capacitance`` also matched RESETN's table. Found by the same probes.
     - medium
     - ``trace`` matches a table name exactly or as a glob. On a library with no trace beside it, it rebuilds the matching tables into ``build/trace``, prints their runs, and fails when a rebuilt value differs from the committed one.
     - ``tests/test_cli.py::test_trace_of_a_committed_sample_entry_rebuilds_its_table``, ``test_trace_matches_a_table_name_whole``
   * - R56
     - ``signoff/pending`` had no row for the study of flat derates against the root-sum-square sensitivity spread, which the specification names as later work, so the list could read empty while it was unbuilt. Found by the same probes.
     - medium
     - The specification's commands, checks, faults, cells, flavours, corners and later work are listed once in ``signoff/parts.toml``, and a test holds each either built or on the list, never both and never neither.
     - ``tests/test_parts.py``
   * - R57
     - A build printed nothing until a table finished (over 4 minutes on one core), numbers came out at float precision (a 95th percentile of 12.099999999999998, brackets of 34.495000000000005), ``--help`` listed four commands, and the usage lines of ``paths`` and ``yosys`` named modules. Found by the same probes.
     - low
     - A progress line every 10 runs of a table, with its runs, those from the cache and the entries left; figures rounded to 0.001; ``--help`` lists every command; every usage line names ``umpire-sheets`` and its command.
     - ``tests/test_jobs.py::test_a_progress_line_every_ten_runs_of_a_table``, ``tests/test_cli.py::test_trace_prints_a_good_file``
   * - R58
     - Every capacitance run had two 600 ps gaps (2.18 CPU-s a run on the median in the sample), which only SDFHx1's SE and SI need: at 200 ps every other pin of the six cells passes the settling bound, and at 300 ps SDFHx1's SI still fails it. Found by the cost measurement of the architecture (section Budgets), with capacitance builds of the six cells at gaps of 100, 200 and 300 ps.
     - low
     - The gap is 200 ps, and a run in which an edge's current has not died away is made again with twice the gap, at most three runs (200, 400, 800 ps), then fails. A capacitance run of DFFASRHQNx1 takes 0.89 CPU-s on the median against 1.90 with the 600 ps gap, both built with 6 workers. The written capacitances of the six cells move by -0.92 to +0.03 % (SDFHx1's largest D fall capacitance the most), and the least ends of their ranges by -0.42 to +0.58 %, because the bound limits the current at the gap's end and not the charge still to come; ``doc/method.rst`` states this. No other figure changed.
     - ``tests/test_capacitance.py::test_the_gap_doubles_while_the_current_flows``, ``test_a_third_unsettled_run_fails``, ``test_the_short_gap_counts_all_but_a_hundredth_of_the_long_gaps_charge``, the capacitances of the six committed cells of version 0.5.1
   * - R59
     - Removal was to narrow by bisection where regula falsi costs more, and neither cost had been counted. Found by the same cost measurement.
     - low
     - Bisection from a bracket takes a number of runs fixed by its width, so each summary now counts, per class, the runs regula falsi spent narrowing first brackets and the runs bisection would spend on the same brackets. In the six cells of version 0.5.1 regula falsi takes fewer in every class of every cell (DFFASRHQNx1, run ``963954d63049``: removal 0.55 against 0.87 runs an entry, recovery 0.44 against 0.69, pulse width 1.80 against 2.31) but ICGx2's setup (run ``245a1bd74055``: 1.04 against 0.93, 22 runs of the cell's 2,550). Removal therefore keeps regula falsi, no class narrows by bisection, and ``umpire-sheets bench`` prints both figures at every CI run.
     - ``tests/test_search.py::test_narrowing_counts_runs_after_the_first_bracket_and_the_halvings_it_needs``, ``test_narrowing_at_the_width``, ``tests/test_bench.py``
   * - R60
     - A narrowed build of ICGx2 that did not select its CLK to GCLK delays failed with "kit timing groups not written and not on signoff/pending", because the kit's ``combinational_fall`` groups were compared with the planned arcs under their own timing type, while they are measured as the ``combinational`` arc. Found by the capacitance builds of row R58.
     - low
     - The comparison takes a group's timing type as it is measured, so such a group is named as not selected by ``--arcs``.
     - ``tests/test_arcs.py::test_a_narrowed_build_names_an_unselected_one_edge_combinational_group_as_unselected``
   * - R61
     - A disabled clock gate's kept value was judged up to the clock's falling 50 % crossing, while the architecture (section Measurements) ends the check window before any later clock edge reopens a latch, and ICGx2's latch reopens as the clock falls. Off the grid, at a clock slew of 7.5 ps, the falling ramp kicks the latch node ``n_m3_d`` to -0.073 V before its 50 % crossing, 10.5 % of the supply from the parked run's prediction, so SE's disabled setup at (120 ps, 7.5 ps) failed at every offset up to 99 ns and the refinement searches of ICGx2 ran on with ever longer windows. Found by the refinement searches of the six cells of version 0.5.1.
     - high
     - The clock gate's window ends where the clock's falling ramp starts, for the kept values and the captures alike. ICGx2 rebuilt: only the four disabled setup and hold tables and their unconditional worst move, by -0.58 to +0.45 ps (ENA's disabled hold rise at (80 ps, 5 ps) the most, -27.677 to -28.256 ps), and no delay, capture, pulse width or capacitance moves (run ``245a1bd74055`` of version 0.5.1 against the same code with the new window).
     - ``tests/test_class_runs.py::test_gate_disabled_setup_is_judged_before_the_clock_falls`` (fails with the window to the 50 % crossing), the ICGx2 library of version 0.5.2
   * - R62
     - ``umpire-sheets refine`` wrote the grid file back without its cells sections, so the first refinement dropped DFFHQNx2's and ICGx2's own delay loads (1.44 to 92.16 fF), and every later build of those cells would have used the template's loads. Found by the same searches.
     - high
     - The cells sections are read before any search and written back as they were.
     - ``tests/test_refine.py::test_command_keeps_the_cells_own_index_values`` (fails without the fix)
   * - R63
     - The refinement of the architecture (section Grid) cannot be applied within CI's bound. Its 2,799 direct searches on the six cells of version 0.5.1 miss the 1 ps limit in 11 of the 12 intervals of the shared constraint template and 3 of the 9 of the pulse template, by 1.05 to 4.33 ps, so the constraint template would grow from 7 by 7 to 13 by 12 points and the pulse template from 10 to 13. The sample searches the same committed grid, so its recovery and removal tables would grow from 196 to 624 entries and the sample from 2,293 to about 4,200 runs, about 32 min on 2 cores at the measured 2,293 runs in 17.5 min, which takes ``.ci/run`` from 50 min to about 65 min against its 60 min bound, before the fault builds that read those tables grow too. DFFASRHQNx1 refined on its own misses still gains 7 constraint points and 2 pulse points. Found by running the refinement.
     - high
     - For the constraint template, none in this change: its grid is left as it was and its refinement stands on ``signoff/pending`` with these figures. The pulse template's refinement is applied (30, 57.5 and 70 ps), which adds 24 entries to the sample; ``umpire-sheets refine`` takes ``--template`` to refine one template. The design has to choose between a grid per table (Liberty allows an index in each table), a sample on a grid of its own, or a second look at the 1 ps limit next to the 0.5 ps bracket, which lets a table entry and a direct search each sit up to 0.5 ps on the passing side.
     - the refinement report in ``doc/figures.rst`` (section Release refinement: the pulse grid refined, the constraint grid not); ``tests/test_refine.py::test_command_refines_only_the_named_template``
   * - R64
     - A capture's events started 50 ps after the last edge of its prelude, before the cell had settled, so setups were written up to 12 ps optimistic: SDFHx1's D fall setup under (!SE * !SI) at (20, 20) ps was 4.84 ps after the project's prelude and 11.6 to 12.1 ps with D held 50 to 1,000 ps (the kit 8.67 ps), and DFFHQNx2's D fall setup 0.05 ps against 1.68 ps. Signoff's arcs check found SDFHx1's D setup at (160, 5) ps still failing 2 ps above the table, and the ``tool:`` row on ``signoff/pending`` blamed signoff's criterion. Found by decks and a measurement that share no code with the project's.
     - high
     - ``umpire-sheets history`` finds every check class's value at 50, 300 and 1,000 ps of history, doubled on until two successive values agree within 0.1 ps, and from the operating point, with searches closed to 0.05 ps, and writes ``lib/history.toml``, the history each class is built at: the shortest where its values fall as the history lengthens, else the settled one, which is the operating point where it agrees with the longest settled transient within 0.1 ps. The six cells and the sample were rebuilt on it as version 0.6.0: SDFHx1's D fall setup under (!SE * !SI) at (20, 20) ps is 8.19 ps and at (160, 5) ps 37.91 ps, where signoff's arcs check now finds the cell working, so the ``tool:`` row is gone.
     - the history study (``doc/history.rst``), ``tests/test_history.py``, ``tests/test_history_runs.py::test_the_scan_flop_se_rise_setup_by_the_rule_agrees_with_its_longest_settled_history``, the libraries of version 0.6.0 and their comparison with 0.5.2 in ``doc/versions.rst``
   * - S1
     - The operating point is not the worst history for a hold: a recent change of D lets a later D edge pass faster, so a toggling hold can be larger after a short history, and a start from the operating point would lower it.
     - high
     - The study records per class whether the value grows or falls with the history, and a class that falls is built at the shortest history.
     - ``tests/test_history.py::test_values_that_fall_with_the_history_build_at_the_shortest``, ``test_a_class_that_falls_needs_no_settled_history``, ``test_a_mixed_class_follows_the_largest_move_in_either_order``; the direction of every class in ``doc/history.rst``
   * - S2
     - Without a prelude the stored state would live only in the kept operating point's nodesets, which the sweep's batch decks never carry, so their cold operating point would pick the state and the RESETN pulse entry might never move.
     - high
     - The deck writes the stored state as ``.ic`` lines on the loops closed at its levels, and a run whose output is not at the stored level 1 ps in fails with one line.
     - ``tests/test_history_runs.py::test_the_sweeps_batch_deck_of_the_reset_pulse_starts_in_the_stored_state``, ``tests/test_history.py::test_a_run_whose_output_is_not_at_the_stored_level_1_ps_in_fails_in_one_line``, signoff ``faults`` in CI
   * - S3
     - A 0.1 ps rule read off 0.5 ps brackets: a 0.02 ps move can read as 0.25 ps and a 0.3 ps move as none.
     - medium
     - The study's searches close to 0.05 ps; the tables keep 0.5 ps.
     - the study's figures in ``doc/history.rst``, each a passing end of a 0.05 ps bracket with its run
   * - S4
     - SDFHx1's figures are not settled at 1,000 ps (SE rise setup 30.57, 31.07 and 31.32 ps at 50, 300 and 1,000 ps), so a rule that stops at 1,000 ps, or a test that compares the operating point with 1,000 ps, fails on a correct build.
     - medium
     - Histories double until two successive values agree within 0.1 ps, four doublings at most, and the operating point is adopted only where it agrees with the longest settled transient.
     - ``tests/test_history.py::test_an_entry_still_moving_0_11_ps_doubles_on``, ``test_an_entry_that_never_settles_stops_after_its_doublings_and_fails_a_growing_class``, ``tests/test_history_runs.py::test_the_scan_flop_se_rise_setup_by_the_rule_agrees_with_its_longest_settled_history``
   * - S5
     - One stored bit set on every listed node cannot hold a toggling hold's state, where the open master follows D while the slave holds the other value: a nodeset pulls the master to D, and an initial condition releases a clamped master into a swing 10 ps before the clock.
     - medium
     - Only the loops closed at the time-zero levels are set. ``lib/storage_nodes.toml`` records each loop's role and its high node, which ``umpire-sheets storage`` finds by force runs.
     - ``tests/test_history.py::test_a_toggling_hold_sets_the_slave_and_leaves_its_open_master_to_d``, ``tests/test_history_runs.py::test_a_toggling_hold_starts_with_its_master_following_d_and_its_slave_holding_the_other_value``, ``tests/test_storage_force.py``
   * - R65
     - A ``.nodeset`` on the stored nodes does not hold a loop (DFFHQNx2's slave went back to the cold point's state at CLK low, D low), and ``.ic`` from a cold start passes singular steps before source stepping completes the point (DFFHQNx2, ``n.xdut.nm10#di``), which the run's line filter fails. Found while the start from the operating point was built.
     - medium
     - The stored state's point is the first time point of a 1 ps transient whose stored nodes are held by ``.ic`` and whose other nodes start from the levels' cold point. A singular step of that point passes only where gmin or source stepping then completes it (ICGx2 with its latch held high, ``n.xdut.nm6#di``); every other singular line still fails.
     - ``tests/test_session_filter.py::test_a_held_stored_state_passes_a_singular_step_only_when_stepping_completes_it``, ``tests/test_kept_point.py``
   * - R66
     - A kept value's parked run had its check events both ramps plus 100 ps later than the run, so after a transient history a node still settling from the prelude was predicted at another phase of its settling and counted as a disturbance: ICGx2's disabled ENA hold at (40, 40) ps read -3.58 ps at a 50 ps history against -27.15 ps with the fix. Found by the history study's first runs.
     - high
     - The parked run keeps the run's history, a kept value places its clock edge (not its earliest edge) the stated time after the prelude, and the prediction starts where the parked run's prelude ends, or at any time before its first edge where it starts from the operating point.
     - ``tests/test_stimulus.py::test_an_anchor_keeps_the_clock_edge_the_settling_time_after_the_prelude``, ``tests/test_parked.py``, the study's kept-value figures
   * - R67
     - A removal's output was judged from time zero, so a prelude that sets the asserted state through the output failed every offset ("the output moves 101.7 % of the supply"). Found by the same runs.
     - medium
     - The output is judged from the clock edge, as a hold's is from its first check edge.
     - the study's removal figures in ``doc/history.rst``
   * - R68
     - 50 ps after a prelude that asserts RESETN, DFFASRHQNx1's QN is still rising (its RESETN to QN delay is about 61 ps), so no removal offset can pass and the search runs outward to the end of its windows. Found by the same runs.
     - low
     - The study records such a history as undecided, counts it towards the doublings, and rules on the histories it decided; a check whose start from the operating point cannot be decided fails the study.
     - ``tests/test_history.py::test_an_undecided_history_counts_towards_the_doublings_and_the_shortest_decided_one_rules``
   * - R69
     - Some entries never settle within four doublings: DFFHQNx2's toggling D hold at (320, 320) ps falls by about 0.13 ps a doubling (-4.81, -4.99, -5.12 and -5.25 ps at 300, 1,000, 2,000 and 4,000 ps) towards -5.92 ps from the operating point, so a study that required every entry to settle would never end. Found by the study.
     - medium
     - An entry stops doubling after four doublings (16,000 ps) and stays unsettled. A class whose values fall needs no settled history, because its shortest history rules; a class that grows or stays flat with an unsettled entry fails the study.
     - ``tests/test_history.py::test_a_class_that_falls_needs_no_settled_history``, ``test_an_entry_that_never_settles_stops_after_its_doublings_and_fails_a_growing_class``
   * - R70
     - The test of the fix asks that SDFHx1's SE rise setup under (D * !SI) at (20, 20) ps, built by the rule and from the study's longest settled history, agree within 0.1 ps. The entry never settles: the rule builds it from the operating point at 25.92 ps, and a 16,000 ps history, the longest the study simulated, gives 24.68 ps, 1.24 ps lower and still creeping up by about 0.35 ps a doubling (row R69). Found by the test.
     - low
     - None in the method: the operating point is the limit the transient approaches and the more restrictive value. The test stays in as a listed miss.
     - ``tests/test_history_runs.py::test_the_scan_flop_se_rise_setup_by_the_rule_agrees_with_its_longest_settled_history`` (strict xfail), ``project:miss:R70`` on ``signoff/pending``
   * - R71
     - With the clock edge of a kept value placed the history after the prelude, a slow constrained ramp starts before it: SDFHx1's static holds at (80, 5) and (160, 5) ps, whose D ramp starts 97 ps before its 50 % point, put the change before the end of a 50 ps history's prelude at every offset, and a search that wandered to -53 ps stopped the table with "the parked run rests only from". Found by the rebuild of version 0.6.0.
     - high
     - The anchored clock edge comes later by half the difference of the ramps where the constrained ramp is the slower (none at the study's equal slews), a run whose window would start before the prelude ends fails without a margin so the search goes on, and a search whose failing end is such a run fails its table with one line, never writing a boundary that the history cut off.
     - ``tests/test_stimulus.py::test_room_puts_a_slow_change_at_zero_offset_the_history_after_the_prelude``, ``tests/test_parked.py::test_a_kept_search_that_passes_before_rest_on_its_way_keeps_its_boundary``, ``test_a_kept_search_whose_boundary_lies_before_the_prelude_ends_cannot_be_decided``, the hold tables of version 0.6.0
   * - R72
     - The study rules each class on the first ``when`` state of one table, and the other states follow that rule unstudied. SDFHx1's SE fall setup is built from the operating point, which its (D * !SI) table supports, while its (!D * SI) table at (320, 80) ps stands 3.23 ps below version 0.5.2's value after 50 ps (the unconditional table, the larger of the two states, does not move down). Found by comparing the rebuilt libraries with version 0.5.2 (``umpire-sheets moves``).
     - medium
     - Version 0.6.3: each side state of a class is a class of its own (``plan.by_state``), and both history studies rule every state on its own entries, 457 entries against 289. SDFHx1's SE fall setup under (!D * SI) is built at 300 ps by the history study and at a 1,000 ps clock history by the clock history study.
     - the studies of version 0.6.3 (``doc/history.rst``); ``tests/test_classes.py`` (the states' classes), ``tests/test_history.py`` (every table studied, two tables of one class refused)
   * - R73
     - With RESETN's removal built 300 ps after a prelude that asserts RESETN, the sweep took the prelude's asserting edge for the release and read QN's extremes over the whole run, prelude included, so every offset failed and the sweep measured the removal past 0.75 ps (no passing end up to 47.5 ps). The reset pulse fault's patch no longer applied to the split ``measure/checks.py``, and signoff's faults check failed on it. Found by the release run of signoff on version 0.6.0.
     - high
     - The sweep takes the pin's last edge as the release and reads the output's extremes from the clock edge; it then places the removal at 33.500 ps against the Liberty's 33.574 ps. The patch was made again on the split file, and a test applies every fault patch to the tree.
     - ``tests/test_sweep.py::test_a_removals_extremes_are_read_from_the_clock_edge_after_its_history``, ``tests/test_layout.py::test_every_fault_patch_applies_to_the_tree``, ``umpire-sheets sweep`` in CI, signoff ``faults``
   * - H3
     - A departure measured from the parked run's prediction counts an open master following a slow input as a disturbance, so removals and flip-flop holds stood up to 62 ps above the kit's at slow slews (DFFASRHQNx1 RESETN removal at (320, 320) ps 151.13 ps against 88.99 ps, version 0.5.2), and DFFASRHQNx1's slave node in contention with the reset sits at 35 % of the supply in the parked run itself, so no fixed node level judges a removal.
     - medium
     - A removal is judged on QN alone, the failed capture. A flip-flop's static hold is judged on QN alone, and the written hold is the larger of it and the toggling capture. Every latch (DHLx1, DLLx1, ICGx2) keeps the output and the prediction within 10 %, because fixed node levels wrote ICGx2's disabled ENA hold 8.1 to 31.5 ps below the kit's at the study's five points while DHLx1's fall holds stand 8.8 to 45.4 ps above it on the present rule; one rule for both stands on ``signoff/pending`` as ``project:method:latch-rule``.
     - ``tests/test_recorded.py::test_recorded_removal_passes_on_qn_while_its_slave_node_leaves_its_rail``, ``test_recorded_removal_qn_scaled_to_each_side_of_the_band``, ``test_recorded_static_flop_hold_failed_by_the_node_rule_passes_on_qn``, ``test_recorded_latch_hold_with_no_node_judged_fails``, ``tests/test_worst.py::test_flop_hold_is_the_larger_of_its_static_and_toggling_states_either_order``, the kept-value study in ``doc/method.rst`` with both latch rules at five slew pairs, the libraries of version 0.6.1
   * - H5
     - With removal judged on QN alone the ``storage_nodes_unjudged`` fault cannot move the sweep's removal entry, and the sweep judged no latch or clock gate.
     - medium
     - The sweep gains ICGx2's disabled ENA hold at (20, 20) ps, with its own parked run and ``.meas`` samples of the latch nodes, GCLK's extremes up to the start of the clock's fall, and the latch rule stated again in its own code. Measured with the project's one-entry searches at (20, 20) ps, the fault moves that entry from -20.14 to -36.63 ps and DHLx1's D fall hold from 4.31 to -9.66 ps, so the catch moved to the clock gate. The sweep places the committed entry at -20.250 ps against the Liberty's -20.184 ps, and under the fault the written -36.722 ps is measured past 0.75 ps, every offset up to -22.750 ps failing.
     - ``tests/test_sweep.py`` (the prediction, its sampling and missing values, the gate's window, the gate's Liberty required), signoff ``faults`` in CI
   * - H6
     - A removal judged on QN is written at the passing end of a 0.5 ps bracket near a full flip, so a solver setting that moves the flip could put the written value on the failing side of another simulation.
     - medium
     - The study searched the flip again at ``tmax`` 0.099 ps and at ``abstol`` 1e-12: it moves by at most 0.150 and 0.035 ps. At eight of ten points the written value at a 0.05 ps bracket lies within 0.16 ps of the flip, and at RESETN (320, 5) and (320, 320) ps 9.79 and 5.28 ps above it, where QN moves past 10 % and returns. Signoff's simulation at every written removal is the cross-check.
     - the kept-value study in ``doc/method.rst`` (flip distance and flip moves); signoff ``arcs`` on the removals of the release run and of CI
   * - H8
     - The clock gate's rule was justified by "ENA moves while the latch is closed", which is false for its disabled setup, its low pulse and every negative disabled hold.
     - medium
     - The reason is restated in the Liberty header, ``doc/method.rst`` and the code: a latch's output shows its node only past the inverter's threshold, and GCLK sits behind an AND gate. The study covers DLLx1 and the clock gate's disabled setup and low pulse under both latch rules and on the output alone: the disabled setup on the present rule stands 5.66 to 7.69 ps above its output-alone boundary.
     - the kept-value study in ``doc/method.rst``
   * - H9
     - The moved storage catch reads an ICGx2 table that CI never builds, so its fault build simulates every run of it, and the patch's first lines still said the sweep judges the removal's storage nodes.
     - medium
     - The fault build (``make fault-build-gate``) narrows to ICGx2's ENA hold group, whose two tables a narrowed build writes together, into ``build/fault``, and puts it where the sweep reads the clock gate in signoff's copy of the tree: 490 runs, 746 s on the one core that signoff gives each fault in the release run. Its time is counted in the signoff stage of CI. The patch's first lines say what it now does.
     - signoff ``faults`` time in the CI of this change (``doc/versions.rst``, section Version 0.6.1); ``tests/test_layout.py::test_every_fault_patch_applies_to_the_tree``
   * - R74
     - The history each class is built at (``lib/history.toml``) was studied while removals and the flip-flops' static holds were judged on their storage nodes. On QN alone their values may settle at another history, and the rule may no longer give their most restrictive value. Found by reading the rule file against the new criteria.
     - low
     - None in this change, which builds on the history repair's rule as it stands: the removal classes and the static holds keep the histories the study gave them (the operating point, 50 or 300 ps). The written flip-flop holds were the toggling capture at every point of the kept-value study, whose history is unaffected. Version 0.6.3 studies them again on QN alone, with every state a class of its own, and builds each at the history that study gives: DFFHQNx2's static D fall hold moved from the operating point to 50 ps.
     - the history study of version 0.6.3 (``doc/history.rst``)
   * - R75
     - Setups after a clock capture at the check's own levels lay 2.34 to 4.41 ps above version 0.6.1.
     - high
     - Clock histories studied for every class; 22 classes built at one (``lib/clock.toml``), version 0.6.2.
     - ``umpire-sheets clocked`` in CI; ``tests/test_clocked_runs.py``
   * - R76
     - SDFHx1's SE fall setup under ``(!D * SI)`` at (20, 20) ps stood 2.62 ps below a search after a clock capture in version 0.6.2: the studies ruled its class on the ``(D * !SI)`` state alone.
     - high
     - Each side state a class of its own, ruled by both studies (row R72); version 0.6.3 builds the table at a 1,000 ps clock history: 10.80 ps against the search's 10.82 ps.
     - ``umpire-sheets clocked`` in CI; ``tests/test_clocked_runs.py``

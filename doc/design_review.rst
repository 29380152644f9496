Design review
=============

This is the project's review table. Rows 1 to 11 are the findings of the design review of the architecture, each with what the project does about it and the test or run that covers it. Rows 12 to 14 were found while the first cell was built. Rows 15 to 18 are the cases of a second reading of the architecture, found without simulation. Rows 19 to 22 are the faults that a review of the landed sample (run ``8261ae50583f``) found in the method, and rows R1 to R5 are the findings of the review of the change that repairs them. Rows 23 to 29 are the faults that a probe of the landed tree, used as a new user would, found in the gates, the file names, interrupts and input handling, and rows R6 to R8 are the findings of the review of their repair. Rows R9 to R15 are the findings of the review of the change that adds the five other cells (the cell classes, the stored-state preludes and the per-cell load index), made with the requirements, the architecture and the built tree, and each checked by a run or by reading as it says. A row whose part is not built yet says so and stands on ``signoff/pending``.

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
     - None in this change. The criterion is the specification's, on the cell's output. A margin would need the latch's own node of the extracted netlist, whose name differs from cell to cell. The written value is the passing end of the bracket and signoff's arcs check simulates it; the case stands as a listed miss.
     - ``tests/test_class_runs.py::test_gate_disabled_hold_keeps_a_picosecond_of_margin`` (listed miss, expected to fail)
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
     - A run that fails with "timestep too small" inside its window is kept as failed and made once more with half the ``tmax``; a second failure fails the run. The smaller step can only be more accurate (``doc/tmax.rst``).
     - ``tests/test_jobs.py`` (a failure inside the window is made again at half the tmax, a second one fails); SDFHx1 itself is not written (R19)
   * - R18
     - SDFHx1's SI capacitance failed its settling check in four states (SE low, D high, SI rising while the mux does not select it): the last 50 ps of the 300 ps window held 0.20 to 0.26 % of the edge's charge against 0.2 %, decaying by about a fifth every 50 ps. Found by the release build.
     - medium
     - The capacitance window is 600 ps for every pin and cell, which leaves such a tail near 0.06 %. The settling bound is unchanged.
     - ``tests/test_capacitance.py`` (settling just inside and past the bound, the 1.00 fF read-back), the capacitances of the committed library; SDFHx1 itself is not written (R19)
   * - R19
     - One SDFHx1 SI capacitance state (SE, D and CLK low, SI rising first, from the other stored state) fails with "timestep too small" on an internal node at every ``tmax`` tried (at 922 ps with 1 ps and 0.5 ps, at 591 ps with 0.9 ps, at 7 ps with 0.25 ps), in a worker and in a fresh process alike. The cell's build therefore fails, and no SDFHx1 Liberty is written.
     - high
     - None in this change. SDFHx1 stands on ``signoff/pending`` (``umpire:liberty:SDFHx1_ASAP7_75t_R/tt/present``) with this reason; its setup, hold, pulse and delay tables are searched and cached.
     - not built

Method
======

Every constraint is the passing end of a bracketed search on the offset between two input events, judged on transistor-level transients of the kit's extracted netlist. Delays and slews are single transients. The decks, the criteria and the search are described here in the order a table is built.

Netlist and simulator
---------------------

The cell's subcircuit and the ``PM_`` subcircuits it instantiates are cut from ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp``. Device lines get a leading ``N`` (ngspice needs it for an OSDI model) and lose ``W``, because BSIM-CMG takes the width from ``nfin``. Preparation can also place a capacitor to ground on every net that no extracted capacitor touches (SDFHx1's scan multiplexer stack nodes), at the value its study sets in ``doc/floating.rst``, which is none. Nothing else changes, so signoff, which simulates the kit's ``.sp`` with the same model cards, sees the same circuit.

ngspice 45 runs in-process through libngspice, one session per worker process, with ``set num_threads=1`` and ``bsimcmg.osdi`` loaded. A deck template (``src/umpire_sheets/decks/``) holds the supplies, one PWL source per input, the cell and a load on its output, with ``.options klu method=gear abstol=1e-11``. The current tolerance is ten times ngspice's default, because at the default SDFHx1's leakage-only stack nodes keep Newton at 13 to 14 iterations a time point and end some runs with "timestep too small"; ``doc/abstol.rst`` shows that it moves no delay of any cell by more than 0.01 ps and no constraint by more than 0.06 ps. Between runs every PWL source and the load are restated with ``alter``, and the transient is ``tran 1p STOP 0 1p``; ``tmax`` is chosen in ``doc/tmax.rst``. A run fails on any ngspice line that a pattern of ``spice/session.py`` names as a failure (an error, a singular matrix, a time step too small, no convergence, an unknown or missing name, a dropped instance line), a transient that stops early or a missing vector, and a failed run ends its table with an error that names the deck hash. There is one exception. At exactly the stop time, ngspice 45 can fail the very last step with "timestep too small": that run is kept as failed and the window is run again 1.37 ps longer, and a second failure fails the run. The same failure inside the window fails the run at once. ICGx2's first operating-point solve can start singular on two named nodes and is then completed by dynamic gmin stepping, so those two lines pass when that completion follows them (row R37 of ``doc/design_review.rst``). It was once made again at half the ``tmax`` for SDFHx1, but at ``abstol`` 1e-11 no run of the six cells needs that (builds of this change).

A plain operating point of these cells takes 360 to 500 Newton iterations, because direct Newton gives up and gmin stepping finishes it. Each run therefore starts from a kept operating point. It is solved once from a cold start, with ``op``, for each set of time-zero input levels, and kept in the cache under the hash of that deck and those levels (and of the instance parameters, when sensitivities alter them). Every run with those levels carries its node voltages as ``.nodeset`` lines, so Newton needs a few iterations, and the kept point is part of the run's deck and so of its cache key. Keying by the levels, not by whichever run a worker loads first, keeps builds with 2 and 8 workers byte-identical. The nodes set are the cell's own and its outputs, never a driven input, a supply or a device's internal node. A kept point that failed, cannot be read or holds an input away from the run's own level fails the run with one line. A flip-flop has two stable states at the same levels, and a run with and without the kept point reaches the same one (``tests/test_kept_point.py``).

A start from the operating point with a stored state keeps a second point for those levels and that state. A ``.nodeset`` alone does not hold a loop (DFFHQNx2's slave returned to the cold point's state), and ``.ic`` from a cold start passes singular steps before source stepping completes it, so the point is solved as the first time point of a 1 ps transient whose stored nodes are held by ``.ic`` and whose other nodes start from the cold point. Where its first Newton steps are singular and gmin or source stepping then completes the point, the warning does not fail it (ICGx2's latch held high starts singular on ``n.xdut.nm6#di``); any other singular step, and every singular step of a transient, still fails. The run's deck keeps the ``.ic`` lines and sets every other node from this point.

A delay run stops once its output has settled. Its window after the measured input edge is 1.5 times the delay and transition that the finished entries of its table predict, by the same extrapolation as the search's, plus 50 ps. A run whose output does not end in the band of its new rail, or shows no full edge, is made again with twice the window, at most three runs in all, and then fails. The first entry of a table, with nothing to predict from, takes the long window of two watch times and 100 ps. On the sample's slowest entry (CLK to QN rise at 320 ps and the largest load) the short window gives the long window's delay and slew within 0.001 ps (``tests/test_windows.py``).

Runs are cached in ``build/cache.sqlite`` under the SHA-256 of the deck (with the model and netlist paths as placeholders), the alter and tran commands, and the hashes of the model card, the prepared netlist, the OSDI file and the ngspice version. Every worker reads the cache and writes each of its runs to it as the run ends.

Stimulus
--------

Inputs are straight ramps between the rails. A slew index is the 10 to 90 % time, so the full ramp lasts slew / 0.8, and every event time is the 50 % point of its ramp. Two edges of one pin that overlap (a pulse shorter than its ramps) turn where the two ramps meet, which keeps the 50 % crossings the stated width apart.

Every check starts from a stored state, which the check then keeps or replaces, and its value depends on how long its inputs have held their levels before its first edge, because slow internal nodes remember the last edges (SDFHx1's unextracted scan-multiplexer nets and the slave nodes a clock edge leaves settling). Each check class of each cell is therefore built at the history the history study (``doc/history.rst``) found most restrictive, and ``lib/history.toml``, which the study writes, gives it.

A start from the operating point has no prelude. The check's own levels hold from time zero, and the stored state is written into the deck as ``.ic`` lines on every loop that is closed at those levels: the slave of a flip-flop while CLK is low, both loops while CLK is high, and a latch's loop (the clock gate's too) while its clock is off the open level. An open loop follows its input, so it is never set. A toggling hold thus starts with its open master following the old D while its slave holds the other value. The ``.ic`` lines hold their nodes through the transient's own operating point and let them go at time zero, and a run whose output does not show the stored level within 10 % of the supply 1 ps in fails with one line. Checks that start open (a latch's setup and hold at its closing edge, and the clock gate's enabled and disabled setups and holds, whose clock is low) set nothing.

A transient history sets the stored state with a prelude of 5 ps edges, 50 ps apart, and the check's first edge follows the stated time after the prelude's last edge. A kept value places its clock edge, not its earliest edge, at that time, so that its parked run, whose own change comes after the clock, shares the run's history. Where the constrained ramp is the slower, the clock edge comes later by half the difference of the two ramps, so that a change at zero offset starts no earlier than the history after the prelude. The earliest edge still starts at least 1 ps after the prelude. A kept-value run whose window would start before the parked run's prelude ends fails without a margin, because its change then comes before the history and far before the clock, and a search whose failing end is such a run cannot be decided at that history and fails its table (review rows R66 and R71).

.. list-table::
   :header-rows: 1

   * - Cell class
     - Prelude of a transient history
   * - flip-flop with asynchronous pins (DFFASRHQNx1)
     - the pin that forces the wanted state is held asserted from time zero and released; for recovery and removal, the other asynchronous pin is asserted from time zero, released, and the check's own pin then asserted
   * - flip-flop (DFFHQNx2, SDFHx1)
     - the data pins start at levels that capture the wanted state, CLK makes one full pulse, and the data pins return to the check's own levels
   * - latch (DHLx1, DLLx1)
     - CLK starts at its open level with D at the wanted state, closes, and D returns; a check that starts open has D start at its new level and return to the old one
   * - clock gate (ICGx2)
     - CLK starts low with the enable pins at levels that latch the wanted enable, rises, and the enable pins return; a check that starts with CLK low has its pin start at its new level and return

The measured edges of a check are always its own, never one of the prelude's, so a prelude that moves the clock cannot shift a delay.

Criteria
--------

.. list-table::
   :header-rows: 1

   * - Check
     - Expected output
     - Passes when
   * - recovery, clock pulse
     - QN takes the captured D
     - a capture: QN's last 50 % crossing and its entry into the band within 10 % of the supply of its new rail each come no more than 10 % later than in the reference run, and QN then stays in the band until the end of the window
   * - asynchronous pulse
     - QN takes the asserted value
     - a capture, with the delays taken from the asserting edge
   * - removal
     - QN keeps the asserted value
     - a kept value: QN never moves more than 10 % of the supply from it, and the storage nodes stay with the reference from the start of the release
   * - flip-flop setup
     - QN takes the new D (SE, SI), starting from the other state
     - a capture, with the delays taken from the clock edge
   * - flip-flop hold
     - QN takes the old D, searched twice: with QN already at that value and with QN at the other one
     - static: a kept value, with QN judged from the first check edge and the storage nodes from the start of D's change; toggling: a capture. The larger of the two is written
   * - latch setup at the closing edge
     - Q takes the new D and keeps it after the latch closes
     - a capture, with the delays timed from D's 50 % point and the reference run's D moved long before the closing edge
   * - latch hold at the closing edge
     - Q keeps the old D
     - a kept value, with the storage nodes judged from the start of D's change
   * - clock-gate setup and hold, enabled
     - GCLK rises with CLK and stays high until CLK falls
     - a capture, timed from the CLK rise, on the waveform up to the start of CLK's falling ramp
   * - clock-gate hold, disabled
     - GCLK stays low
     - a kept value on the waveform up to the start of CLK's falling ramp, with the storage nodes judged from the start of the enable's change
   * - clock-gate setup, disabled
     - GCLK stays low, and the latch has taken the off value when it closes
     - a kept value on the waveform up to the start of CLK's falling ramp, with the storage nodes judged from 1.1 times the enabled CLK to GCLK delay after CLK's rising 50 % crossing
   * - latch pulse (the open phase)
     - Q takes the new D
     - a capture, timed from the opening edge, and Q holds after the latch closes
   * - clock-gate high pulse
     - GCLK makes a full pulse
     - a capture timed from the CLK rise, in which GCLK must also be inside the upper band before CLK's falling 50 % crossing, so a runt pulse fails
   * - clock-gate low pulse, enabled
     - the open latch takes the enable in place of the off value it held, and GCLK rises with the next clock edge
     - a capture, timed from the clock's rising edge at the end of the pulse
   * - clock-gate low pulse, disabled
     - the open latch takes the off value in place of the enable it held
     - a kept value: GCLK stays within 10 % of the supply of ground from the clock's rising 50 % crossing at the end of the pulse, and the storage nodes from 1.1 times the enabled CLK to GCLK delay after it, against a long pulse

A capture is judged on the output alone. Its 50 % crossing is not enough, because an output can cross 50 % in time and then hang near mid-rail: DFFHQNx2's CLK high pulses near the width that the 50 % rule alone wrote entered their band 135 to 233 ps after the edge, against 72 to 84 ps in the reference run, and 0.125 ps narrower QN moved about 66 % and fell back. The band entry is the last crossing into the band, and the reference run's is its first.

A kept value is judged on the output and on the cell's storage nodes, because the stored value can sit behind a buffer or an AND gate that the output never shows. At holds written on the output alone, DHLx1's storage node dipped to 40 % of the supply and the latch node of ICGx2 reached 69 % of the supply 0.45 ps before GCLK made a full pulse. A kept value therefore passes when the output never moves more than 10 % of the supply from its old rail and every judged storage node stays within 10 % of the supply of what a parked reference run predicts for it, at each instant of the check's window.

The parked run has the constrained edge far from the clock edge (both ramps plus 100 ps after it, or before it for a setup) and the run's own history, so that a node still settling from a prelude settles alike in both. It is made at each pair of slews, because the constrained edge's own coupling onto the nodes depends on its slew. For a hold or a removal the prediction is the parked run's response to the clock edge, aligned on the run's clock edge, up to the start of its own constrained edge, plus its response to that edge, aligned on the run's constrained edge. The coupling of either edge onto a node therefore never counts as a disturbance: the clock's feedthrough alone lifts DHLx1's storage node about 10 % over the rail, and the release of SETN moves a node of DFFASRHQNx1 by 8.4 % even 100 ps after the clock. A node that crosses half the supply anywhere in the parked run after its first check edge (a master latch that takes the new D at the clock edge while the slave is held by an asynchronous pin) is not judged, since its own legitimate edge would only differ by a time shift, and the choice never depends on the offset being tried. A check that would judge no node fails.

The window of the nodes starts at the start of the constrained edge for a hold and a removal. It ends where the run ends, or where the parked run meets a later event of its own (the clock gate's falling clock edge, which would reopen its latch). A hold whose change starts, on the parked run's axis, before the end of that run's prelude fails, so no part of a window is ever judged against a prelude; a parked run that starts from the operating point predicts any time before its first edge.

A disabled clock gate's setup is a kept value whose latch must take a new value, and so is its disabled low clock pulse. Their nodes are judged from the clock's rising 50 % crossing plus 1.1 times the CLK to GCLK delay of a run in which the enable is kept, because the AND gate shows the latch from then on, and only the clock's alignment is used. ICGx2 ENA ``setup_rising`` fall at (10, 10) ps is 40.69 ps on this rule (run ``527f2a782e1e``), against 52.48 ps when the nodes were judged from the closing edge itself, where the latch node still stood at 26 % of the supply and was settling.

Storage nodes
-------------

The storage nodes of each cell are the nets of its cross-coupled loops, found in the prepared netlist by ``umpire-sheets storage`` and listed in ``lib/storage_nodes.toml``, which the command writes and which the build reads. Nodes joined by an extracted-net instance (``PM_``) are one net. A transistor drives the nets reached from its source and drain through channels, where the rails, the ports and every net on a gate stop the search, so series stacks are crossed and transmission gates are not. The net on the gate points to every net the transistor drives, and each strongly connected component of two or more nets is a loop. A net is named by its first source or drain node in netlist order.

The command then gives each loop a role and a high node from force runs at TT, in which D (ENA for ICGx2) is held at 1, the clock is left at each level in turn, and every node is pulled to the other rail for 45 ps through a switch placed inside the cell. A loop is a flip-flop's master when each of its nodes turns the output over for good with CLK high, and its slave when they do so with CLK low. A latch's loop does so under the level that closes the latch. The high node is the node of the loop that is high while the cell stores 1, that is while the output shows 1 (for ICGx2, while the latched enable is 1), and it is read as the node that stands at the output's level just before the force. The file records them as ``roles`` and ``high``, one for each loop. A missing or garbled file, a cell without an entry, a node the netlist lacks, a role other than master, slave or latch, or a high node outside its loop stops the build with one line.

.. list-table::
   :header-rows: 1

   * - Cell
     - Loops
     - High nodes
   * - DFFASRHQNx1
     - master ``N_M3_d``, ``N_M8_d``; slave ``N_M9_d``, ``N_M14_d``
     - ``N_M3_d``, ``N_M14_d``
   * - DFFHQNx2
     - master ``N_M3_d``, ``N_M6_d``; slave ``N_M7_d``, ``N_M10_d``
     - ``N_M3_d``, ``N_M10_d``
   * - SDFHx1
     - master ``N_M6_d``, ``N_M9_d``; slave ``N_M10_d``, ``N_M13_d``
     - ``N_M6_d``, ``N_M13_d``
   * - DHLx1, DLLx1
     - latch ``N_M3_d``, ``N_M6_d``
     - ``N_M6_d``
   * - ICGx2
     - latch ``N_M3_d``, ``N_M6_d``
     - ``N_M3_d``

``tests/test_storage_force.py`` repeats the force runs with the data pin at 0 and at 1 against the committed file. Every node of a loop must turn the output over under its role's clock level, the nodes of a loop must not all do so under the other level, and the high node must stand at the output's level with the other node at the opposite rail. In the three flip-flops with D at 1 and CLK high, pulling the slave node beside the master-to-slave transmission gate (``N_M9_d``, ``N_M7_d``, ``N_M10_d``) low also turns QN over, because it drives the closed master through the open gate, and the test expects exactly these three cases. A kept-value deck saves the storage nodes beside the output.

Search
------

The first entry of a table is predicted at 0 ps (a pulse at its own ramp); later entries are extrapolated from the finished ones in the table's fixed order, index 2 outer and index 1 inner. Two runs are placed 0.49 ps apart around the prediction. If they agree and both carry a margin, the next run goes where the line through their margins crosses zero, at most 8 ps beyond the pair (never below a pulse's floor), provided the line points away from the pair's verdict. If that run agrees too, or the pair has no usable margins, the agreeing end steps outward by 1, 2, 4, 8 ps and so on until the ends differ. Inside the bracket, regula falsi with the Illinois rule is used where both ends carry a margin and bisection otherwise, until the bracket is narrower than 0.5 ps. Every build's summary counts, per class, the runs spent narrowing the first bracket and the runs bisection would spend on the same brackets (one run halves a bracket), and ``umpire-sheets bench`` prints both; in the six committed cells regula falsi takes fewer in every class (DFFASRHQNx1's removal 0.55 against 0.87 runs an entry, run ``963954d63049``) but ICGx2's setup (1.04 against 0.93, run ``245a1bd74055``), so no class narrows by bisection. More than 40 runs fail the search. The Liberty value is the passing end, and the regula falsi root is kept in the trace.

Tables
------

.. list-table::
   :header-rows: 1

   * - Liberty group
     - Searched or measured at
     - Written as
   * - ``recovery_rising``, ``removal_rising`` of RESETN and SETN
     - each kit ``when`` state whose capture changes QN
     - that state's table, and the unconditional arc as the entry-by-entry maximum
   * - ``min_pulse_width`` of CLK (high and low), RESETN and SETN (low); of CLK for the other five cells
     - every minterm of each kit ``when`` (four for each of SDFHx1's, three for ICGx2's enabled state)
     - the larger of the tolerance and the slew index, each ``when`` as the maximum of its minterms, and an unconditional arc as the maximum of all
   * - ``rising_edge`` CLK to QN, ``preset`` RESETN to QN, ``clear`` SETN to QN, ``preset`` SETN to QN
     - every side state that the kit's ``when`` list allows: four for RESETN to QN (SETN high), eight for the SETN clear (RESETN either level), four for the SETN preset (RESETN low)
     - one arc for each kit ``when``, the slowest minterm it allows with that minterm's slew, and the unconditional arc as the slowest state
   * - ``setup_rising``, ``hold_rising`` of D (DFFASRHQNx1, DFFHQNx2), of D, SE and SI (SDFHx1), of ENA and SE (ICGx2); ``setup_falling``, ``hold_falling`` of D (DHLx1); ``setup_rising``, ``hold_rising`` of D (DLLx1)
     - each kit ``when`` state, or, where the kit lists none, every state in which the pin decides the stored value; a flip-flop's hold in both stored states
     - that state's table (the larger of the two stored states for a flip-flop's hold), and the unconditional arc as the entry-by-entry maximum
   * - ``rising_edge`` CLK to Q of DHLx1, ``falling_edge`` CLK to Q of DLLx1
     - the opening edge, with the latch closed on the other value and D at the new one
     - as measured, with the project's minterms of D as ``when``
   * - ``combinational`` D to Q of DHLx1 and DLLx1
     - the open latch
     - as measured
   * - ``combinational`` CLK to GCLK of ICGx2, and its ``combinational_fall`` arcs under their kit ``when``
     - every level of ENA and SE: a rise where the open latch takes an enable (three states), a fall after a gated-on high phase with ENA and SE moved to the state during it (four states)
     - the slowest state with its slew; each ``combinational_fall`` arc is the slowest fall its ``when`` allows
   * - pin ``capacitance``
     - a rising and a falling 20 ps edge in every side state: each level of the other inputs, both edge orders, and both stored states where no asserted pin or open latch fixes it (20 runs for each pin of DFFASRHQNx1)
     - the largest of each edge as ``rise_capacitance`` and ``fall_capacitance``, the larger as ``capacitance``, and the least and largest as ``rise_capacitance_range`` and ``fall_capacitance_range``

A delay arc whose kit cell lists no ``when`` but which has several side states is written with the project's own minterms as ``when`` and ``sdf_cond``. The charge of a capacitance edge is integrated from the start of its ramp until the end of a quiet gap of 200 ps, just before the next edge (after the second edge, until the run's end), and an edge whose last 50 ps hold 0.2 % or more of its charge has not settled. Such a run is made again with twice the gap, at most three runs (200, 400 and 800 ps), and a third unsettled run fails. Of the six cells only SDFHx1's SE and SI need the second run: SI, rising while SE is low and D high, still draws 0.26 % of its charge in the last 50 of 300 ps, decaying by a fifth every 50 ps.

The settling bound limits the current at the end of the gap, not the charge still to come. Until version 0.5.1 every run had a 600 ps gap. Against the six cells of version 0.5.0 in ``lib/TT`` (commit ``a89c9b4``), the 0.5.1 libraries move the 51 written ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` figures by -0.92 to +0.03 %, -0.24 % on the median; the largest change is SDFHx1's D fall capacitance, 0.52744 against 0.53233 fF. The least ends of the ranges move by -0.42 to +0.58 %, because in some states the pin current reverses in the tail. One D state of DFFASRHQNx1 counts 0.89 % less charge with the 200 ps gap than with 600 ps (``tests/test_capacitance.py``). Signoff compares pin capacitance with ngspice within a factor of 1.35. Every other figure of the six libraries is the same byte for byte: ``git diff a89c9b4 -- lib/TT`` changes only the two header lines that name the version and run, and the pin capacitance lines.

The build compares the kit cell's timing groups (pin, related pin, timing type and ``when``, matched by truth table) with the groups it writes. Every kit group that is not written is named in the Liberty header. A group that the sample leaves out on purpose (setup and hold of D) or that an ``--arcs`` build did not select is named as such, and every other one must stand on ``signoff/pending`` as ``project:arc:CELL/PIN/TIMING_TYPE/RELATED@WHEN``, or the build fails.

A library is written as ``CELL.lib`` only when it holds every kit timing group of the cell. A build without ``--sample`` that lacks any group is written as ``CELL.partial.lib``, the sample as ``CELL.sample.lib``, and an ``--arcs`` build as ``CELL.arcs.lib`` or ``CELL.sample.arcs.lib``, so a narrowed build never replaces a whole one. The header of each names the groups it lacks.

The index values come from ``lib/grids.toml``, written from the kit templates by ``umpire-sheets grids``, with 50, 55 and 60 ps added to the pulse-width grid where the floor begins (55 ps for DFFHQNx2's clock high pulse). The release refinement (``umpire-sheets refine --template mpw_constraint_template_7x7``) added 30, 57.5 and 70 ps to the pulse-width grid, where interpolation missed a direct search by 4.33, 1.05 and 1.60 ps; the constraint grid is not refined (``doc/figures.rst``, section Release refinement, measured and not applied). Every build searches exactly the committed points. A table is one job, so the written values do not depend on the worker count. Every entry is traced in ``CELL.trace.json`` beside the Liberty in the build folder, with its bracket, root estimate, and the deck hash of each run; ``umpire-sheets trace`` prints them.

Grid refinement
---------------

The grids are kept per corner and per table template, and every cell and table of a template shares them. ``make release`` builds the cells of ``lib/cells.txt``, and ``umpire-sheets refine`` then searches each constraint table directly at the centre of every grid cell (the midpoint of each interval of a 1-D pulse-width table). Each search is one entry of the table's own job, hinted with the Liberty's value there. Where the bilinear value of the written table misses the direct value by more than 1 ps, both intervals of that grid cell miss, and each gains its midpoint as an index point. An unconditional table is compared with the largest direct value of its states. One release run adds at most one round of midpoints to an axis, and an axis is refined at most twice, counted by ``refined`` in ``lib/grids.toml``. An interval that misses on an axis already refined twice keeps its width and is reported as refused. The cells and the sample are then rebuilt on the refined grids and copied to ``lib/TT``.

``refine`` reads ``CELL.lib`` of each cell and stops with exit status 2 when a Liberty or a planned table is missing, or when a table is not on the grid of the grid file. A failed search stops it with exit status 1 after naming the search, and the grid file is then left as it was. The worst miss of every interval, where it was found and whether the interval gained a point are written to ``refine.csv`` beside the Liberty.

Interrupts and resuming
-----------------------

A build runs its tables as tasks in ``--jobs`` worker processes. Each worker writes every run to ``build/cache.sqlite`` when the run ends, in a transaction of its own (SQLite in WAL mode queues the writers), so the cache holds every finished run at any moment and a run cut short leaves no row.

On SIGINT (Ctrl-C) the parent cancels the tables not yet started, kills the workers at once and exits with status 130 after one line that gives the count of runs in the cache and its path. The same command then resumes: it takes every finished run from the cache, simulates only the rest, and writes the same Liberty and trace as a build that was never interrupted. The workers ignore SIGINT, because a Ctrl-C at a terminal reaches the whole process group and must be handled by the parent alone.

Every worker asks the kernel to kill it when its parent dies (``prctl(PR_SET_PDEATHSIG, SIGKILL)``) and exits at start if the parent is already gone. A parent that is killed therefore leaves no worker running, and the sweep's ``ngspice -b`` runs carry the same signal towards the worker that started them. The cache stays consistent, because a transaction that a kill cuts short is never committed and SQLite ignores it when the file is next opened.

Accuracy gates and second computations
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Gate
     - Bound
     - Command
   * - kit median of delays and slews
     - signoff's ``reference`` check
     - ``signoff run signoff/umpire.toml``
   * - unseen points: a direct search at (15, 30) ps and (240, 200) ps of every constraint table, and at 15, 45, 52.5, 56.25, 58.75, 65 and 240 ps of every pulse table and at the centre of each interval of that table in which the written value goes from the tolerance to the floor (a pulse compared as the larger of its direct tolerance and the slew); the unconditional table against the largest of its ``when`` states
     - 2 ps from the Liberty interpolation; a planned table that the Liberty lacks is undecided by name
     - ``umpire-sheets unseen``
   * - timed paths on one netlist: CLK to QN into another flop's D, RESETN to QN with CLK high (max) and with CLK low (min), the port clock through the enabled ICGx2 into a flop's CLK and on to its QN (propagated clock), and DHLx1 CLK to Q at the opening edge and D to Q while open. OpenSTA reports the latch's D to Q as a path that starts at the latch with the D arrival as time given to the startpoint, so that delay is read from the latch/D point.
     - 10 % between OpenSTA's arrival and ngspice on every row, with the four DFFASRHQNx1 rows also counted on a line of their own
     - ``umpire-sheets paths`` on the sample and the DHLx1 and ICGx2 Liberty
   * - second computation: offsets swept in 0.25 ps steps for recovery and removal of RESETN at (20, 20) ps and for the RESETN and CLK pulses at 20 ps, where no entry is floored, each run as an ngspice batch deck outside the loaded session and read only through its ``.meas`` results
     - 0.75 ps between the first passing read-back offset and the Liberty value
     - ``umpire-sheets sweep``
   * - second computation of pin capacitance: a second simulation with 1.00 fF added at D (CLK low, QN low)
     - the added capacitor reads back within 2 % on both edges
     - ``tests/test_capacitance.py``
   * - second computation of the SETN to QN arcs with RESETN low, which signoff cannot simulate: ngspice's own ``.meas`` in a batch run outside the loaded session, at (20 ps, 2.88 fF) with CLK high and D low
     - 2 % of the written ``(CLK * !RESETN)`` entry, rise and fall
     - ``tests/test_second_delay.py``

The sweep shares the search's stimulus and deck templates and none of its measurement code. Each of its runs is the rendered deck with ``.meas`` lines added, run by ``ngspice -b`` in a folder of its own. The offset is read back from the measured 50 % crossings of the two inputs (or of the pulse's two edges). The verdict is the sweep's own arithmetic on the measured times, with the specification's figures stated again in ``gates/sweep.py``: a capture passes when the output's last 50 % crossing towards its new value lies within 1.1 times the reference delay of the watched edge, its last entry into the band within 1.1 times the reference's band entry, and no crossing of the 10 % band edge away from the new value follows it. A removal passes when the output's minimum and maximum stay within 10 % of the supply of its old level and every storage node that keeps to one side of half the supply in a parked batch run stays within 10 % of the supply of what that run predicts for it, sampled with ``find ... at=`` every picosecond: the parked run's response to the clock up to its own release, plus its response to the release moved onto the run's. The offsets step by 0.25 ps over 2 ps either side of the Liberty value, and a span that holds no boundary goes on in further 2 ps spans towards it, at most six. The reference delay and band entry are the batch run's own, measured to the output's first 50 % crossing and first band entry with the constrained event 300 ps away. A criterion error in ``measure/criteria.py`` therefore moves the Liberty and not the sweep (``[[fault]] pushout_doubled``, ``band_entry_ignored`` and ``storage_nodes_unjudged``).

Each gate sorts its entries into three outcomes: within the bound, measured past it, and undecided. An entry is undecided when a run failed, a number is missing on either side (a path that OpenSTA does not time, an ngspice output that never crosses), a planned table is absent, or the sweep's probes cannot place the boundary. A sweep whose probes all pass, or whose largest probe fails, is measured past the bound only when the probes reach more than 0.75 ps beyond the Liberty value, and is undecided otherwise. A gate with nothing to judge fails. The measured-miss line (for example ``measured more than 0.75 ps from the sweep``, or ``flop paths: 3 of 4 within 10 %, 1 measured past it``) is printed only when an entry was measured past the bound, and it is the text the ``[[fault]]`` catches look for, so a catch is never counted from a run that could not decide. The gates and the ``signoff/pending`` keys under which none of them may stand are listed once, in ``gates/verdict.py``, which the gates print their names from and which ``make pending`` reads.

The errors against the kit's tables are signoff's own comparison. ``umpire-sheets kit`` reads ``models/reference.tt.csv`` of the signoff run whose report lists the given Liberty files with the same SHA-256, sorts the rows into delay, slew, setup, hold, recovery, removal and pulse width, and prints for each the count, the median magnitude and the median signed error (per cent for delays and slews, ps for constraints) with a histogram, naming the report and its digest. ``.ci/run`` runs it after signoff.

Yosys maps a small design of asynchronous and plain flops with ``dfflibmap`` onto the given libraries that hold DFFASRHQNx1 or DFFHQNx2 (``umpire-sheets yosys``). A second design instantiates DHLx1, DLLx1, SDFHx1 and ICGx2 by name and is read against the libraries that hold them, checked with ``hierarchy -check``. Each design takes in only the cells that the given libraries hold, and each of those must appear in its netlist. A library that holds none of the six cells, or that Yosys cannot read, fails the check.

Rules for the parts not built yet
---------------------------------

These rules answer rows 16, R3 and R5 of ``doc/design_review.rst`` and bind the parts when they are built. Each stands on ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
   * - emit
     - A negative recovery, removal or hold limit is written as ``$recrem`` or ``$setuphold`` in Verilog and as RECREM or SETUPHOLD in SDF, never as ``$recovery``, ``$removal``, RECOVERY, REMOVAL, SETUP or HOLD. The sample's RESETN recovery is -16.6 ps at 5 ps slews, so the case arises on the first cell.
   * - emit, asynchronous IOPATH
     - OpenSTA applies a COND-less IOPATH to every conditional preset and clear arc, so the COND-less asynchronous IOPATH carries the fastest state as min and the slowest as max, in full triples. After ``read_sdf`` the min and max RESETN and SETN to QN paths must equal the Liberty-only results within 0.01 ps.
   * - sensitivities of a pulse width
     - A sensitivity is taken from the tolerance, not from the written width. The floor is applied after the nominal-plus-sensitivity sum, and an entry whose floor binds at minus one step, at nominal or at plus one step is marked and kept out of the sign and scale check, because its one-sided shift is twice the central one.

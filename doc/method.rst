Method
======

Every constraint is the passing end of a bracketed search on the offset between two input events, judged on transistor-level transients of the kit's extracted netlist. Delays and slews are single transients. The decks, the criteria and the search are described here in the order a table is built.

Netlist and simulator
---------------------

The cell's subcircuit and the ``PM_`` subcircuits it instantiates are cut from ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp``. Device lines get a leading ``N`` (ngspice needs it for an OSDI model) and lose ``W``, because BSIM-CMG takes the width from ``nfin``. Preparation can also place a capacitor to ground on every net that no extracted capacitor touches (SDFHx1's scan multiplexer stack nodes), at the value its study sets in ``doc/floating.rst``, which is none. Nothing else changes, so signoff, which simulates the kit's ``.sp`` with the same model cards, sees the same circuit.

ngspice 45 runs in-process through libngspice, one session per worker process, with ``set num_threads=1`` and ``bsimcmg.osdi`` loaded. A deck template (``src/umpire_sheets/decks/``) holds the supplies, one PWL source per input, the cell and a load on its output, with ``.options klu method=gear abstol=1e-11``. The current tolerance is ten times ngspice's default, because at the default SDFHx1's leakage-only stack nodes keep Newton at 13 to 14 iterations a time point and end some runs with "timestep too small"; ``doc/abstol.rst`` shows that it moves no delay of any cell by more than 0.01 ps and no constraint by more than 0.06 ps. Between runs every PWL source and the load are restated with ``alter``, and the transient is ``tran 1p STOP 0 1p``; ``tmax`` is chosen in ``doc/tmax.rst``. A run fails on any ngspice line that a pattern of ``spice/session.py`` names as a failure (an error, a singular matrix, a time step too small, no convergence, an unknown or missing name, a dropped instance line), a transient that stops early or a missing vector, and a failed run ends its table with an error that names the deck hash. There is one exception. At exactly the stop time, ngspice 45 can fail the very last step with "timestep too small": that run is kept as failed and the window is run again 1.37 ps longer, and a second failure fails the run. The same failure inside the window, where ngspice loses its step at the corner of a ramp, is kept as failed and the run is made once more with half the ``tmax``, and a second failure fails the run (row R17 of ``doc/design_review.rst``). ICGx2's first operating-point solve can start singular on two named nodes and is then completed by dynamic gmin stepping, so those two lines pass when that completion follows them (row R37 of ``doc/design_review.rst``). It was once made again at half the ``tmax`` for SDFHx1, but at ``abstol`` 1e-11 no run of the six cells needs that (builds of this change).

A plain operating point of these cells takes 360 to 500 Newton iterations, because direct Newton gives up and gmin stepping finishes it. Each run therefore starts from a kept operating point. It is solved once from a cold start, with ``op``, for each set of time-zero input levels, and kept in the cache under the hash of that deck and those levels (and of the instance parameters, when sensitivities alter them). Every run with those levels carries its node voltages as ``.nodeset`` lines, so Newton needs a few iterations, and the kept point is part of the run's deck and so of its cache key. Keying by the levels, not by whichever run a worker loads first, keeps builds with 2 and 8 workers byte-identical. The nodes set are the cell's own and its outputs, never a driven input, a supply or a device's internal node. A kept point that failed, cannot be read or holds an input away from the run's own level fails the run with one line. A flip-flop has two stable states at the same levels, and a run with and without the kept point reaches the same one (``tests/test_kept_point.py``).

A start from the operating point with a stored state keeps a second point for those levels and that state. A ``.nodeset`` alone does not hold a loop (DFFHQNx2's slave returned to the cold point's state), and ``.ic`` from a cold start passes singular steps before source stepping completes it, so the point is solved as the first time point of a 1 ps transient whose stored nodes are held by ``.ic`` and whose other nodes start from the cold point. Where its first Newton steps are singular and gmin or source stepping then completes the point, the warning does not fail it (ICGx2's latch held high starts singular on ``n.xdut.nm6#di``); any other singular step, and every singular step of a transient, still fails. The run's deck keeps the ``.ic`` lines and sets every other node from this point.

A delay run stops once its output has settled. Its window after the measured input edge is 1.5 times the delay and transition that the finished entries of its table predict, by the same extrapolation as the search's, plus 50 ps. A run whose output does not end in the band of its new rail, or shows no full edge, is made again with twice the window, at most three runs in all, and then fails. The first entry of a table, with nothing to predict from, takes the long window of two watch times and 100 ps. On the sample's slowest entry (CLK to QN rise at 320 ps and the largest load) the short window gives the long window's delay and slew within 0.001 ps (``tests/test_windows.py``).

Runs are cached in ``build/cache.sqlite`` under the SHA-256 of the deck (with the model and netlist paths as placeholders), the alter and tran commands, and the hashes of the model card, the prepared netlist, the OSDI file and the ngspice version. Every worker reads the cache and writes each of its runs to it as the run ends.

Stimulus
--------

Inputs are straight ramps between the rails. A slew index is the 10 to 90 % time, so the full ramp lasts slew / 0.8, and every event time is the 50 % point of its ramp. Two edges of one pin that overlap (a pulse shorter than its ramps) turn where the two ramps meet, which keeps the 50 % crossings the stated width apart.

Every check starts from a stored state, which the check then keeps or replaces, and its value depends on how long its inputs have held their levels before its first edge, because slow internal nodes remember the last edges (SDFHx1's unextracted scan-multiplexer nets and the slave nodes a clock edge leaves settling). Each check class of each cell, each side state of a class searched in more than one a class of its own, is therefore built at the history the history studies (``doc/history.rst``) found most restrictive: ``lib/history.toml`` gives the operating point or a time after the class's own prelude, and ``lib/clock.toml`` lists the classes built at a clock history instead.

A start from the operating point has no prelude. The check's own levels hold from time zero, and the stored state is written into the deck as ``.ic`` lines on every loop that is closed at those levels: the slave of a flip-flop while CLK is low, both loops while CLK is high, and a latch's loop (the clock gate's too) while its clock is off the open level. An open loop follows its input, so it is never set. A toggling hold thus starts with its open master following the old D while its slave holds the other value. The ``.ic`` lines hold their nodes through the transient's own operating point and let them go at time zero, and a run whose output does not show the stored level within 10 % of the supply 1 ps in fails with one line. Checks that start open (a latch's setup and hold at its closing edge, and the clock gate's enabled and disabled setups and holds, whose clock is low) set nothing.

A transient history sets the stored state with a prelude of 5 ps edges, 50 ps apart, and the check's first edge follows the stated time after the prelude's last edge. A kept value places its clock edge, not its earliest edge, at that time, so that its parked run, whose own change comes after the clock, shares the run's history, and a removal and a flip-flop's static hold keep that placement although they are judged on QN alone. Where the constrained ramp is the slower, the clock edge comes later by half the difference of the two ramps, so that a change at zero offset starts no earlier than the history after the prelude. The earliest edge still starts at least 1 ps after the prelude. A kept-value run whose change would start before the prelude ends (on the parked run's axis, where a parked run is made) fails without a margin, because its change then comes before the history and far before the clock, and a search whose failing end is such a run cannot be decided at that history and fails its table (review rows R66 and R71).

A clock history starts from the operating point of the check's own levels with the clock at its other level and the stored value held by ``.ic`` on every loop closed there, as a cell whose clock has rested in its long phase until every node has settled: a flip-flop with CLK high (both loops), a latch and the clock gate closed. The clock then returns to the check's level with a 5 ps edge, which closes a flip-flop's master or opens a latch, and the check's first edge follows the stated time after it. Where the return itself captures or closes (a flip-flop's low clock pulse, whose CLK starts high, or a latch's and the clock gate's pulses that start closed), the data or enable pins rest at the fewest levels that store the value again and return after the clock. Before a recovery or removal the flip-flop rests released, holding what the clock captures at the check's levels, and the check's own pin is asserted last, as in its own prelude. Where no loop is closed at the resting levels (a latch resting open), nothing is held and the inputs fix the state. The clocked gate (``umpire-sheets clocked``, section Accuracy gates) searches setups after an ordinary capture pulse instead.

.. list-table::
   :header-rows: 1

   * - Cell class
     - Prelude of a transient history
     - Clock history (``lib/clock.toml``)
   * - flip-flop with asynchronous pins (DFFASRHQNx1)
     - the pin that forces the wanted state is held asserted from time zero and released; for recovery and removal, the other asynchronous pin is asserted from time zero, released, and the check's own pin then asserted
     - CLK rests high with both loops holding the wanted state and falls; a low CLK pulse rests low with D at a level that captures the wanted state, rises and D returns; a recovery or removal rests released, CLK falls, and its pin is then asserted
   * - flip-flop (DFFHQNx2, SDFHx1)
     - the data pins start at levels that capture the wanted state, CLK makes one full pulse, and the data pins return to the check's own levels
     - CLK rests high with both loops holding the wanted state and falls; a low CLK pulse rests low with the fewest data pins at levels that capture it, rises and the pins return
   * - latch (DHLx1, DLLx1)
     - CLK starts at its open level with D at the wanted state, closes, and D returns; a check that starts open has D start at its new level and return to the old one
     - CLK rests at its closing level with the loop holding what D gives at the check's levels and opens; a pulse that opens the latch rests open with D at the wanted state, closes and D returns
   * - clock gate (ICGx2)
     - CLK starts low with the enable pins at levels that latch the wanted enable, rises, and the enable pins return; a check that starts with CLK low has its pin start at its new level and return
     - CLK rests high with the latch holding the enable of the check's levels and falls; a low pulse rests low with the fewest enable pins at levels that latch the wanted enable, rises and the pins return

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
     - QN never moves more than 10 % of the supply from its asserted rail from the clock edge to the end of the window, the failed capture. No storage node is judged
   * - flip-flop setup
     - QN takes the new D (SE, SI), starting from the other state
     - a capture, with the delays taken from the clock edge
   * - flip-flop hold
     - QN takes the old D, searched twice: with QN already at that value and with QN at the other one
     - static: QN never moves more than 10 % of the supply from its rail from the first check edge on, with no storage node judged; toggling: a capture. The larger of the two is written
   * - latch setup at the closing edge
     - Q takes the new D and keeps it after the latch closes
     - a capture, with the delays timed from D's 50 % point and the reference run's D moved long before the closing edge
   * - latch hold at the closing edge
     - Q keeps the old D
     - a kept value on Q and the latch nodes, the nodes judged from the start of D's change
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

A removal and a flip-flop's static hold are judged on QN alone. A removal states its criterion as a failed capture, and in DFFASRHQNx1 the slave node in contention with the reset sits at 35 % of the supply in the parked run itself, so no storage-node level can judge it. The flip-flop hold takes its margin from its toggling state, a capture with the 10 % pushout, whose value is written wherever it is the larger. Judged against the parked run's prediction, both counted an open master following a slow input as a disturbance and stood up to 62 ps above the kit's at slow slews (DFFASRHQNx1 RESETN removal at (320, 320) ps 151 ps against 89 ps, version 0.5.2). On QN alone a removal lies within 0.16 ps of a full flip of the output at eight of the study's ten points, so the kept-value study below gives that distance and how far the flip moves under the solver settings of the ``tmax`` and ``abstol`` studies, and signoff's own simulation at every written removal is the cross-check. A flip-flop's static hold on QN alone lies within 0.05 ps of its full upset, and below its toggling capture at every point of the study.

A latch hold and a disabled clock gate are judged on their output and their latch nodes, because a latch's output shows its node only past the inverter's threshold and GCLK sits behind an AND gate. At holds written on the output alone, DHLx1's storage node dipped to 40 % of the supply and the latch node of ICGx2 reached 69 % of the supply 0.45 ps before GCLK made a full pulse. Such a check passes when the output never moves more than 10 % of the supply from its old rail and every judged latch node stays within 10 % of the supply of what a parked reference run predicts for it, at each instant of the check's window. The rule counts an open latch following its input as a disturbance too, and stands above the kit's on DHLx1's holds, but judged at fixed node levels instead ICGx2's disabled ENA hold came below the kit's, so the rule stays for every latch until one rule serves both cells (kept-value study below).

The parked run has the constrained edge far from the clock edge (both ramps plus 100 ps after it, or before it for a setup) and the run's own history, so that a node still settling from a prelude settles alike in both. It is made at each pair of slews, because the constrained edge's own coupling onto the nodes depends on its slew. For a hold the prediction is the parked run's response to the clock edge, aligned on the run's clock edge, up to the start of its own constrained edge, plus its response to that edge, aligned on the run's constrained edge. The coupling of either edge onto a node therefore never counts as a disturbance: the clock's feedthrough alone lifts DHLx1's storage node about 10 % over the rail, and the release of SETN moved a node of DFFASRHQNx1 by 8.4 % even 100 ps after the clock when removals were judged on their nodes. A node that crosses half the supply anywhere in the parked run after its first check edge (for a disabled setup or low pulse, after the start of its window) is not judged, since its own legitimate edge would only differ by a time shift, and the choice never depends on the offset being tried. A check that would judge no node fails.

The window of the nodes starts at the start of the constrained edge for a hold. It ends where the run ends, or where the parked run meets a later event of its own (the clock gate's falling clock edge, which would reopen its latch). A hold whose change starts, on the parked run's axis, before the end of that run's prelude fails, so no part of a window is ever judged against a prelude; a parked run that starts from the operating point predicts any time before its first edge.

A disabled clock gate's setup is a kept value whose latch must take a new value, and so is its disabled low clock pulse. Their nodes are judged from the clock's rising 50 % crossing plus 1.1 times the CLK to GCLK delay of a run in which the enable is kept, because the AND gate shows the latch from then on, and only the clock's alignment is used. ICGx2 ENA ``setup_rising`` fall at (10, 10) ps is 40.69 ps on this rule (run ``527f2a782e1e``), against 52.48 ps when the nodes were judged from the closing edge itself, where the latch node still stood at 26 % of the supply and was settling.

Kept-value study
----------------

A removal and a flip-flop's static hold are judged on QN alone, while a latch hold and a disabled clock gate are also judged on their latch nodes against a parked reference run. The kept-value study (``umpire-sheets kept``) measures what each of these rules gives beside the rule of version 0.6.0, the full upset of the output, simpler rules for the latch nodes and the kit's value. It was run as ``umpire-sheets kept --jobs 2`` at TT, with the build's constraint load, ``tmax`` 1 ps and ``abstol`` 1e-11, and on a run cache of its own (``build/study/kept-cache.sqlite``). Each check starts from the history its class is built at (``lib/history.toml``). Every value is a one-entry search at one point, closed to a bracket of 0.05 ps and started from the committed version 0.6.0 value where that library holds the table. The points are the slew pairs (constrained, related) (5, 5), (40, 40), (320, 5), (5, 320) and (320, 320) ps, and the clock gate's low pulse is searched at its own slews of 5, 40 and 320 ps.

The rules are given in the table below. Each passes over the window of the present rule of its check, which for a clock gate's setup and hold ends where the clock's falling edge starts. A full flip and a full upset are the same rule, and their passing end is the last offset short of the output's change to its other rail.

.. list-table::
   :header-rows: 1

   * - Rule
     - Passes when
   * - written, present rule
     - the build's own rule: QN within 10 % of the supply of its old rail for a removal and a flip-flop's static hold, and for a latch hold and a disabled clock gate the output held there too and every latch node that keeps its level in the parked run within 10 % of the supply of that run's prediction
   * - old rule
     - the rule of version 0.6.0, the latch rule above applied to a removal and a flip-flop's static hold, with the storage nodes saved in the deck
   * - full flip, full upset
     - the output never enters the band within 10 % of the supply of its other rail
   * - fixed levels
     - the output held within 10 % of the supply, and every storage node that the parked run shows on one side of half the supply at or below 40 % of the supply if low and at or above 60 % if high, over the window in which the present rule judges the nodes
   * - output alone
     - the output held within 10 % of the supply of its old rail
   * - toggling capture
     - the flip-flop's toggling hold, a capture judged as in the build

A flip-flop's written hold is the larger of its static output boundary and its toggling capture. The full flip of a removal was searched again at ``tmax`` 0.099 ps (tmax study) and at ``abstol`` 1e-12, ngspice's default (abstol study), each starting from the flip at the build's settings, and its move is the flip there less the flip at the build's settings. The kit's value is the ASAP7 kit Liberty's table for the same pin, related pin, timing type, ``when`` and group, read at the point with the project's table lookup. It is used for comparison only. A pulse value is the measured tolerance, before the full-swing floor, and the Liberty writes the larger of the tolerance and the slew (320 ps at the 320 ps slew).

The study made 202 searches, and its cache holds 2,201 transient runs, of which 4 failed their last step at the stop time and were run again 1.37 ps longer as in the build. No search was undecided. The run took 35 minutes on two workers and took from the cache the runs of an earlier trial of the same code at (40, 40) ps and at the 40 ps pulse. Its rows are ``build/study/kept.csv``. Each value below is in ps and is followed by the first 12 hex digits of the deck hash of the run at its passing end. A difference computed from two searches is given without a run, and one within 0.05 ps, of either sign, lies inside the searches' brackets.

Removal of DFFASRHQNx1 (``RESETN/removal_rising/(D * SETN)`` and ``SETN/removal_rising/(!D * RESETN)``):

.. list-table::
   :header-rows: 1

   * - Pin and point (ps)
     - Written
     - Old rule
     - Full flip
     - Written minus flip
     - Flip move at tmax 0.099 ps
     - Flip move at abstol 1e-12
     - Kit
   * - RESETN (5, 5)
     - ``21.100`` (``77786f566aa6``)
     - ``25.300`` (``dd93ab64b0a8``)
     - ``21.042`` (``428ca3eca518``)
     - +0.058
     - +0.150
     - +0.028
     - 23.653
   * - RESETN (40, 40)
     - ``37.803`` (``db1fe03da9e3``)
     - ``44.473`` (``f902b19a5863``)
     - ``37.650`` (``7d49494e8c94``)
     - +0.153
     - -0.006
     - +0.035
     - 37.461
   * - RESETN (320, 5)
     - ``53.526`` (``a29a4fdb076b``)
     - ``115.809`` (``0b734c8d07ee``)
     - ``43.738`` (``a0369a01fa52``)
     - +9.788
     - +0.074
     - -0.016
     - 53.591
   * - RESETN (5, 320)
     - ``72.182`` (``08bc167acbcb``)
     - ``77.548`` (``251de7529f88``)
     - ``72.136`` (``ea393c9e23f3``)
     - +0.045
     - +0.042
     - -0.012
     - 67.048
   * - RESETN (320, 320)
     - ``94.455`` (``da8bb4f10e65``)
     - ``153.556`` (``d3699357cc72``)
     - ``89.171`` (``ca944d7d6115``)
     - +5.283
     - -0.013
     - +0.006
     - 88.991
   * - SETN (5, 5)
     - ``29.192`` (``8ce40c3cdbc1``)
     - ``39.585`` (``7240248e2adc``)
     - ``29.204`` (``0dd1480634e1``)
     - -0.012
     - -0.076
     - -0.018
     - 27.068
   * - SETN (40, 40)
     - ``31.606`` (``823d288a9344``)
     - ``44.826`` (``e7693f5ef516``)
     - ``31.600`` (``10246022f89a``)
     - +0.006
     - -0.050
     - -0.017
     - 31.094
   * - SETN (320, 5)
     - ``-2.368`` (``b13a38a8627f``)
     - ``26.683`` (``25f3d67e084c``)
     - ``-2.367`` (``489a090c13e9``)
     - -0.001
     - +0.047
     - +0.022
     - 1.757
   * - SETN (5, 320)
     - ``77.032`` (``1b3709910515``)
     - ``87.581`` (``00415b0a5eae``)
     - ``77.033`` (``2c4997d3da24``)
     - -0.001
     - -0.149
     - +0.026
     - 67.850
   * - SETN (320, 320)
     - ``43.581`` (``e6f30538a1a1``)
     - ``75.021`` (``91263a725f03``)
     - ``43.571`` (``ca2789c33fe1``)
     - +0.010
     - -0.017
     - +0.026
     - 42.539

Hold of D rising (rise constraint) of the flip-flops, under ``(RESETN * SETN)`` for DFFASRHQNx1 and ``(!SE * !SI)`` for SDFHx1:

.. list-table::
   :header-rows: 1

   * - Cell and point (ps)
     - Static output boundary
     - Full upset
     - Toggling capture
     - Old rule
     - Written (larger of static and toggling)
     - Kit
   * - DFFASRHQNx1 (5, 5)
     - ``-11.197`` (``4cf732aa2815``)
     - ``-11.238`` (``c55e3dab16b7``)
     - ``-7.056`` (``ba04c1def11b``)
     - ``1.972`` (``1b18be4a1be8``)
     - ``-7.056`` (``ba04c1def11b``)
     - -2.926
   * - DFFASRHQNx1 (40, 40)
     - ``-11.816`` (``6767c62ed4b6``)
     - ``-11.838`` (``6f82076e6140``)
     - ``-8.870`` (``e47476181f5c``)
     - ``6.032`` (``f971ec3d860e``)
     - ``-8.870`` (``e47476181f5c``)
     - -8.242
   * - DFFASRHQNx1 (320, 5)
     - ``-44.558`` (``4e28936b3efc``)
     - ``-44.578`` (``7159f7b5a846``)
     - ``-36.952`` (``b748131a3689``)
     - ``1.459`` (``fb041014e63d``)
     - ``-36.952`` (``b748131a3689``)
     - -28.717
   * - DFFASRHQNx1 (5, 320)
     - ``12.019`` (``25e5502eca00``)
     - ``12.002`` (``42cd0c19104b``)
     - ``12.405`` (``62fa8f20ae17``)
     - ``34.791`` (``de5026165946``)
     - ``12.405`` (``62fa8f20ae17``)
     - 8.580
   * - DFFASRHQNx1 (320, 320)
     - ``-13.269`` (``71074c423d8c``)
     - ``-13.263`` (``0b065ce02828``)
     - ``-11.177`` (``8ac0b7cc83a4``)
     - ``28.302`` (``867ee1c759ba``)
     - ``-11.177`` (``8ac0b7cc83a4``)
     - -9.215
   * - DFFHQNx2 (5, 5)
     - ``-7.605`` (``b24ac3817b02``)
     - ``-7.610`` (``838e32e1abd6``)
     - ``-3.794`` (``df4635bcfac9``)
     - ``2.000`` (``0f6c805bba7a``)
     - ``-3.794`` (``df4635bcfac9``)
     - -0.722
   * - DFFHQNx2 (40, 40)
     - ``-9.190`` (``39a46fd780a7``)
     - ``-9.217`` (``407d2f762097``)
     - ``-4.361`` (``ef791867edd8``)
     - ``5.767`` (``f412c485d865``)
     - ``-4.361`` (``ef791867edd8``)
     - -4.883
   * - DFFHQNx2 (320, 5)
     - ``-37.766`` (``72a317a74011``)
     - ``-37.756`` (``4532a6748ebf``)
     - ``-27.498`` (``ff4107e874e8``)
     - ``5.036`` (``51c6b054885e``)
     - ``-27.498`` (``ff4107e874e8``)
     - -20.030
   * - DFFHQNx2 (5, 320)
     - ``12.161`` (``9ad5b843521e``)
     - ``12.169`` (``f91ae7a19526``)
     - ``15.988`` (``523181d3bd69``)
     - ``31.934`` (``8a3d06797eee``)
     - ``15.988`` (``523181d3bd69``)
     - 9.471
   * - DFFHQNx2 (320, 320)
     - ``-10.185`` (``c6a274973276``)
     - ``-10.198`` (``45e5cc0536a0``)
     - ``-4.640`` (``083aa65faa68``)
     - ``26.376`` (``5a7e0272611e``)
     - ``-4.640`` (``083aa65faa68``)
     - -1.842
   * - SDFHx1 (5, 5)
     - ``-17.147`` (``96c0106513d9``)
     - ``-17.154`` (``fcd4da7bbde4``)
     - ``-12.393`` (``4254da6765f5``)
     - ``-0.964`` (``b1410d37da75``)
     - ``-12.393`` (``4254da6765f5``)
     - -8.328
   * - SDFHx1 (40, 40)
     - ``-18.272`` (``f8adb6fbebb6``)
     - ``-18.248`` (``31d7554c73b5``)
     - ``-14.288`` (``6b78107ebad3``)
     - ``2.770`` (``b9747501be64``)
     - ``-14.288`` (``6b78107ebad3``)
     - -14.375
   * - SDFHx1 (320, 5)
     - ``-60.666`` (``7e094f08a34f``)
     - ``-60.655`` (``e406e665ba3e``)
     - ``-51.980`` (``813932b45ac5``)
     - ``-9.661`` (``b10c7bdc4cef``)
     - ``-51.980`` (``813932b45ac5``)
     - -42.003
   * - SDFHx1 (5, 320)
     - ``2.565`` (``d97e8a106474``)
     - ``2.562`` (``cbe8c8facbe4``)
     - ``5.386`` (``5b6d5b1c1a5e``)
     - ``28.568`` (``bbd027a03aac``)
     - ``5.386`` (``5b6d5b1c1a5e``)
     - 0.175
   * - SDFHx1 (320, 320)
     - ``-31.199`` (``48bf1e7f9dee``)
     - ``-31.195`` (``5b937eda702b``)
     - ``-26.709`` (``ca9ae38a63b7``)
     - ``24.328`` (``249a77555912``)
     - ``-26.709`` (``ca9ae38a63b7``)
     - -25.505

Latch holds (``D/hold_falling/fall_constraint`` of DHLx1, ``D/hold_rising/fall_constraint`` of DLLx1) and the disabled clock gate of ICGx2 (``ENA/hold_rising/!SE/rise_constraint``, ``ENA/setup_rising/!SE/fall_constraint`` and ``CLK/min_pulse_width/fall_constraint/(!ENA * !SE)``):

.. list-table::
   :header-rows: 1

   * - Check and point (ps)
     - Present rule
     - Fixed levels
     - Output alone
     - Full upset
     - Kit
   * - DHLx1 D fall hold (5, 5)
     - ``2.204`` (``58d2b88d4810``)
     - ``-4.056`` (``9a4398146f1a``)
     - ``-8.691`` (``81507ae539b8``)
     - ``-11.640`` (``4bcb0ea7ef9f``)
     - -6.550
   * - DHLx1 D fall hold (40, 40)
     - ``7.866`` (``5ac9dff25094``)
     - ``-5.143`` (``2ca3d127c376``)
     - ``-11.168`` (``c45d0f0ee822``)
     - ``-14.368`` (``c0b900f7396d``)
     - -10.000
   * - DHLx1 D fall hold (320, 5)
     - ``6.516`` (``94818e0b2c67``)
     - ``-16.273`` (``b7b40ce92aa8``)
     - ``-16.273`` (``b7b40ce92aa8``)
     - ``-35.190`` (``0b50a0588227``)
     - -34.962
   * - DHLx1 D fall hold (5, 320)
     - ``34.140`` (``582a0bf8a824``)
     - ``17.380`` (``02ec8bf6276b``)
     - ``9.953`` (``eb6bf0baf28f``)
     - ``5.567`` (``eba90d5b2768``)
     - 13.933
   * - DHLx1 D fall hold (320, 320)
     - ``30.928`` (``f8e6948fac0a``)
     - ``-4.905`` (``dabd26df3d94``)
     - ``-16.256`` (``9e2f8594cd2a``)
     - ``-23.704`` (``a3f61a4ce633``)
     - -14.479
   * - DLLx1 D fall hold (5, 5)
     - ``9.816`` (``93e8173a0d66``)
     - ``3.350`` (``cc26a0fc7447``)
     - ``0.014`` (``8bb37e522bc7``)
     - ``-1.972`` (``325b29278660``)
     - 2.489
   * - DLLx1 D fall hold (40, 40)
     - ``14.238`` (``7618c7ed3f16``)
     - ``6.264`` (``436b52a47df8``)
     - ``1.873`` (``8aa73c5b6efa``)
     - ``-0.356`` (``46be2e5ebb60``)
     - 3.750
   * - DLLx1 D fall hold (320, 5)
     - ``-0.077`` (``449d393c551a``)
     - ``-16.078`` (``e4b983052f0b``)
     - ``-16.078`` (``e4b983052f0b``)
     - ``-35.119`` (``86733d1595e2``)
     - -32.935
   * - DLLx1 D fall hold (5, 320)
     - ``50.994`` (``fe04eb9a41d0``)
     - ``44.754`` (``c1e0cb99aaab``)
     - ``40.937`` (``c1182f6d2457``)
     - ``39.161`` (``0d9fb0fac000``)
     - 33.949
   * - DLLx1 D fall hold (320, 320)
     - ``50.204`` (``b81ed46d4ada``)
     - ``20.803`` (``9f7383f803fe``)
     - ``9.059`` (``0a03581834d9``)
     - ``3.649`` (``cbc41d9eaeb4``)
     - 6.520
   * - ICGx2 disabled ENA hold (5, 5)
     - ``-12.651`` (``467330e9f768``)
     - ``-18.041`` (``f3a5015a6e92``)
     - ``-29.182`` (``ae5cc58985f2``)
     - ``-29.191`` (``06aa46af4a0e``)
     - -9.916
   * - ICGx2 disabled ENA hold (40, 40)
     - ``-28.067`` (``c3ebf6028f32``)
     - ``-39.614`` (``30a614933dfa``)
     - ``-46.914`` (``7cdd58937ba4``)
     - ``-46.903`` (``ad0debdc677d``)
     - -29.844
   * - ICGx2 disabled ENA hold (320, 5)
     - ``-45.005`` (``7204d62bf186``)
     - ``-54.334`` (``e20dcc0cbc01``)
     - ``-66.662`` (``064d24dc32b4``)
     - ``-66.700`` (``1ee977c4bb84``)
     - -35.784
   * - ICGx2 disabled ENA hold (5, 320)
     - ``-33.262`` (``e234fd94efa9``)
     - ``-68.093`` (``18619e9e0c1c``)
     - ``-82.076`` (``6b475209653f``)
     - ``-82.079`` (``038e180d25dc``)
     - -45.548
   * - ICGx2 disabled ENA hold (320, 320)
     - ``-67.137`` (``94889114f09d``)
     - ``-102.870`` (``35504805d9b3``)
     - ``-117.247`` (``54873d3f826c``)
     - ``-117.253`` (``2684ffd6701f``)
     - -71.416
   * - ICGx2 disabled ENA setup (5, 5)
     - ``40.523`` (``75bfe85b3dc9``)
     - ``35.049`` (``d8d1765ec44a``)
     - ``33.006`` (``a47fbb4c7c19``)
     - ``33.021`` (``0afa2175dded``)
     - 33.818
   * - ICGx2 disabled ENA setup (40, 40)
     - ``44.618`` (``ed8a2ca6880c``)
     - ``39.858`` (``7d2f54d78ff2``)
     - ``38.960`` (``ef4e58fc133b``)
     - ``38.962`` (``856c775c37fd``)
     - 39.062
   * - ICGx2 disabled ENA setup (320, 5)
     - ``89.398`` (``8cf28eec696d``)
     - ``83.772`` (``08b33312924f``)
     - ``81.704`` (``53d37a71e18e``)
     - ``81.725`` (``743a559a3f3b``)
     - 80.094
   * - ICGx2 disabled ENA setup (5, 320)
     - ``35.433`` (``ec197e3436a0``)
     - ``30.009`` (``cd1b0684db4e``)
     - ``29.248`` (``4240a4cff338``)
     - ``29.243`` (``41765e162cf2``)
     - 38.347
   * - ICGx2 disabled ENA setup (320, 320)
     - ``81.648`` (``d694416a16ec``)
     - ``75.733`` (``d95f93e20a3e``)
     - ``74.948`` (``f739be12af32``)
     - ``74.938`` (``06a0b2ca02e6``)
     - 76.627
   * - ICGx2 disabled CLK low pulse (5)
     - ``27.146`` (``e7cc3c5d2e9b``)
     - ``21.538`` (``bd69bbab671a``)
     - ``19.446`` (``064b9827656e``)
     - ``19.464`` (``13e034d63ea9``)
     - 20.142
   * - ICGx2 disabled CLK low pulse (40)
     - ``31.300`` (``6166ad7cd7be``)
     - ``31.300`` (``66e5b17579a5``)
     - ``31.300`` (``66e5b17579a5``)
     - ``26.139`` (``ef4ee577fada``)
     - 40.283
   * - ICGx2 disabled CLK low pulse (320)
     - ``70.299`` (``491ffe79f7e6``)
     - ``70.299`` (``491ffe79f7e6``)
     - ``70.299`` (``491ffe79f7e6``)
     - ``63.124`` (``4341203a0021``)
     - 321.045

The rule of version 0.6.0 lies 4.200 to 62.283 ps above the written removal (RESETN at (5, 5) and at (320, 5) ps) and 5.794 to 51.037 ps above the written flip-flop hold (DFFHQNx2 at (5, 5) and SDFHx1 at (320, 320) ps). A flip-flop's static output boundary and its full upset agree within 0.05 ps at every point, and the toggling capture lies above the static boundary at every point, by 0.386 to 10.268 ps, so the written hold is the toggling capture throughout. The removal's full flip moves by at most 0.150 ps at ``tmax`` 0.099 ps (RESETN at (5, 5) ps) and by at most 0.035 ps at ``abstol`` 1e-12. A written removal in the Liberty is the passing end of a 0.5 ps bracket, so it stands up to 0.5 ps further above the flip than the study's value, and signoff's own simulation at every written removal is the cross-check in CI. Where the two lie 5 to 10 ps apart (RESETN at (320, 5) and (320, 320) ps), QN moves more than 10 % of the supply and returns without flipping, and the kit's value lies within 0.1 ps of the written one at (320, 5) ps. For the latch and clock-gate checks, fixed levels and the output alone never lie above the present rule, and they agree with it within 0.001 ps only for the clock gate's low pulse at 40 and 320 ps.

The written value less the kit's ranges from -4.125 ps (SETN at (320, 5) ps) to +9.182 ps (SETN at (5, 320) ps) for removal, from -9.977 ps (SDFHx1 at (320, 5) ps) to +6.517 ps (DFFHQNx2 at (5, 320) ps) for the flip-flop holds, and from -9.221 ps (ICGx2's disabled ENA hold at (320, 5) ps) to +45.407 ps (DHLx1 at (320, 320) ps) for the latch and clock-gate checks, the low pulse taken at its written width. The written value lies farthest from the full flip for DHLx1 at (320, 320) ps (54.632 ps), for removal at RESETN (320, 5) ps (9.788 ps), and for the flip-flops' static hold at DFFASRHQNx1 (5, 5) ps (0.041 ps).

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

The first entry of a table is predicted at 0 ps (a pulse at its own ramp); later entries are extrapolated from the finished ones in the table's fixed order, index 2 outer and index 1 inner. Two runs are placed 0.49 ps apart around the prediction. If they agree and both carry a margin, the next run goes where the line through their margins crosses zero, at most 8 ps beyond the pair (never below a pulse's floor), provided the line points away from the pair's verdict. If that run agrees too, or the pair has no usable margins, the agreeing end steps outward by 1, 2, 4, 8 ps and so on until the ends differ. Inside the bracket, regula falsi with the Illinois rule is used where both ends carry a margin and bisection otherwise, until the bracket is narrower than 0.5 ps. Every build's summary counts, per class, the runs spent narrowing the first bracket and the runs bisection would spend on the same brackets (one run halves a bracket), and ``umpire-sheets bench`` prints both; in the six cells of version 0.5.1 regula falsi took fewer in every class (DFFASRHQNx1's removal 0.55 against 0.87 runs an entry, run ``963954d63049``) but ICGx2's setup (1.04 against 0.93, run ``245a1bd74055``), so no class narrows by bisection. Judged on QN alone, a removal's margin saturates near the output's flip, and the sample's removals now take 2.29 runs an entry against 1.80 by bisection (run ``981fa8dfb249``); they still narrow by regula falsi, and the cost is counted in the sample's runs. More than 40 runs fail the search, and so does a verdict that stays the same over 12 outward steps (4,095 ps beyond the first pair), since every later run would be longer still and no table holds such a value. The Liberty value is the passing end, and the regula falsi root is kept in the trace.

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
   * - clocked setups: DFFASRHQNx1's D fall setup under ``(RESETN * SETN)`` at (20, 20) and (320, 320) ps, SDFHx1's under ``(!SE * SI)`` and DLLx1's at (20, 20) ps, each searched with the build's search and criteria after the stored value was captured by one clock pulse at the check's own levels (a latch closed and opened again), from the operating point of those levels, 150 ps between the pulse's edges and 1,000 ps before the check's first edge; no build history reproduces this start
     - 2 ps from the committed Liberty in ``lib/TT``
     - ``umpire-sheets clocked``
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

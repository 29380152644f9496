# umpire-sheets

Asynchronous-constraint datasheets for ASAP7 sequential cells: DFFASRHQNx1, DFFHQNx2, SDFHx1, DHLx1, DLLx1 and ICGx2, R flavour, at TT. The committed library in `lib/TT/` holds all six. Every recovery, removal, setup, hold and pulse-width number in the written Liberty is the passing end of a bracketed search over ngspice transients of the kit's extracted netlist, and each one traces back to the decks that produced it. Every check starts from the history that gives its class the most restrictive value: from the operating point of its own levels with the stored state held on its loops, a stated time after a prelude, or a stated time after its clock returns from resting at its other level, as the history studies (`doc/history.rst`) found and `lib/history.toml` and `lib/clock.toml` record. ngspice 45 runs in-process through libngspice, with BSIM-CMG loaded from the kit's `bsimcmg.osdi`.

## Set-up

On a fresh machine with the kit installed (`$PDK_ROOT`, `$FLOW_HOME`), one command installs the package and characterises the CI sample (DFFASRHQNx1_ASAP7_75t_R at TT) into `build/`:

    make sample

The sample is 2,437 runs (run `5a9ad37a0d93`, version 0.6.3, on the refined pulse grid). The 2,441 runs of version 0.6.1's sample took 17.1 min on 2 cores (1,011 s of build) in the `.ci/run` of commit `9604207`, whose whole run took 50.1 min.

One more command installs and runs the tests, spread over the cores with pytest-xdist (`JOBS=N` to set the count):

    make test

`make release` builds the whole first release (the six cells of `lib/cells.txt`), refines the grids, rebuilds the cells and the sample on them, and copies the libraries to `lib/TT/`. `make release-gates` then runs the unseen points of every committed table and the release run of signoff, whose summary goes to `reports/`. The committed libraries are on a grid whose pulse-width template is refined and whose constraint template is not: refining the constraint template would take CI past its 60 min bound (`doc/figures.rst`, section Release refinement: the pulse grid refined, the constraint grid not; `signoff/pending`). Until that is settled, `make release` refines only the pulse-width template.

## Tools the project needs

| Tool | Used for |
| --- | --- |
| ngspice 45 with libngspice | every transient |
| the ASAP7 kit in `$PDK_ROOT` and the ORFS platform in `$FLOW_HOME` | netlists, model cards, Liberty header and structure |
| OpenSTA (`sta`) | the timed-paths gate |
| Yosys | the mapping check |
| `signoff` | the project's sign-off, `signoff run signoff/umpire.toml` |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, which lists what is not built yet.

## Commands

| Command | Job |
| --- | --- |
| `umpire-sheets char --corner TT --cells cells.txt --out build/lib` | characterise the listed cells at one corner (`--sample` for the CI sample's tables, `--arcs` to select tables, `--cache` for another run cache) |
| `umpire-sheets grids` | write `lib/grids.toml` from the kit templates |
| `umpire-sheets refine --corner TT --cells cells.txt --lib build/lib [--template NAME]` | add index points to `lib/grids.toml` where interpolation of the built constraint tables, or of those on the named template, misses a direct search by more than 1 ps |
| `umpire-sheets trace ID` | print the brackets and deck hashes behind the tables whose name is ID or matches it as a glob; for a committed library (`--out lib`), with no trace beside it, the tables are rebuilt into `build/trace` first, and the command fails when a rebuilt value differs from the committed one |
| `umpire-sheets unseen LIB` | direct searches at fixed off-grid points against the Liberty (2 ps) |
| `umpire-sheets sweep LIB --gate GATE_LIB` | brute-force offset sweeps as ngspice batch runs, read back and judged from their own `.meas` results, against the Liberty (0.75 ps): the sample's RESETN recovery, removal and low pulse and its CLK high pulse from `LIB`, and ICGx2's disabled ENA hold from `GATE_LIB` (`--cell`, `--only` to select) |
| `umpire-sheets clocked` | setups searched after the stored value is captured by one clock pulse at the check's own levels (a latch closed and opened by its clock), 1,000 ps before the check, against the committed Liberty in `lib/TT` (2 ps): DFFASRHQNx1's D fall setup at (20, 20) and (320, 320) ps, SDFHx1's and DLLx1's at (20, 20) ps (`--lib` for another folder) |
| `umpire-sheets paths LIB [LIB ...]` | OpenSTA arrivals against an ngspice run of whole paths through the flop, the latch and the clock gate, read from the Liberty files that hold them (10 %) |
| `umpire-sheets yosys LIB [LIB ...]` | Yosys maps small designs onto the Liberty files |
| `umpire-sheets kit LIB [LIB ...]` | the errors against the kit's tables by arc class (delay, slew, setup, hold, recovery, removal, pulse width), medians and histograms, read from the reference check of the signoff run that judged exactly these Liberty files (`--report`, default `build/signoff/umpire/report.json`) |
| `umpire-sheets storage` | write `lib/storage_nodes.toml`, the nets of each cell's cross-coupled loops, which a latch hold and a disabled clock gate judge, with the role and high node of each loop from force runs |
| `umpire-sheets bench SUMMARY` | the cost figures of a build from its `CELL.summary.json`: per class, the runs simulated, the CPU seconds a run and the runs a constraint entry (median and 95th percentile), and the runs an entry spent narrowing its first bracket, as run and as bisection would spend them; `make bench` builds the sample from an empty cache into `build/bench` and prints them |
| `umpire-sheets abstol` | the study of the decks' current tolerance against ngspice's default on every cell (`doc/abstol.rst`) |
| `umpire-sheets floating` | the study of a capacitor on SDFHx1's floating nets (`doc/floating.rst`) |
| `umpire-sheets history` | the study of every check class against how long its inputs held their levels before the check (50, 300 and 1,000 ps, doubled on until settled, and the operating point), which writes `lib/history.toml`, the history each class is built at (`doc/history.rst`) |
| `umpire-sheets clock-history` | the study of every check class after its clock has rested at its other level with the stored value held and returned 50, 300 or 1,000 ps before the check, against the history `lib/history.toml` gives it, which writes `lib/clock.toml`, the classes built at a clock history (`doc/history.rst`) |
| `umpire-sheets kept` | the study of the kept-value rules at five slew pairs: removal and the flip-flop holds on QN alone against the rule of version 0.6.0 and the full flip, the latch holds and the disabled clock gate against fixed node levels, the output alone and the full upset, each beside the kit's value, into `build/study/kept.csv` from its own cache `build/study/kept-cache.sqlite` |
| `umpire-sheets moves OLD NEW [OLD NEW ...]` | the largest moves per arc class between two builds of a cell's Liberty, table by table, with where each lies; a table only in one file or on another index is listed (`doc/versions.rst` compares each version from 0.6.0 on with the one before it) |

A build prints a line every 10 runs of a table, with its runs so far, those taken from the cache and the entries left, and a line as each table finishes. The header of every written Liberty names the command, run from the checkout, that rebuilds it.

Every command that simulates (`char`, `refine`, `trace`, `unseen`, `sweep`, `clocked`, `paths`, `tmax`, `abstol`, `floating`, `history`, `clock-history` and `kept`) takes `--jobs N`, the number of worker processes, which defaults to the cores the process may use. `paths` makes its one ngspice run inside the command process, so there the count is only checked. `make gates JOBS=N` passes the count on to the gates.

Every command answers in the same way:

| Exit status | Meaning |
| --- | --- |
| 0 | done, and every judged entry within its limit |
| 1 | a check or build ran and failed, with its own FAIL line on stdout |
| 2 | input refused before any run (a missing, empty, truncated or garbled file, a bad option, corner or cell, an output folder that cannot be made), with one line on stderr |
| 3 | a gate could not decide an entry (a run that failed, a missing number or table, a boundary the probes cannot place), or had nothing to judge |
| 130 | interrupted |

The gates `unseen`, `sweep`, `clocked` and `paths` judge each entry as within the limit, measured past it, or undecided. An undecided entry never prints the measured-miss line that a planted fault's catch looks for. `sweep` judges an asynchronous flip-flop and the clock gate ICGx2, and refuses a cell of any other class in their place. A cell is refused when its class has no planner. The rising-edge flip-flop (with and without asynchronous pins), the latch and the latch-based clock gate have one; a falling-edge flip-flop has none yet.

An `--arcs` build simulates only the tables it selects, pin capacitances included, and its header names the inputs whose capacitance it leaves out.

A library is written as `CELL.lib` only when it holds every kit timing group of the cell. Otherwise it is `CELL.partial.lib` (the committed DFFASRHQNx1 is one, because its non-sequential checks are not built), the CI sample is `CELL.sample.lib`, and an `--arcs` build is `CELL.arcs.lib` or `CELL.sample.arcs.lib`, so a narrowed build never replaces a whole one.

The method, the budgets and the tmax, abstol and floating-net studies are in `doc/`, and the project's review table is `doc/design_review.rst`.

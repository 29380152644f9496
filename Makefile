PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)
SAMPLE = build/lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib
# the cells of lib/cells.txt; DFFASRHQNx1 lacks its non-sequential checks, so its whole build is partial
RELEASE_LIBS = build/lib/TT/DFFASRHQNx1_ASAP7_75t_R.partial.lib build/lib/TT/DFFHQNx2_ASAP7_75t_R.lib \
	build/lib/TT/SDFHx1_ASAP7_75t_R.lib build/lib/TT/DHLx1_ASAP7_75t_R.lib build/lib/TT/DLLx1_ASAP7_75t_R.lib \
	build/lib/TT/ICGx2_ASAP7_75t_R.lib
# the latch and clock gate of the timed-paths netlist, beside the sample
GATE_LIB = lib/TT/ICGx2_ASAP7_75t_R.lib
PATH_LIBS = lib/TT/DHLx1_ASAP7_75t_R.lib $(GATE_LIB)
# the committed Liberty of the cells that CI judges together with the fresh sample
OTHER_LIBS = lib/TT/DFFHQNx2_ASAP7_75t_R.lib lib/TT/SDFHx1_ASAP7_75t_R.lib lib/TT/DHLx1_ASAP7_75t_R.lib \
	lib/TT/DLLx1_ASAP7_75t_R.lib lib/TT/ICGx2_ASAP7_75t_R.lib
# the package is run from src, so that a patched copy of the tree runs its own code
UMPIRE = PYTHONPATH=src $(PYTHON) -m umpire_sheets.cli

.PHONY: install sample test gates kit pending twin bench grids release release-gates release-unseen release-signoff signoff fault-build fault-build-gate fault-sweep fault-sweep-gate \
	fault-sweep-clock fault-paths

.venv/bin/python:
	python3 -m venv .venv

install: .venv/bin/python
	$(PYTHON) -m pip install --quiet -e ".[test]"

sample: install
	$(UMPIRE) char --sample --jobs $(JOBS)

test: install
	$(PYTHON) -m pytest -q -n $(JOBS)

gates: $(PATH_LIBS)
	$(UMPIRE) unseen $(SAMPLE) --jobs $(JOBS)
	$(UMPIRE) sweep $(SAMPLE) --gate $(GATE_LIB) --jobs $(JOBS)
	$(UMPIRE) clocked --jobs $(JOBS)
	$(UMPIRE) paths $(SAMPLE) $(PATH_LIBS) --out-dir build/gates --jobs $(JOBS)
	$(UMPIRE) yosys $(SAMPLE) $(OTHER_LIBS) --out-dir build/gates

# the errors against the kit's tables by arc class, from the reference check of the last signoff run
kit:
	$(UMPIRE) kit $(SAMPLE) $(OTHER_LIBS) --report build/signoff/umpire/report.json --out build/gates

twin:
	cp $(SAMPLE) lib/TT/

# the sample from an empty cache, for its cost figures
bench: install
	rm -rf build/bench
	$(UMPIRE) char --sample --jobs $(JOBS) --out build/bench/lib --cache build/bench/cache.sqlite
	$(UMPIRE) bench build/bench/lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.summary.json

grids:
	$(UMPIRE) grids --corners TT --out lib/grids.toml

# the sample is rebuilt as well, so that the committed sample stays on the committed grids; only the pulse-width
# template is refined, since the refined constraint template would take CI past its bound (signoff/pending)
release: install
	$(UMPIRE) char --corner TT --cells lib/cells.txt --out build/lib --jobs $(JOBS)
	$(UMPIRE) refine --corner TT --cells lib/cells.txt --lib build/lib --jobs $(JOBS) --template mpw_constraint_template_7x7
	$(UMPIRE) char --corner TT --cells lib/cells.txt --out build/lib --jobs $(JOBS)
	$(UMPIRE) char --sample --jobs $(JOBS)
	cp $(RELEASE_LIBS) $(SAMPLE) lib/TT/

# the release's own gates: unseen points of every constraint table of the committed library, and signoff on
# the committed whole DFFASRHQNx1 with the five other cells
RELEASE_UNSEEN = DFFASRHQNx1_ASAP7_75t_R.partial DFFHQNx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R DHLx1_ASAP7_75t_R \
	DLLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R
release-gates: release-unseen release-signoff

release-unseen:
	$(foreach lib,$(RELEASE_UNSEEN),$(UMPIRE) unseen lib/TT/$(lib).lib --cell $(basename $(lib)) --jobs $(JOBS) --out build/gates/release/$(basename $(lib)) &&) true

# the summary reads only the report of this signoff run, and is written only when the run ends PASS or OPEN
SIGNOFF_REPORT ?= build/signoff/umpire/report.json
RELEASE_LOG ?= build/signoff-release.log
RELEASE_SUMMARY ?= reports/signoff-release.md
release-signoff:
	rm -f $(SIGNOFF_REPORT) $(RELEASE_LOG)
	signoff run signoff/umpire.toml -D dff=lib/TT/DFFASRHQNx1_ASAP7_75t_R.partial.lib > $(RELEASE_LOG); \
		status=$$?; tail -n 1 $(RELEASE_LOG); \
		tail -n 1 $(RELEASE_LOG) | grep -q "^SIGNOFF \(PASS\|OPEN\)" || { echo "signoff ended with status $$status and no PASS or OPEN" >&2; exit 1; }
	$(UMPIRE) signoff-summary $(SIGNOFF_REPORT) --out $(RELEASE_SUMMARY) \
		--command "signoff run signoff/umpire.toml -D dff=lib/TT/DFFASRHQNx1_ASAP7_75t_R.partial.lib" \
		--lib $(addprefix lib/TT/,$(addsuffix .lib,$(RELEASE_UNSEEN)))

signoff:
	signoff run signoff/umpire.toml

# no accuracy gate may stand on the list of open items
pending:
	PYTHONPATH=src $(PYTHON) -m umpire_sheets.gates.verdict signoff/pending

# used by the [[fault]] entries: rebuild only the named tables from the cache, in signoff's copy of the tree,
# and put the narrowed library where signoff reads DFFASRHQNx1, the sample at every landing and the committed
# whole cell in the release run
fault-build:
	$(UMPIRE) char --sample --jobs $(JOBS) --arcs '$(ARCS)'
	cp $(SAMPLE:.lib=.arcs.lib) $(SAMPLE)
	cp $(SAMPLE:.lib=.arcs.lib) lib/TT/DFFASRHQNx1_ASAP7_75t_R.partial.lib

# the [[fault]] catch for the asynchronous pulse: the waveform-read sweep at 20 ps slew
fault-sweep:
	$(UMPIRE) sweep $(SAMPLE) --only RESETN/min_pulse_width

# the [[fault]] catch for the latch nodes of a kept value: the clock gate's ENA hold group alone is built, into
# build/fault, and put where the sweep reads the clock gate, in signoff's copy of the tree; CI never builds the cell
# otherwise, so every run of it is simulated
fault-build-gate:
	mkdir -p build/fault
	echo ICGx2_ASAP7_75t_R > build/fault/cells.txt
	$(UMPIRE) char --cells build/fault/cells.txt --out build/fault --jobs $(JOBS) --arcs 'ENA/hold_rising/*'
	cp build/fault/TT/ICGx2_ASAP7_75t_R.arcs.lib $(GATE_LIB)

fault-sweep-gate:
	$(UMPIRE) sweep $(SAMPLE) --gate $(GATE_LIB) --only ENA/hold_rising

# the [[fault]] catch for the band entry of a capture

fault-sweep-clock:
	$(UMPIRE) sweep $(SAMPLE) --only CLK/min_pulse_width/rise_constraint

# the [[fault]] catch for the fastest-state arcs: the min row of the timed-paths gate, counted on the flop line
fault-paths: $(PATH_LIBS)
	$(UMPIRE) paths $(SAMPLE) $(PATH_LIBS) --out-dir build/gates

# stop before any gate runs when a Liberty of the timed-paths netlist has not been committed
$(PATH_LIBS):
	@echo "$@ is missing: make release copies it to lib/TT" >&2
	@exit 1

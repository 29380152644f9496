PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)
SAMPLE = build/lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib
# the cells of lib/cells.txt
RELEASE_LIBS = build/lib/TT/DFFASRHQNx1_ASAP7_75t_R.lib build/lib/TT/DFFHQNx2_ASAP7_75t_R.lib \
	build/lib/TT/SDFHx1_ASAP7_75t_R.lib build/lib/TT/DHLx1_ASAP7_75t_R.lib build/lib/TT/DLLx1_ASAP7_75t_R.lib \
	build/lib/TT/ICGx2_ASAP7_75t_R.lib
# the package is run from src, so that a patched copy of the tree runs its own code
UMPIRE = PYTHONPATH=src $(PYTHON) -m umpire_sheets.cli

.PHONY: install sample test gates twin grids release signoff fault-build fault-sweep fault-paths

.venv/bin/python:
	python3 -m venv .venv

install: .venv/bin/python
	$(PYTHON) -m pip install --quiet -e ".[test]"

sample: install
	$(UMPIRE) char --sample --jobs $(JOBS)

test: install
	$(PYTHON) -m pytest -q

gates:
	$(UMPIRE) unseen $(SAMPLE) --jobs $(JOBS)
	$(UMPIRE) sweep $(SAMPLE) --jobs $(JOBS)
	$(UMPIRE) paths $(SAMPLE) --out-dir build/gates --jobs $(JOBS)
	$(UMPIRE) yosys $(SAMPLE) $(filter-out lib/TT/$(notdir $(SAMPLE)),$(wildcard lib/TT/*.lib)) --out-dir build/gates

twin:
	cp $(SAMPLE) lib/TT/

grids:
	$(UMPIRE) grids --corners TT --out lib/grids.toml

# the sample is rebuilt as well, so that the committed sample stays on the committed grids
release: install
	$(UMPIRE) char --corner TT --cells lib/cells.txt --out build/lib --jobs $(JOBS)
	$(UMPIRE) refine --corner TT --cells lib/cells.txt --lib build/lib --jobs $(JOBS)
	$(UMPIRE) char --corner TT --cells lib/cells.txt --out build/lib --jobs $(JOBS)
	$(UMPIRE) char --sample --jobs $(JOBS)
	cp $(RELEASE_LIBS) $(SAMPLE) lib/TT/

signoff:
	signoff run signoff/umpire.toml

# used by the [[fault]] entries: rebuild only the named tables from the cache, in signoff's copy of the tree,
# and put the narrowed library where signoff reads the sample
fault-build:
	$(UMPIRE) char --sample --jobs $(JOBS) --arcs '$(ARCS)'
	cp $(SAMPLE:.lib=.arcs.lib) $(SAMPLE)

# the [[fault]] catch for the asynchronous pulse: the waveform-read sweep at 20 ps slew
fault-sweep:
	$(UMPIRE) sweep $(SAMPLE) --only RESETN/min_pulse_width

# the [[fault]] catch for the fastest-state arcs: the min row of the timed-paths gate
fault-paths:
	$(UMPIRE) paths $(SAMPLE) --out-dir build/gates

# ----------------------------------------------------------------------
# Makefile: Koral build, tests and sign-off
# ----------------------------------------------------------------------

PYTHON     ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
PRIMITIVES := koral_pair koral_mirror koral_string koral_ring_p koral_ring_n

.PHONY: all primitives cfd dac views test signoff clean

# Virtual environment and every cell
all: $(VENV)/installed primitives cfd dac views

$(VENV)/installed: pyproject.toml
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# Record, GDS and netlist of every cell under build/
#
# The target is phony and always rebuilds, because signoff plants each fault in
# a copy of the tree that keeps file times. A rule that trusted them would keep
# the clean GDS. PYTHONPATH puts this tree's koral first to make a patched copy
# build from its own sources. The [[rebuilt]] check of signoff compares
# build/netlists/ with the committed netlists/.
primitives:
	@for cell in $(PRIMITIVES); do \
	  PYTHONPATH=$(CURDIR) $(if $(wildcard $(PY)),$(PY),$(PYTHON)) cells/$$cell.py || exit 1; \
	done

# CFD front end layouts
#
# Phony for the same reason as primitives. Each block reads its sizes from its
# schematic under cfd/, so a planted fault in a schematic moves the layout. The
# comparator places the three blocks as their scripts draw them.
CFD_BLOCKS := cfd_stage cfd_bias cfd_trim cfd_comparator cfd_attenuator cfd_frontend

cfd:
	@for block in $(CFD_BLOCKS); do \
	  PYTHONPATH=$(CURDIR) $(if $(wildcard $(PY)),$(PY),$(PYTHON)) cfd/$$block.py || exit 1; \
	done

# Threshold DAC
#
# Phony like cfd. The ladder is drawn from the committed schematic
# dac/thr_dac.spice, which dac/thr_dac_gen.py writes and which this target does
# not rewrite, so a planted fault in it stands and the layout follows it.
# thr_dac is drawn, but its rows still run on the schematic (signoff/pending).
DAC_BLOCKS := thr_ladder thr_sel thr_dac

dac:
	@for block in $(DAC_BLOCKS); do \
	  PYTHONPATH=$(CURDIR) $(if $(wildcard $(PY)),$(PY),$(PYTHON)) dac/$$block.py || exit 1; \
	done

# Behavioural model of the front end, compiled for ngspice
#
# views/model.py writes views/cfd_frontend.va from views/model_figures.toml;
# only the compiled .osdi is built here.
views:
	mkdir -p build/views
	openvaf views/cfd_frontend.va -o build/views/cfd_frontend.osdi

# Unit tests, then the three sign-offs with the open items
#
# The dac sign-off, mostly one .op a code in its decode runs, runs beside the
# other two, which leave one of two cores idle for about a quarter of the time;
# its output is printed after theirs. pytest runs alone first, because its
# ngspice runs have time-outs.
#
# The offset runs of the cfd sign-off are then held to the trim search's
# fixture: the same code and side, and the trip point within 10 uV, on the
# first 20 samples of each corner. The model's gain, delay and supply decks
# are held to what the cfd sign-off's extracted runs printed at tt.
SEARCH_FIXTURE := tests/cases/offset_search/fixture.csv

test: all
	$(PY) -m pytest -q tests
	@status=0; \
	 signoff run signoff/dac.toml > build/signoff-dac.txt 2>&1 & dac=$$!; \
	 for config in primitives cfd; do \
	   signoff run signoff/$$config.toml | tee build/signoff-$$config.txt; \
	   last=$$(tail -n 1 build/signoff-$$config.txt); \
	   case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make test: $$config sign-off ended in: $$last"; status=1;; esac; \
	 done; \
	 wait $$dac; cat build/signoff-dac.txt; \
	 last=$$(tail -n 1 build/signoff-dac.txt); \
	 case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make test: dac sign-off ended in: $$last"; status=1;; esac; \
	 echo "--- trim search against $(SEARCH_FIXTURE) ---"; \
	 $(PY) benches/cfd/search_check.py $(SEARCH_FIXTURE) build/signoff/cfd/spec/offset > build/search_check.txt 2>&1 \
	   || { cat build/search_check.txt; echo "make test: the trim search differs from its fixture"; status=1; }; \
	 tail -n 1 build/search_check.txt; \
	 echo "--- behavioural model against the extracted figures ---"; \
	 $(PY) views/model_check.py || { echo "make test: the model misses the extracted figures"; status=1; }; \
	 echo "--- signoff/pending (open items) ---"; cat signoff/pending; \
	 exit $$status

signoff: primitives cfd dac
	signoff run signoff/primitives.toml
	signoff run signoff/cfd.toml
	signoff run signoff/dac.toml

clean:
	rm -rf build

# Koral: `make` builds every cell's GDS and netlist; `make test` runs pytest, then sign-off.
# `make primitives` always rebuilds (phony): signoff plants a fault in a copy that keeps file
# times, so a rule that trusted them would keep the clean GDS (design review R4).

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PRIMITIVES := koral_pair koral_mirror koral_string koral_ring_p koral_ring_n

.PHONY: all primitives test signoff clean

all: $(VENV)/installed primitives

$(VENV)/installed: pyproject.toml
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# Each cell's record, GDS and netlist under build/; signoff's [[rebuilt]] compares
# build/netlists/ with the committed netlists/. PYTHONPATH puts this tree's koral first, so that a
# patched copy builds with its own sources.
primitives:
	@for cell in $(PRIMITIVES); do \
	  PYTHONPATH=$(CURDIR) $(if $(wildcard $(PY)),$(PY),$(PYTHON)) cells/$$cell.py || exit 1; \
	done

test: all
	$(PY) -m pytest -q tests
	@signoff run signoff/primitives.toml | tee build/signoff-primitives.txt; \
	 last=$$(tail -n 1 build/signoff-primitives.txt); \
	 echo "--- signoff/pending (open items) ---"; cat signoff/pending; \
	 case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make test: sign-off ended in: $$last"; exit 1;; esac

signoff: primitives
	signoff run signoff/primitives.toml

clean:
	rm -rf build

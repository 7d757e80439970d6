# ----------------------------------------------------------------------
# Makefile: Koral build, tests and sign-off
# ----------------------------------------------------------------------

PYTHON     ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
PRIMITIVES := koral_pair koral_mirror koral_string koral_ring_p koral_ring_n

.PHONY: all primitives test signoff clean

# Virtual environment and every cell
all: $(VENV)/installed primitives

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

# Unit tests, then sign-off with the open items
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

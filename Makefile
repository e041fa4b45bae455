# crosstrip build and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/detector.toml
CENTROID_CELLS := pair_nmos pair_pmos quad_nmos

.PHONY: all install layout netlists centroid test signoff check clean

all: layout

# Install the Python packages that pyproject.toml lists
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

install: $(VENV)/installed

layout: install
	$(PYTHON) -m crosstrip.build

# Copy freshly built netlists over the committed ones
netlists: layout
	cp build/netlists/*.spice netlists/

centroid: layout
	@for cell in $(CENTROID_CELLS); do \
		$(PYTHON) -m crosstrip.checks.centroid build/gds/$$cell.gds netlists/$$cell.spice || exit 1; \
	done

test: install
	$(PYTHON) -m pytest

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test centroid signoff

clean:
	rm -rf build

# crosstrip build and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/detector.toml

.PHONY: all install layout netlists centroid rings test signoff check clean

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

# Check every cell whose netlist declares matched groups
centroid: layout
	@for netlist in $$(grep -l '^\* match ' netlists/*.spice); do \
		cell=$$(basename $$netlist .spice); \
		$(PYTHON) -m crosstrip.checks.centroid build/gds/$$cell.gds $$netlist || exit 1; \
	done

# Check every cell whose netlist declares guard rings
rings: layout
	@for netlist in $$(grep -l '^\* ring ' netlists/*.spice); do \
		cell=$$(basename $$netlist .spice); \
		$(PYTHON) -m crosstrip.checks.ring build/gds/$$cell.gds $$netlist || exit 1; \
	done

test: install
	$(PYTHON) -m pytest

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test centroid rings signoff

clean:
	rm -rf build

# crosstrip build and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
DETECTOR := signoff/detector.toml
CONFIGS := $(DETECTOR) signoff/gate_driver.toml

.PHONY: all install kit design layout netlists comparator gate-driver logic cosim logic-schematic logic-bench centroid rings latchup capacitance saturation fftiming threshold pictures test signoff check clean

all: layout

# Install the Python packages that pyproject.toml lists
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

install: $(VENV)/installed

# Fit the kit's MOS models for hand analysis, then size the comparator from the committed fit
kit: install
	$(PYTHON) -m crosstrip.analysis.kitfit --out build/design/kit.toml

design: install
	$(PYTHON) -m crosstrip.analysis.sizing --kit design/kit.toml --out build/design/comparator.toml --bias-out build/design/bias.toml
	$(PYTHON) -m crosstrip.analysis.sizing_gate_driver --kit design/kit.toml --out build/design/gate_driver.toml

layout: install
	$(PYTHON) -m crosstrip.build

# Copy freshly built netlists over the committed ones
netlists: layout
	cp build/netlists/*.spice netlists/

# Draw the comparator and rewrite its schematic from design/comparator.toml
comparator: install
	$(PYTHON) -m crosstrip.build comparator
	cp build/netlists/comparator.spice netlists/

# Draw the gate driver and rewrite its schematic from design/gate_driver.toml
gate-driver: install
	$(PYTHON) -m crosstrip.build gate_driver
	cp build/netlists/gate_driver.spice netlists/

# The Icarus testbench of the enable and blanking logic's Verilog model; vvp exits non-zero on its first mismatch
logic:
	@command -v iverilog > /dev/null || { echo "logic: iverilog is not on PATH"; exit 1; }
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/detector_logic_tb logic/detector_logic.v logic/detector_logic_tb.v
	vvp -n build/logic/detector_logic_tb

# The Verilog model compiled by vlnggen (Verilator) for d_cosim, with its ports checked against the logic bench
cosim: build/logic/detector_logic.so

build/logic/detector_logic.so: logic/detector_logic.v crosstrip/logicbench.py
	@command -v verilator > /dev/null || { echo "cosim: verilator is not on PATH"; exit 1; }
	rm -rf build/logic/detector_logic_obj_dir build/logic/detector_logic.so
	@mkdir -p build/logic
	cd build/logic && ngspice vlnggen ../../logic/detector_logic.v
	@test -f $@ || { echo "cosim: vlnggen wrote no $@"; exit 1; }
	$(PYTHON) -m crosstrip.logicbench --ports build/logic/detector_logic_obj_dir

# Draw the transistor logic and rewrite its schematic from crosstrip/cells/logic.py
logic-schematic: install
	$(PYTHON) -m crosstrip.build logic
	cp build/netlists/logic.spice netlists/

logic-bench: install
	$(PYTHON) -m crosstrip.logicbench

# Check every cell whose netlist declares matched groups; a block that places other blocks is read with their
# subcircuits (build/whole)
centroid: layout
	@for netlist in $$(grep -l '^\* match ' netlists/*.spice build/whole/*.spice); do \
		cell=$$(basename $$netlist .spice); \
		$(PYTHON) -m crosstrip.checks.centroid build/gds/$$cell.gds $$netlist || exit 1; \
	done

# Check every cell whose netlist declares guard rings
rings: layout
	@for netlist in $$(grep -l '^\* ring ' netlists/*.spice build/whole/*.spice); do \
		cell=$$(basename $$netlist .spice); \
		$(PYTHON) -m crosstrip.checks.ring build/gds/$$cell.gds $$netlist || exit 1; \
	done

# Every part of each built cell's Activ within 20 um of a tie of its well (the kit's LU.a and LU.b); the cap arrays
# and resistors hold no Activ to judge
NO_ACTIV := cap_bias cap_max cap_min resistor_bias resistor_max resistor_min
latchup: layout
	@files=""; \
	for gds in build/gds/*.gds; do \
		case " $(NO_ACTIV) " in *" $$(basename $$gds .gds) "*) ;; *) files="$$files $$gds" ;; esac; \
	done; \
	$(PYTHON) -m crosstrip.checks.latchup $$files

# Hold each cap array's extracted capacitance against the kit model's area and perimeter terms; cap_min is a listed miss
# (crosstrip:miss:cap_min_capacitance in signoff/pending), so it must fail and not stop the run
CAP_CELLS := cap_bias cap_max
CAP_MISSES := cap_min
capacitance: layout
	@for cell in $(CAP_CELLS) $(CAP_MISSES); do \
		signoff extract $(DETECTOR) $$cell > build/extract_$$cell.log 2>&1 || { cat build/extract_$$cell.log; exit 1; }; \
	done
	@for cell in $(CAP_CELLS); do \
		$(PYTHON) -m crosstrip.checks.capacitance netlists/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done
	@for cell in $(CAP_MISSES); do \
		$(PYTHON) -m crosstrip.checks.capacitance netlists/$$cell.spice build/extracted/$$cell.spice; \
		status=$$?; \
		if [ $$status -ne 1 ]; then echo "capacitance: $$cell is a listed miss but exited $$status"; exit 1; fi; \
		echo "capacitance: $$cell fails as listed in signoff/pending (crosstrip:miss:cap_min_capacitance)"; \
	done

# Saturation margin of every comparator device at its trip point; the margin at ff_1v32_85c is a listed miss
# (crosstrip:miss:saturation_ff_1v32_85c in signoff/pending), so it must fail and not stop the run
saturation: install
	$(PYTHON) -m crosstrip.checks.saturation netlists/comparator.spice ss_1v08_m40c
	@$(PYTHON) -m crosstrip.checks.saturation netlists/comparator.spice ff_1v32_85c; \
	status=$$?; \
	if [ $$status -ne 1 ]; then echo "saturation: ff_1v32_85c is a listed miss but exited $$status"; exit 1; fi; \
	echo "saturation: ff_1v32_85c fails as listed in signoff/pending (crosstrip:miss:saturation_ff_1v32_85c)"

# Draw the pictures of the primitives and of the comparator for the user guide into doc/pictures
pictures: layout
	$(PYTHON) -m crosstrip.pictures

# The flip-flop timing of the drawn logic, from the bench's run log that make signoff leaves, against the schematic
# loaded with each net's extracted capacitance at ss_1v08_m40c, within 1.5 times (review U3)
fftiming: install
	@mkdir -p build
	signoff extract $(DETECTOR) logic > build/extract_logic.log 2>&1 || { cat build/extract_logic.log; exit 1; }
	$(PYTHON) -m crosstrip.sim.fftiming

# The threshold window and delay bound of the example converter from the last signoff run's report and delay
# bench, and its thresholds held against a direct sweep through a divider at k = 0.6 on the extracted comparator
CONVERTER := tests/cases/threshold/paper_example.toml
threshold: install
	@mkdir -p build
	signoff extract $(DETECTOR) comparator > build/extract_comparator.log 2>&1 || { cat build/extract_comparator.log; exit 1; }
	$(PYTHON) -m crosstrip.threshold $(CONVERTER) --sweep build/extracted/comparator.spice

test: install cosim
	$(PYTHON) -m pytest

signoff: layout kit design cosim
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Each part in turn, stopping at the first that fails, with the time it took
CHECKS := test logic centroid rings latchup capacitance saturation signoff fftiming threshold
check:
	@for target in $(CHECKS); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target || exit 1; \
		echo "== make $$target took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build

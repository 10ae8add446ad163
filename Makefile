# Pirto: chopamp build and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS = 1

# unit-test workers, one per core that the run may use
JOBS ?= $(shell nproc)

VENV := .venv
VPY := $(VENV)/bin/python
SIZING := designs/chopamp/sizing.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PIRTO_SOURCES := $(wildcard pirto/*.py)
NETLISTS := build/netlist/chopamp_rfb.spice build/netlist/chopamp_ota.spice build/netlist/chopamp.spice

.PHONY: all test unit build signoff prediction cm1-window guard-ring pending tables clean

all: build guard-ring signoff

test: unit build guard-ring signoff cm1-window prediction

# Python environment, packages by name
$(VENV)/installed: Makefile
	@start=$$(date +%s); $(PYTHON) -m venv $(VENV) \
		&& $(VPY) -m pip install --quiet --no-cache-dir 'jinja2>=3.1' 'numpy>=1.26' 'scipy>=1.11' 'pytest>=7' 'pytest-xdist>=3' 'klayout>=0.30' \
		&& touch $@ && echo "step install: $$(( $$(date +%s) - start )) s"

# the prediction and transient guard tests read the built netlists and start points;
# one pytest worker per core, each test file on one worker for its shared runs
unit: $(VENV)/installed $(NETLISTS) build/nodeset/chopamp.ns
	@start=$$(date +%s); $(VPY) -m pytest -v -rxX -n $(JOBS) --dist loadfile tests \
		&& echo "step unit: $$(( $$(date +%s) - start )) s"

build: $(NETLISTS) build/nodeset/chopamp.ns build/layout/chopamp_rfb.gds

# Device tables, committed; a full sweep takes minutes on every core
tables: $(VENV)/installed
	@start=$$(date +%s); $(VPY) -m pirto tables -o tables --runs build/tables/runs \
		&& echo "step tables: $$(( $$(date +%s) - start )) s"

# Schematic netlists, one per cell
build/netlist/%.spice: $(SIZING) $(wildcard netlist/*.j2) $(PIRTO_SOURCES) $(VENV)/installed
	$(VPY) -m pirto netlist $(SIZING) -o build/netlist --cell $*

# Bench start points from the tt and cold-corner operating points of the schematic
build/nodeset/chopamp.ns: $(NETLISTS) $(VENV)/installed signoff/chopamp.limits.toml
	@start=$$(date +%s); $(VPY) -m pirto nodeset --netlists build/netlist -o build/nodeset \
		&& echo "step nodeset: $$(( $$(date +%s) - start )) s"

# Layout
build/layout/chopamp_rfb.params.tcl: $(SIZING) $(PIRTO_SOURCES) $(VENV)/installed
	$(VPY) -m pirto layout-params $(SIZING) -o build/layout

build/layout/chopamp_rfb.gds: build/layout/chopamp_rfb.params.tcl layout/chopamp_rfb.tcl
	rm -f $@
	@start=$$(date +%s); PIRTO_PARAMS=build/layout/chopamp_rfb.params.tcl PIRTO_OUT=build/layout \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/chopamp_rfb.tcl < /dev/null > build/layout/chopamp_rfb.magic.log 2>&1 \
		|| { tail -20 build/layout/chopamp_rfb.magic.log; exit 1; }; \
		echo "step layout chopamp_rfb: $$(( $$(date +%s) - start )) s"
	grep '^chopamp_rfb: wrote' build/layout/chopamp_rfb.magic.log
	test -s $@

guard-ring: build/layout/chopamp_rfb.gds $(VENV)/installed
	$(VPY) layout/rules/guard_ring.py build/layout/chopamp_rfb.gds --cell chopamp_rfb --net VSS

# Sign-off: only SIGNOFF PASS is signed off; SIGNOFF OPEN leaves signoff/pending
signoff: build pending
	@start=$$(date +%s); signoff run -v signoff/chopamp.toml && echo "step signoff: $$(( $$(date +%s) - start )) s"

# Predicted gm, unity-gain frequency and phase margin against the schematic, after a whole
# sign-off run
prediction: build $(VENV)/installed
	@start=$$(date +%s); $(VPY) -m pirto compare prediction --report build/signoff/chopamp/report.json \
		&& echo "step prediction: $$(( $$(date +%s) - start )) s"

# Stage-1 output common mode of the offset samples of the last whole sign-off run
cm1-window: $(VENV)/installed
	@start=$$(date +%s); $(VPY) -m pirto cm1-window --runs build/signoff/chopamp/spec/offset \
		&& echo "step cm1-window: $$(( $$(date +%s) - start )) s"

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@grep -v -E '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build

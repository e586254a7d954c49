# javelin-bias build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SPEC ?=
SPEC_ARG := $(if $(SPEC),--spec $(SPEC))
HV_SPEC ?= specs/body_mirror_pmos_hv.toml
ROM_SPEC ?=
ROM_SPEC_ARG := $(if $(ROM_SPEC),--spec $(ROM_SPEC))
TRIALS ?= 48
STUDY ?= seed$(SEED)
BOUNDS ?=
BOUNDS_ARG := $(if $(BOUNDS),--bounds $(BOUNDS))

DESCRIPTIONS := build/spec/cells.json build/spec/cells_hv.json build/spec/primitives.json build/spec/rom_parts.json \
  build/spec/rom.json
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK := ihp-sg13g2

.PHONY: all views netlists benches lef schematics xschem check-xschem osdi check-veriloga fit-veriloga datasheet check-datasheet commit-datasheet gds test signoff study bound commit-views tools venv clean klayout-lvs check-rings check-centroids check-rules

all: views signoff

# Create the virtual environment
venv: $(PY)
$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(PY)

# Stop early on a missing tool
tools:
	@for tool in klayout ngspice signoff xschem netgen; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH; it is needed to build and sign off the cells" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: PDK_ROOT ($(PDK_ROOT)) does not hold ihp-sg13g2" >&2; exit 1; }

views: benches
	$(MAKE) --no-print-directory gds
	$(MAKE) --no-print-directory lef schematics xschem osdi

netlists: $(PY)
	$(PY) -m javelin_bias.netlist $(SPEC_ARG)
	$(PY) -m javelin_bias.netlist --spec $(HV_SPEC) --description build/spec/cells_hv.json
	$(PY) -m javelin_bias.netlist --primitives --description build/spec/primitives.json
	$(PY) -m javelin_bias.netlist --rom $(ROM_SPEC_ARG) --description build/spec/rom.json
	$(PY) -m javelin_bias.netlist --rom --parts $(ROM_SPEC_ARG) --description build/spec/rom_parts.json

# The starting guesses of the benches come from ngspice runs on the schematic
benches: $(PY) tools
	$(PY) -m javelin_bias.benches $(SPEC_ARG)
	$(PY) -m javelin_bias.benches --spec $(HV_SPEC) --out build/benches/hv
	$(PY) -m javelin_bias.rom $(ROM_SPEC_ARG) --out build/benches/rom

# The descriptions are written again first, so that a change to the generators reaches the layouts
gds: tools netlists
	@for description in $(DESCRIPTIONS); do \
	  test -f $$description || { echo "make: $$description is missing" >&2; exit 1; }; \
	done
	@# The kit's PCell library writes its preprocessed modules under fixed names in TMPDIR, so
	@# parallel KLayout runs collide there. Each run gets a TMPDIR of its own.
	for description in $(DESCRIPTIONS); do \
	  scratch=$$(mktemp -d) && \
	  KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$scratch klayout -zz -r javelin_bias/layout/build.py \
	    -rd description=$$description -rd out=build/gds; \
	  status=$$?; rm -rf $$scratch; test $$status -eq 0 || exit $$status; \
	done

# Compile the Verilog-A model of the mirror; a compile error stops the build with OpenVAF's message
VERILOGA ?= veriloga/body_mirror.va
OSDI_OUT ?= build/osdi/body_mirror.osdi
osdi:
	@command -v openvaf >/dev/null || { echo "make: openvaf is not on PATH; it compiles $(VERILOGA)" >&2; exit 1; }
	@mkdir -p $(dir $(OSDI_OUT))
	openvaf $(VERILOGA) -o $(OSDI_OUT)

# Hold the model to the extracted netlist of each form, which signoff extracts from the drawn layout
MODEL_FORMS := --form body_mirror_pmos - benches veriloga/body_mirror_pmos.model \
  --form body_mirror_pmos_hv $(HV_SPEC) benches/hv veriloga/body_mirror_pmos_hv.model
check-veriloga: $(PY) tools
	signoff extract signoff/mirror.toml body_mirror_pmos
	signoff extract signoff/mirror_hv.toml body_mirror_pmos_hv
	$(PY) -m javelin_bias.checks.veriloga $(MODEL_FORMS) --jobs 2

# Fit the model cards of both forms to their extracted netlists, outside CI
fit-veriloga: $(PY) tools
	signoff extract signoff/mirror.toml body_mirror_pmos
	signoff extract signoff/mirror_hv.toml body_mirror_pmos_hv
	$(PY) veriloga/fit.py --cell body_mirror_pmos --benches benches --out veriloga/body_mirror_pmos.model
	$(PY) veriloga/fit.py --cell body_mirror_pmos_hv --spec $(HV_SPEC) --benches benches/hv \
	  --out veriloga/body_mirror_pmos_hv.model

# Datasheets of both forms from the sign-off runs that make signoff leaves, with their plots
DATASHEETS := body_mirror_pmos body_mirror_pmos_hv
datasheet: $(PY) tools
	signoff extract signoff/mirror.toml body_mirror_pmos
	signoff extract signoff/mirror_hv.toml body_mirror_pmos_hv
	$(PY) -m javelin_bias.datasheet --config mirror --benches benches --commit $$(git rev-parse --short HEAD)
	$(PY) -m javelin_bias.datasheet --config mirror_hv --spec $(HV_SPEC) --benches benches/hv \
	  --commit $$(git rev-parse --short HEAD)

# Hold the figures of each committed datasheet to those that make datasheet wrote
check-datasheet: $(PY)
	@status=0; for cell in $(DATASHEETS); do \
	  $(PY) -m javelin_bias.datasheet --compare doc/datasheet_$$cell.rst build/datasheet/datasheet_$$cell.rst \
	    || status=1; \
	done; exit $$status

# Copy the datasheets and plots that make datasheet wrote over the committed ones
commit-datasheet:
	cp build/datasheet/*.rst build/datasheet/*.png doc/

# LEF abstracts of the drawn cells
lef: $(PY)
	$(PY) -m javelin_bias.lef --descriptions $(DESCRIPTIONS) --gds build/gds --out build/lef

# xschem schematics and symbols of the cells, and schematics of the benches beside their decks
schematics: netlists benches
	$(PY) -m javelin_bias.schematic --descriptions $(DESCRIPTIONS) --cells build/cells \
	  --benches build/benches build/benches/hv build/benches/rom

# Netlist every committed schematic with xschem in batch, as a designer's xschem would. The cells are
# netlisted as subcircuits; the benches find the cell symbols through XSCHEM_USER_LIBRARY_PATH.
# xschem exits 1 with no netlist when HOME has no .xschem, and some runs started in quick succession
# do the same unless undo_type is memory.
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC)
xschem: tools
	@mkdir -p $(HOME)/.xschem build/xschem/benches/hv build/xschem/benches/rom
	@for schematic in cells/*.sch; do \
	  name=$$(basename $$schematic .sch); \
	  $(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem \
	    -l build/xschem/$$name.log $$schematic || { echo "make: xschem failed on $$schematic" >&2; exit 1; }; \
	  echo "netlisted $$schematic"; \
	done
	@for folder in benches benches/hv benches/rom; do \
	  for schematic in $$folder/*.sch; do \
	    name=$$(basename $$schematic .sch); \
	    $(XSCHEM) --tcl 'set undo_type memory' -o build/xschem/$$folder -l build/xschem/$$folder/$$name.log \
	      $$schematic || { echo "make: xschem failed on $$schematic" >&2; exit 1; }; \
	    echo "netlisted $$schematic"; \
	  done; \
	done

# Match each cell's xschem netlist with its SPICE view, and each bench's with its deck
check-xschem: $(PY)
	$(PY) -m javelin_bias.checks.xschem --descriptions $(DESCRIPTIONS) --jobs 2

# Copy the built views over the committed ones
commit-views: netlists benches lef schematics
	cp build/cells/*.spice cells/
	cp build/cells/*.cdl cells/
	cp build/cells/*.sch build/cells/*.sym cells/
	mkdir -p lef
	cp build/lef/*.lef lef/
	cp build/benches/*.sp build/benches/*.sch benches/
	mkdir -p benches/hv benches/rom
	cp build/benches/hv/*.sp build/benches/hv/*.sch benches/hv/
	cp build/benches/rom/*.sp build/benches/rom/*.sch benches/rom/

# Two pytest processes share the cores. The second runs SECOND_TESTS, the suites of the study, whose
# decks run two ngspice processes at a time, and of the drawn resistor and ROM cells. It writes its
# report to build/test/second.out, which is printed when both have ended. The first runs the others.
SECOND_TESTS := tests/test_study.py tests/test_study_benchmark.py tests/test_resistors.py tests/test_rom_bit.py \
  tests/test_rom_array.py tests/test_rom_path.py
test: $(PY)
	@mkdir -p build/test
	@$(PY) -m pytest -q -p no:cacheprovider --basetemp=build/test/second $(SECOND_TESTS) > build/test/second.out 2>&1 & \
	second=$$!; \
	$(PY) -m pytest -q $(addprefix --ignore=,$(SECOND_TESTS)); first=$$?; \
	wait $$second; status=$$?; \
	echo "pytest of $(SECOND_TESTS):"; cat build/test/second.out; \
	test $$first -eq 0 && test $$status -eq 0

# Hold the gate centroids of every matched group within one grid step
check-centroids: $(PY)
	$(PY) -m javelin_bias.checks.centroids

# Sign off every configuration, or those named in CONFIGS; a failed one fails the target after the rest run
CONFIGS ?= mirror mirror_hv rom
signoff: tools
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run signoff/$$config.toml"; \
	  signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

# Prove every guard ring closed around its devices
check-rings: $(PY)
	$(PY) -m javelin_bias.checks.rings

# Check LU.b, whole contacts and the space beside wide metal on every cell
check-rules: $(PY)
	$(PY) -m javelin_bias.checks.rules --descriptions $(DESCRIPTIONS)

# Run a sizing study outside CI; the seed is required
study: $(PY)
	@test -n "$(SEED)" || { echo "make: give the seed, as in make study SEED=1" >&2; exit 1; }
	$(PY) -m javelin_bias.study --seed $(SEED) --trials $(TRIALS) --name $(STUDY) $(SPEC_ARG) $(BOUNDS_ARG)

# Device bound of the input pair on both pMOS devices, outside CI
CORES ?= 2
bound: $(PY)
	$(PY) -m javelin_bias.bound --device sg13_lv_pmos --cores $(CORES)
	$(PY) -m javelin_bias.bound --device sg13_hv_pmos --cores $(CORES)

clean:
	rm -rf build

# Compare every cell's GDS with its CDL view by the kit's KLayout LVS, LVS_JOBS cells at a time
LVS_JOBS ?= 1
klayout-lvs: $(PY)
	$(PY) -m javelin_bias.checks.klayout_lvs --jobs $(LVS_JOBS)

PYTHON ?= python3
VENV := .venv
SOLEAK := $(VENV)/bin/soleak
SHELL := bash
# without JOBS soleak counts the cores that its CPU affinity allows. nproc would give 1 under
# sign-off, which sets OMP_NUM_THREADS=1.
JOBS ?=
JOBS_FLAG = $(if $(JOBS),-j $(JOBS))

# a fault entry that builds cells builds only those its patch touches, as in make check-anchor CELLS=CELL
CELLS := sg13g2_dfrbp_2
ANCHOR := typ_1p20V_25C
TARGETS := typ_1p50V_25C slow_1p08V_125C sensor_standby
CORNERS := $(ANCHOR) $(TARGETS)

SOURCES := $(shell find soleak -name '*.py' -o -name '*.sp' -o -name '*.lark') pyproject.toml
CORNER_FILES := $(CORNERS:%=corners/%.toml)
PY_STAMP := $(VENV)/installed

.PHONY: all libraries reports check check-imports test signoff signoff-run samples tools benchmark peer cost clean
.DELETE_ON_ERROR:

all: libraries reports

$(PY_STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

build/netlists/%.sp: $(PY_STAMP) $(SOURCES)
	$(SOLEAK) netlist $*

build/skeleton/%.lib: $(PY_STAMP) $(SOURCES) corners/$(ANCHOR).toml
	$(SOLEAK) skeleton $*

# rules a corner and cell
define DEVICES
build/devices/$(1)/$(2).json: build/netlists/$(2).sp build/skeleton/$(2).lib corners/$(1).toml
	$(SOLEAK) devices $(1) $(2) $(JOBS_FLAG)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call DEVICES,$(corner),$(cell)))))

build/anchor/%.json: build/devices/$(ANCHOR)/%.json
	$(SOLEAK) anchor $* $(JOBS_FLAG)

define TARGET
build/scaled/$(1)/$(2).json: build/anchor/$(2).json build/devices/$(1)/$(2).json
	$(SOLEAK) rescale $(1) $(2) $(JOBS_FLAG)
build/samples/$(1)/$(2).json: build/scaled/$(1)/$(2).json
	$(SOLEAK) sample $(1) $(2) $(JOBS_FLAG)
endef
$(foreach corner,$(TARGETS),$(foreach cell,$(CELLS),$(eval $(call TARGET,$(corner),$(cell)))))

build/samples/$(ANCHOR)/%.json: build/anchor/%.json
	$(SOLEAK) sample $(ANCHOR) $* $(JOBS_FLAG)

# a cell whose fixed sample misses is left out: CELL.omitted stands in for CELL.lib
define WRITE
build/lib/$(1)/$(2).done: build/samples/$(1)/$(2).json
	$(SOLEAK) write $(1) $(2)
	touch $$@
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call WRITE,$(corner),$(cell)))))

# the cell libraries in byte order of their names, or the corner's header alone when every
# cell is left out
build/lib/%.lib: $(foreach cell,$(CELLS),build/lib/%/$(cell).done)
	shopt -s nullglob; export LC_ALL=C; inputs=(build/lib/$*/*.lib); \
	if [ $${#inputs[@]} -gt 0 ]; then $(SOLEAK) merge -o $@ "$${inputs[@]}"; \
	else $(SOLEAK) merge -o $@ --header $*; fi

build/reports/scale.%.txt: $(foreach cell,$(CELLS),build/samples/%/$(cell).json)
	$(SOLEAK) report $* $(CELLS)

# the four device flavours, with the solver checks of the cells' output devices
build/reports/devices.%.txt: $(foreach cell,$(CELLS),build/devices/%/$(cell).json)
	$(SOLEAK) devices $* $(JOBS_FLAG)

libraries: $(CORNERS:%=build/lib/%.lib)

# the anchor has no scale report, only its comparison with its direct runs
build/reports/kit_comparison.$(ANCHOR).txt: $(foreach cell,$(CELLS),build/samples/$(ANCHOR)/$(cell).json)
	$(SOLEAK) report $(ANCHOR) $(CELLS)

reports: $(TARGETS:%=build/reports/scale.%.txt) build/reports/kit_comparison.$(ANCHOR).txt \
  $(CORNERS:%=build/reports/devices.%.txt)

# the own gates; check-anchor and check-scale serve the fault entries
check: libraries reports
	$(SOLEAK) check --corners $(CORNERS) --cells $(CELLS)

check-anchor: $(foreach cell,$(CELLS),build/lib/$(ANCHOR)/$(cell).done) build/reports/devices.$(ANCHOR).txt
	$(SOLEAK) check --corners $(ANCHOR) --cells $(CELLS)

check-scale: $(foreach corner,$(TARGETS),$(foreach cell,$(CELLS),build/lib/$(corner)/$(cell).done)) \
  $(TARGETS:%=build/reports/devices.%.txt)
	$(SOLEAK) check --corners $(TARGETS) --cells $(CELLS)

# the layout rules of the package's imports, which the import_loop fault entry breaks
check-imports:
	$(PYTHON) tests/import_graph.py soleak

# committed samples of the written libraries, compared with each build by sign-off
samples: libraries
	$(SOLEAK) samples --corners $(CORNERS) --cells $(CELLS)

tools:
	@for tool in ngspice sta yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH; soleak needs it"; exit 1; }; \
	done

signoff: libraries
	$(MAKE) signoff-run

# each run streams to the terminal and into build/signoff.NAME.out, and its wall seconds go to
# build/signoff.NAME.seconds for the cost account. It fails on a non-zero status of signoff and
# on a last line other than SIGNOFF PASS or SIGNOFF OPEN.
signoff-run:
	mkdir -p build
	set -o pipefail; for name in anchor scaled; do \
	  start=$$(date +%s); \
	  signoff run signoff/$$name.toml 2>&1 | tee build/signoff.$$name.out; status=$$?; \
	  echo $$(( $$(date +%s) - start )) > build/signoff.$$name.seconds; \
	  last=$$(tail -n 1 build/signoff.$$name.out); \
	  if [ $$status -ne 0 ]; then echo "make: signoff $$name exited with status $$status: $$last"; exit 1; fi; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: signoff $$name ended: $$last"; exit 1;; esac; \
	done

# the cost account takes the run's start from build/test.start and the tests' time from
# pytest's JUnit file
test: tools $(PY_STAMP)
	mkdir -p build
	date +%s > build/test.start
	$(VENV)/bin/pytest -q --junitxml=build/tests.xml
	$(MAKE) check
	$(MAKE) peer
	$(MAKE) signoff
	$(MAKE) cost

# the cost account of the build with the tests and sign-off, and the projection of the CI set,
# printed and kept in build/reports/cost.txt
cost:
	$(SOLEAK) cost -o build/reports/cost.txt

# liberty-parser reads the built libraries too
peer: libraries
	SOLEAK_PEER_BUILD=1 $(VENV)/bin/pytest -q -p no:cacheprovider tests/test_peer.py -k "written_library or built_libraries"

# parse time of soleak against liberty-parser, a figure and no gate
benchmark: $(PY_STAMP)
	$(VENV)/bin/python benchmarks/parse_speed.py

clean:
	rm -rf build

# dalgrid: layouts, netlists and sign-off of the integrator and the preset array

PDK_ROOT ?= /opt/pdk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYLIB := build/pylib
KLAYOUT := KLAYOUT_PATH=$(KIT_KLAYOUT) PDK=ihp-sg13g2 klayout -zz

CELLS := cap_array ota switch_pairs top_switches clock sc_integrator
TRANSISTOR_CELLS := ota switch_pairs top_switches clock sc_integrator
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BLOCKS := sc_integrator preset_sram
SOURCES := $(wildcard dalgrid/*.py dalgrid/*/*.py blocks/*/*.py)

# prints a stage's time after its recipe, and keeps the recipe's status
# runs one of dalgrid.checks on every GDS of the rule's prerequisites, and fails if any fails
each_gds = @status=0; for gds in $^; do echo "$$gds"; $(PYTHON) -m dalgrid.checks.$(1) $$gds || status=1; done; exit $$status

timed = start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; exit $$status

.PHONY: all check setup views test signoff own-checks check-dummy-ring check-guard-ring check-substrate-tie check-wide-metal crossings ota-slew clock-phases ota-op switch-table bit-weights clean
.DELETE_ON_ERROR:

all: views
	@$(call timed,$(MAKE) --no-print-directory signoff,signoff)

check: setup
	@$(call timed,$(MAKE) --no-print-directory views,views)
	@$(call timed,$(MAKE) --no-print-directory test,tests)
	@$(call timed,$(MAKE) --no-print-directory own-checks,own checks)
	@$(MAKE) --no-print-directory all

setup: $(VENV)/.done $(PYLIB)/.done

# KLayout runs its own Python, so its packages go in a folder of the same Python version
$(PYLIB)/.done:
	mkdir -p build
	echo 'import sys; print("%d.%d" % sys.version_info[:2])' > build/pyversion.py
	version=$$(klayout -b -r build/pyversion.py) && test -n "$$version" && \
		/usr/bin/python$$version -m pip install --quiet --no-cache-dir --target $(PYLIB) laygo2==0.6.9 matplotlib
	touch $@

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

views: $(GDS) $(NETLISTS)

build/gds/%.gds: blocks/sc_integrator/%.py $(SOURCES) $(PYLIB)/.done
	mkdir -p build/gds
	$(KLAYOUT) -r dalgrid/generate.py -rd view=layout -rd module=blocks.sc_integrator.$* -rd out=$@ -rd pylib=$(PYLIB)
	test -s $@

build/netlist/%.spice: blocks/sc_integrator/%.py $(SOURCES) $(VENV)/.done
	mkdir -p build/netlist
	$(PYTHON) -m dalgrid.generate netlist blocks.sc_integrator.$* $@

test: $(VENV)/.done views
	$(PYTHON) -m pytest -q

signoff: views
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

check-dummy-ring: build/gds/cap_array.gds
	$(PYTHON) -m dalgrid.checks.dummy_ring build/gds/cap_array.gds

check-guard-ring: $(TRANSISTOR_CELLS:%=build/gds/%.gds)
	$(call each_gds,guard_ring)

# the project's own layout checks, which signoff does not make
own-checks: check-dummy-ring check-guard-ring check-substrate-tie check-wide-metal

check-substrate-tie: $(GDS)
	$(call each_gds,substrate_tie)

check-wide-metal: $(GDS)
	$(call each_gds,wide_metal)

# settling of the extracted integrator, and the OTA's loop gain, at the crossings of the
# promised range: ss at -40 C and 1.08 V, ff at 125 C and 1.08 V, and the passives set
# against the transistors (ss with bcs, ff with wcs)
CROSSINGS := signoff/sc_integrator_crossings.toml
crossings: views
	signoff sim $(CROSSINGS) settle --corner ss_hot --at temp=-40
	signoff sim $(CROSSINGS) settle --corner ff_cold --at temp=125 --at vdd=1.08
	signoff sim $(CROSSINGS) settle --corner ss_hot_bcs,ff_cold_wcs
	signoff sim $(CROSSINGS) ota_loop --corner ss_hot --at temp=-40
	signoff sim $(CROSSINGS) ota_loop --corner ff_cold --at temp=125 --at vdd=1.08
	signoff sim $(CROSSINGS) ota_loop --corner ss_hot_bcs,ff_cold_wcs

# the OTA's slew on its extracted netlist at the three corners and the two crossings
ota-slew: views
	signoff sim signoff/sc_integrator.toml ota_slew --corner tt,ss_hot,ff_cold
	signoff sim signoff/sc_integrator.toml ota_slew --corner ss_hot --at temp=-40
	signoff sim signoff/sc_integrator.toml ota_slew --corner ff_cold --at temp=125 --at vdd=1.08

# the clock's non-overlap and early lead on the extracted integrator at the three corners and the two crossings
clock-phases: views
	signoff sim signoff/sc_integrator.toml clock_phases --corner tt,ss_hot,ff_cold
	signoff sim signoff/sc_integrator.toml clock_phases --corner ss_hot --at temp=-40
	signoff sim signoff/sc_integrator.toml clock_phases --corner ff_cold --at temp=125 --at vdd=1.08

# operating points of the OTA's schematic at the corners and crossings
ota-op: build/netlist/ota.spice $(VENV)/.done
	$(PYTHON) -m blocks.sc_integrator.ota_op build/netlist/ota.spice doc/ota_op.md --work build/ota_op

# Ron and off leakage of the integrator's switches at ss, -40 C and at ss_hot
switch-table: $(VENV)/.done
	$(PYTHON) -m blocks.sc_integrator.switch_table doc/switches.md --work build/switch_table

# static bit weights of the array as Magic extracts it
bit-weights: views $(VENV)/.done
	signoff extract signoff/sc_integrator.toml cap_array
	$(PYTHON) -m blocks.sc_integrator.bit_weights build/extracted/cap_array.spice

clean:
	rm -rf build spec

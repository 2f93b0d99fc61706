# dalgrid: layouts, netlists and sign-off of the integrator and the preset array

PDK_ROOT ?= /opt/pdk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYLIB := build/pylib
# The kit's PCell library writes its preprocessed via stack to a fixed name in the temp folder and
# deletes it after loading, so two KLayout runs at once (fault copies built side by side) can take
# the file from each other. Each run gets a temp folder of its own under build/.
KLAYOUT = KLAYOUT_PATH=$(KIT_KLAYOUT) PDK=ihp-sg13g2 TMPDIR=$$(mkdir -p $(CURDIR)/build && mktemp -d $(CURDIR)/build/klayout.XXXXXX) klayout -zz

CELLS := cap_array ota switch_pairs top_switches clock sc_integrator
TRANSISTOR_CELLS := ota switch_pairs top_switches clock sc_integrator
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BLOCKS := sc_integrator preset_sram
# the merge, the klayout-pex wrapper, the capacitance report and the code pick draw nothing, so a change to them
# leaves the layouts alone
SOURCES := $(filter-out dalgrid/extract.py dalgrid/kpex.py dalgrid/netcap.py dalgrid/calibrate.py,$(wildcard dalgrid/*.py dalgrid/*/*.py blocks/*/*.py))
# the cells that a bench simulates, as Magic extracts them with parallel fingers merged
EXTRACTED := $(addprefix build/extracted/,sc_integrator.spice ota.spice)

# prints a stage's time after its recipe, and keeps the recipe's status
# runs one of dalgrid.checks on every GDS of the rule's prerequisites, and fails if any fails
each_gds = @status=0; for gds in $^; do echo "$$gds"; $(PYTHON) -m dalgrid.checks.$(1) $$gds || status=1; done; exit $$status

timed = start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; exit $$status

.PHONY: all check setup views extract merge-check kpex-setup kpex kpex-compare test signoff own-checks check-dummy-ring check-guard-ring check-substrate-tie check-wide-metal check-mim-units check-cut-inside cell-shrink calibrate calibrate-report calibrate-check lean-schedules narrowed-snm bitcell-figures mc mc-spread reltol-check coef-agreement offset-walk crossings ota-slew clock-phases ota-op switch-table bit-weights quantise-figures clean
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

views: $(GDS) $(NETLISTS) build/gds/sram_bitcell.gds build/netlist/sram_bitcell.spice build/osdi/sc_integrator.osdi

# the integrator's behavioural model
build/osdi/sc_integrator.osdi: views/sc_integrator.va
	mkdir -p build/osdi
	openvaf views/sc_integrator.va -o $@

build/gds/%.gds: blocks/sc_integrator/%.py $(SOURCES) $(PYLIB)/.done
	mkdir -p build/gds
	$(KLAYOUT) -r dalgrid/generate.py -rd view=layout -rd module=blocks.sc_integrator.$* -rd out=$@ -rd pylib=$(PYLIB)
	test -s $@

build/netlist/%.spice: blocks/sc_integrator/%.py $(SOURCES) $(VENV)/.done
	mkdir -p build/netlist
	$(PYTHON) -m dalgrid.generate netlist blocks.sc_integrator.$* $@

build/gds/%.gds: blocks/preset_sram/%.py $(SOURCES) $(PYLIB)/.done
	mkdir -p build/gds
	$(KLAYOUT) -r dalgrid/generate.py -rd view=layout -rd module=blocks.preset_sram.$* -rd out=$@ -rd pylib=$(PYLIB)
	test -s $@

build/netlist/%.spice: blocks/preset_sram/%.py $(SOURCES) $(VENV)/.done
	mkdir -p build/netlist
	$(PYTHON) -m dalgrid.generate netlist blocks.preset_sram.$* $@

# Magic's extraction through signoff, then the merge. Given an extracted netlist, signoff extract
# checks and copies it instead of extracting, so both are emptied here. Logs go in a folder of
# their own, because signoff extract empties the one it writes to.
extract: $(EXTRACTED)

build/extracted/magic/sc_integrator.spice: build/gds/sc_integrator.gds $(NETLISTS)
build/extracted/magic/ota.spice: build/gds/ota.gds build/netlist/ota.spice
build/extracted/magic/%.spice:
	signoff extract signoff/sc_integrator.toml $* -D integrator_netlist= -D ota_netlist= \
		--to build/extracted/magic --out build/extracted/log/$*
	test -s $@

build/extracted/%.spice: build/extracted/magic/%.spice dalgrid/extract.py dalgrid/netcap.py $(VENV)/.done
	$(PYTHON) -m dalgrid.extract $< $@

test: $(VENV)/.done views
	$(PYTHON) -m pytest -q

signoff: views extract
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

check-dummy-ring: build/gds/cap_array.gds
	$(PYTHON) -m dalgrid.checks.dummy_ring build/gds/cap_array.gds

# every MIM unit of the array at the size its netlist gives, because lvs sums parallel units
check-mim-units: build/gds/cap_array.gds build/netlist/cap_array.spice
	$(PYTHON) -m dalgrid.checks.mim_units build/gds/cap_array.gds build/netlist/cap_array.spice

check-guard-ring: $(TRANSISTOR_CELLS:%=build/gds/%.gds)
	$(call each_gds,guard_ring)

# the project's own layout checks, which signoff does not make
own-checks: check-dummy-ring check-guard-ring check-substrate-tie check-wide-metal check-mim-units check-cut-inside

check-substrate-tie: $(GDS)
	$(call each_gds,substrate_tie)

check-wide-metal: $(GDS)
	$(call each_gds,wide_metal)

# every contact and via inside the layers it joins, because the kit's enclosure rules miss a cut across a metal edge
check-cut-inside: $(GDS) build/gds/sram_bitcell.gds
	$(call each_gds,cut_inside)

# settling and bit weights of the extracted integrator, and the OTA's loop gain, at the crossings of the
# promised range: ss at -40 C and 1.08 V, ff at 125 C and 1.08 V, and the passives set
# against the transistors (ss with bcs, ff with wcs)
CROSSINGS := signoff/sc_integrator_crossings.toml
crossings: views extract
	signoff sim $(CROSSINGS) settle --corner ss_hot --at temp=-40
	signoff sim $(CROSSINGS) settle --corner ff_cold --at temp=125 --at vdd=1.08
	signoff sim $(CROSSINGS) settle --corner ss_hot_bcs,ff_cold_wcs
	signoff sim $(CROSSINGS) ota_loop --corner ss_hot --at temp=-40
	signoff sim $(CROSSINGS) ota_loop --corner ff_cold --at temp=125 --at vdd=1.08
	signoff sim $(CROSSINGS) ota_loop --corner ss_hot_bcs,ff_cold_wcs
	signoff sim $(CROSSINGS) coef_bits --corner ss_hot --at temp=-40 --samples 0
	signoff sim $(CROSSINGS) coef_bits --corner ff_cold --at temp=125 --at vdd=1.08 --samples 0
	signoff sim $(CROSSINGS) coef_bits --corner ss_hot_bcs,ff_cold_wcs --samples 0

# the OTA's slew on its extracted netlist at the three corners and the two crossings
ota-slew: views extract
	signoff sim signoff/sc_integrator.toml ota_slew --corner tt,ss_hot,ff_cold
	signoff sim signoff/sc_integrator.toml ota_slew --corner ss_hot --at temp=-40
	signoff sim signoff/sc_integrator.toml ota_slew --corner ff_cold --at temp=125 --at vdd=1.08

# the clock's non-overlap and early lead on the extracted integrator at the three corners and the two crossings
clock-phases: views extract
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

# E(R) of the worked group and the biquad's response before and after refinement, as in doc/quantise.md
quantise-figures: $(VENV)/.done
	$(PYTHON) examples/sc_biquad.py --plot doc

clean:
	rm -rf build spec

# bit 7's extracted weight under msb_cell_shrunk against the drawn change of its 128 units;
# the fault is planted in a copy of the sources under build/, which the project's venv and pylib build
SHRUNK := build/faults/msb_cell_shrunk
cell-shrink: build/gds/cap_array.gds build/netlist/cap_array.spice $(VENV)/.done $(PYLIB)/.done
	signoff extract signoff/sc_integrator.toml cap_array
	rm -rf $(SHRUNK) && mkdir -p $(SHRUNK)/build/gds $(SHRUNK)/build/netlist
	cp -r dalgrid blocks signoff $(SHRUNK)/
	patch -d $(SHRUNK) -p1 --batch -i $(CURDIR)/tests/faults/msb_cell_shrunk.patch
	cd $(SHRUNK) && $(KLAYOUT) -r dalgrid/generate.py -rd view=layout -rd module=blocks.sc_integrator.cap_array \
		-rd out=build/gds/cap_array.gds -rd pylib=$(CURDIR)/$(PYLIB)
	cd $(SHRUNK) && $(CURDIR)/$(PYTHON) -m dalgrid.generate netlist blocks.sc_integrator.cap_array build/netlist/cap_array.spice
	cd $(SHRUNK) && signoff extract signoff/sc_integrator.toml cap_array
	$(PYTHON) -m blocks.sc_integrator.cell_shrink build/extracted/cap_array.spice $(SHRUNK)/build/extracted/cap_array.spice

# calibration: the last sign-off run's samples, misses first; the bench at tt without mismatch beside
# that run's coef_bits weights and coef_sweep coefficients; more samples than CI runs; and the
# lean weight schedules side by side
CALIBRATE := build/calibrate
CALIBRATE_RUNS ?= build/signoff/sc_integrator/spec/calibrate
LAST := build/signoff/sc_integrator/spec
calibrate-report: $(VENV)/.done
	$(PYTHON) -m blocks.sc_integrator.calibrate_report $(CALIBRATE_RUNS)

calibrate-check: views extract
	signoff sim signoff/sc_integrator.toml calibrate --corner tt --samples 0 --out $(CALIBRATE)/tt
	$(PYTHON) -m blocks.sc_integrator.calibrate_report $(CALIBRATE_RUNS) --nominal $(CALIBRATE)/tt/spec/calibrate/tt \
		--bits $(LAST)/coef_bits/tt/post.log --sweep $(LAST)/coef_sweep/tt/codes.csv

calibrate: views extract
	signoff sim signoff/sc_integrator.toml calibrate --corner tt --samples $(SAMPLES) -D calibrate_target=$(TARGET) \
		--out $(CALIBRATE)/mc
	$(PYTHON) -m blocks.sc_integrator.calibrate_report $(CALIBRATE)/mc/spec/calibrate

TARGET ?= 0.375
JOBS ?= 1
lean-schedules: $(VENV)/.done
	$(PYTHON) -m blocks.sc_integrator.lean_schedules $(CALIBRATE)/tt/spec/calibrate/tt $(LAST)/coef_bits/tt/post.log \
		--init $(CALIBRATE)/tt/spice --work $(CALIBRATE)/lean --jobs $(JOBS)

# the bitcell with its Q side's pull-down narrowed to 150 nm in a copy of the sources under build/,
# through butterfly at the three corners on the copy's own extraction, then the clean cell the same way
NARROWED := build/narrowed
narrowed-snm: views $(VENV)/.done $(PYLIB)/.done
	rm -rf $(NARROWED) && mkdir -p $(NARROWED)/build/gds $(NARROWED)/build/netlist
	cp -r dalgrid blocks benches signoff $(NARROWED)/
	ln -s $(CURDIR)/$(VENV) $(NARROWED)/build/venv
	patch -d $(NARROWED) -p1 --batch -i $(CURDIR)/tests/faults/pulldown_narrowed.patch
	cd $(NARROWED) && $(KLAYOUT) -r dalgrid/generate.py -rd view=layout -rd module=blocks.preset_sram.sram_bitcell \
		-rd out=build/gds/sram_bitcell.gds -rd pylib=$(CURDIR)/$(PYLIB)
	cd $(NARROWED) && $(CURDIR)/$(PYTHON) -m dalgrid.generate netlist blocks.preset_sram.sram_bitcell build/netlist/sram_bitcell.spice
	grep -q '^XNQ Q QB VSS VSS sg13_lv_nmos w=0.15u' $(NARROWED)/build/netlist/sram_bitcell.spice
	cd $(NARROWED) && signoff sim signoff/preset_sram.toml butterfly --corner tt,ss_hot,ff_cold --samples 0 --out sim
	signoff sim signoff/preset_sram.toml butterfly --corner tt,ss_hot,ff_cold --samples 0 --out $(NARROWED)/clean

# the plots of doc/preset_sram.md: the bitcell's layout and its three curves at tt from the last sign-off run
bitcell-figures: build/gds/sram_bitcell.gds $(VENV)/.done
	$(PYTHON) -m blocks.preset_sram.figures build/gds/sram_bitcell.gds build/signoff/preset_sram/spec doc

# more mismatch samples of coef_bits at tt than CI runs, the worst of each figure with its seed
SAMPLES ?= 100
mc: views extract
	signoff sim signoff/sc_integrator.toml coef_bits --corner tt --samples $(SAMPLES) --out build/mc
	$(PYTHON) -m blocks.sc_integrator.mc_report build/mc/spec/coef_bits

# the same report on the 40 samples of the last whole sign-off run, with bit 7's spread
# against the kit's MIM mismatch
mc-spread:
	$(PYTHON) -m blocks.sc_integrator.mc_report build/signoff/sc_integrator/spec/coef_bits

# each coefficient bench at tt with reltol 1e-4 and 1e-5
RELTOL := build/reltol/reltol.toml
reltol-check: views extract
	mkdir -p build/reltol
	for bench in coef_bits coef_sweep; do \
		sed 's/^\.option reltol=1e-4 trtol=10$$/.option reltol=1e-5 trtol=10/' benches/$$bench.sp > build/reltol/$$bench.sp && \
		grep -q '^\.option reltol=1e-5 trtol=10$$' build/reltol/$$bench.sp || exit 1; done
	printf '%s\n' 'include = "signoff/sc_integrator.toml"' 'name = "sc_integrator_reltol"' \
		'[[bench]]' 'name = "coef_bits_fine"' 'deck = "build/reltol/coef_bits.sp"' 'post = "python3 benches/coefficients.py bits"' \
		'[[bench]]' 'name = "coef_sweep_fine"' 'deck = "build/reltol/coef_sweep.sp"' 'post = "python3 benches/coefficients.py sweep"' \
		'minutes = 120' > $(RELTOL)
	for bench in coef_bits coef_bits_fine coef_sweep coef_sweep_fine; do \
		signoff sim $(RELTOL) $$bench --corner tt --samples 0 --out build/reltol/$$bench || exit 1; done
	status=0; for bench in coef_bits coef_sweep; do \
		$(PYTHON) -m blocks.sc_integrator.reltol_check build/reltol/$$bench/spec/$$bench/tt \
			build/reltol/$${bench}_fine/spec/$${bench}_fine/tt || status=1; done; exit $$status

# klayout-pex, the second extraction, in a venv of Python 3.12 (0.6.12 needs 3.12 or later). It runs
# on a flattened copy, because in the hierarchy a via stack's Metal5 splits a MIM unit's bottom plate
# and klayout-pex loses the unit.
KPEX := build/kpex
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_NETLIST := $(KPEX)/run/sc_integrator_flat__sc_integrator/sc_integrator_k25d_pex_netlist.spice
NETS := sum ctop OUT b0 b1 b2 b3 b4 b5 b6 b7
PAIRS := --pair ctop,sum --pair b6,b7 --pair sum,OUT

kpex-setup: $(KPEX)/venv/.done

$(KPEX)/venv/.done:
	rm -rf $(KPEX)/venv
	$(KPEX_PYTHON) -m venv $(KPEX)/venv
	$(KPEX)/venv/bin/pip install --quiet --no-cache-dir klayout-pex==0.6.12
	touch $@

$(KPEX)/sc_integrator_flat.gds: build/gds/sc_integrator.gds dalgrid/kpex.py $(VENV)/.done
	mkdir -p $(KPEX)
	$(PYTHON) -m dalgrid.kpex flatten $< $@

$(KPEX_NETLIST): $(KPEX)/sc_integrator_flat.gds $(KPEX)/venv/.done
	rm -rf $(KPEX)/run
	cd $(KPEX) && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 KLAYOUT_PATH=$(KIT_KLAYOUT) venv/bin/kpex extract \
		--pdk ihp-sg13g2 --gds sc_integrator_flat.gds --cell sc_integrator --out-dir run \
		--2.5D --blackbox true --mode CC --threads 1 > kpex.log 2>&1 || { tail -20 kpex.log; exit 1; }
	test -s $@

# the schematic's ports and the kit's subcircuits, every MIM unit an X cap_cmim line, then the merge
$(KPEX)/wrapped.spice: $(KPEX_NETLIST) build/netlist/sc_integrator.spice dalgrid/kpex.py
	$(PYTHON) -m dalgrid.kpex wrap $< build/netlist/sc_integrator.spice $@

$(KPEX)/sc_integrator.spice: $(KPEX)/wrapped.spice dalgrid/extract.py dalgrid/netcap.py
	$(PYTHON) -m dalgrid.extract $< $@

kpex: $(KPEX)/sc_integrator.spice

# coef_bits and settle at tt on klayout-pex's netlist, beside the last sign-off run's figures on
# Magic's, each held to its rows; then the wiring capacitance of the main nets under both
kpex-compare: kpex extract
	signoff sim signoff/sc_integrator.toml coef_bits settle --corner tt --samples 0 \
		-D integrator_netlist=$(KPEX)/sc_integrator.spice --out $(KPEX)/sim > $(KPEX)/sim.txt
	$(PYTHON) -m blocks.sc_integrator.extraction_compare build/signoff/sc_integrator $(KPEX)/sim \
		--bench coef_bits --bench settle --limits signoff/sc_integrator.limits.toml --names Magic klayout-pex
	$(PYTHON) -m dalgrid.netcap build/extracted/sc_integrator.spice $(NETS) $(PAIRS)
	$(PYTHON) -m dalgrid.netcap $(KPEX)/sc_integrator.spice $(NETS) $(PAIRS)

# coef_bits at tt on Magic's extraction as it comes and with its fingers merged, each run on a core
# of its own; every bit weight must agree within 0.01 LSB
MERGE := build/merge_check
merge-check: views extract
	rm -rf $(MERGE) && mkdir -p $(MERGE)
	taskset -c 0 signoff sim signoff/sc_integrator.toml coef_bits --corner tt --samples 0 -j 1 \
		-D integrator_netlist=build/extracted/magic/sc_integrator.spice --out $(MERGE)/unmerged > $(MERGE)/unmerged.txt & first=$$!; \
	taskset -c 1 signoff sim signoff/sc_integrator.toml coef_bits --corner tt --samples 0 -j 1 \
		--out $(MERGE)/merged > $(MERGE)/merged.txt & second=$$!; \
	wait $$first; one=$$?; wait $$second; two=$$?; test $$one = 0 && test $$two = 0
	$(PYTHON) -m blocks.sc_integrator.run_cost $(MERGE)/unmerged
	$(PYTHON) -m blocks.sc_integrator.run_cost $(MERGE)/merged
	$(PYTHON) -m blocks.sc_integrator.extraction_compare $(MERGE)/unmerged $(MERGE)/merged --bench coef_bits \
		--limits signoff/sc_integrator.limits.toml --within 0.01 --figures 'weight*_lsb' --names unmerged merged

# coef_sweep against the sum of coef_bits' weights at tt, with the OTA's open-loop gain from ota_loop;
# NETLIST=build/kpex/sc_integrator.spice runs it on klayout-pex's netlist (after make kpex)
AGREEMENT := build/agreement$(if $(NETLIST),_$(notdir $(patsubst %/,%,$(dir $(NETLIST)))))
coef-agreement: views extract
	for bench in coef_bits coef_sweep ota_loop; do \
		signoff sim signoff/sc_integrator.toml $$bench --corner tt --samples 0 --out $(AGREEMENT)/$$bench \
			$(if $(NETLIST),-D integrator_netlist=$(NETLIST)) || exit 1; done
	gain=$$(awk -F, '$$1 == "loop_gain" && $$2 == "tt" {print $$3}' $(AGREEMENT)/ota_loop/spec/values.csv); \
	test -n "$$gain" && $(PYTHON) -m blocks.sc_integrator.coef_agreement $(AGREEMENT)/coef_sweep/spec/coef_sweep/tt/codes.csv \
		$(AGREEMENT)/coef_bits/spec/coef_bits/tt/codes.csv --gain-db $$gain

# coef_sweep at ss_hot on the schematic, clean and with 3 mV added at the OTA's input in a copy
OFFSET := build/offset_walk
offset-walk: views
	rm -rf $(OFFSET) && mkdir -p $(OFFSET)/build
	cp -r --preserve=timestamps dalgrid blocks benches signoff views $(OFFSET)/
	cp -r --preserve=timestamps build/netlist $(OFFSET)/build/
	patch -d $(OFFSET) -p1 --batch -i $(CURDIR)/tests/cases/ota_offset_3mv.patch
	cd $(OFFSET) && $(CURDIR)/$(PYTHON) -m dalgrid.generate netlist blocks.sc_integrator.sc_integrator build/netlist/sc_integrator.spice
	grep -q '^VOFFSET' $(OFFSET)/build/netlist/sc_integrator.spice
	signoff sim signoff/sc_integrator.toml coef_sweep --corner ss_hot --schematic --samples 0 --out $(OFFSET)/clean
	cd $(OFFSET) && signoff sim signoff/sc_integrator.toml coef_sweep --corner ss_hot --schematic --samples 0 --out patched
	$(PYTHON) -m blocks.sc_integrator.offset_walk $(OFFSET)/clean/spec/coef_sweep/ss_hot $(OFFSET)/patched/spec/coef_sweep/ss_hot

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

JOBS ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)
ifeq ($(filter 1 2 3 4 5 6 7 8,$(JOBS)),)
$(error JOBS must be a whole number from 1 to 8, not '$(JOBS)')
endif

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
SYMBOLS := $(wildcard cells/*.sym)
CELLS := $(SCHEMATICS:cells/%.sch=%)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(filter-out layout/rows.tcl layout/extract.tcl layout/lef.tcl,$(wildcard layout/*.tcl)))
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
EXTRACTIONS := $(LAYOUT_CELLS:%=build/layout/%.spice)

.DELETE_ON_ERROR:
.SECONDARY: $(LAYOUT_CELLS:%=build/layout/%_flat.gds) build/layout/adavir_tia_flat.gds
.PHONY: all setup netlist layout extract macro model layout-plot plots datasheet crossings negcap test clean

# TYPICAL RESULTS
all: setup netlist layout extract macro model
	$(PYTHON) scripts/typical_table.py -j $(JOBS) $(CONFIGS)

# DATASHEET
# Every row at the five corners with its own samples and points, the model and mode-change
# benches among them, the headroom rows and the conductance budget on the schematic, and bench
# hd3 over output amplitude at typical and at slow_hot, the worst hd3_wide corner.
# A missed row still gives a datasheet, which prints it as missed, so only a run that left no
# values stops the build. The areas come from the reports of make test, where there are any.
DATASHEET_BENCHES := ac tran power startup noise stability xc loop outcap source supply hd3 model modeswitch overdrive noref
HEADROOM_BENCHES := op swing budget
HD3_CORNERS := typical,slow_hot
HD3_PEAKS := 0.1,0.15,0.2,0.25,0.3,0.35
DATASHEET_INPUTS := $(NETLISTS) $(EXTRACTIONS) build/model/adavir_tia.osdi \
  $(wildcard benches/*.sp benches/include/*.sp benches/model/*.sp spice/*.spice adavir/*.py)
AREA_REPORT := $(foreach cell,adavir_tia ota_core bias fbbank,\
  $(if $(wildcard build/signoff/$(cell)/report.json),--report build/signoff/$(cell)/report.json))

# The commit is taken before the run, so a tree changed during it still names the right one.
define simulate
	@mkdir -p $(dir $(2)) && git describe --always --dirty > $(2).commit
	signoff sim $(1) --out $(2) > $(2).log 2>&1 || echo "signoff sim missed a row or failed a run, see $(2).log" >&2
	@test -s $(2)/spec/values.csv || { cat $(2).log >&2; exit 1; }
	@mv $(2).commit $(2)/commit.txt
	@echo 'signoff sim $(1) --out $(2)' > $(2)/command.txt
endef

datasheet: setup build/datasheet_run/command.txt build/datasheet_headroom/command.txt build/datasheet_hd3/command.txt
	$(PYTHON) scripts/datasheet.py $(AREA_REPORT) doc/datasheet.md

build/datasheet_run/command.txt: $(DATASHEET_INPUTS) signoff/adavir.toml signoff/adavir.limits.toml
	$(call simulate,-j $(JOBS) signoff/adavir.toml $(DATASHEET_BENCHES),build/datasheet_run)

build/datasheet_headroom/command.txt: $(DATASHEET_INPUTS) signoff/headroom.toml
	$(call simulate,-j $(JOBS) signoff/headroom.toml $(HEADROOM_BENCHES),build/datasheet_headroom)

build/datasheet_hd3/command.txt: $(DATASHEET_INPUTS) sweeps/hd3_amplitude.toml signoff/adavir.limits.toml
	$(call simulate,-j $(JOBS) sweeps/hd3_amplitude.toml hd3 --corner $(HD3_CORNERS) --samples 0 --at wide=1 --at output_peak=$(HD3_PEAKS),build/datasheet_hd3)

# PROCESS AND SHEET CROSSINGS
# ss with the bcs passives, ff with the wcs ones, sf and fs with both, at both supplies and at -40,
# 27 and 85 C, then each sheet resistance alone at its 3-sigma value at 27 C, with benches xc, loop,
# ac and hd3 on the extracted blocks. The configuration stays out of signoff/, because CI runs every
# configuration there and keeps the five locked corners. It writes the crossings table of
# doc/datasheet.md and nothing else.
CROSSINGS_BENCHES := xc loop ac hd3

crossings: setup netlist layout extract build/crossings/command.txt
	$(PYTHON) scripts/datasheet.py --crossings build/crossings --only crossings doc/datasheet.md

build/crossings/command.txt: $(DATASHEET_INPUTS) sweeps/crossings.toml
	$(call simulate,-j $(JOBS) sweeps/crossings.toml $(CROSSINGS_BENCHES),build/crossings)

# NEGATIVE MILLER CAPACITANCE
# The wide loop gain at 15 MHz, HD3 and the net output capacitance with the negative Miller
# capacitors and without them, at typical and at the worst hd3_wide points, on the schematic. The
# copies without them drop CNA and CNB from the netlist of ota_core and keep everything else.
NEGCAP_BENCHES := loop hd3 outcap

negcap: setup netlist build/negcap/with/command.txt build/negcap/without/command.txt
	$(PYTHON) scripts/datasheet.py --negcap build/negcap --only negcap doc/datasheet.md

build/negcap/netlists/ota_core.spice: $(NETLISTS)
	@mkdir -p $(dir $@)
	cp build/xschem/bias.spice build/xschem/fbbank.spice $(dir $@)
	grep -Ev '^XCN[AB] ' build/xschem/ota_core.spice > $@
	@test $$(grep -Ec '^XCN[AB] ' build/xschem/ota_core.spice) -eq 2 \
	  || { echo "error: ota_core has no CNA and CNB to take out" >&2; exit 1; }

build/negcap/with/command.txt: $(DATASHEET_INPUTS) sweeps/negcap.toml
	$(call simulate,-j $(JOBS) sweeps/negcap.toml $(NEGCAP_BENCHES) --schematic --samples 0,build/negcap/with)

build/negcap/without/command.txt: $(DATASHEET_INPUTS) sweeps/negcap.toml build/negcap/netlists/ota_core.spice
	$(call simulate,-j $(JOBS) sweeps/negcap.toml $(NEGCAP_BENCHES) --schematic --samples 0 -D netlists=build/negcap/netlists,build/negcap/without)

# PLOTS
# Redraws doc/plots from the datasheet runs.
plots: setup build/datasheet_run/command.txt build/datasheet_hd3/command.txt
	$(PYTHON) scripts/plots.py

# PYTHON PACKAGES
# The posts of every bench import numpy and scipy, so the packages come before any simulation.
setup: build/python.stamp

build/python.stamp: requirements.txt
	$(PYTHON) -m pip install --disable-pip-version-check --root-user-action=ignore -q -r requirements.txt
	@mkdir -p build && touch $@

# NETLISTS
netlist: $(NETLISTS)
ifeq ($(SCHEMATICS),)
	@echo "error: no schematic in cells/" >&2; exit 1
endif

# Every netlist depends on every cell, because a hierarchical cell pulls in the others.
# Each run gets its own HOME with an empty .xschem, since xschem exits early without one.
build/xschem/%.spice: cells/%.sch $(SCHEMATICS) $(SYMBOLS) $(XSCHEMRC)
	@rm -rf build/xschem_run/$* $@
	@mkdir -p build/xschem_run/$*/.xschem build/xschem
	HOME=$(CURDIR)/build/xschem_run/$* XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem $< > build/xschem_run/$*/netlist.log 2>&1 \
	  || { cat build/xschem_run/$*/netlist.log >&2; exit 1; }
	@test -s $@ || { echo "error: $@ is missing or empty" >&2; exit 1; }
	@grep -Eiq '^\.subckt[[:space:]]+$*[[:space:]]+[^[:space:]]' $@ \
	  || { echo "error: $@ has no .subckt $* line with ports" >&2; exit 1; }
	@grep -Eq '^[A-Za-z]' $@ || { echo "error: $@ holds no device" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { echo "error: $@ lacks a symbol" >&2; exit 1; }

# LAYOUT
# Magic draws each block from the kit's generators. Its GDS lacks EXTBlock on the rppd and rhigh
# resistors and nSD on rhigh, which layout/extblock.py adds.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/rows.tcl layout/extblock.py $(MAGICRC)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > build/layout_magic_$*.log 2>&1 \
	  || { cat build/layout_magic_$*.log >&2; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# EXTRACTION
# Magic writes each finger as a device of its own, which makes every transient many times
# slower, so the fingers of each device are merged into one instance with m.
extract: $(EXTRACTIONS)

build/layout/%_flat.gds: build/layout/%.gds layout/flatten.py
	$(PYTHON_EXE) layout/flatten.py $< $@

build/layout/%.spice: build/layout/%_flat.gds layout/extract.tcl layout/merge_fingers.py
	@rm -f build/layout/$*.fingers.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	  < /dev/null > build/layout_extract_$*.log 2>&1 \
	  || { cat build/layout_extract_$*.log >&2; exit 1; }
	@test -s build/layout/$*.fingers.spice || { echo "error: Magic wrote no extraction of $*" >&2; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/$*.fingers.spice $@

# MACRO
# layout/adavir_tia.py places the flat blocks and wires them, Magic writes the LEF from its GDS,
# and the schematic netlist for LVS is every level of the SPICE top in one file.
macro: build/layout/adavir_tia.gds build/layout/adavir_tia.lef build/layout/adavir_tia.spice build/macro/adavir_tia.spice

build/layout/adavir_tia.gds: layout/adavir_tia.py $(LAYOUT_CELLS:%=build/layout/%_flat.gds)
	$(PYTHON_EXE) layout/adavir_tia.py build/layout

build/layout/adavir_tia.lef: build/layout/adavir_tia.gds layout/lef.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
	  < /dev/null > build/layout_lef.log 2>&1 \
	  || { cat build/layout_lef.log >&2; exit 1; }
	@test -s $@ || { cat build/layout_lef.log >&2; echo "error: Magic wrote no $@" >&2; exit 1; }

build/macro/adavir_tia.spice: build/xschem/ota_core.spice build/xschem/bias.spice build/xschem/fbbank.spice \
  spice/tia_core.spice spice/adavir_tia.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

# VERILOG-A MODEL
model: build/model/adavir_tia.osdi

build/model/adavir_tia.osdi: model/adavir_tia.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log >&2; exit 1; }
	@test -s $@ || { echo "error: OpenVAF wrote no $@" >&2; exit 1; }

# RECORDS
# Two-tone, range-switching and HD3 records at one corner, outside the main job and the tests
# because they take several minutes. doc/records.md is written from them.
CORNER ?= typical
.PHONY: records
records: setup netlist layout extract model
	$(PYTHON) -m adavir.records --corner $(CORNER) --doc doc/records.md

layout-plot: build/layout/ota_core.gds build/layout/adavir_tia.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ota_core.gds doc/plots/ota_core_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/adavir_tia.gds doc/plots/adavir_tia_layout.png --width 700 --height 1100

# TESTS
# pytest and the smaller configurations run beside the long adavir run, so that the cores stay
# busy while its last transients finish. Their log is printed after it.
MAIN_CONFIG := signoff/adavir.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
SIDE_JOBS := 2

test:
	$(MAKE) -j $(JOBS) setup netlist layout extract macro model
	@echo "OPEN ITEMS (signoff/pending)"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none listed"; fi
	@echo
	@rm -rf build/test && mkdir -p build/test
	@{ status=0; \
	  $(PYTHON) -m pytest -q || status=1; \
	  for config in $(SIDE_CONFIGS); do \
	    echo; echo "signoff run $$config"; \
	    signoff run -j $(SIDE_JOBS) $$config || status=1; \
	  done; \
	  exit $$status; } > build/test/side.log 2>&1 & side=$$!; \
	status=0; \
	if [ ! -f $(MAIN_CONFIG) ]; then echo "error: $(MAIN_CONFIG) is missing" >&2; status=1; fi; \
	echo "signoff run $(MAIN_CONFIG)"; \
	signoff run -j $(JOBS) $(MAIN_CONFIG) || status=1; \
	wait $$side || status=1; \
	echo; cat build/test/side.log; \
	exit $$status

clean:
	rm -rf build .pytest_cache

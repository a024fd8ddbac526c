PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist

LEAVES := lna_gain lna_out lna_decap lna_bias lna_iref lna_dac

# PORT ORDER
ports_lna_gain := RFIN BASE COLL LF_A LF_B VSS
ports_lna_out := COLL RFOUT VSS
ports_lna_decap := VDD VSS
ports_lna_bias := X BASE VSS
ports_lna_iref := VDD VSS IOUT GP
ports_lna_dac := VDD VSS IIN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

.PHONY: netlist clean
.DELETE_ON_ERROR:

netlist: $(LEAVES:%=$(NETLIST_DIR)/%.spice)

# The kit's xschemrc sources its DRC and menu scripts from $PDK_ROOT/$PDK, so PDK
# must name this kit whatever the shell holds. Where HOME has no .xschem folder
# some runs exit 1 or write nothing, so the folder is made first.
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	rm -f $@
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-l $(CURDIR)/$(NETLIST_DIR)/$*.log -o $(CURDIR)/$(NETLIST_DIR) $*.sch
	grep -qx '\.subckt $* $(ports_$*)' $@
	grep -qx '\.ends' $@
	! grep -q 'IS MISSING' $@
	! grep -E ' sg13_(lv|hv)_[np]mos ' $@ | grep -vE ' as=[^ ]+ ad=[^ ]+ ps=[^ ]+ pd=[^ ]+'

clean:
	rm -f $(LEAVES:%=$(NETLIST_DIR)/%.spice) $(LEAVES:%=$(NETLIST_DIR)/%.log)

# PYTHON
# A local environment with the packages the project imports; signoff's benches find it on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup trim-constants stimulus host-lines code-sweep operating-point ft mirror-error sim test check

setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	touch $@

# GENERATED FILES AND SWEEPS
trim-constants: setup netlist layout-extract
	$(PYTHON) -m lna.trim_constants

stimulus: setup
	$(PYTHON) -m lna.stimulus benches/uwb_pulse.inc

host-lines: setup
	$(PYTHON) -m lna.load_bench --host-lines benches/host.inc

# A run's printout is kept beside its folder, for the datasheet; a failed run keeps none.
record = mkdir -p $(dir $(2)) && $(1) > $(2).part && mv $(2).part $(2) && cat $(2)

code-sweep: setup netlist layout-extract
	$(call record,$(PYTHON) -m lna.code_sweep --corner tt,build/code_sweep/tt.md)
	$(call record,$(PYTHON) -m lna.code_sweep --corner slow_hot,build/code_sweep/slow_hot.md)
	$(call record,$(PYTHON) -m lna.code_sweep --corner slow_highres_hot,build/code_sweep/slow_highres_hot.md)

operating-point: setup netlist layout-extract
	$(call record,$(PYTHON) -m lna.operating_point --corner tt,build/operating_point/tt.txt)
	$(call record,$(PYTHON) -m lna.operating_point --corner slow_hot,build/operating_point/slow_hot.txt)
	$(call record,$(PYTHON) -m lna.operating_point --corner slow_cold,build/operating_point/slow_cold.txt)

# fT of one npn13G2 unit against collector current at tt, with the trimmed core current per emitter
ft: setup netlist layout-extract
	$(call record,$(PYTHON) -m lna.ft_bench --table tt,build/ft/tt.md)

# Nominal mirror error at the trimmed code at tt and its drift at -20 and 85 C, in each view
mirror-error: setup netlist layout-extract $(NETLIST_DIR)/lna_core_loaded.spice
	$(call record,$(PYTHON) -m lna.operating_point --mirror --view extracted,build/mirror_error/extracted.txt)
	$(call record,$(PYTHON) -m lna.operating_point --mirror --view schematic,build/mirror_error/schematic.txt)

# STEP RUNS
# Transients outside sign-off whose figures go to the datasheet. A run that does not settle fails.
.PHONY: code-step supply-step bond-sweep package-sweep sensitivity

code-step: setup netlist layout-extract
	$(call record,$(PYTHON) -m lna.code_step --corner tt,build/code_step/tt.txt)
	$(call record,$(PYTHON) -m lna.code_step --corner slow_cold,build/code_step/slow_cold.txt)

supply-step: setup netlist layout-extract
	$(call record,$(PYTHON) -m lna.supply_step --corner tt,build/supply_step/tt.txt)

# The rf bench's sweeps with the supply bond from 0.5 to 2 nH, the ground return at its nominal 0.1 nH
bond-sweep: setup netlist layout-extract
	$(call record,$(PYTHON) -m lna.bond_sweep --corner tt,build/bond_sweep/tt.md)
	$(call record,$(PYTHON) -m lna.bond_sweep --corner fast_cold,build/bond_sweep/fast_cold.md)

# Both ports on the board, as a test chip in a package: the largest common ground with K at least 1.05
package-sweep: setup netlist layout-extract
	$(call record,$(PYTHON) -m lna.package_sweep --corner fast_cold --code 31,build/package_sweep/fast_cold.md)

# S21 at 1, 4.5 and 10 GHz after trim with one corner parameter moved at a time, two cases at once
sensitivity: setup netlist layout-extract
	$(call record,$(PYTHON) -m lna.sensitivity --corner tt --jobs 2,build/sensitivity/tt.md)

# TRIM UNDER MISMATCH
# The tester trim at both crossings over fixed-seed samples, and the share of each device group's
# draws in the tester reading, each from its own signoff run and recorded as a table.
.PHONY: trim-yield mismatch-share

CROSSINGS := slow_highres_hot,fast_lowres_hot
YIELD_SAMPLES := 200
SHARE_SAMPLES := 40
JOBS ?= 3

trim-yield: setup netlist layout-extract
	mkdir -p build/trim_yield
	signoff sim benches/trim_yield.toml trim --corner $(CROSSINGS) --samples $(YIELD_SAMPLES) -j $(JOBS) \
		--out build/trim_yield/run > build/trim_yield/run.log
	$(call record,$(PYTHON) -m lna.trim_yield --record build/trim_yield/run --corner $(CROSSINGS) \
		--samples $(YIELD_SAMPLES),build/trim_yield/table.md)

mismatch-share: setup netlist layout-extract
	mkdir -p build/trim_yield
	signoff sim benches/trim_yield.toml share --corner $(CROSSINGS) --samples $(SHARE_SAMPLES) -j $(JOBS) \
		--out build/trim_yield/share > build/trim_yield/share.log
	$(call record,$(PYTHON) -m lna.mismatch_share --record build/trim_yield/share --corner $(CROSSINGS) \
		--samples $(SHARE_SAMPLES),build/trim_yield/share.md)
	$(call record,$(PYTHON) -m lna.mismatch_share --process,build/trim_yield/process.md)

# RUNS FOR THE DOCUMENTS
# The schematic with its estimated loads at the five corners, and the crossings on the drawn core.
.PHONY: schematic-run crossings window-30

schematic-run: setup $(NETLIST_DIR)/lna_core_loaded.spice
	signoff sim benches/schematic.toml rf noise pulse startup --out build/schematic_run

# The gain window at 4.5 GHz over 30 fixed-seed samples at its two worst corners
window-30: setup netlist layout-extract gates
	signoff sim signoff/lna.toml rf --corner slow_hot,fast_cold --samples 30 -j 8 --out build/window_30 \
		> build/window_30.log && grep -E '^row s21_4g5' build/window_30.log

crossings: setup netlist layout-extract
	signoff sim benches/crossings.toml rf wide noise pulse startup --samples 0 --out build/crossings

# BENCHES AND SIGN-OFF
sim: setup netlist layout-extract
	signoff sim signoff/lna.toml pulse --corner tt --out build/sim

test: setup netlist
	$(PYTHON) -m pytest -q tests

# The whole sign-off of every configuration, then the list of what is still open.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: setup netlist layout-extract test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
		echo "== signoff/pending"; cat signoff/pending; exit $$status

# LAYOUT
# The kit's PCells are made one at a time by the Magic script, which places and wires them.
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout lvs-schematic layout-extract layout-picture

layout: $(LAYOUT_DIR)/lna_core.gds

layout-picture: doc/lna_core_layout.png

lvs-schematic: $(NETLIST_DIR)/lna_core.spice

# The extraction gives the wire and plate loads, so the schematic that LVS compares holds only real devices.
$(NETLIST_DIR)/lna_core.spice: $(LEAVES:%=$(NETLIST_DIR)/%.spice) spice/lna_core.spice
	grep -hvw cparasitic $^ > $@
	! grep -qi cparasitic $@

# The core as designed, with the leaves' estimated wire and plate loads, for schematic figures
$(NETLIST_DIR)/lna_core_loaded.spice: $(LEAVES:%=$(NETLIST_DIR)/%.spice) spice/lna_core.spice
	cat $^ > $@

LAYOUT_SCRIPTS := layout/lna_core.tcl layout/primitives.tcl layout/dac.tcl layout/switches.tcl layout/gain.tcl \
	layout/signal_path.tcl layout/bias.tcl layout/reference.tcl layout/decap.tcl layout/supply.tcl layout/straps.tcl \
	layout/devices.py layout/outline.py

$(LAYOUT_DIR)/lna_core.gds: $(LAYOUT_SCRIPTS) layout/values_lower.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl > $(LAYOUT_DIR)/magic.log 2>&1 < /dev/null
	grep -q '^LAYOUT WRITTEN' $(LAYOUT_DIR)/magic.log
	test -s $@

# The simulated core: signoff's own extraction with the emitter straps and ground returns put back.
# It fails where a net of the extraction reaches no device (floating metal); a resistor's body,
# which Magic extracts as a net of its own, is known by its PolyRes in the GDS.
layout-extract: $(LAYOUT_DIR)/lna_core.strapped.spice

$(LAYOUT_DIR)/lna_core.straps: $(LAYOUT_DIR)/lna_core.gds

$(LAYOUT_DIR)/lna_core.strapped.spice: $(LAYOUT_DIR)/lna_core.gds $(LAYOUT_DIR)/lna_core.straps layout/straps.py layout/floating.py $(NETLIST_DIR)/lna_core.spice
	signoff extract signoff/lna_core.toml lna_core -D strapped= --to $(LAYOUT_DIR)/extracted
	$(PYTHON_EXE) layout/floating.py $(LAYOUT_DIR)/extracted/lna_core.spice $(LAYOUT_DIR)/lna_core.gds
	$(PYTHON_EXE) layout/straps.py $(LAYOUT_DIR)/extracted/lna_core.spice $(LAYOUT_DIR)/lna_core.straps $@

doc/lna_core_layout.png: $(LAYOUT_DIR)/lna_core.gds layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -rd size=900 -r layout/picture.py

# TRIM LOGIC
# The Icarus benches into build/logic, and the stock OpenROAD flow on lna_trim into build/flow
.PHONY: logic flow

logic: setup
	$(PYTHON) -m lna.logic_bench

flow: setup
	$(PYTHON) -m lna.flow_bench

# VERILOG-A MODEL
# The model bench compiles its own copy at each corner; this one is for runs outside sign-off.
MODEL_DIR := build/model

.PHONY: model iip3-transistor

model: $(MODEL_DIR)/lna.osdi

$(MODEL_DIR)/lna.osdi: model/lna.va
	mkdir -p $(MODEL_DIR)
	rm -f $@
	openvaf $< -o $@
	test -s $@

# Two tones on the extracted core at tt against the model made there, into build/model/iip3_tt.md
iip3-transistor: setup netlist layout-extract
	$(PYTHON) -m lna.model_bench --record tt

# IP TOP
# lna_trim on the kit's typical cells for the transistor-level runs of kobuwb_lna
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
GATES := $(NETLIST_DIR)/lna_trim_gates.spice

.PHONY: gates le-load

gates: $(GATES)

$(GATES): rtl/lna_trim.sv synth/lna_trim_gates.tcl lna/gates.py | $(VENV)/.done
	mkdir -p $(NETLIST_DIR)
	LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib JSON=$(NETLIST_DIR)/lna_trim_gates.json \
		yosys -q -l $(NETLIST_DIR)/lna_trim_gates.log -c synth/lna_trim_gates.tcl
	$(PYTHON) -m lna.gates $(NETLIST_DIR)/lna_trim_gates.json $(STDCELL)/spice/sg13g2_stdcell.spice $@

check sim test crossings schematic-run: gates

# A code loaded through LE under a 4.5 GHz tone, about 50 minutes long and so not a CI run
le-load: setup gates layout-extract
	$(call record,$(PYTHON) -m lna.le_load --corner tt,build/le_load/tt.txt)

# DATASHEET
# The tables and plots of doc/datasheet.rst and the README's results come from the runs below,
# which must exist first: the whole sign-off (make check), then make datasheet-runs.
.PHONY: datasheet datasheet-runs

datasheet-runs: schematic-run code-sweep operating-point package-sweep sensitivity crossings code-step supply-step iip3-transistor \
	le-load

datasheet: setup
	$(PYTHON) -m lna.datasheet

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist

LEAVES := lna_gain lna_out lna_decap lna_bias lna_iref lna_dac

# PORT ORDER
ports_lna_gain := RFIN BASE COLL LF_A LF_B VSS
ports_lna_out := COLL RFOUT VSS
ports_lna_decap := VDD VSS
ports_lna_bias := X BASE VSS
ports_lna_iref := VDD VSS IOUT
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

.PHONY: setup trim-constants stimulus code-sweep operating-point sim test check

setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	touch $@

# GENERATED FILES AND SWEEPS
trim-constants: setup netlist
	$(PYTHON) -m lna.trim_constants

stimulus: setup
	$(PYTHON) -m lna.stimulus benches/uwb_pulse.inc

code-sweep: setup netlist
	$(PYTHON) -m lna.code_sweep

operating-point: setup netlist
	$(PYTHON) -m lna.operating_point --corner tt
	$(PYTHON) -m lna.operating_point --corner slow_cold --code 11

# BENCHES AND SIGN-OFF
sim: setup netlist
	signoff sim signoff/lna.toml pulse --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# The whole sign-off, then the list of what is still open.
check: setup netlist test
	signoff run signoff/lna.toml
	@echo "== signoff/pending"
	@cat signoff/pending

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

# TRIM, STIMULUS, BENCHES
# PYTHON is the interpreter that has numpy and pytest (the CI script installs both).
PYTHON ?= python3

.PHONY: trim-constants stimulus code-sweep sim test check

trim-constants: netlist
	$(PYTHON) -m lna.trim_constants

stimulus:
	$(PYTHON) -m lna.stimulus benches/uwb_pulse.inc

code-sweep: netlist
	$(PYTHON) -m lna.code_sweep

sim: netlist
	signoff sim signoff/lna.toml pulse --corner tt

test:
	$(PYTHON) -m pytest -q tests

# The whole sign-off, then the list of what is still open.
check: netlist test
	signoff run signoff/lna.toml
	@echo "== signoff/pending"
	@cat signoff/pending

# lugsail-shaper: set-up, the main job and the tests

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup rtl layout extracted layout-png sar-flow sar-layout-png rule-check channel channel-load gm-ratio-known plots check test sar-test sar-bench sar-reset signoff pending crossings clean

setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(BUILD)/sar.vvp

$(BUILD)/sar.vvp: rtl/sar.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# Drawn blocks: Magic places the kit's device generators, then the GDS gets the layers that Magic
# does not write (layout/finish_gds.py)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := transconductor cmfb

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

# The benches' netlists of the drawn blocks: Magic's extraction (capacitance only), as the block's own
# configuration signs it off, with each device's parallel fingers merged (lugsail/fingers.py)
extracted: $(LAYOUTS:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds signoff/%.toml lugsail/fingers.py
	mkdir -p $(BUILD)/extracted/magic
	rm -f $(BUILD)/extracted/magic/$*.spice
	$(SIGNOFF) extract signoff/$*.toml $* --to $(BUILD)/extracted/magic
	$(PYTHON) -m lugsail.fingers $(BUILD)/extracted/magic/$*.spice $@

$(BUILD)/layout/%.gds: layout/%.tcl layout/finish_gds.py
	rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	test -s $(BUILD)/layout/$*/$*.gds || { tail -30 $(BUILD)/layout/$*/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/finish_gds.py $(BUILD)/layout/$*/$*.gds $@

# A small picture of each drawn block for doc/ (a block not drawn yet fails here)
layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: $(BUILD)/layout/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

# The search through the stock flow (flow/config.mk) into build/sar_flow, timed at the slow and fast
# corners; signoff runs the same script as the bench sar_flow
SAR_FLOW := $(BUILD)/sar_flow
SAR_GDS := $(SAR_FLOW)/results/ihp-sg13g2/sar/base/6_final.gds

sar-flow:
	$(PYTHON) benches/sar_flow.py $(SAR_FLOW)

$(SAR_GDS): rtl/sar.sv $(wildcard flow/*) benches/sar_flow.py lugsail/flow_reports.py
	$(PYTHON) benches/sar_flow.py $(SAR_FLOW)

# A picture of the routed search for doc/
sar-layout-png: doc/sar_layout.png

doc/sar_layout.png: $(SAR_GDS) layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@ 800

# LU.b and the wide-metal spacing rules, measured by the project's own script on each drawn block
rule-check: setup layout
	$(KLAYOUT_PYTHON) -m lugsail.rules $(LAYOUTS:%=$(BUILD)/layout/%.gds)

# The whole channel at the typical corner, with the search acting through d_cosim
channel: setup rtl extracted
	$(SIGNOFF) sim signoff/lugsail.toml channel --corner tt

# The channel at both ends of the peak detector's load tolerance (50 and 150 fF a side)
channel-load: setup rtl extracted
	$(SIGNOFF) sim signoff/lugsail.toml channel --corner tt --at cdet=50f,150f --out $(BUILD)/channel-load

# The Gm-ratio bench's own known answer: Cr x 1.05 must move ratio_error_pct by -5 +- 0.3 (the deck prints
# no ratio figure otherwise)
gm-ratio-known: setup extracted
	$(SIGNOFF) sim signoff/lugsail.toml gm_ratio --corner tt --samples 0 -j 1 --out $(BUILD)/gm-ratio-known | tee $(BUILD)/gm-ratio-known.log
	grep -q 'known_shift_pct' $(BUILD)/gm-ratio-known.log
	grep -Eq 'ratio_error_pct=[-+0-9]' $(BUILD)/gm-ratio-known.log

test: setup sar-test
	$(PYTHON) -m pytest -q lugsail

sar-test: $(BUILD)/sar_tb.vvp
	vvp -n $< | tee $(BUILD)/sar_tb.log
	grep -q '^failures = 0$$' $(BUILD)/sar_tb.log

$(BUILD)/sar_tb.vvp: rtl/sar.sv tb/sar_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ rtl/sar.sv tb/sar_tb.sv

# The search against the channel model's replica (every code, every boundary, aborts, resets), and the
# reset test (no output unknown after reset); each compiles rtl/sar.sv itself
sar-bench: setup
	$(SIGNOFF) sim signoff/lugsail.toml sar_bench --corner tt

sar-reset: setup
	$(SIGNOFF) sim signoff/lugsail.toml sar_reset --corner tt

signoff: setup rtl layout extracted
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# Each block's shortest bench at the crossings of the operating range (benches/crossings.toml), once,
# without mismatch samples (cmp_offset reads its nominal comparator there),
# outside CI; each crossing's log goes to build/crossings/CORNER.log (results in doc/crossings.md)
CROSS_BENCHES ?= csa_loop csa_gain servo_loop dac_loop cmp_offset startup gm_unit gm_hd3 cmfb_loop
CROSS_CORNERS ?= x_ff_hot_low x_ss_bcs x_ff_wcs x_sf_hot_low x_fs_hot_low x_sf_cold_high x_fs_cold_high
crossings: setup rtl extracted
	mkdir -p $(BUILD)/crossings
	set -e; for corner in $(CROSS_CORNERS); do \
	  $(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out $(BUILD)/crossings/$$corner 2>&1 | tee $(BUILD)/crossings/$$corner.log; done
	$(PYTHON) -m lugsail.crossings $(BUILD)/crossings > $(BUILD)/crossings/tables.md

# doc/channel.png from the channel at the four corners, run side by side (about 20 minutes)
PLOT_CORNERS := tt ss_hot ff_cold ss_cold
plots: setup rtl extracted
	for corner in $(PLOT_CORNERS); do \
	  $(SIGNOFF) sim signoff/lugsail.toml channel --corner $$corner --out $(BUILD)/plots/$$corner > $(BUILD)/plots-$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) doc/plot_channel.py $(foreach corner,$(PLOT_CORNERS),$(BUILD)/plots/$(corner)/spec/channel/$(corner)) doc/channel.png

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

check: test rule-check signoff pending

clean:
	rm -rf $(BUILD)

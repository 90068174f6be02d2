# lugsail-shaper: set-up, the main job and the tests

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup rtl layout extracted layout-png sar-flow sar-layout-png rule-check channel channel-load gm-ratio-known plots plot-channel hd3-sweep enc-sweep plot-model check test sar-test sar-bench sar-reset signoff pending crossings clean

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

# The datasheet's plots (doc/*.png) from runs outside CI. Each sweep runs on PLOT_JOBS cores into
# build/plots/NAME/ with its log beside it, and its table (build/plots/NAME.csv) is written only when every
# run gave its figures; signoff sim exits 1 on a missed row as well as on a failed run, so its status is
# not the test.
PLOTS := $(BUILD)/plots
PLOT_CORNERS := tt ss_hot ff_cold ss_cold
PLOT_JOBS ?= 2
HD3_VPP ?= 0.1,0.2,0.3,0.4,0.5
ENC_TEMPS ?= 0,15,25,40,55,70,85
PLOT_SOURCES := signoff/lugsail.toml $(wildcard spice/*.sp benches/*.py benches/*.sp benches/*.inc lugsail/*.py) \
  $(LAYOUTS:%=$(BUILD)/extracted/%.spice) $(BUILD)/.setup
empty :=
comma := ,
PLOT_PNGS := doc/channel.png doc/pulses.png doc/calibration.png doc/hd3_amplitude.png doc/enc_temperature.png \
  doc/tp_code.png

plots: $(PLOT_PNGS) layout-png

plot-channel: $(PLOTS)/channel.csv
hd3-sweep: $(PLOTS)/hd3.csv
enc-sweep: $(PLOTS)/enc.csv
plot-model: $(PLOTS)/tp_code.csv

# The channel at the four corners (30 to 45 minutes a corner on one core)
$(PLOTS)/channel.csv: $(PLOT_SOURCES) rtl/sar.sv $(BUILD)/sar.vvp
	mkdir -p $(PLOTS)
	-$(SIGNOFF) sim signoff/lugsail.toml channel --corner $(subst $(empty) $(empty),$(comma),$(PLOT_CORNERS)) \
	  -j $(PLOT_JOBS) --out $(PLOTS)/channel > $(PLOTS)/channel.log 2>&1
	$(PYTHON) doc/plots.py channel-table $(PLOT_CORNERS:%=$(PLOTS)/channel/spec/channel/%) $@

# gm_hd3 at tt against amplitude, the subthreshold pair on and off (vtune retuned for each)
$(PLOTS)/hd3.csv: $(PLOT_SOURCES)
	mkdir -p $(PLOTS)
	-$(SIGNOFF) sim signoff/lugsail.toml gm_hd3 --corner tt --at vpp=$(HD3_VPP) --at sub_en=0,1 \
	  -j $(PLOT_JOBS) --out $(PLOTS)/hd3 > $(PLOTS)/hd3.log 2>&1
	$(PYTHON) doc/plots.py hd3-table $(PLOTS)/hd3/spec/gm_hd3 $@

# enc at tt against temperature (the diode's leakage follows it)
$(PLOTS)/enc.csv: $(PLOT_SOURCES)
	mkdir -p $(PLOTS)
	-$(SIGNOFF) sim signoff/lugsail.toml enc --corner tt --at temp=$(ENC_TEMPS) \
	  -j $(PLOT_JOBS) --out $(PLOTS)/enc > $(PLOTS)/enc.log 2>&1
	$(PYTHON) doc/plots.py enc-table $(PLOTS)/enc/spec/enc $@

# The model bench at the four corners, each into its own folder
$(PLOTS)/tp_code.csv: $(PLOT_SOURCES)
	mkdir -p $(PLOTS)
	-printf '%s\n' $(PLOT_CORNERS) | xargs -P $(PLOT_JOBS) -I CORNER sh -c \
	  '$(SIGNOFF) sim signoff/lugsail.toml model --corner CORNER --out $(PLOTS)/model-CORNER > $(PLOTS)/model-CORNER.log 2>&1'
	$(PYTHON) doc/plots.py tp-code-table $(PLOT_CORNERS:%=$(PLOTS)/model-%/spec/model/%) $@

doc/channel.png: $(PLOTS)/channel.csv doc/plot_channel.py
	$(PYTHON) doc/plot_channel.py $(PLOT_CORNERS:%=$(PLOTS)/channel/spec/channel/%) $@

doc/pulses.png: $(PLOTS)/channel.csv doc/plots.py
	$(PYTHON) doc/plots.py pulses $(PLOTS)/channel/spec/channel/tt $@

doc/calibration.png: $(PLOTS)/channel.csv doc/plots.py
	$(PYTHON) doc/plots.py calibration $(PLOTS)/channel/spec/channel/tt $@

doc/hd3_amplitude.png: $(PLOTS)/hd3.csv doc/plots.py
	$(PYTHON) doc/plots.py hd3 $< $@

doc/enc_temperature.png: $(PLOTS)/enc.csv doc/plots.py
	$(PYTHON) doc/plots.py enc $< $@

doc/tp_code.png: $(PLOTS)/tp_code.csv doc/plots.py
	$(PYTHON) doc/plots.py tp-code $< $@

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

check: test rule-check signoff pending

clean:
	rm -rf $(BUILD)

PYTHON ?= python3
BUILD := build

.PHONY: all cosim tile_cosim tone vce bias_sag channel tile layout pictures test tt signoff clean crossed logic reset flow plots tables

PYTHON_EXE ?= python3
LAYOUT_CELLS := diff_buffer gilbert

all: cosim tile_cosim tone vce bias_sag channel tile layout

# logic for d_cosim
# vlnggen names its library after the first source ending in .v, so the sources are linked under that name
cosim: $(BUILD)/cosim/element_control_cosim.so

$(BUILD)/cosim/element_control_cosim.so: rtl/element_control_cosim.sv rtl/element_control.sv
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	ln -s ../../rtl/element_control_cosim.sv $(BUILD)/cosim/element_control_cosim.v
	ln -s ../../rtl/element_control.sv $(BUILD)/cosim/element_control.v
	cd $(BUILD)/cosim && ngspice vlnggen element_control_cosim.v element_control.v > vlnggen.log 2>&1
	test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }

# the tile's logic for d_cosim, in its own folder because the cosim target deletes build/cosim
tile_cosim: $(BUILD)/tile_cosim/tile_control_cosim.so

$(BUILD)/tile_cosim/tile_control_cosim.so: rtl/tile_control_cosim.sv rtl/tile_control.sv rtl/element_control.sv
	rm -rf $(BUILD)/tile_cosim
	mkdir -p $(BUILD)/tile_cosim
	ln -s ../../rtl/tile_control_cosim.sv $(BUILD)/tile_cosim/tile_control_cosim.v
	ln -s ../../rtl/tile_control.sv $(BUILD)/tile_cosim/tile_control.v
	ln -s ../../rtl/element_control.sv $(BUILD)/tile_cosim/element_control.v
	cd $(BUILD)/tile_cosim && ngspice vlnggen tile_control_cosim.v tile_control.v element_control.v > vlnggen.log 2>&1
	test -f $@ || { cat $(BUILD)/tile_cosim/vlnggen.log; exit 1; }

# gated 110 ghz tone for the write bench
tone: $(BUILD)/write/tone.inc $(BUILD)/write/step_tone.inc

TONE_SOURCES := benches/harness/tone.py measure/write.py measure/vce.py measure/element.py

$(BUILD)/write/tone.inc: $(TONE_SOURCES)
	mkdir -p $(BUILD)/write
	$(PYTHON) benches/harness/tone.py > $@.tmp
	mv $@.tmp $@

$(BUILD)/write/step_tone.inc: $(TONE_SOURCES)
	mkdir -p $(BUILD)/write
	$(PYTHON) benches/harness/tone.py --step > $@.tmp
	mv $@.tmp $@

# rated tone and the device list for the vce bench
vce: $(BUILD)/vce/tone.inc $(BUILD)/vce/saves.inc

$(BUILD)/vce/tone.inc: $(TONE_SOURCES)
	mkdir -p $(BUILD)/vce
	$(PYTHON) benches/harness/tone.py --vce > $@.tmp
	mv $@.tmp $@

$(BUILD)/vce/saves.inc: benches/harness/hbt_saves.py benches/element/vce.sp cells/*.spice measure/netlist.py measure/vce.py
	mkdir -p $(BUILD)/vce
	$(PYTHON) benches/harness/hbt_saves.py --saves $@ --script $(BUILD)/vce/vce_max.ngs benches/element/vce.sp cells/*.spice

# the bias_sag bench's columns, with the bias cell's devices listed from the cells
bias_sag: $(BUILD)/bias_sag/saves.inc

$(BUILD)/bias_sag/saves.inc: benches/harness/bias_columns.py benches/element/bias_sag.sp cells/*.spice measure/netlist.py measure/bias.py
	mkdir -p $(BUILD)/bias_sag
	$(PYTHON) benches/harness/bias_columns.py --saves $@ --script $(BUILD)/bias_sag/write.ngs benches/element/bias_sag.sp cells/*.spice

# the channel's vce and supply benches: device lists from the cells, as for the element's
channel: $(BUILD)/channel_vce/saves.inc $(BUILD)/channel_supply/saves.inc

$(BUILD)/channel_vce/saves.inc: benches/harness/hbt_saves.py benches/channel/channel_vce.sp cells/*.spice measure/netlist.py measure/vce.py
	mkdir -p $(BUILD)/channel_vce
	$(PYTHON) benches/harness/hbt_saves.py --dc --dc-group driver=xdut.xdriver. --saves $@ --script $(BUILD)/channel_vce/vce_max.ngs benches/channel/channel_vce.sp cells/*.spice

$(BUILD)/channel_supply/saves.inc: benches/harness/bias_columns.py benches/channel/channel_supply.sp cells/*.spice measure/netlist.py measure/bias.py
	mkdir -p $(BUILD)/channel_supply
	$(PYTHON) benches/harness/bias_columns.py --plan channel --saves $@ --script $(BUILD)/channel_supply/write.ngs benches/channel/channel_supply.sp cells/*.spice

# the tile's write bench: control words and the gated tone
tile: $(BUILD)/tile_write/stimulus.inc

$(BUILD)/tile_write/stimulus.inc: benches/harness/tile_stimulus.py measure/tile.py measure/element.py measure/write.py
	mkdir -p $(BUILD)/tile_write
	$(PYTHON) benches/harness/tile_stimulus.py > $@.tmp
	mv $@.tmp $@

# drawn core, from the kit's pcells
layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/leads.json $(BUILD)/layout/driver_leads.json \
	$(BUILD)/layout/tile_grid.json

$(BUILD)/layout/%.gds: layout/%.py layout/kit.py measure/netlist.py cells/%.spice
	mkdir -p $(BUILD)/layout
	PYTHONPATH=. $(PYTHON_EXE) layout/$*.py $@

# load inductors and their leads beside the stacked cells, from the port reports
$(BUILD)/layout/leads.json: layout/placement.py measure/netlist.py cells/element.spice $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
	$(PYTHON) layout/placement.py $(BUILD)/layout

# the driver's inductors beside its stages, and their leads
$(BUILD)/layout/driver_leads.json: layout/driver_floorplan.py layout/placement.py measure/netlist.py cells/driver.spice
	$(PYTHON) layout/driver_floorplan.py $(BUILD)/layout

# the tile's channels, pads and supply grid, and the grid's wiring
$(BUILD)/layout/tile_grid.json: layout/tile_floorplan.py layout/placement.py measure/netlist.py
	$(PYTHON) layout/tile_floorplan.py $(BUILD)/layout

# pictures of the drawn cells for the documents, committed
pictures: layout
	for cell in $(LAYOUT_CELLS); do \
		PYTHONPATH=. $(PYTHON_EXE) layout/$$cell.py $(BUILD)/layout/$$cell.gds --png doc/layout_$$cell.png || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q

# the control logic's own benches and its flow, each into build/NAME
logic reset:
	bash tb/$@.sh

flow:
	$(PYTHON) flow/run.py

# the datasheet's plots and tables, from one signoff run of the element
RUN ?= $(BUILD)/signoff/orastep

plots:
	test -n "$(RUN_NAME)" || { echo "plots: give RUN_NAME, the run that $(RUN) holds"; exit 1; }
	$(PYTHON) doc/plots.py $(RUN) --out doc/plots --run-name "$(RUN_NAME)"

tables:
	$(PYTHON) doc/characteristics.py $(RUN)
	$(PYTHON) doc/run_times.py $(RUN)

# main benches at the typical corner, then the table
TT_BENCHES := sparams compression write vce power noise

tt: all
	for bench in $(TT_BENCHES); do \
		signoff sim signoff/orastep.toml $$bench --corner tt --samples 0 > /dev/null || true; \
	done
	for bench in $(TT_BENCHES); do \
		cat $(BUILD)/signoff/orastep.sim.$$bench/spec/table.md; echo; \
	done

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# short benches at crossed corners, outside ci
# the locked corners run too, for comparison only, so their misses are left to the sign-off
CROSSED_BENCHES := sparams quad_selector front back back_stability
CROSSED_JOBS ?= 3

crossed: layout
	rm -rf $(BUILD)/crossed
	mkdir -p $(BUILD)/crossed
	status=0; \
	design="commit $$(git rev-parse --short HEAD)"; \
	test -z "$$(git --no-optional-locks status --short cells/)" || design="$$design with uncommitted changes"; \
	signoff sim benches/crossed/crossed.toml $(CROSSED_BENCHES) -j $(CROSSED_JOBS) --samples 0 \
		--out $(BUILD)/crossed/sim > $(BUILD)/crossed/sim.log 2>&1 || status=1; \
	signoff sim signoff/orastep.toml $(CROSSED_BENCHES) -j $(CROSSED_JOBS) --samples 0 \
		--corner tt,ss_cold,ss_hot,ff_hot,ff_cold --out $(BUILD)/crossed/locked > $(BUILD)/crossed/locked.log 2>&1 || true; \
	$(PYTHON) benches/crossed/table.py benches/crossed/crossed.toml $(BUILD)/crossed/sim $(BUILD)/crossed/locked \
		--design "$$design" --out $(BUILD)/crossed/table.md || status=1; \
	cat $(BUILD)/crossed/table.md; \
	grep -E "^(row|Not a sign-off)" $(BUILD)/crossed/sim.log; \
	exit $$status

clean:
	rm -rf $(BUILD)

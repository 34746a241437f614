# alyssum-ramp build targets

TCLSH ?= tclsh
NGSPICE ?= ngspice
SIGNOFF ?= signoff
CORNER ?= tt
PIXEL ?= 0.970

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/column_controller_cosim.so
COSIM_SOURCES := rtl/column_controller_cosim.v rtl/column_controller.sv
COSIM_CALIBRATION_DIR := build/cosim_calibration
COSIM_CALIBRATION_LIB := $(COSIM_CALIBRATION_DIR)/column_calibration_cosim.so
COSIM_CALIBRATION_SOURCES := rtl/column_calibration_cosim.v rtl/column_controller.sv
OXIDE_PROBES := build/column_oxide.inc build/sampler_oxide.inc
BLOCKS := $(wildcard analog/*.spice)
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
EXTRACTIONS := layout/trim_dac_extract.tcl
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out $(EXTRACTIONS),$(wildcard layout/*.tcl)))

.PHONY: all cosim probes layout pictures convert test test-measure test-model noise-budget boundary-seeds crossed-corners cosim-calibration datasheet-plots signoff clean

all: cosim probes layout

cosim: $(COSIM_LIB)

probes: $(OXIDE_PROBES)

layout: $(LAYOUTS) build/layout/trim_dac_merged.spice

# Draw the documentation's pictures of the drawn blocks, outside CI
pictures: layout
	$(TCLSH) scripts/layout_picture.tcl build/layout/comparator.gds doc/comparator_layout.png
	$(TCLSH) scripts/layout_picture.tcl build/layout/trim_dac.gds doc/trim_dac_layout.png

# Draw one block from its Magic script, which writes build/layout/NAME.gds
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -f $@

# Extract the trim DAC with its parallel fingers merged, for the column
build/layout/trim_dac_merged.spice: layout/trim_dac_extract.tcl build/layout/trim_dac.gds analog/trim_dac.spice
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -f $@

# vlnggen names the library after the first .v file and refuses to run next
# to a stale inputs.h, so it runs in a fresh build folder.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -Wall --top-module column_controller_cosim \
		$(addprefix ../../,$(COSIM_SOURCES))
	test -f $(COSIM_LIB)

# The calibration bench's wrapper, with 16 pairs a pass
$(COSIM_CALIBRATION_LIB): $(COSIM_CALIBRATION_SOURCES)
	rm -rf $(COSIM_CALIBRATION_DIR)
	mkdir -p $(COSIM_CALIBRATION_DIR)
	cd $(COSIM_CALIBRATION_DIR) && $(NGSPICE) vlnggen -- -Wall --top-module column_calibration_cosim \
		$(addprefix ../../,$(COSIM_CALIBRATION_SOURCES))
	test -f $(COSIM_CALIBRATION_LIB)

build/column_oxide.inc: scripts/oxide_probes.tcl benches/column_fixture.inc $(BLOCKS)
	mkdir -p build
	$(TCLSH) scripts/oxide_probes.tcl $@ benches/column_fixture.inc xcol $(BLOCKS)

# The sampler deck keeps every node, so its probes add no .save lines
build/sampler_oxide.inc: scripts/oxide_probes.tcl benches/sampler.sp $(BLOCKS)
	mkdir -p build
	$(TCLSH) scripts/oxide_probes.tcl --no-save $@ benches/sampler.sp xsampler $(BLOCKS)

# Convert one reset and one signal level on the transistor column
convert: all
	$(SIGNOFF) sim signoff/column.toml convert --corner $(CORNER) --at signal=$(PIXEL)

# Cores for the sweeps below, for example SWEEP_CORES='-j 4' on a shared machine
SWEEP_CORES ?=

# Run the boundary bench over 30 seeds at each corner, outside CI, and record
# every seed's figures, misses too, in doc/boundary_seeds_CORNER.md
SEED_COUNT ?= 30
SEED_CORNERS ?= tt slow_cold fast_hot
boundary-seeds: all
	mkdir -p build/seeds
	for corner in $(SEED_CORNERS); do \
		$(SIGNOFF) sim signoff/column.toml boundary --corner $$corner --samples $(SEED_COUNT) $(SWEEP_CORES) \
			--out build/seeds/$$corner > build/seeds/$$corner.log 2>&1; \
		tail -n 5 build/seeds/$$corner.log; \
		$(TCLSH) scripts/seed_table.tcl doc/boundary_seeds_$$corner.md \
			"make boundary-seeds SEED_CORNERS=$$corner" build/seeds/$$corner || exit 1; \
	done

# Run each block's shortest bench once at the crossed corners, outside CI,
# and record the figures, failures too, in doc/crossed_corners.md
CROSSED_CORNERS ?= slow_hot fast_cold fast_hot_low slow_cold_high slow_fast_passives fast_slow_passives slow_n_fast_p fast_n_slow_p
CROSSED_BENCHES ?= sampler trim noise delay decision convert
crossed-corners: all
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do \
		$(SIGNOFF) sim sweeps/crossed.toml $$bench --corner $(shell echo $(CROSSED_CORNERS) | tr ' ' ',') $(SWEEP_CORES) \
			--out build/crossed/$$bench > build/crossed/$$bench.log 2>&1; \
		tail -n 3 build/crossed/$$bench.log; \
	done
	$(TCLSH) scripts/crossed_table.tcl doc/crossed_corners.md \
		$(addprefix build/crossed/,$(addsuffix .log,$(CROSSED_BENCHES)))

# Calibrate the transistor column at tt from a cold start with the controller
# co-simulated, outside CI (about an hour of one core), and record the trim
# code against the model's searches in doc/cosim_calibration.md
COSIM_RUN ?= build/work/cosim
cosim-calibration: all $(COSIM_CALIBRATION_LIB)
	mkdir -p $(dir $(COSIM_RUN))
	$(SIGNOFF) sim signoff/column.toml cosim_calibration --corner tt --out $(COSIM_RUN) \
		> $(COSIM_RUN).log 2>&1; status=$$?; tail -n 5 $(COSIM_RUN).log; exit $$status
	$(TCLSH) scripts/cosim_record.tcl doc/cosim_calibration.md "make cosim-calibration" $(COSIM_RUN)

# Run the controller through the stock OpenROAD flow into build/flow, and
# draw its routed layout for the documentation, outside CI
FLOW_GDS := build/flow/results/ihp-sg13g2/column_controller/base/6_final.gds
.PHONY: flow controller-picture
flow: $(FLOW_GDS)

$(FLOW_GDS): rtl/column_controller.sv measure/flow.tcl $(wildcard flow/*)
	$(TCLSH) flow/run.tcl

controller-picture: $(FLOW_GDS)
	$(TCLSH) scripts/klayout_picture.tcl $(FLOW_GDS) doc/controller_layout.png

# Run the benches behind the datasheet's curves and draw them into doc/,
# outside CI; the boundary curve reads the 30-seed records
PLOT_RUN ?= build/plots
PLOT_CORNERS := tt,slow_cold,fast_hot
datasheet-plots: all
	rm -rf $(PLOT_RUN)
	mkdir -p $(PLOT_RUN)
	$(SIGNOFF) sim signoff/column.toml noise --corner $(PLOT_CORNERS) --out $(PLOT_RUN)/noise > $(PLOT_RUN)/noise.log 2>&1
	$(SIGNOFF) sim signoff/column.toml delay --corner $(PLOT_CORNERS) --out $(PLOT_RUN)/delay > $(PLOT_RUN)/delay.log 2>&1
	$(SIGNOFF) sim signoff/trim_dac.toml tail --corner $(PLOT_CORNERS) --samples 0 --out $(PLOT_RUN)/tail > $(PLOT_RUN)/tail.log 2>&1
	$(SIGNOFF) sim signoff/column.toml linearity --corner tt --out $(PLOT_RUN)/linearity > $(PLOT_RUN)/linearity.log 2>&1
	$(TCLSH) scripts/datasheet_plots.tcl $(PLOT_RUN) doc

test-measure:
	$(TCLSH) tests/suite.tcl tests/measure

# Run the trim search and the model's own tests in Icarus
test-model:
	$(TCLSH) tests/suite.tcl tests/model

# Repeat the trim search over fixed seeds with the noise of the comparator and the hold
NOISE_RUN ?= /tmp/alyssum-noise-budget
noise-budget:
	mkdir -p $(NOISE_RUN)
	$(TCLSH) tests/model/write_noise_case.tcl $(NOISE_RUN)/noise.txt
	$(TCLSH) scripts/noise_budget.tcl --parameters $(NOISE_RUN)/noise.txt --level 964 \
		--seeds 40 --pairs "16 32 64" --run $(NOISE_RUN)/run

# Sign off the drawn blocks and the column, and print the open items even
# when one of them fails
CONFIGS := signoff/comparator.toml signoff/trim_dac.toml signoff/column.toml
signoff: all
	status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=$$?; \
	done; \
	echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

test: all test-measure test-model signoff

clean:
	rm -rf build

# Triad build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := squarer gate predriver output_stage
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists encoder test fullscale signoff retime-shift trim-table clean

all: netlists encoder extracted flow

netlists: $(NETLISTS)

encoder: build/encoder/encoder_cosim.vvp

# Compile the encoder for co-simulation in ngspice (d_cosim with Icarus)
build/encoder/encoder_cosim.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	@mkdir -p build/encoder
	iverilog -g2012 -o $@ -s encoder_cosim rtl/encoder_cosim.sv rtl/encoder.sv

test:
	python3 -m pytest -q tests benches/tests

# Run the full-scale bench at the typical corner
fullscale: all
	signoff sim signoff/triad.toml fullscale --corner tt

signoff: all
	signoff run signoff/triad.toml

# Run the function bench with slot_clk moved 60 ps early and late, at every corner
retime-shift: all
	signoff sim signoff/triad.toml function --corner tt,ss_hot,ss_cold,ff_cold --at slot_shift=-60p,60p \
	  --out build/signoff/retime_shift

# Netlist a leaf cell as a subcircuit
# xschem writes the top-level .subckt line, its continuations and .ends commented out, so they are restored here.
build/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	sed -e '/^\*\*\.subckt/,/^[^*]/ s/^\*+/+/' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@.tmp
	mv $@.tmp $@

# Remeasure the trim steps on transistors at tt and commit the table that the trim procedure reads
trim-table: all
	-signoff sim signoff/triad.toml trimtable --corner tt
	cp build/signoff/triad.sim.trimtable/spec/trimtable/tt/trim_table.csv model/trim_table.csv

clean:
	rm -rf build

# Draw the output stage in Magic (GDS for sign-off)
.PHONY: layout
layout: build/layout/output_stage.gds

# Magic exits 0 after a script error, so the GDS is removed first and must exist afterwards.
build/layout/output_stage.gds: layout/output_stage.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/output_stage_wiring.csv
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/output_stage.tcl < /dev/null
	test -s $@ -a -s build/layout/output_stage_wiring.csv

# Extract the drawn stage and merge its parallel fingers for the whole-circuit benches
.PHONY: extracted
extracted: build/layout/output_stage_extracted.spice

build/layout/output_stage_extracted.spice: build/layout/output_stage.gds build/output_stage.spice layout/merge_fingers.py
	signoff extract signoff/output_stage.toml output_stage
	python3 layout/merge_fingers.py build/extracted/output_stage.spice > $@.tmp
	mv $@.tmp $@

# Crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_typ,ff_hot_low,tt_bcs,tt_wcs,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs
CROSSING_BLOCKS ?= squarer function fullscale output_stage
CROSSING_CORES ?= 3
crossing_squarer := benches/crossings.toml startup stability
crossing_function := benches/crossings.toml function
crossing_fullscale := benches/crossings.toml fullscale
crossing_output_stage := benches/crossings_output_stage.toml ron

.PHONY: crossings function-mismatch

# Run each block's shortest bench once at every crossing, carrying on past a failing block
# --samples 0 keeps the mismatch row of the function bench out of these runs.
crossings: all $(if $(filter output_stage,$(CROSSING_BLOCKS)),layout)
	status=0; \
	$(foreach block,$(CROSSING_BLOCKS),signoff sim $(crossing_$(block)) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_CORES) --out build/crossings/$(block) || status=1; ) \
	exit $$status

# Run the function bench over five mismatch samples (seeds 1 to 5) at ss_cold and ff_cold
function-mismatch: all
	signoff sim benches/crossings.toml function --corner ss_cold,ff_cold --samples 5 -j $(CROSSING_CORES) \
	  --out build/crossings/function_mismatch

# Run the model bench at the typical corner (two whole-circuit transients side by side, a few minutes)
.PHONY: model twotone
model: all
	signoff sim signoff/triad.toml model --corner tt

# Run the two-tone bench on the model
twotone:
	signoff sim signoff/triad.toml twotone --corner tt

# Regenerate the encoder's slot table from the coding model
.PHONY: table flow
table:
	python3 -m model.coding table tests/cases/encoder_slots.csv

# Place and route the encoder, run the slot table bench on its routed netlist, and time it and take its power
# at the three Liberty corners
NUM_CORES ?= $(shell nproc)
flow: build/flow/encoder_power.csv

build/flow/encoder_power.csv: rtl/encoder.sv $(wildcard flow/*) benches/encoder_tb.sv benches/encoder_reset_tb.sv \
  benches/encoder_table.svh benches/retime_flop.csv tests/cases/encoder_slots.csv
	NUM_CORES=$(NUM_CORES) flow/run.sh

# Redraw the datasheet plots in doc/ from the logs of the last make signoff
.PHONY: plots
plots:
	python3 -m benches.plots build/signoff/triad

# Triad build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := squarer gate predriver output_stage
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists encoder test fullscale signoff retime-shift trim-table clean

all: netlists encoder

netlists: $(NETLISTS)

encoder: build/encoder/encoder_cosim.vvp

# Compile the encoder for co-simulation in ngspice (d_cosim with Icarus)
build/encoder/encoder_cosim.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	@mkdir -p build/encoder
	iverilog -g2012 -o $@ -s encoder_cosim rtl/encoder_cosim.sv rtl/encoder.sv

test:
	python3 -m pytest -q tests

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

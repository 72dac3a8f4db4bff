# ------------------------------------------------------------------------------
# Makefile  -  Snepa netlists, error correction and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/snepa.toml

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists dec dec_test convert tests test crossings clean

all: netlists dec

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

# ------------------------------------------------------------------------------
# Error correction for d_cosim (Icarus)
# ------------------------------------------------------------------------------

DEC_SOURCES := rtl/snepa_dec.sv rtl/snepa_dec_cosim.sv

dec: build/dec/snepa_dec.vvp

build/dec/snepa_dec.vvp: $(DEC_SOURCES)
	@mkdir -p build/dec
	iverilog -g2012 -Wall -s snepa_dec_cosim -o $@ $(DEC_SOURCES)

# Release counter and reset of the DEC, self-checking
build/dec/dec_release_tb.vvp: rtl/snepa_dec.sv tests/dec_release_tb.sv
	@mkdir -p build/dec
	iverilog -g2012 -Wall -o $@ rtl/snepa_dec.sv tests/dec_release_tb.sv

dec_test: build/dec/dec_release_tb.vvp
	vvp -n $<

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

convert: all
	signoff sim $(CONFIG) convert --corner tt
	@grep -E '^sample' build/signoff/snepa.sim.convert/spec/convert/tt/post.log

tests: dec_test
	tclsh tests/run.tcl

test: all tests
	signoff run $(CONFIG)

# Block benches at the crossings of the ranges, outside CI
crossings: all
	tclsh tcl/crossings.tcl 4

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Makefile  -  Snepa netlists, error correction and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/snepa.toml

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists dec convert tests test clean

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

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

convert: all
	signoff sim $(CONFIG) convert --corner tt
	@grep -E '^sample' build/signoff/snepa.sim.convert/spec/convert/tt/post.log

tests:
	tclsh tests/run.tcl

test: all tests
	signoff run $(CONFIG)

clean:
	rm -rf build

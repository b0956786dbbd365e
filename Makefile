# carrierrail build

CELLS := ibias erramp sdbuf_fb passdev divider pgcomp lshv
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/carrierrail.toml
LAYOUT_CELLS := erramp sdbuf_fb
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

.PHONY: all deps netlists rtl layout layout-png sim check test sequencer tools clean

all: netlists rtl layout

tools:
	@for tool in xschem ngspice iverilog vvp magic signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" -a -f "$(XSCHEMRC)" || { echo "error: the IHP SG13G2 kit is not under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }

netlists: $(NETLISTS)

# Netlist each leaf cell; xschem needs a ~/.xschem folder to write one
build/netlist/%.spice: xschem/%.sch | tools
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

# Draw each core block with its Magic script; the .mag and .gds stay in build/
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl | tools
	@mkdir -p build/gds build/mag
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { tail -20 $*.log >&2; exit 1; }
	@test -s $@ || { echo "error: layout/$*.tcl wrote no $@" >&2; exit 1; }

# Draw a PNG of each built layout into doc/ for the documents
layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds doc/layout_png.py
	$(KLAYOUT_PYTHON) doc/layout_png.py $*

rtl: build/wake_seq.vvp

build/wake_seq.vvp: rtl/wake_seq.sv | tools
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# Run the sequencer's own Icarus bench
sequencer: build/tb_wake_seq.vvp
	vvp -n $<

build/tb_wake_seq.vvp: rtl/wake_seq.sv tests/sequencer/tb_wake_seq.sv | tools
	@mkdir -p build
	iverilog -g2012 -o $@ $^

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Wake bench at the typical corner
sim: all deps
	signoff sim $(CONFIG) wake --corner tt

test: all deps
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

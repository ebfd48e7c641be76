# ESPRA: one Makefile for netlists, the controller's co-simulation library, tests and sign-off.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

.PHONY: all setup netlists schematics cosim test convert16 signoff blocks tester-bisect tester-pairs clean

all: netlists cosim

# --- leaves: xschem/src/*.cir (device lists) are drawn into xschem/*.sch, xschem netlists them ---
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../build/xschem -N $*.spice $*.sch
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# redraw the schematics from their device lists
schematics:
	$(PYTHON) tools/spice2sch.py xschem/src/*.cir

# --- block decks (benches/blocks/, outside CI): each deck at each corner, from build/blocks/CORNER/,
# where corner.spice names the corner's section of benches/blocks/corners.lib and .spiceinit is the
# kit's own (PDK=ihp-sg13g2); each log is build/blocks/CORNER/DECK.log. A deck without
# `.include corner.spice` runs once, at tt. make blocks CORNERS=tt DECKS=cell_a_step runs a part.
CORNERS ?= tt ss_cold ss_hot ff_hot
DECKS ?= $(basename $(notdir $(wildcard benches/blocks/*.spice)))
blocks: netlists
	@set -e; for c in $(CORNERS); do \
	  mkdir -p build/blocks/$$c; \
	  echo ".lib $(CURDIR)/benches/blocks/corners.lib $$c" > build/blocks/$$c/corner.spice; \
	  { cat $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit; echo "set num_threads=1"; } \
	    > build/blocks/$$c/.spiceinit; \
	done; \
	for d in $(DECKS); do \
	  for c in $(CORNERS); do \
	    if ! grep -q '^.include corner.spice' benches/blocks/$$d.spice && [ $$c != tt ]; then continue; fi; \
	    echo "block deck $$d at $$c"; \
	    ( cd build/blocks/$$c && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 \
	      ngspice -b $(CURDIR)/benches/blocks/$$d.spice > $$d.log 2>&1 ) \
	      || { echo "block deck $$d failed at $$c: build/blocks/$$c/$$d.log"; exit 1; }; \
	    grep -E '^[a-z_0-9]+ *= ' build/blocks/$$c/$$d.log || true; \
	  done; \
	done

# --- the tester's bisection of both thresholds on transistors (tt, outside CI: no row judges it,
# and its 16 frames took 40 CPU-minutes on a loaded machine): the tester bench with
# ESPRA_TESTER_BISECT=1, run by the sign-off's own simulation command; its figures are printed
tester-bisect: all
	ESPRA_TESTER_BISECT=1 signoff sim signoff/espra.toml tester --corner tt --samples 0 --out build/tester_bisect

# the tester's gain from more level pairs, and from the whole route clock (outside CI; CORNERS= narrows it)
tester-pairs: all
	@set -e; for c in $(CORNERS); do \
	  ESPRA_TESTER_PAIRS=1 signoff sim signoff/espra.toml tester --corner $$c --samples 0 --out build/tester_pairs_$$c; \
	  grep -h '^study pair' build/tester_pairs_$$c/spec/tester/$$c/command.log; \
	done

# --- controller as a d_cosim library, built with ngspice's vlnggen (Verilator) ---
# vlnggen names its output after the first argument ending in ".v" (a .sv
# file gives a bare ".so"), so the top is passed through a .v link; Verilator
# parses every file as SystemVerilog whatever its extension. vlnggen exits 0
# even when Verilator fails, hence the check for the library at the end.
# -j 1: one compile job (the machine is shared). --x-initial-edge: a rst_n
# low from time 0 counts as a falling edge (X->0), so the reset values
# (trk_a=trk_b=1) appear at once, not at the first rising clock edge.
cosim:
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s $(CURDIR)/rtl/espra_ctrl_cosim.sv build/cosim/espra_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- -j 1 -Wall --x-initial-edge --top-module espra_ctrl_cosim \
	    espra_ctrl_cosim.v $(CURDIR)/rtl/espra_ctrl.sv </dev/null >vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f build/cosim/espra_ctrl_cosim.so || { cat build/cosim/vlnggen.log; \
	    echo "cosim: vlnggen did not build build/cosim/espra_ctrl_cosim.so"; exit 1; }
	@echo "cosim: built build/cosim/espra_ctrl_cosim.so"
	@# ngspice folds a d_cosim library path to lower case: the benches reach the library through
	@# a lower-case link named after this tree, written with the controller's instance line.
	@link=/tmp/espra-cosim-$$(printf %s "$(CURDIR)" | md5sum | cut -c1-16); \
	  ln -sfn "$(CURDIR)/build/cosim" "$$link"; \
	  { echo "* written by make cosim: the controller instance; its library through a lower-case link"; \
	    echo "xctl CLK RST_N TM DP DN C7 C6 C5 C4 C3 C2 C1 C0 EOC RAW1 RAW0 SAMPLE FB REFP REFN TRK_A TRK_B ROUTE_A DVDD 0 espra_ctrl_a lib=\"$$link/espra_ctrl_cosim.so\""; \
	  } > build/cosim/ctrl_instance.spice

# Python packages the project imports (numpy, scipy, matplotlib, pytest), then the netlists
# and the controller's co-simulation library.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	$(MAKE) all

# the README's two commands: the converter's 16-level run at tt, and the tests
convert16: setup
	signoff sim signoff/espra.toml convert16 --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/espra.toml

clean:
	rm -rf build

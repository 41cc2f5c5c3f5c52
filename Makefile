# ------------------------------------------------------------------------------
#  Makefile    LOIRX netlists, sequencer build, benches and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    = loirx_sw1 loirx_lshift loirx_lna loirx_sw2 loirx_buf
NETLISTS = $(CELLS:%=build/xschem/%.spice)
SEQ_VVP  = build/seq/loirx_seq.vvp

.PHONY: all netlists rtl echo plots test check clean

all: netlists rtl

# ------------------------------------------------------------------------------
#  Leaf netlists
# ------------------------------------------------------------------------------

# xschem exits 1 with no netlist where HOME has no .xschem folder.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ------------------------------------------------------------------------------
#  Sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: $(SEQ_VVP)

$(SEQ_VVP): rtl/loirx_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
#  Main bench and tests
# ------------------------------------------------------------------------------

echo: all
	signoff sim signoff/loirx.toml echo --corner tt

# The plot needs matplotlib, which CI does not install.
plots: echo
	$(PYTHON) -m loirx.plots build/signoff/loirx.sim.echo/spec/echo/tt/echo.txt doc/echo_tt.png

test:
	$(PYTHON) -m pytest -q tests

check: all test
	signoff run signoff/loirx.toml

clean:
	rm -rf build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := luzar_bias luzar_ladder luzar_comp luzar_trimdac luzar_outbuf
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/luzar.toml

.PHONY: all netlists rtl test function signoff clean

all: netlists rtl

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$<
	@test -s $@

# TRIM LOGIC
rtl: build/rtl/luzar_trim.vvp

build/rtl/luzar_trim.vvp: rtl/luzar_trim.sv rtl/luzar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s luzar_cosim -o $@ $^

# CHECKS
test: all
	tclsh tests/all.tcl

function: all
	signoff sim $(CONFIG) function --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

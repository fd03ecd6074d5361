XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := luzar_bias luzar_ladder luzar_comp luzar_trimdac luzar_outbuf
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/luzar.toml

.PHONY: all netlists rtl layout layout-plot test function signoff crossings record-trim record-delay \
	datasheet datasheet-runs datasheet-plots clean

all: netlists rtl layout

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $(CURDIR)/$<
	@test -s $@

# TRIM LOGIC
rtl: build/rtl/luzar_trim.vvp

build/rtl/luzar_trim.vvp: rtl/luzar_trim.sv rtl/luzar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s luzar_cosim -o $@ $^

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES_DRAWN := luzar_core luzar_bias luzar_ladder luzar_outbuf
LAYOUTS := $(LEAVES_DRAWN:%=build/layout/%.gds) build/layout/luzar_analog.gds

layout: $(LAYOUTS)

# The assembly reads the leaves' layouts and the port lists of their netlists.
build/layout/luzar_analog.gds: $(LEAVES_DRAWN:%=build/layout/%.gds) $(NETLISTS) netlist/luzar_analog.spice \
	netlist/luzar_core.spice

# Magic reports a failing device generator on stderr only, so any output there fails the build.
build/layout/%.gds: layout/%.tcl layout/luzar_draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2> build/layout/$*.err
	@if [ -s build/layout/$*.err ]; then cat build/layout/$*.err; rm -f $@; false; fi
	@test -s $@

layout-plot: $(LAYOUTS)
	tclsh layout/luzar_plot.tcl build/layout/luzar_core.gds doc/luzar_core_layout.png
	tclsh layout/luzar_plot.tcl build/layout/luzar_analog.gds doc/luzar_analog_layout.png
	for cell in luzar_bias luzar_ladder luzar_outbuf; do \
		tclsh layout/luzar_plot.tcl build/layout/$$cell.gds doc/$${cell}_layout.png 400 || exit 1; \
	done

# CHECKS
test: all
	tclsh tests/all.tcl

function: all
	signoff sim $(CONFIG) function --corner tt

signoff: all
	signoff run $(CONFIG)

# CORNER CROSSINGS
# Outside CI: the main benches once at each crossing of the ranges, on the extracted core.
crossings: all
	tclsh tools/crossings.tcl
	signoff run build/crossings/luzar_crossings.toml --only spec

# MODEL RECORDS
# Outside CI: the trim pass over 10,000 model dies and the delay against overdrive, at each corner.
record-trim: all
	tclsh tools/model_records.tcl trim

record-delay: all
	tclsh tools/model_records.tcl delay

# DATASHEET
# Outside CI: the runs behind the datasheet's curves, on the extracted core, then the plots.
DATASHEET_RUNS := build/signoff/luzar_datasheet/spec
DATASHEET_CLOCK_RUNS ?= $(DATASHEET_RUNS)

datasheet: datasheet-runs datasheet-plots

datasheet-runs: all
	tclsh tools/datasheet.tcl
	git describe --always --dirty --abbrev=7 > build/datasheet/commit.txt
	signoff run -j 2 build/datasheet/luzar_datasheet.toml --only spec
	signoff run -j 2 build/datasheet/luzar_ladder_datasheet.toml --only spec
	signoff run -j 2 build/datasheet/luzar_hysteresis_datasheet.toml --only spec

datasheet-plots:
	tclsh tools/datasheet_data.tcl $(DATASHEET_RUNS) build/datasheet $(DATASHEET_CLOCK_RUNS)
	gnuplot -e "data='build/datasheet'; out='doc'" tools/datasheet.gp
	tclsh tools/datasheet_data.tcl ladder build/signoff/luzar_ladder_datasheet/spec build/datasheet
	tclsh tools/datasheet_data.tcl hysteresis build/signoff/luzar_hysteresis_datasheet/spec build/datasheet
	gnuplot -e "data='build/datasheet'; out='doc'" tools/datasheet_hysteresis.gp

clean:
	rm -rf build

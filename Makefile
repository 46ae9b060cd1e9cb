# Krevo bias macro

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := krevo_inputs krevo_core krevo_rtrim krevo_startup krevo_casgen krevo_bank krevo_ptat
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SPLIT := build/bench/krevo_split.spice
TABLES := build/gmid/nmos.grid build/gmid/pmos.grid build/gmid/long/nmos.grid build/gmid/long/pmos.grid
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := krevo_bank krevo_inputs krevo_casgen krevo_startup krevo_core krevo_rtrim krevo_ptat
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

# xschem wants a .xschem folder in HOME, so it gets one of its own under build/.
XSCHEM_HOME := $(CURDIR)/build/home

CONTROLLER := build/ctrl/krevo_ctrl.vvp

.PHONY: all netlists layout tables sizing bias test unit signoff plots crossings model-params clean

all: netlists tables $(CONTROLLER) bias

netlists: $(NETLISTS) $(SPLIT)

# The top with ammeters for the benches that read the core and injector
# currents, written from the top netlist so that it wires the leaves as the
# top does
$(SPLIT): netlist/krevo_bias.spice netlist/read.tcl bench/split.tcl $(NETLISTS)
	tclsh bench/split.tcl

build/xschem/%.spice: design/%.sch design/%.sym
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

layout: $(LAYOUTS) build/layout/krevo_bias.gds

# The controller compiled for ngspice's d_cosim, which the wakeup bench runs.
# Icarus reports an error whenever ngspice takes back a rejected step by more
# than one tick of the design's time precision. The bench never steps more
# than 10 ns, so the controller, which has no delays of its own, is compiled
# with a 10 ns precision.
$(CONTROLLER): rtl/krevo_ctrl.sv
	@mkdir -p build/ctrl
	echo "+timescale+10ns/10ns" > build/ctrl/timescale.cmd
	iverilog -g2012 -Wno-timescale -c build/ctrl/timescale.cmd -o $@ $<

# The top places the leaves' layouts as they are drawn
build/layout/krevo_bias.gds: $(LAYOUTS) $(NETLISTS) netlist/krevo_bias.spice

# A leaf's layout takes its sizes from the leaf's netlist
$(LAYOUTS): build/layout/%.gds: build/xschem/%.spice

# Each leaf's script writes CELL.gds into the folder that Magic runs in.
# Magic exits with 0 even when a script stops on an error, and waits at its
# prompt unless stdin is closed, so the rule closes stdin and checks the GDS.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/block.tcl layout/resistors.tcl netlist/read.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "Magic wrote no $@; see its output above"; exit 1; }

tables: $(TABLES)

# Both table sets come from one sweep, on every core unless JOBS is set
$(TABLES) &: gmid/sweep.tcl gmid/lut.tcl
	tclsh gmid/sweep.tcl -out build/gmid $(if $(JOBS),-jobs $(JOBS))

sizing: $(TABLES)
	tclsh gmid/size.tcl -tables build/gmid -design design/sizing.tcl -out build/sizing.txt

# Run the bias bench at typical and print the six outputs
bias: netlists
	signoff sim signoff/krevo.toml bias --corner tt | tr ',' '\n' | grep -E '_ua=|error_pct|Not a'

test: unit signoff

unit: netlists tables
	tclsh tests/gmid.test
	tclsh tests/gmidlong.test
	tclsh tests/trim.test
	tclsh tests/bench.test
	tclsh tests/sizing.test
	tclsh tests/rtrim.test
	tclsh tests/rules.test
	tclsh tests/model.test

# The macro's configuration runs beside the others, which run one at a time
# on two cores, and each log is printed once its run is over. The macro's
# takes eight cores, since the others end well before it.
signoff: netlists layout $(CONTROLLER)
	@mkdir -p build/signoff-logs
	@rm -f build/signoff-logs/*.log
	@status=0; \
	echo "signoff run signoff/krevo.toml (beside the others)"; \
	signoff run -j 8 signoff/krevo.toml > build/signoff-logs/krevo.log 2>&1 & main=$$!; \
	for config in $(filter-out signoff/krevo.toml,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    signoff run -j 2 $$config > build/signoff-logs/$$name.log 2>&1 || status=1; \
	    cat build/signoff-logs/$$name.log; \
	done; \
	wait $$main || status=1; \
	echo "signoff run signoff/krevo.toml"; \
	cat build/signoff-logs/krevo.log; \
	echo "Pending items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# The model's parameter files for the logic bench, fitted by the model bench
# at each corner on the extracted macro and committed in model/
MODEL_CORNERS := tt slow fast
model-params: netlists layout
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/krevo.toml model --corner $$corner --out build/model-params/$$corner \
	        > build/model-params.$$corner.log 2>&1 & \
	done; wait
	@for corner in $(MODEL_CORNERS); do \
	    file=build/model-params/$$corner/spec/model/$$corner/krevo_bias.par; \
	    test -s $$file || { echo "no parameters at $$corner, see build/model-params.$$corner.log"; exit 1; }; \
	    cp $$file model/krevo_bias_$$corner.par; \
	    echo "model/krevo_bias_$$corner.par from $$file"; \
	done

# Bench runs at the specification's crossings, outside CI
crossings: netlists layout
	tclsh crossings/run.tcl

# Datasheet plots, committed as doc/*.png, and the macro's layout
PYTHON_EXE ?= python3
plots: netlists layout $(CONTROLLER)
	tclsh doc/plots.tcl
	$(PYTHON_EXE) doc/layout_plot.py build/layout/krevo_bias.gds doc/layout.png 900

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Makefile  netlists, characterisation and sign-off of makneuron
# -----------------------------------------------------------------------------

LEAVES         := bias input_mirror triode_resistor follower_pair output_pair output_copies
BENCHES        := function transfer follower rout loop startup wake wake_zero wake_levels wake_drop rewake input_zero step standby supply
DESIGN_BENCHES := triode outstage range
CONFIG         := signoff/makneuron.toml
DESIGN         := sweeps/design.toml
JOBS           := $(shell nproc)
XSCHEMRC       := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS       := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layout lef extract picture typical fanout crossings plots model-params test model-test model-speed check clean

all: netlists

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, so it gets a home of its own under build/.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	cd xschem && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

# The script writes every .mag into layout/ afresh.
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/makneuron.tcl < /dev/null

# The picture is drawn from the GDS that signoff extract writes.
picture: layout netlists
	signoff extract signoff/makneuron_layout.toml makneuron
	$(PYTHON_EXE) doc/picture.py build/extracted/makneuron.gds doc/makneuron_layout.png

# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

# Magic exits with status 0 even when its script stops on an error, so the
# old abstract is removed first and the new one must be there afterwards.
lef: layout
	@mkdir -p build/lef
	@rm -f build/lef/makneuron.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > build/lef/magic.log 2>&1
	@test -s build/lef/makneuron.lef || { echo "lef: no build/lef/makneuron.lef, see build/lef/magic.log"; exit 1; }

# extracted core for the chip's own simulations
extract: layout netlists
	@rm -f build/extracted/makneuron.spice
	signoff extract signoff/makneuron_layout.toml makneuron
	@test -s build/extracted/makneuron.spice || { echo "extract: no build/extracted/makneuron.spice"; exit 1; }

# -----------------------------------------------------------------------------
# Typical corner
# -----------------------------------------------------------------------------

# Every bench simulates the drawn core, so the layout is drawn first. The
# benches run side by side, one core each, at the nominal corner without
# mismatch, which the sign-off runs. The design benches probe devices, so they
# run on the schematic only.
typical: netlists layout
	@mkdir -p build/typical
	@status=0; \
	printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I BENCH \
	    sh -c 'signoff sim $(CONFIG) BENCH --corner tt --samples 0 > build/typical/BENCH.txt 2>&1' || status=1; \
	printf '%s\n' $(DESIGN_BENCHES) | xargs -P $(JOBS) -I BENCH \
	    sh -c 'signoff sim $(DESIGN) BENCH --corner tt --schematic > build/typical/BENCH.txt 2>&1' || status=1; \
	signoff sim $(DESIGN) range --corner tt --schematic --at vdd=1.62,1.98 > build/typical/range_supply.txt 2>&1 || status=1; \
	for bench in $(BENCHES) $(DESIGN_BENCHES); do head -1 build/typical/$$bench.txt; done; \
	head -2 build/typical/range_supply.txt; \
	exit $$status

# -----------------------------------------------------------------------------
# Fan-out macro
# -----------------------------------------------------------------------------

# The benches of the fan-out configuration run side by side at the nominal
# corner without mismatch, as make typical runs the neuron's.
FANOUT_CONFIG  := signoff/makneuron_fanout.toml
FANOUT_BENCHES := follower function transfer rout loop startup wake step standby supply compliance

fanout: netlists layout
	@mkdir -p build/fanout
	@status=0; \
	printf '%s\n' $(FANOUT_BENCHES) | xargs -P $(JOBS) -I BENCH \
	    sh -c 'signoff sim $(FANOUT_CONFIG) BENCH --corner tt --samples 0 --out build/fanout/BENCH > build/fanout/BENCH.txt 2>&1' || status=1; \
	for bench in $(FANOUT_BENCHES); do head -1 build/fanout/$$bench.txt; done; \
	exit $$status

# -----------------------------------------------------------------------------
# Crossed corners
# -----------------------------------------------------------------------------

# Every bench runs at each crossing that the ranges allow, and the follower
# range also runs at the sign-off corners and both supply ends. A run that
# misses a binding row or fails is marked and the next one goes ahead, and
# the target fails at the end. The fan-out macro's copies design bench runs at
# the same crossings on the schematic. The results are recorded in
# doc/crossings.rst.
CROSSINGS        := ss_cold_lowres ff_hot_highres ff_hot_lowvdd ss_hot tt_cold ff_cold
RANGE_CORNERS    := tt ss_cold ff_hot
CROSSINGS_CONFIG := sweeps/crossings.toml
FANOUT_CROSSINGS := sweeps/fanout_crossings.toml

crossings: netlists layout
	@mkdir -p build/crossings
	@status=0; \
	run() { \
	    out=build/crossings/$$1.$$2.txt; config=$$3; shift 3; \
	    if signoff sim $$config "$$@" -j $(JOBS) > $$out 2>&1; then mark=ok; \
	    else mark=MISS; status=1; fi; \
	    printf '%-5s %s\n' $$mark "$$(head -1 $$out)"; \
	}; \
	for corner in $(CROSSINGS); do \
	    for bench in $(BENCHES); do \
	        run $$bench $$corner $(CROSSINGS_CONFIG) $$bench --corner $$corner; \
	    done; \
	    for bench in $(DESIGN_BENCHES); do \
	        run $$bench $$corner $(CROSSINGS_CONFIG) $$bench --corner $$corner --schematic; \
	    done; \
	    run fanout_copies $$corner $(FANOUT_CROSSINGS) copies --corner $$corner --schematic; \
	done; \
	for corner in $(RANGE_CORNERS); do \
	    run range_supply $$corner $(CROSSINGS_CONFIG) range --corner $$corner --schematic --at vdd=1.62,1.98; \
	done; \
	[ $$status = 0 ] || echo "crossings: a run missed a row or failed, see build/crossings/"; \
	exit $$status

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------

# Each run gets a folder of its own, because signoff sim empties its output
# folder first and a second corner would wipe the first. The command is kept
# beside the folder, and doc/plots.py prints it under the plot it went into.
PLOT_RUNS    := $(foreach bench,transfer follower wake_levels,$(foreach corner,tt ss_cold ff_hot,$(bench).$(corner))) loop.tt
PLOT_FOLDERS := $(foreach run,$(PLOT_RUNS),build/plots/$(run)/spec/$(subst .,/,$(run)))

# matplotlib is pinned for this target alone: python3 -m pip install 'matplotlib==3.9.2'
plots: netlists layout
	@mkdir -p build/plots
	@for run in $(PLOT_RUNS); do \
	    command="signoff sim $(CONFIG) $${run%%.*} --corner $${run#*.} --samples 0 --out build/plots/$$run"; \
	    echo "$$command"; \
	    $$command > build/plots/$$run.log 2>&1 || { cat build/plots/$$run.log; echo "plots: $$command failed"; exit 1; }; \
	    echo "$$command" > build/plots/$$run.log.cmd; \
	    head -1 build/plots/$$run.log; \
	done
	python3 doc/plots.py --out doc $(PLOT_FOLDERS)

# -----------------------------------------------------------------------------
# Model parameters
# -----------------------------------------------------------------------------

# The model bench writes the parameter set of one corner. Only the typical set
# is committed; make model-params CORNER=ss_cold writes model/ss_cold/.
CORNER := tt

model-params: netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-params/$(CORNER)
	@mkdir -p model/$(CORNER)
	cp build/model-params/$(CORNER)/spec/model/$(CORNER)/makneuron_params.svh model/$(CORNER)/

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: lef
	python3 -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory model-test

# The testbench runs in Icarus and in Verilator. model/speed.py runs each
# simulator, requires its exit status 0 and its PASS line, and prints its
# windows per second from the wall time of the run alone, without the build.
MODEL_LOG  := build/model/makneuron_tb.log
VL_LOG     := build/model/verilator_build.log
VL_RUN_LOG := build/model/verilator_tb.log

model-test:
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model/tt -o build/model/makneuron_tb.vvp model/makneuron.sv model/makneuron_tb.sv
	@python3 model/speed.py run icarus $(MODEL_LOG) -- vvp -n build/model/makneuron_tb.vvp
	verilator --binary --timing -Wall -Wno-UNUSEDPARAM -Imodel/tt --top-module makneuron_tb \
	    -Mdir build/model/verilator -j 2 model/makneuron.sv model/makneuron_tb.sv > $(VL_LOG) 2>&1 || \
	    { echo "model-test: Verilator build failed, see $(VL_LOG)"; exit 1; }
	@python3 model/speed.py run verilator $(VL_RUN_LOG) -- build/model/verilator/Vmakneuron_tb

# One window of the records on the extracted core at tt, timed by ngspice,
# beside the model's time a window in each simulator, all from this one run.
# The figures depend on the machine and its load, so CI does not run it.
SPEED_RUN := build/model-speed

model-speed: netlists layout
	@rm -f $(MODEL_LOG).time $(VL_RUN_LOG).time
	@$(MAKE) --no-print-directory model-test
	signoff sim $(CONFIG) record --corner tt --out $(SPEED_RUN) > $(SPEED_RUN).log 2>&1 || \
	    { cat $(SPEED_RUN).log; echo "model-speed: the record bench failed"; exit 1; }
	@head -1 $(SPEED_RUN).log
	@python3 model/speed.py compare $(SPEED_RUN)/spec/record/tt/run.log \
	    icarus=$(MODEL_LOG) verilator=$(VL_RUN_LOG)

# Every configuration in signoff/ is signed off whole; the limits files are
# included by them and are not configurations of their own.
check: netlists layout lef test
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf build layout/*.mag

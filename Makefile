# -----------------------------------------------------------------------------
# Makefile  netlists, characterisation and sign-off of makneuron
# -----------------------------------------------------------------------------

LEAVES   := bias input_mirror triode_resistor follower_pair output_pair
BENCHES  := function transfer follower rout loop startup wake step standby supply range
CONFIG   := signoff/makneuron.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layout picture typical crossings test check clean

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
# Typical corner
# -----------------------------------------------------------------------------

typical: netlists
	@mkdir -p build/typical
	@status=0; \
	for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt > build/typical/$$bench.txt || status=1; \
	    head -1 build/typical/$$bench.txt; \
	done; \
	signoff sim $(CONFIG) range --corner tt --at vdd=1.62,1.98 > build/typical/range_supply.txt || status=1; \
	head -2 build/typical/range_supply.txt; \
	exit $$status

# -----------------------------------------------------------------------------
# Crossed corners
# -----------------------------------------------------------------------------

# Each block's shortest bench at the crossings that the ranges allow, and the
# follower range at the sign-off corners and both supply ends. Every run is
# made even after a miss, and the target fails if any run missed a row or
# failed. The results are recorded in doc/crossings.rst.
CROSSINGS        := ss_cold_lowres ff_hot_highres ff_hot_lowvdd ss_hot tt_cold
CROSSING_BENCHES := transfer range startup loop standby

crossings: netlists
	@mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.txt || status=1; \
	    head -1 build/crossings/$$bench.$$corner.txt; \
	done; done; \
	for corner in tt ss_cold ff_hot; do \
	    signoff sim sweeps/crossings.toml range --corner $$corner --at vdd=1.62,1.98 > build/crossings/range.$$corner.txt || status=1; \
	    head -2 build/crossings/range.$$corner.txt; \
	done; \
	exit $$status

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	python3 -m pytest -q -p no:cacheprovider tests

# Every configuration in signoff/ is signed off whole; the limits files are
# included by them and are not configurations of their own.
check: netlists layout test
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

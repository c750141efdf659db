# =============================================================================
# Makefile    Stravik netlists, benches and tests
# =============================================================================

LEAVES   := pfd cp lf presetdac ldo ring lvlrest prescaler swallow outbuf \
            iref detector mpump comparator
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG   := signoff/stravik.toml
CORNER   ?= tt
PYTHON   ?= python3

export HOME ?= /tmp

.PHONY: all netlists test check osc detector rctrim rctrim-crossings loop wholeloop ring-jitter tworun pump divider preset model plant logic jitter signoff pending clean

all: netlists

# Netlists from schematics
netlists: $(NETLISTS)

build/%.spice: circuits/%.sch xschemrc $(wildcard symbols/*.sym) | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

build:
	mkdir -p build

# Tests
test: netlists
	$(PYTHON) -m pytest -q tests

# Own tests beside the whole sign-off, then the open items. The tests run
# in the background because the sign-off keeps every core busy for its whole
# length, and a failed test still fails the target.
check: netlists
	status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	echo "----- tests -----"; \
	wait $$tests || status=1; cat build/pytest.log; \
	echo "----- signoff/pending -----"; cat signoff/pending; exit $$status

# Benches at one corner
osc detector rctrim pump divider preset model: netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# RC trim with the passives against the transistors, both runs whatever the first gives
rctrim-crossings: netlists
	status=0; \
	signoff sim $(CONFIG) rctrim --corner ss_cold --at rscale=0.8 --at cscale=0.8 || status=$$?; \
	signoff sim $(CONFIG) rctrim --corner ff_hot --at rscale=1.2 --at cscale=1.2 || status=$$?; \
	exit $$status

# Plant tables of the three corners from the model bench. signoff sim exits
# non-zero on a missed row, and the bench itself on a committed table that
# differs from its own, so a table is taken whenever the bench printed its
# last figure. PLL_JOBS=1 in the environment keeps the bench to one ngspice.
PLANT_CORNERS ?= tt ss_cold ff_hot

plant: netlists
	for corner in $(PLANT_CORNERS); do \
	  out=build/signoff/model_$$corner; rm -rf $$out; \
	  signoff sim $(CONFIG) model --corner $$corner --out $$out; \
	  grep -q '^cpu_minutes = ' $$out/spec/model/$$corner/command.log \
	    || { echo "plant: the model bench did not finish at $$corner"; exit 1; }; \
	  cp $$out/spec/model/$$corner/plant.json model/plant_$$corner.json || exit 1; \
	done

# Whole transistor loop from a parked start, and the two-run form that the
# loop rows read
loop wholeloop: netlists
	signoff sim $(CONFIG) wholeloop --corner $(CORNER)

# Phase noise by source at the committed table's N = 24 point; the model
# bench makes the same estimate for the jitter row
jitter: netlists
	signoff sim $(CONFIG) jitter --corner $(CORNER)

tworun: netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Ring phase noise from seeded drain-noise sources, a cross-check at tt
ring-jitter: netlists
	signoff sim $(CONFIG) ring_jitter --corner tt

# Control logic around the model's plant, and its reset test; no corners
logic:
	signoff sim $(CONFIG) logic

# Sign-off
signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

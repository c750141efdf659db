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

.PHONY: all netlists test check osc detector loop loop-runs pump divider signoff pending clean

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

# Own tests, then the whole sign-off and the open items
check: netlists
	$(PYTHON) -m pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "----- signoff/pending -----"; cat signoff/pending; exit $$status

# Benches at one corner
osc detector pump divider: netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Whole transistor loop, the main job; over 40 CPU minutes a corner
loop: netlists
	signoff sim $(CONFIG) wholeloop --corner $(CORNER)

# Settling run and ten transistor cycles, as the loop rows read them
loop-runs: netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Sign-off
signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

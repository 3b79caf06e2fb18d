# kamphase

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kamphase.toml

LAYOUT_GDS := build/layout/core.gds

CASES ?=
TRIM ?= 27
VDD ?= 1.2
T ?= 27
# cases or simulations run side by side by make corners and make trimtest, each ngspice single-threaded
JOBS ?= 4

.PHONY: all netlists check-netlists typ signoff signoff-test unit test rules corners layout layout-gds layout-png flow trimtest curves

all: netlists

# GENERATED NETLISTS
netlists:
	$(PYTHON) spice/dac_gen.py spice

check-netlists:
	@tmp=$$(mktemp -d) && $(PYTHON) spice/dac_gen.py $$tmp && \
	  for cell in bias dac; do \
	    cmp -s $$tmp/$$cell.spice spice/$$cell.spice || { echo "spice/$$cell.spice differs from its generator's output, run make netlists"; exit 1; }; \
	  done && rm -r $$tmp && echo "generated netlists match spice/dac_gen.py"

# TYPICAL RUN
# every whole-circuit bench simulates the drawn core's extraction, so the GDS comes first
typ: layout-gds
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at code=$(TRIM) --at vdd=$(VDD) --at temp=$(T) --out build/typ

# SIGN-OFF
signoff:
	$(SIGNOFF) run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q tests

test: check-netlists signoff-test unit

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration in signoff/, whole; SIGNOFF OPEN passes only with its failures in signoff/pending
signoff-test: layout-gds
	@$(MAKE) --no-print-directory rules
	@echo "== signoff/pending: rows and parts not met or not built yet"; cat signoff/pending; echo
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config 2>&1 | tee $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  echo "verdict of $$config: $$verdict"; \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) exit 1 ;; \
	  esac; \
	done

# CORE LAYOUT
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout-gds:
	@test -f $(MAGICRC) || { echo "missing $(MAGICRC), set PDK_ROOT"; exit 1; }
	@rm -f $(LAYOUT_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@test -s $(LAYOUT_GDS) || { echo "layout/core.tcl wrote no $(LAYOUT_GDS)"; exit 1; }

layout: layout-gds
	$(MAKE) --no-print-directory rules
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at code=$(TRIM) --out build/layout/typ

layout-png: layout-gds
	$(KLAYOUT) -zz -r layout/core_png.py -rd gds=$(LAYOUT_GDS) -rd png=doc/core_layout.png

# LAYOUT RULES
# LU.b and wide-metal spacing on the drawn core, which make layout-gds writes
rules:
	@test -f $(LAYOUT_GDS) || { echo "make rules: $(LAYOUT_GDS) is missing, run make layout-gds first"; exit 1; }
	$(PYTHON) layout/rules.py $(LAYOUT_GDS) --cell core

# CORNER SWEEP
# runs outside CI in about two hours of CPU, JOBS cases at a time, each in its
# own folder with one single-threaded ngspice; CASES runs some of them (see benches/corners.py --list)
# the plain decks include the core's extraction, which signoff extract writes
corners: layout-gds
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) benches/corners.py --jobs $(JOBS) $(CASES)

# TEST LOGIC FLOW
flow:
	bash flow/run.sh build/flow

# TESTER TRIM
# simulates the model and trim benches at every corner (about 30 CPU minutes, JOBS at a time),
# then plays the tester's code search on the model and the test logic
trimtest: layout-gds
	$(PYTHON) benches/trimtest.py --jobs $(JOBS)

# DATASHEET CURVES
# from the model bench runs of the last whole signoff run, or RUNS=folder
RUNS ?= build/signoff/kamphase
curves:
	$(PYTHON) benches/curves.py --runs $(RUNS)

# ============================================================================
# Makefile    echolock build, characterisation and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := bias divider pump filter monitor amp vco isf
CORNER  ?= typ

.PHONY: all run check test signoff pending bench decks results loop40 loop10 settle settle-tight agreement model model-speed pump-startup pump-fractional vco-read-check converge lock plots clean

all: run

# ----------------------------------------------------------------------------
# Main job: every block bench at typical and the plots
# ----------------------------------------------------------------------------

run:
	@for bench in $(BENCHES); do \
	    echo "== $$bench ($(CORNER))"; \
	    signoff sim signoff/echolock.toml $$bench --corner $(CORNER) || exit 1; \
	done
	$(MAKE) plots

plots:
	$(PYTHON) -m benches.vco --corner typ --plot
	$(PYTHON) -m benches.isf --corner typ --plot
	$(PYTHON) -m benches.loop --corner typ --agreement --plot
	$(PYTHON) -m benches.loop --model --corner slow --plot

# Plain ngspice decks of every bench, written and not run
decks:
	@rm -rf build/decks
	@for bench in $(BENCHES) loop; do \
	    ECHOLOCK_DECKS=$(CURDIR)/build/decks $(PYTHON) -m benches.$$bench --corner $(CORNER) || exit 1; \
	done

# README results table from the last sign-off run
results:
	$(PYTHON) -m benches.results build/signoff/echolock

bench:
	signoff sim signoff/echolock.toml $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	    $(PYTHON) -m benches.walltime build/signoff/$$(basename $$config .toml); \
	done

pending:
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Long runs, recorded in the Loop runs record and the design notes
# ----------------------------------------------------------------------------

# The transistor loop started in lock for 40 cycles at typical, with its plot
loop40:
	$(PYTHON) -m benches.loop --corner typ --cycles 40 --no-settle --plot

# The loop bench as the sign-off runs it, at one corner
loop10:
	$(PYTHON) -m benches.loop --corner $(CORNER)

settle:
	$(PYTHON) -m benches.settle --corner $(CORNER)

# The settling run with reltol divided by three and its steps halved
settle-tight:
	$(PYTHON) -m benches.settle --corner $(CORNER) --tight

# The settling run and the model's comparison on its plant, without the transistor run
agreement:
	$(PYTHON) -m benches.loop --corner $(CORNER) --agreement

model:
	$(PYTHON) -m benches.loop --model --corner $(CORNER)

model-speed:
	$(PYTHON) -m model.loop --benchmark

pump-startup:
	$(PYTHON) -m benches.pump --startup --corner $(CORNER)

pump-fractional:
	$(PYTHON) -m benches.pump --fractional --corner $(CORNER)

# The oscillator bench's short read against 30 cycles and 100 steps a cycle
vco-read-check:
	$(PYTHON) -m benches.vco --corner $(CORNER) --read-check $(CODE)

# One bench at one corner with reltol divided by three and its steps and
# sweep spacing halved, each figure beside CI's (BENCH may also be loop or
# pump-noise; BASE=run compares with the bench run here untightened)
converge:
	$(PYTHON) -m benches.converge $(BENCH) --corner $(CORNER) $(if $(CI),--ci $(CI)) $(if $(BASE),--base $(BASE))

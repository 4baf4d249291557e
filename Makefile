# ============================================================================
# Makefile    echolock build, characterisation and sign-off
# ============================================================================

VENV         := build/venv
PYTHON       := $(CURDIR)/$(VENV)/bin/python
CONFIGS      := $(wildcard signoff/*.toml)
CONFIGS      := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES      ?= $(shell sed -n '/^\[\[bench\]\]/,/^name/s/^name *= *"\(.*\)"/\1/p' signoff/echolock.toml)
DECK_BENCHES := bias divider monitor vmid amp vco isf model loop
CORNER       ?= typ
JOBS         ?= $(shell nproc)

# The python3 that makes the venv is found before the venv goes on PATH
ifndef BASE_PYTHON
BASE_PYTHON := $(shell command -v python3)
endif

# Recipes, and the benches that signoff starts, find the venv's python3 first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv run check test signoff pending bench decks results loop40 loop10 settle settle-tight agreement model model-speed pump-startup pump-fractional vco-read-check converge lock plots clean

all: run

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.requirements

# The venv is made again from nothing when requirements.txt changes, so that
# no package left from an older list is imported. Two make runs started at
# once would both remove it, so the lock lets one build it and the other
# find it made.
$(VENV)/.requirements: requirements.txt
	@"$(BASE_PYTHON)" -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null \
	    || { echo "the venv needs Python 3.11 or later as python3 or BASE_PYTHON, found '$(BASE_PYTHON)'"; exit 1; }
	@mkdir -p build
	@exec 9>build/venv.lock && flock 9 && \
	if [ -f $@ ] && [ $@ -nt requirements.txt ]; then exit 0; fi && \
	set -x && \
	rm -rf $(VENV) && \
	"$(BASE_PYTHON)" -m venv $(VENV) && \
	$(VENV)/bin/python -m pip install -q --upgrade pip && \
	$(VENV)/bin/python -m pip install -q -r requirements.txt && \
	cp requirements.txt $@

# ----------------------------------------------------------------------------
# Main job: every bench once at typical, with its plots from the same run
# ----------------------------------------------------------------------------

# -k lets every bench finish before a failed one fails the job
run: venv
	$(if $(BENCHES),,$(error no bench found in signoff/echolock.toml))
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j$(JOBS) -Otarget $(addprefix run-,$(BENCHES)); status=$$?; \
	echo "== make run at $(CORNER): $(BENCHES), $(JOBS) at once, $$(( $$(date +%s) - start )) s, exit $$status"; \
	exit $$status

# Each bench runs its own points one at a time, so the benches share the cores
run-%: venv
	@mkdir -p build/run
	@start=$$(date +%s); \
	ECHOLOCK_PLOTS=1 signoff sim signoff/echolock.toml $* --corner $(CORNER) -j 1 >build/run/$*.log 2>&1; status=$$?; \
	cat build/run/$*.log; \
	echo "== $* ($(CORNER)): $$(( $$(date +%s) - start )) s, exit $$status"; \
	exit $$status

# The phase-noise plot by source, made at slow, which the main job does not run
plots: venv
	$(PYTHON) -m benches.loop --model --corner slow --plot

# Plain ngspice decks of every bench, written and not run
decks: venv
	@rm -rf build/decks
	@for bench in $(DECK_BENCHES); do \
	    ECHOLOCK_DECKS=$(CURDIR)/build/decks $(PYTHON) -m benches.$$bench --corner $(CORNER) || exit 1; \
	done

# README results table from the last sign-off run
results: venv
	$(PYTHON) -m benches.results build/signoff/echolock

bench: venv
	signoff sim signoff/echolock.toml $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: test signoff

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv pending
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
loop40: venv
	$(PYTHON) -m benches.loop --corner typ --cycles 40 --no-settle --plot

# The loop bench as the sign-off runs it, at one corner
loop10: venv
	$(PYTHON) -m benches.loop --corner $(CORNER)

settle: venv
	$(PYTHON) -m benches.settle --corner $(CORNER)

# The settling run with reltol divided by three and its steps halved
settle-tight: venv
	$(PYTHON) -m benches.settle --corner $(CORNER) --tight

# The settling run and the model's comparison on its plant, without the transistor run
agreement: venv
	$(PYTHON) -m benches.loop --corner $(CORNER) --agreement

model: venv
	$(PYTHON) -m benches.loop --model --corner $(CORNER)

model-speed: venv
	$(PYTHON) -m model.loop --benchmark

pump-startup: venv
	$(PYTHON) -m benches.pump --startup --corner $(CORNER)

pump-fractional: venv
	$(PYTHON) -m benches.pump --fractional --corner $(CORNER)

# The oscillator bench's short read against 30 cycles and 100 steps a cycle
vco-read-check: venv
	$(PYTHON) -m benches.vco --corner $(CORNER) --read-check $(CODE)

# One bench at one corner with reltol divided by three and its steps and
# sweep spacing halved, each figure beside CI's (BENCH may also be loop or
# pump-noise; BASE=run compares with the bench run here untightened)
converge: venv
	$(PYTHON) -m benches.converge $(BENCH) --corner $(CORNER) $(if $(CI_RUN),--ci $(CI_RUN)) $(if $(BASE),--base $(BASE))

# Tetvane jobs. `make check` is the test that CI runs.

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/tetvane.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all check venv test signoff pending ring loop pump preset regulator pfd spacing refstop spur clockswitch clockswitch-orders logic flow model model-release table blocks plots wireload crossings clean

all: venv

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# TESTS
test: venv
	$(PYTHON) -m pytest -q tests

# Most benches run two ngspice at once, so signoff starts half as many benches as there are
# cores (at least two): on 8 cores four benches, and no more runs than cores.
SLOTS := $(shell n=$$(nproc); s=$$(( n / 2 )); [ $$s -ge 2 ] || s=2; echo $$s)

# One run cache for the whole sign-off (benches/runcache.py): a deck that another
# bench or a planted fault already ran with the same inputs is not simulated again.
check: test
	export TETVANE_RUN_CACHE=$$(mktemp -d /tmp/tetvane-runs.XXXXXX); \
	status=0; for config in $(CONFIGS); do signoff run -j $(SLOTS) $$config || status=1; done; \
	rm -rf $$TETVANE_RUN_CACHE; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

signoff: venv
	for config in $(CONFIGS); do signoff run -j $(SLOTS) $$config; done

pending:
	@cat signoff/pending

# SINGLE BENCHES AT ONE CORNER
ring loop pump preset regulator pfd spacing refstop spur clockswitch: venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# every mode change the logic allows, on the clock-switch bench (CI runs a
# compact set); about an hour of CPU at one corner
clockswitch-orders: venv
	CLOCKSWITCH_ORDERS=1 signoff sim $(CONFIG) clockswitch --corner $(CORNER)

# the logic bench has no process corner; it runs at tt
logic: venv
	signoff sim $(CONFIG) logic --corner tt

# the logic through the asap7 flow to a routed design; the flow times its own
# slow and fast corners, so the bench runs once, at tt
flow: venv
	signoff sim $(CONFIG) flow --corner tt

# the model bench at tt: its cold-start and phase-noise plots and its parameter
# file, all in build/model. signoff sim fails while any model row is open, so the
# plots and the copy come first and its status last.
model: venv
	status=0; signoff sim $(CONFIG) model --corner tt || status=$$?; \
	mkdir -p build/model && \
	$(PYTHON) doc/plots.py build/signoff model --out build/model && \
	cp "$$(ls -t build/signoff/*/spec/model/tt/tt.json | head -1)" build/model/tt.json && \
	echo "wrote build/model/tt.json, build/model/model_lock_tt.png and build/model/phase_noise_tt.png" && \
	exit $$status

# the last `make model` into the committed parameter file, which the logic bench
# reads, and the datasheet's plots
model-release:
	@test -f build/model/tt.json || { echo "error: no build/model/tt.json; run make model first" >&2; exit 1; }
	cp build/model/tt.json model/params/tt.json
	cp build/model/model_lock_tt.png build/model/phase_noise_tt.png doc/

# pump code table from the ring bench's curves at tt, raised where the model bench at
# a corner or at the slow-passive crossing falls under the loop gain budget. Each
# model run names every value, so no row's own conditions add runs, and a run that
# misses a row still writes its parameter file.
comma := ,
TABLE_RUNS := tt,tt,0.70,25,1.0,1.0 ss_hot,ss_hot,0.665,105,1.2,1.1 ff_cold,ff_cold,0.735,-40,0.8,0.9 \
              slow_passives,ss_hot,0.665,105,0.8,0.9
table: venv
	signoff sim $(CONFIG) ring --corner tt
	mkdir -p build/table
	for run in $(TABLE_RUNS); do \
	  set -- $${run//,/ }; \
	  rm -rf build/table/$$1; \
	  signoff sim $(CONFIG) model --corner $$2 --out build/table/$$1 \
	    --at vdd=$$3 --at temp=$$4 --at rscale=$$5 --at cscale=$$6; \
	  cp build/table/$$1/spec/model/*/$$2.json build/table/$$1.json || exit 1; \
	done
	$(PYTHON) benches/icptable.py build/signoff/tetvane.sim.ring/spec/ring/tt/curves.csv \
	  $(foreach run,$(TABLE_RUNS),--corner build/table/$(firstword $(subst $(comma), ,$(run))).json)

# block development benches, standalone at tt (each prints its figures)
BLOCK_BENCHES := divider outputs
blocks: $(BLOCK_BENCHES:%=build/blocks/%.log)

build/blocks/%.log: benches/%.sp circuits/*.sp
	mkdir -p build/blocks/$*
	printf 'set num_threads=1\nosdi %s\n' "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" > build/blocks/$*/.spiceinit
	cd build/blocks/$* && ngspice -b $(abspath $<) > ../$*.log 2>&1
	grep -E '^[a-z0-9_]+ = ' $@

# every row of every bench at the three corners with the wire loads doubled, beside the
# plain figures (PLAIN=values.csv of a whole sign-off run takes them from there, PLAIN_NAME names that run), and the
# datasheet's table rewritten from it
wireload: venv
	$(PYTHON) benches/wireload.py $(CONFIG) --datasheet doc/datasheet.md $(if $(PLAIN),--plain $(PLAIN)) $(if $(PLAIN_NAME),--plain-name "$(PLAIN_NAME)")

# each block's shortest bench at the four crossings of the corner ranges, about
# an hour of CPU at two ngspice runs at once; writes doc/crossings.md
crossings: venv
	$(PYTHON) benches/crossings.py

# PLOTS from the last `make ring` and `make loop` at the typical corner
plots: venv
	$(PYTHON) doc/plots.py build/signoff

clean:
	rm -rf build

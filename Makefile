CONFIG := signoff/jelra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
LOCK_OUT := build/signoff/lock
LOCK_DIR := $(LOCK_OUT)/spec/lock/tt
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(wildcard layout/jelra_*.py))
MERGED := $(patsubst layout/%.py,build/merged/%.spice,$(wildcard layout/jelra_*.py))

.PHONY: setup layout netlists test lock spur-matched bench flow flow-gates loop-step crossings-chain clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

layout: $(LAYOUTS)

netlists: $(MERGED)

build/layout/%.gds: layout/%.py blocks/%.spice
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	@mkdir -p build/layout
	$(PYTHON_EXE) $< $@

# the drawn cells as signoff/jelra.toml simulates them: Magic's extraction with its parallel transistors merged
build/merged/%.spice: build/layout/%.gds blocks/%.spice jelra/netlist.py
	signoff extract signoff/jelra_pump.toml $*
	$(PYTHON) -m jelra.netlist build/extracted/$*.spice $@

test: setup layout netlists
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

lock: setup layout
	signoff sim make/lock.toml lock --corner tt -j 1 --out $(LOCK_OUT)
	$(PYTHON) -m jelra.plot_lock $(LOCK_DIR) doc/lock_transient_tt.png

spur-matched: setup layout
	for corner in tt ss ff; do signoff sim make/spur_matched.toml spur_matched --corner $$corner -j 1 --out build/signoff/spur_matched_$$corner || exit 1; done

# routed control logic in build/flow, and its figures
flow:
	flow/run.sh
	$(PYTHON) -m jelra.benches.flow --read build/flow

# logic bench on the routed netlist, outside the sign-off
flow-gates: setup
	@test -f build/flow/results/sky130hd/jelra_logic/base/6_final.v || { echo "no routed netlist: run make flow first"; exit 1; }
	signoff sim flow/gates.toml logic_gates --corner tt -j 1 --out build/signoff/flow_gates

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

loop-step: setup layout
	signoff sim make/loop_runs.toml step --corner ss -j 1 --out build/signoff/loop_step_ss

# the clock chain bench at the crossings of the supply and temperature ranges, outside the sign-off
crossings-chain: setup
	signoff sim make/crossings_chain.toml chain -j $(shell nproc) --out build/signoff/crossings_chain

CONFIG := signoff/jelra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
SIM_DIR := build/signoff/jelra.sim.loop/spec/loop/$(CORNER)

.PHONY: setup test lock bench clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

lock: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m jelra.plot_lock $(SIM_DIR) doc/lock_transient_$(CORNER).png

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

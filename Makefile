CONFIG := signoff/jelra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
LOCK_OUT := build/signoff/lock
LOCK_DIR := $(LOCK_OUT)/spec/lock/tt

.PHONY: setup test lock bench clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

lock: setup
	signoff sim make/lock.toml lock --corner tt -j 1 --out $(LOCK_OUT)
	$(PYTHON) -m jelra.plot_lock $(LOCK_DIR) doc/lock_transient_tt.png

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

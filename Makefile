# shaper: build, main job and tests

PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: setup build logic main test pytest signoff prbs9-full clean

setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	if ! command -v patch >/dev/null; then apt-get update && apt-get install -y patch; fi
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt
	touch $@

build: setup logic

logic: build/logic/shaper_logic.spice
build/logic/shaper_logic.spice: rtl/shaper_logic.sv scripts/synth_logic.ys scripts/build_logic.sh
	bash scripts/build_logic.sh

# whole circuit at tt on PRBS-9, with plots of the staircase and its spectrum
main: build
	signoff sim signoff/shaper.toml prbs9 --corner tt
	$(PYTHON) scripts/plot_main.py build/signoff/shaper.sim.prbs9/spec/prbs9/tt/prbs9.txt build

test: build
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; echo "pending rows:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

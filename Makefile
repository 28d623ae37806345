# shaper: build, main job and tests

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: setup build logic layout main flow test pytest signoff blocks crossings ripple-search prbs9-full spectrum-full datasheet clean

setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	if ! command -v patch >/dev/null; then apt-get update && apt-get install -y patch; fi
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt
	touch $@

build: setup logic layout

logic: build/logic/shaper_logic.spice
build/logic/shaper_logic.spice: rtl/shaper_logic.sv scripts/synth_logic.ys scripts/build_logic.sh
	bash scripts/build_logic.sh

# output array, drawn and printed with its straps, then extracted with its fingers merged
layout: build/extracted/dac_array_merged.spice
build/layout/dac_array.gds: layout/dac_array.py layout/straps.py
	$(PYTHON_EXE) layout/dac_array.py $@
build/extracted/dac_array_merged.spice: build/layout/dac_array.gds layout/merge_fingers.py cells/dac_array.spice
	signoff extract signoff/dac_array.toml -D merged= --to build/extracted/magic --out build/signoff/dac_array.magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/dac_array.spice $@

# error amplifier, drawn and printed with the second stage's straps, then extracted with its fingers merged
layout: build/extracted/ldo_amp_merged.spice
build/layout/ldo_amp.gds: layout/ldo_amp.py layout/shapes.py layout/straps.py
	$(PYTHON_EXE) layout/ldo_amp.py $@
build/extracted/ldo_amp_merged.spice: build/layout/ldo_amp.gds layout/merge_fingers.py cells/ldo_amp.spice
	signoff extract signoff/ldo_amp.toml -D merged= --to build/extracted/magic --out build/signoff/ldo_amp.magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/ldo_amp.spice $@

# pre-driver and bias, drawn with their straps printed, then extracted with their fingers merged
layout: build/extracted/predriver_merged.spice build/extracted/bias_merged.spice
build/layout/predriver.gds: layout/predriver.py layout/shapes.py layout/straps.py
	$(PYTHON_EXE) layout/predriver.py $@
build/extracted/predriver_merged.spice: build/layout/predriver.gds layout/merge_fingers.py cells/predriver.spice
	signoff extract signoff/predriver.toml -D merged= --to build/extracted/magic --out build/signoff/predriver.magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/predriver.spice $@
build/layout/bias.gds: layout/bias.py layout/shapes.py layout/straps.py
	$(PYTHON_EXE) layout/bias.py $@
build/extracted/bias_merged.spice: build/layout/bias.gds layout/merge_fingers.py cells/bias.spice
	signoff extract signoff/bias.toml -D merged= --to build/extracted/magic --out build/signoff/bias.magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/bias.spice $@

# pass device leaf, drawn and printed with its straps, then extracted with its fingers merged into one pass device and one diode
layout: build/extracted/ldo_pass_merged.spice
build/layout/ldo_pass.gds: layout/ldo_pass.py layout/shapes.py layout/straps.py
	$(PYTHON_EXE) layout/ldo_pass.py $@
build/extracted/ldo_pass_merged.spice: build/layout/ldo_pass.gds layout/merge_fingers.py cells/ldo_pass.spice
	signoff extract signoff/ldo_pass.toml -D merged= --to build/extracted/magic --out build/signoff/ldo_pass.magic
	$(PYTHON) layout/merge_fingers.py --name gate=xpass build/extracted/magic/ldo_pass.spice $@

# decap leaf, 440 MIM-over-MOS cells and the vpd decap, each merged into one device of a kind
layout: build/extracted/decap_merged.spice
build/layout/decap.gds: layout/decap.py layout/shapes.py
	$(PYTHON_EXE) layout/decap.py $@
build/extracted/decap_merged.spice: build/layout/decap.gds layout/merge_fingers.py cells/decap.spice
	signoff extract signoff/decap.toml -D merged= --to build/extracted/magic --out build/signoff/decap.magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/decap.spice $@

# feedback divider, drawn with its straps printed, then extracted and merged like the array
layout: build/extracted/ldo_divider_merged.spice
build/layout/ldo_divider.gds: layout/ldo_divider.py layout/shapes.py layout/straps.py
	$(PYTHON_EXE) layout/ldo_divider.py $@
build/extracted/ldo_divider_merged.spice: build/layout/ldo_divider.gds layout/merge_fingers.py cells/ldo_divider.spice
	signoff extract signoff/ldo_divider.toml -D merged= --to build/extracted/magic --out build/signoff/ldo_divider.magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/ldo_divider.spice $@

# whole circuit at tt on PRBS-9, with plots of the staircase and its spectrum
main: build
	signoff sim signoff/shaper.toml prbs9 --corner tt
	$(PYTHON) scripts/plot_main.py build/signoff/shaper.sim.prbs9/spec/prbs9/tt/prbs9.txt build

# routed logic through the stock OpenROAD flow, with its figures
flow:
	$(PYTHON) benches/flow.py

test: build
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The models configuration takes longest, so it starts first on six cores and the
# others run one after another on the other two beside it.
signoff:
	mkdir -p build/signoff
	status=0; \
	signoff run -j 6 signoff/shaper.toml > build/signoff/shaper.log 2>&1 & models=$$!; \
	for config in $(filter-out signoff/shaper.toml,$(SIGNOFF_CONFIGS)); do \
	  signoff run -j 2 $$config || status=1; \
	done; \
	wait $$models || status=1; \
	cat build/signoff/shaper.log; \
	echo "pending rows:"; cat signoff/pending; exit $$status

# block benches at the four corners
blocks: build
	for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim benches/blocks.toml dac_block --corner $$corner; \
	  signoff sim benches/blocks.toml logic_tt --corner $$corner; \
	done

# shortest bench of each block at the crossings of the specification's ranges
CROSSINGS := ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives
crossings: build
	signoff sim benches/blocks.toml dac_block logic_tt --corner $(CROSSINGS)
	signoff sim signoff/crossings.toml stability enable startup ripple

# a whole PRBS-9 period at tt, with 64 bits more so that one period lies in the steady state
FULL_BITS := 575
prbs9-full: build
	mkdir -p build/prbs9_full
	$(PYTHON) scripts/make_stimulus.py build/prbs9_full/stimulus.spice $(FULL_BITS)
	sed -e 's#benches/prbs9_stimulus.spice#build/prbs9_full/stimulus.spice#' \
	    -e 's#^tran 50p 1066n.*#tran 50p 4642n 0 100p#' benches/prbs9.sp > build/prbs9_full/prbs9_full.sp
	signoff sim benches/full.toml prbs9_full --corner tt --out build/signoff/prbs9_full

# the model at every corner on a whole PRBS-9 period, and at tt against make prbs9-full
spectrum-full: build
	signoff sim signoff/shaper.toml spectrum --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/signoff/spectrum_full
	$(PYTHON) scripts/spectrum_full.py build/signoff/spectrum_full/spec/spectrum/tt/command.log \
	    build/signoff/prbs9_full/spec/prbs9_full/tt/prbs9.txt --bits $(FULL_BITS)

# datasheet and its plots from the sign-off values in build/, after a whole make test
RUN ?= local run of commit $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON_EXE) scripts/datasheet.py --build build --run "$(RUN)" --output doc/datasheet.rst
	$(PYTHON) scripts/plot_datasheet.py --build build --run "$(RUN)" --output doc/plots/
	for leaf in predriver bias ldo_amp ldo_divider ldo_pass decap; do \
	  $(PYTHON) scripts/plot_layout.py build/layout/$$leaf.gds doc/plots/$${leaf}_layout.png || exit 1; \
	done

clean:
	rm -rf build

# nominal ripple runs over the ranges, looking for the least supply rejection
ripple-search: build
	signoff sim benches/ranges.toml ripple -j 4 --out build/signoff/ripple_search

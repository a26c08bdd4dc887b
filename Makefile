# lonknob: build, test, train
PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/lonknob.toml
CORE := signoff/lk_core.toml
THRESHOLD := signoff/threshold.toml
CORNERS := tt ss ff
SAMPLES := 40
TRAIN := build/train

THRESHOLD_CORNERS := tt ss ff tt_rwcs tt_rbcs ss_rbcs ff_rwcs
THRESHOLD_TRAIN := build/thrtrain
THRESHOLD_SEEDS := 3

# one thread an ngspice run: ngspice's OpenMP device loading takes two threads
# unless told, and signoff already runs one bench a core
export OMP_NUM_THREADS := 1

.PHONY: train-threshold threshold-full all test pytest signoff model-check model-order model-sweep layout layout-plot flow demo demo-dies train train-reduced ratios vcm-check crossings plots clean

all: build/lk_trim.vvp build/lk_comparator.osdi
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) validate $(CORE)
	$(SIGNOFF) validate $(THRESHOLD)

# the trim register as Icarus' vvp image, which benches/whole.sp runs in d_cosim
build/lk_trim.vvp: rtl/lk_trim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

test: all pytest signoff

# the Verilog-A model, loaded by every simulation through the [spice] osdi setting
build/lk_comparator.osdi: model/lk_comparator.va
	mkdir -p build
	openvaf $< -o $@

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(THRESHOLD)

# the drawn core, and the schematic that LVS compares it with: its leaves
# without their estimated wire loads, which are ideal capacitors
CORE_LEAVES = $(shell awk 'tolower($$1) ~ /^x/ && !/cparasitic/ {print "ip/" $$NF ".sp"}' ip/lk_core.sp)
layout:
	mkdir -p build
	$(LAYOUT_PYTHON) layout/lk_core.py build/lk_core.gds
	sed '/cparasitic/d' $(CORE_LEAVES) ip/lk_core.sp > build/lk_core.sp

# the model's own test of its per-code figures at every code, at tt. The bench writes the
# transistors' per-code figures to model.json before its model test, so the check reads
# them even when the model then misses; the target fails if either fails.
MODEL_RUN := build/signoff/lonknob.sim.model/spec/model
model-check: all layout
	rm -f $(MODEL_RUN)/tt/model.json
	$(SIGNOFF) sim $(CONFIG) model --corner tt; status=$$?; \
	  $(PYTHON) -m lonknob.model_check $(MODEL_RUN)/tt/model.json && exit $$status

# fault A's catch: the model's own test on the two codes of the short bench model_order, at tt
ORDER_RUN := build/signoff/lonknob.sim.model_order/spec/model_order
model-order: all layout
	rm -f $(ORDER_RUN)/tt/model.json
	$(SIGNOFF) sim $(CONFIG) model_order --corner tt
	$(PYTHON) -m lonknob.model_check --order $(ORDER_RUN)/tt/model.json

# the model's sweep at every corner, each run in its own folder so that they share the cores
model-sweep: all layout
	for corner in $(CORNERS); do \
	  ( $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/signoff/model_$$corner > build/model-$$corner.log 2>&1 ) & \
	done; wait
	$(PYTHON) -m lonknob.model_sweep --report runs/model-sweep.md --plot docs/delay-vs-code-model.png \
	  $(foreach corner,$(CORNERS),$(corner)=build/signoff/model_$(corner)/spec/model/$(corner)/model.json)

layout-plot:
	mkdir -p build
	$(LAYOUT_PYTHON) layout/lk_core.py build/lk_core.gds docs/lk_core.png

# the trim register through the stock OpenROAD flow in build/flow, on 2 cores,
# then its slack and violations from the routed database
flow:
	$(PYTHON) -m lonknob.bench_flow

# trim one simulated typical die (the chosen bench at tt, on the extracted core),
# then the example dies of tests/cases/demo/dies.csv
# the example dies' bias codes, and their threshold codes for a 10 mV target
DEMO_THRESHOLD_MV := 10
demo: build/lk_comparator.osdi layout
	$(SIGNOFF) sim $(CONFIG) chosen --corner tt -j 2
	$(PYTHON) -m lonknob.select --signatures tests/cases/demo/dies.csv --threshold $(DEMO_THRESHOLD_MV)

# the example dies: each process corner's nominal die, read on the extracted core by the
# signatures bench as the tester reads it (the four signatures, then, at the bias code
# chosen from them with thr_en high, the trip points at threshold codes 0 and 63), into
# tests/cases/demo/dies.csv
DEMO_RUNS := build/demo-dies
demo-dies: build/lk_comparator.osdi layout
	rm -rf $(DEMO_RUNS)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) signatures --samples 0 --corner $$corner --out $(DEMO_RUNS)/$$corner || exit 1; done
	for corner in $(SKEWED); do \
	  $(SIGNOFF) sim $(SKEWED_CONFIG) signatures --samples 0 --corner $$corner --out $(DEMO_RUNS)/$$corner || exit 1; done
	$(PYTHON) -m lonknob.demo_dies --out tests/cases/demo/dies.csv \
	  $(foreach corner,$(CORNERS) $(SKEWED),$(corner)=$(DEMO_RUNS)/$(corner)/spec/signatures/$(corner)/signatures.json)

# schematic samples: seeds 1-10 are held out, 11-40 train; seed 0 is the nominal die.
# The skewed corners sf and fs (signoff/crossings.toml) add their nominal die and
# seeds 11-20 to the training; signoff draws seeds 1 to N, so 1-10 run unused there.
SKEWED := sf fs
SKEWED_CONFIG := signoff/crossings.toml

# $(call keep,RUN FOLDER,CORNER,SEED): a die's record into $(TRAIN)/CORNER, or, when its
# sweep failed, a line in $(TRAIN)/missing.txt with the failure; no run folder stops the target
keep = if [ -f $(1)/sample.json ]; then cp $(1)/sample.json $(TRAIN)/$(2)/seed_$(3).json; \
	elif [ -f $(1)/command.log ]; then \
	  echo "$(2) $(3) $$(grep -m1 'sweep failed' $(1)/command.log || echo 'no record, no failure printed')" >> $(TRAIN)/missing.txt; \
	else echo "$(2) seed $(3): no run folder $(1)" >&2; exit 1; fi

# $(call sweep,CONFIG,CORNER,SAMPLES,FIRST SEED KEPT): one corner's records in $(TRAIN)/CORNER
sweep = runs=build/signoff/$(basename $(notdir $(1))).sim.sweep/spec/sweep; mkdir -p $(TRAIN)/$(2) && \
	{ $(SIGNOFF) sim $(1) sweep --schematic --samples $(3) --corner $(2) > $(TRAIN)/$(2)/sim.log 2>&1; true; } && \
	for seed in $$(seq $(4) $(3)); do $(call keep,$$runs/$(2)_sample_$$seed,$(2),$$seed) || exit 1; done && \
	{ $(SIGNOFF) sim $(1) sweep --schematic --samples 0 --corner $(2) >> $(TRAIN)/$(2)/sim.log 2>&1; true; } && \
	$(call keep,$$runs/$(2),$(2),0)

# The two configurations have their own run folders, so their sweeps share the cores.
# A die whose sweep fails is left out of the training and listed in runs/train.md.
train:
	rm -rf $(TRAIN) && mkdir -p $(TRAIN) && : > $(TRAIN)/missing.txt
	( for corner in $(SKEWED); do $(call sweep,$(SKEWED_CONFIG),$${corner},20,11) || exit 1; done ) & skewed=$$!; \
	for corner in $(CORNERS); do $(call sweep,$(CONFIG),$${corner},$(SAMPLES),1) || { wait $$skewed; exit 1; }; done; \
	wait $$skewed
	$(PYTHON) -m lonknob.train --out lonknob/coefficients.json --report runs/train.md \
	  --missing $(TRAIN)/missing.txt $(TRAIN)/*/seed_*.json

# A reduced set, for a quick check of the fit (the committed coefficients come
# from make train): the nominal die at tt, ss, ff, sf and fs
# and seeds 1-4 at sf and fs, no held-out dies (the heldout rows judge those).
# Each run gets a configuration of its own, copied from crossings.toml, so that
# all of them share the cores at once.
REDUCED_SEEDS := 3
train-reduced:
	rm -rf $(TRAIN) build/cfg && mkdir -p build/cfg
	for corner in $(CORNERS) $(SKEWED); do \
	  sed 's|^include = "signoff/blocks.toml"|&\nname = "nominal_'$$corner'"|' $(SKEWED_CONFIG) > build/cfg/nominal_$$corner.toml; \
	  ( mkdir -p $(TRAIN)/$$corner && $(SIGNOFF) sim build/cfg/nominal_$$corner.toml sweep --schematic --samples 0 --corner $$corner -j 1 \
	      > $(TRAIN)/$$corner/sim_nominal.log 2>&1; \
	    cp build/signoff/nominal_$$corner.sim.sweep/spec/sweep/$$corner/sample.json $(TRAIN)/$$corner/seed_0.json ) & \
	done; \
	for corner in $(SKEWED); do \
	  sed 's|^include = "signoff/blocks.toml"|&\nname = "seeds_'$$corner'"|' $(SKEWED_CONFIG) > build/cfg/seeds_$$corner.toml; \
	  ( $(SIGNOFF) sim build/cfg/seeds_$$corner.toml sweep --schematic --samples $(REDUCED_SEEDS) --corner $$corner -j $(REDUCED_SEEDS) \
	      > $(TRAIN)/$$corner/sim.log 2>&1; \
	    for seed in $$(seq 1 $(REDUCED_SEEDS)); do \
	      cp build/signoff/seeds_$$corner.sim.sweep/spec/sweep/$${corner}_sample_$$seed/sample.json $(TRAIN)/$$corner/seed_$$seed.json; done ) & \
	done; wait
	$(PYTHON) -m lonknob.train --out lonknob/coefficients.json --report runs/train.md \
	  --line-seeds 0 --skewed-seeds 0,1-$(REDUCED_SEEDS) --no-held-out $(TRAIN)/*/seed_*.json

# after train, which resets them: the drawn core's delay ratios, into the coefficients
RATIO := build/ratio
ratios: layout
	rm -rf $(RATIO)
	for corner in $(CORNERS); do for view in schematic extracted; do \
	  mkdir -p $(RATIO)/$$view && \
	  $(SIGNOFF) sim $(CONFIG) ratio_$$view --samples 0 --corner $$corner > $(RATIO)/$$view/$$corner.log 2>&1 || exit 1; \
	  cp build/signoff/lonknob.sim.ratio_$$view/spec/ratio_$$view/$$corner/ratio.json $(RATIO)/$$view/$$corner.json || exit 1; \
	done; done
	$(PYTHON) -m lonknob.ratio --write lonknob/coefficients.json --report runs/layout-ratio.md \
	  --schematic $(RATIO)/schematic/*.json --extracted $(RATIO)/extracted/*.json

vcm-check:
	printf '# Input common mode and delay, nominal dies\n\nGenerated by `make vcm-check` (the vcm bench, schematic, 2.5 V). Do not edit.\n\n' > runs/vcm-check.md
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) vcm --schematic --samples 0 --corner $$corner > build/vcm-$$corner.log 2>&1 || exit 1; \
	  cat build/signoff/lonknob.sim.vcm/spec/vcm/$$corner/vcm.md >> runs/vcm-check.md; echo >> runs/vcm-check.md; \
	done

plots:
	$(PYTHON) -m lonknob.plots $(TRAIN) docs

# outside CI: the crossings of the specification's ranges, recorded as printed; the
# nominal sf and fs dies go through selection and are timed at their codes at
# -40 and 125 C, 2.5 and 3.6 V
CROSSINGS := sf_cold fs_cold ff_hot_low ss_hot_high
crossings: layout
	printf '# Crossings outside the locked corners\n\nGenerated by `make crossings` (signoff/crossings.toml; the drawn core extracted, the other blocks schematic). Do not edit.\n\n```\n' > runs/crossings.md
	for corner in $(CROSSINGS); do for bench in preamp_op lshift chosen; do \
	  $(SIGNOFF) sim signoff/crossings.toml $$bench --corner $$corner 2>&1 | grep "^$$bench " >> runs/crossings.md || \
	    echo "$$bench $$corner: no figures (the run failed)" >> runs/crossings.md; \
	done; done
	for corner in $(SKEWED); do \
	  $(SIGNOFF) sim signoff/crossings.toml chosen --corner $$corner --at vdd=2.5,3.6 --at temp=-40,125 2>&1 | \
	    grep "^chosen " >> runs/crossings.md || echo "chosen $$corner: no figures (the run failed)" >> runs/crossings.md; \
	done
	printf '```\n' >> runs/crossings.md

clean:
	rm -rf build

# the threshold step's shape g(n): the nominal die and seeds 11 to 10 + THRESHOLD_SEEDS at
# tt, ss and ff with the resistor corner tied and crossed (THRESHOLD_CORNERS, signoff/threshold.toml),
# one record each (bias code (4,2), thr_en high, the trip point at each of
# lonknob.threshold.RECORD_CODES, 27 C, 3.3 V, vcm 0), then lonknob/threshold.json and
# runs/threshold-train.md; the held-out rows draw seeds 1 to 10
train-threshold: all
	rm -rf $(THRESHOLD_TRAIN) && mkdir -p $(THRESHOLD_TRAIN)/records
	for corner in $(THRESHOLD_CORNERS); do \
	  ( $(SIGNOFF) sim $(THRESHOLD) thr_record_nominal --corner $$corner --samples 0 --out $(THRESHOLD_TRAIN)/nom_$$corner \
	      > $(THRESHOLD_TRAIN)/nom_$$corner.log 2>&1; \
	    $(SIGNOFF) sim $(THRESHOLD) thr_record --corner $$corner --samples $(THRESHOLD_SEEDS) -j 1 --out $(THRESHOLD_TRAIN)/seeds_$$corner \
	      > $(THRESHOLD_TRAIN)/seeds_$$corner.log 2>&1 ) & \
	done; wait
	$(PYTHON) -m lonknob.threshold_records $(THRESHOLD_TRAIN) $(THRESHOLD_TRAIN)/records
	$(PYTHON) -m lonknob.threshold_train $(THRESHOLD_TRAIN)/records --out lonknob/threshold.json --report runs/threshold-train.md

# outside CI (Z4): held-out dies at every condition, and the crossed-passive dies, recorded
# as printed in runs/threshold-full.md: the threshold bench (the tester's reads at 27 C,
# 3.3 V, then the trimmed and the nominal codes' trip points at the run's conditions) on
# seeds 1-10 at -40 and 125 C, 2.5 and 3.6 V, vcm 0 and 0.3 V
threshold-full: all layout
	printf '# Threshold trim: held-out dies at every condition\n\nGenerated by `make threshold-full` (signoff/threshold.toml, bench threshold on seeds 1-10, the drawn core extracted; thr_err_T_mv at the code chosen from the trip reads V_T(0), V_T(63), thr_untrimmed_T_mv at the nominal code). Do not edit.\n\n```\n' > runs/threshold-full.md
	for corner in tt ss ff ss_rbcs ff_rwcs; do \
	  $(SIGNOFF) sim $(THRESHOLD) threshold --corner $$corner --samples 10 --at temp=-40,125 --at vdd=2.5,3.6 --at vcm=0,0.3 2>&1 | \
	    grep "^threshold " >> runs/threshold-full.md || echo "threshold $$corner: no figures (the run failed)" >> runs/threshold-full.md; \
	done
	printf '```\n' >> runs/threshold-full.md

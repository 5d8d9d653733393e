PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := numpy==2.4.6 scipy==1.16.3 matplotlib==3.10.8 pytest==8.4.2 cocotb==2.1.0

.PHONY: setup lane logic test pytest signoff plots channel datasheet-plots hybrid-dr9 results clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# signoff sim exits non-zero while any row is missed or not yet measured, so the lane counts as
# run when it printed its figures and wrote its plot afresh
lane: setup
	mkdir -p build && rm -f build/plots/tt/eye.png build/lane_tt.txt
	-KUSK_PLOTS=build/plots signoff sim signoff/lane.toml lane --corner tt | tee build/lane_tt.txt
	grep -q "^lane tt: errors=" build/lane_tt.txt
	test -f build/plots/tt/eye.png

# the RTL's self-checking bench around the decision-level model (also a sign-off bench)
logic: setup
	$(PYTHON) rtl/tb/run.py

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# committed plots, from their generators
plots: channel
	test -f build/plots/tt/eye.png || $(MAKE) lane
	mkdir -p doc/img && cp build/plots/tt/eye.png doc/img/eye_tt.png
	@for corner in ss_hot ff_cold; do \
	  test -f build/plots/$$corner/eye.png || { echo "no $$corner eye: run make test first"; exit 1; }; \
	  cp build/plots/$$corner/eye.png doc/img/eye_$$corner.png; done

# the results table from the last full sign-off run of the lane
results:
	$(PYTHON) tools/results.py --config signoff/lane.toml --out doc/results.md

# the hybrid bench with the far driver at both ends of its drv_z trim (too long for CI)
hybrid-dr9:
	signoff sim signoff/lane.toml hybrid --corner tt --samples 0 --at farz=0,15 -j 2 --out build/signoff/hybrid-dr9

channel:
	$(PYTHON) channel/channel_gen.py --plot doc/img/channel.png

# the datasheet's bathtub (model bench at tt) and training trace (logic bench case block_tt);
# signoff sim exits non-zero while the wake rows are not measured, so a stale parameter file is
# removed first and the plot fails without a new one
datasheet-plots: setup
	rm -f build/ds-model-tt/spec/model/tt/model_params.json
	-signoff sim signoff/lane.toml model --corner tt --samples 0 -j 2 --out build/ds-model-tt
	$(PYTHON) tools/plot_margins.py build/ds-model-tt/spec/model/tt/model_params.json \
	  --run "model bench of $$(git rev-parse --short HEAD)" --out doc/img/margin_tt.png
	$(PYTHON) rtl/tb/run.py --only block_tt --parts 1 --build build/logic
	$(PYTHON) tools/plot_training.py build/logic/part0.json \
	  --run "logic bench of $$(git rev-parse --short HEAD)" --out doc/img/training.png

clean:
	rm -rf build/signoff build/plots build/logic

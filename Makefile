# =============================================================================
# Makefile  Benches, tests and sign-off of the LNA
# =============================================================================

CONFIG  = signoff/lna.toml
CONFIGS = $(wildcard signoff/*.toml)
GDS     = build/gds/lna_core.gds
BENCHES = sparam noise bias_hold ip3 power function sparam_both bias_loop startup
CORNER  = tt

# crossing corners, outside CI
CROSSINGS         = crossings/lna.toml
CROSSING_CORNERS  = slow_cold_high fast_hot_low fast_slow_passives slow_fast_passives mim_high mim_low
CROSSING_BENCHES  = sparam noise bias_hold power function sparam_both bias_loop startup

.PHONY: all layout plot typical benches test signoff crossings txsweep pending clean

all: test signoff

# drawn core, never committed
layout: $(GDS)

$(GDS): layout/lna_core.py
	python3 layout/lna_core.py --out $@

plot: $(GDS)
	python3 layout/plot.py $(GDS) doc/lna_core.png

# whole circuit at one corner
typical: layout
	signoff sim $(CONFIG) function --corner $(CORNER)

benches: layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	python3 -m pytest -q tests

# every configuration in signoff/, limits files aside
signoff: layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# Every run gets its own folder, so that two makes with different corners can
# run side by side. A failed row does not stop the sweep.
crossings: layout
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$corner/$$bench || status=1; \
		done; \
	done; \
	exit $$status

# TX leakage sweep at every corner, outside CI: bias_hold at -25, -20 and
# -15 dBm beside the model's curve. Failed runs stay in the table.
txsweep: layout
	python3 -m model.txsweep --config $(CONFIG) --runs build/txsweep --out model/tx_sweep.txt

pending:
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache

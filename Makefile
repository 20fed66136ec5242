# =============================================================================
# Makefile  Benches, tests and sign-off of the LNA
# =============================================================================

CONFIG  = signoff/lna.toml
BENCHES = sparam noise bias_hold ip3 power function sparam_both bias_loop startup
CORNER  = tt

# crossing corners, outside CI
CROSSINGS         = crossings/lna.toml
CROSSING_CORNERS  = slow_cold_high fast_hot_low fast_slow_passives slow_fast_passives mim_high mim_low
CROSSING_BENCHES  = sparam noise bias_hold power function sparam_both bias_loop startup

.PHONY: all typical benches test signoff crossings pending clean

all: test signoff

# whole circuit at one corner
typical:
	signoff sim $(CONFIG) function --corner $(CORNER)

benches:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Every run gets its own folder, so that two makes with different corners can
# run side by side. A failed row does not stop the sweep.
crossings:
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$corner/$$bench || status=1; \
		done; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache

# =============================================================================
# Makefile  Benches, tests and sign-off of the LNA
# =============================================================================

CONFIG  = signoff/lna.toml
BENCHES = sparam noise bias_hold ip3 power function
CORNER  = tt

.PHONY: all typical benches test signoff pending clean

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

pending:
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache

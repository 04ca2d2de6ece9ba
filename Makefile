# Yelgate

PYTHON ?= python3
CONFIG := signoff/yelgate.toml

.PHONY: sim test unit signoff pending clean

# charge-and-burst cycle at the typical corner
sim:
	signoff sim $(CONFIG) cycle --corner tt

# what CI runs
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed"; exit 1; }

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

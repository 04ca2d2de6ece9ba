# Yelgate

PYTHON ?= python3
CONFIG := signoff/yelgate.toml

LAYOUT_PYTHON ?= $(PYTHON)
DRAWN := reference divider input_pair

.PHONY: sim test unit signoff pending layout layout-images clean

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

# threshold core layouts
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	$(LAYOUT_PYTHON) layout/$*.py $@

# layout pictures for the datasheet, committed
layout-images: layout
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds --png doc/img/layout_$$cell.png || exit 1; done

# block testbenches at the crossings, run by hand outside CI
.PHONY: crossings
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build

# Yelgate

PYTHON ?= python3
CONFIG := signoff/yelgate.toml
CONFIGS := signoff/input_pair.toml signoff/divider.toml signoff/reference.toml $(CONFIG)

LAYOUT_PYTHON ?= $(PYTHON)
DRAWN := reference divider input_pair
YIELD_CORES ?= 4

.PHONY: sim test unit signoff pending layout layout-images datasheet crossings yield clean

# charge-and-burst cycle at the typical corner, on the drawn threshold core
sim: layout
	signoff sim $(CONFIG) cycle --corner tt

# what CI runs
test: unit layout signoff pending

unit:
	$(PYTHON) -m pytest -v tests

# every configuration in signoff/, each whole
# The drawn blocks' configurations spend most of their time in single-threaded DRC and
# LVS, so they run beside the whole-circuit sign-off instead of before it. Each log is
# printed whole when its run ends.
signoff: layout
	@mkdir -p build
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	@echo "signoff: running signoff/$*.toml"
	@start=$$(date +%s); \
	signoff run signoff/$*.toml > build/signoff_$*.log 2>&1; \
	cat build/signoff_$*.log; \
	echo "signoff: signoff/$*.toml took $$(( $$(date +%s) - start )) s"; \
	tail -n 1 build/signoff_$*.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off of signoff/$*.toml failed"; exit 1; }

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# threshold core layouts
layout: $(DRAWN:%=build/gds/%.gds) build/extracted/reference_selft0.spice

build/gds/%.gds: layout/%.py layout/kit.py
	$(LAYOUT_PYTHON) layout/$*.py $@

# extracted reference with the npn13G2 simulated as in the schematic
# Magic writes the npn13G2 without selft=0. With the kit's self-heating node, 1 or 2 of
# the 30 slow-ramp samples stopped at the disable edge, and a few nanowatts cannot heat it.
build/extracted/reference_selft0.spice: build/gds/reference.gds circuit/reference.sp
	signoff extract signoff/reference.toml reference
	sed 's/^\(X[^ ]* .* npn13g2 .*\)$$/\1 selft=0/' build/extracted/reference.spice > $@
	test "$$(grep -c 'npn13g2 .* selft=0$$' $@)" = 1

# layout pictures for the datasheet, committed
layout-images: layout
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds --png doc/img/layout_$$cell.png || exit 1; done

# datasheet pictures from the last sign-off run
# DATASHEET_FLAGS=--skip-model leaves out the Vhigh histogram, which needs doc/yield_parameters.csv.
datasheet:
	$(PYTHON) scripts/datasheet.py $(DATASHEET_FLAGS) build/signoff/yelgate

# block testbenches at the crossings, run by hand outside CI
crossings:
	$(PYTHON) scripts/crossings.py

# untrimmed threshold yield from the model, run by hand outside CI
yield: layout
	$(PYTHON) scripts/yield.py -j $(YIELD_CORES)

clean:
	rm -rf build

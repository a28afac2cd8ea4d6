PYTHON ?= python3
CONFIG := signoff/lna2460.toml
BENCHES := sparam mu_ground noise supply power concurrent kick coils resonators compression intermodulation desense \
	standby sparam_lp noise_lp supply_lp power_lp

.PHONY: setup sim test pytest layout signoff datasheet coils studies in_band retune crossed plots views clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# main benches at typical, each with its figures and its rows against the limits
# benches/runner.py tells a missed row from a failed run by the output of signoff sim, which exits 1 for both
sim: layout
	@for bench in $(BENCHES); do \
		$(PYTHON) benches/runner.py $$bench tt build/sim/$$bench || exit 1; \
		tail -n +3 build/sim/$$bench/spec/table.md; \
	done

# the study tests copy the drawn core as a study does
pytest: layout
	$(PYTHON) -m pytest -q tests

# the kit's PCells load only with KLAYOUT_PATH set in the same shell as klayout
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# draws the core into build/gds and prints the route and return lengths that cells/lna2460.sp uses
layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/core.py -rd output=build/gds/lna_core.gds

# signoff ends OPEN while rows stand in signoff/pending, and exits non-zero only on FAIL or ERROR
signoff: layout
	@echo "open items, signoff/pending:" && cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/lna2460_core.toml

test: pytest signoff

clean:
	rm -rf build

# rewrites the result and S22 tables of the datasheet and the README's results from the last signoff run
datasheet:
	$(PYTHON) doc/tables.py --readme README.md doc/datasheet.md

# rewrites the datasheet's coil table from a fresh coils run at tt in build/coils
coils: layout
	$(PYTHON) doc/coils.py doc/datasheet.md

# study sweeps on copies under build/study, tables in doc/studies.md
# With STUDIES set to some of their names, only those run, and the document keeps the others' sections.
STUDIES ?=
studies: layout
	$(PYTHON) benches/study.py $(STUDIES)

# pairs 0.2 GHz apart inside the bands beside the 1 GHz pairs, at every corner, into doc/studies.md
in_band: layout
	$(PYTHON) benches/study.py in_band

# coordinate search over the load tanks from the values in the cells, record in doc/retune.md
retune: layout
	$(PYTHON) benches/retune.py

# benches at the corners that the locked set leaves out, outside CI, table in doc/crossed.md
crossed: layout
	$(PYTHON) benches/crossed.py

# redraws the datasheet plots from fresh runs in build/plots, and the picture of the drawn core
plots: layout
	$(PYTHON) doc/plots.py
	$(KLAYOUT) -r layout/picture.py -rd input=build/gds/lna_core.gds -rd output=doc/core.png

# Touchstone files of lna2460 at each corner from fresh sparam runs, into build/views
views: layout
	$(PYTHON) benches/views.py

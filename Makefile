PYTHON ?= python3
CONFIG := signoff/lna2460.toml
BENCHES := sparam mu_ground noise supply power concurrent kick coils

.PHONY: setup sim test pytest signoff datasheet coils studies plots clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# main benches at typical: each bench's figures, then its rows against the limits
# signoff sim exits 1 for a missed row as for a failed run, so benches/runner.py reads its output to tell them apart
sim:
	@for bench in $(BENCHES); do \
		$(PYTHON) benches/runner.py $$bench tt build/sim/$$bench || exit 1; \
		tail -n +3 build/sim/$$bench/spec/table.md; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# signoff ends OPEN while rows stand in signoff/pending, and exits non-zero only on FAIL or ERROR
signoff:
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

# rewrites the result tables from the last signoff run
datasheet:
	$(PYTHON) doc/tables.py README.md doc/datasheet.md

# rewrites the datasheet's coil table from a fresh coils run at tt in build/coils
coils:
	$(PYTHON) doc/coils.py doc/datasheet.md

# study sweeps on copies under build/study, tables in doc/studies.md
studies:
	$(PYTHON) benches/study.py

# redraws the datasheet plots from fresh schematic runs in build/plots
plots:
	$(PYTHON) doc/plots.py

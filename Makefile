CONFIG := signoff/hilotrack.toml
CORE := signoff/hilotrack_core.toml
CORE_CELLS := ota output_stage replica_sense comparator
CORNERS := typ slow_cold slow_hot fast_cold fast_hot
PYTHON ?= python3

.PHONY: tracking test check signoff sizing layout extracted picture hysteresis-corners clean

# main job: the whole circuit on the test waveform at typ
tracking:
	signoff sim $(CONFIG) tracking --corner typ

test:
	$(PYTHON) -m pytest -q tests

# what CI runs
check: test layout extracted signoff

signoff:
	@status=0; \
	signoff run $(CORE) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "== analysis time of each run, as ngspice reports it (s)"; \
	grep -r "Total analysis time" build/signoff/hilotrack/spec build/signoff/hilotrack_core/spec --include=run.log \
	  | sed -e 's#build/signoff/##' -e 's#/spec/# #' -e 's#/run.log:Total analysis time (seconds) = # #' | sort; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# GDS of the drawn core, one file a cell in build/layout
layout:
	$(PYTHON) layout/core.py

# Magic's netlists of the drawn core in build/extracted, and in build/merged the same
# with the fingers of each array merged, which the whole-circuit benches simulate
extracted: layout
	signoff extract $(CORE) $(CORE_CELLS)
	$(PYTHON) layout/merge.py $(CORE_CELLS)

# doc/core_layout.png from the GDS; PYTHON_EXE must have the klayout module
picture: layout
	$${PYTHON_EXE:-python3} layout/picture.py

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# band at every corner without mismatch, recorded whether it passes or not
hysteresis-corners:
	@mkdir -p runs
	@echo "# hysteresis band, schematic, no mismatch ($$(date -u +%Y-%m-%d))" > runs/hysteresis_corners.txt
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) hysteresis --corner $$corner --samples 0 2>&1 | grep "^hysteresis" >> runs/hysteresis_corners.txt \
	    || echo "$$corner: run failed" >> runs/hysteresis_corners.txt; \
	done
	@cat runs/hysteresis_corners.txt

clean:
	rm -rf build

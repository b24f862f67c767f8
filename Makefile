CONFIG := signoff/hilotrack.toml
CORNERS := typ slow_cold slow_hot fast_cold fast_hot
PYTHON ?= python3

.PHONY: tracking test check signoff sizing layout picture hysteresis-corners clean

# main job: the whole circuit on the test waveform at typ
tracking:
	signoff sim $(CONFIG) tracking --corner typ

test:
	$(PYTHON) -m pytest -q tests

# what CI runs
check: test layout signoff

signoff:
	@signoff run $(CONFIG); status=$$?; \
	echo "== analysis time of each run, as ngspice reports it (s)"; \
	grep -r "Total analysis time" build/signoff/hilotrack/spec --include=run.log \
	  | sed -e 's#build/signoff/hilotrack/spec/##' -e 's#/run.log:Total analysis time (seconds) = # #' | sort; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# GDS of the drawn core, one file a cell in build/layout
layout:
	$(PYTHON) layout/core.py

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

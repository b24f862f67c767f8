CONFIG := signoff/hilotrack.toml
CORE := signoff/hilotrack_core.toml
CORE_CELLS := ota output_stage replica_sense comparator
CORNERS := typ slow_cold slow_hot fast_cold fast_hot
PYTHON ?= python3
comma := ,
space := $(subst ,, )
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))

.PHONY: tracking test check signoff sizing layout extracted picture hysteresis-corners replica-drains small-step crossed-corners thold-sweep lte-piece clean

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

# GDS of the drawn core, one file a cell in build/layout, and the LU.b distance of each
# part of every NMOS diffusion to a substrate tie (the kit's deck judges whole shapes)
layout:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/latchup.py $(CORE_CELLS)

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

# band at every corner without mismatch, and the shift of each trip point at out 0.25 and
# 2.25 V, recorded whether they pass or not
hysteresis-corners: extracted
	@mkdir -p runs
	@echo "# hysteresis band, drawn core from its merged extraction, no mismatch, written by make hysteresis-corners ($$(date -u +%Y-%m-%d))" > runs/hysteresis_corners.txt
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) hysteresis --corner $$corner --at env_dc=0.625,0.125,1.125 --samples 0 2>&1 | grep "^hysteresis" >> runs/hysteresis_corners.txt \
	    || echo "$$corner: run failed" >> runs/hysteresis_corners.txt; \
	done
	@cat runs/hysteresis_corners.txt

# REPLICA DRAINS
# dp and dn against out over the peak output currents, at out 0.25, 1.25 and 2.25 V and every
# corner, recorded whether they follow or not.
replica-drains: extracted
	@mkdir -p runs
	@echo "# replica drains against out, drawn core from its merged extraction, written by make replica-drains ($$(date -u +%Y-%m-%d))" > runs/replica_drains.txt
	@echo "# signoff sim $(MODEL_RUNS) replica_drains --corner $(CORNER_LIST) --at env_dc=0.125,0.625,1.125 --samples 0" >> runs/replica_drains.txt
	@signoff sim -j 5 $(MODEL_RUNS) replica_drains --corner $(CORNER_LIST) --at env_dc=0.125,0.625,1.125 --samples 0 \
	  --out build/replica_drains > build/replica_drains.log 2>&1; \
	status=$$?; grep "^replica_drains" build/replica_drains.log >> runs/replica_drains.txt; \
	if [ $$status -ne 0 ]; then { echo "signoff exit status $$status"; grep -iv "^replica_drains" build/replica_drains.log; } >> runs/replica_drains.txt; fi
	@cat runs/replica_drains.txt

# SMALL STEP
# A 40 mV step at out on the linear stage alone at every corner, in both ranges, at 220 ohm and
# with the 20 pF alone: the overshoot beside the loop_gain bench's margins.
small-step: extracted
	@mkdir -p runs
	@echo "# overshoot of a 40 mV step at out, drawn core from its merged extraction, written by make small-step ($$(date -u +%Y-%m-%d))" > runs/small_step.txt
	@echo "# signoff sim $(MODEL_RUNS) small_step --corner $(CORNER_LIST) --at wide=0,1 --at rload=220,1e12 --samples 0" >> runs/small_step.txt
	@signoff sim -j 8 $(MODEL_RUNS) small_step --corner $(CORNER_LIST) --at wide=0,1 --at rload=220,1e12 --samples 0 \
	  --out build/small_step > build/small_step.log 2>&1; \
	status=$$?; grep "^small_step" build/small_step.log >> runs/small_step.txt; \
	if [ $$status -ne 0 ]; then { echo "signoff exit status $$status"; grep -iv "^small_step" build/small_step.log; } >> runs/small_step.txt; fi
	@cat runs/small_step.txt

# HOLD-TIME PLATEAU
# The model at each corner with t_hold moved 10% each way, and the edges of the f_sw plateau
# around the nominal t_hold, recorded whether they pass or not. The hold_time rows take their
# limits from this record.
MODEL_RUNS := runs/model_runs.toml

thold-sweep: extracted
	@mkdir -p runs
	@echo "# model f_sw against t_hold, block benches on the drawn core from its merged extraction, no mismatch, written by make thold-sweep ($$(date -u +%Y-%m-%d))" > runs/thold_sweep.txt
	@echo "# signoff sim $(MODEL_RUNS) thold_sweep --corner $(CORNER_LIST) --samples 0" >> runs/thold_sweep.txt
	@signoff sim -j 5 $(MODEL_RUNS) thold_sweep --corner $(CORNER_LIST) --samples 0 --out build/thold_sweep > build/thold_sweep.log 2>&1; \
	status=$$?; grep "^thold_sweep" build/thold_sweep.log >> runs/thold_sweep.txt; \
	if [ $$status -ne 0 ]; then { echo "signoff exit status $$status"; grep -iv "^thold_sweep" build/thold_sweep.log; } >> runs/thold_sweep.txt; fi
	@cat runs/thold_sweep.txt

# LTE PIECE
# The whole circuit at typ on 20 us of the LTE record, beside the model on the same piece.
lte-piece: extracted
	@mkdir -p runs
	@echo "# model and whole circuit on 20 us of the LTE envelope at typ, drawn core from its merged extraction, written by make lte-piece ($$(date -u +%Y-%m-%d))" > runs/lte_piece.txt
	@echo "# signoff sim $(MODEL_RUNS) lte_piece --corner typ --samples 0" >> runs/lte_piece.txt
	@signoff sim -j 1 $(MODEL_RUNS) lte_piece --corner typ --samples 0 --out build/lte_piece > build/lte_piece.log 2>&1; \
	status=$$?; grep "^lte_piece" build/lte_piece.log >> runs/lte_piece.txt; \
	if [ $$status -ne 0 ]; then { echo "signoff exit status $$status"; grep -iv "^lte_piece" build/lte_piece.log; } >> runs/lte_piece.txt; fi
	@cat runs/lte_piece.txt

# CROSSED CORNERS
# Each block's shortest bench at the pairings of supply, temperature, MOS and passives that the
# locked corners leave out, recorded whether it passes or not. The crossings live in their own
# configuration, because CI runs every configuration under signoff/.
# Slow MOS with bcs passives and fast MOS with wcs passives run at the end of the temperature
# range that is worse for what each bench judges:
#   closed_loop, loop_gain  hot, where gm and bandwidth are lowest
#   hysteresis              cold with bcs and hot with wcs, because the band follows I_h, which
#                           bcs raises and wcs lowers, and it is higher cold than hot at every corner
#   hold                    cold and hot with bcs (shortest dead time cold, shortest forced
#                           pulse hot), hot with wcs (longest)
#   startup                 cold, where thresholds are highest and leakage least
CROSSED_CONFIG := runs/crossed_corners.toml
CROSSINGS := slow_cold_high_supply fast_hot_low_supply fast_cold_low_supply typ_passives_wcs typ_passives_bcs
CROSSED_RUNS := \
  $(foreach c,$(CROSSINGS) slow_passives_bcs_hot fast_passives_wcs_hot,closed_loop.$(c) loop_gain.$(c)) \
  $(foreach c,$(CROSSINGS) slow_passives_bcs_cold fast_passives_wcs_hot,hysteresis.$(c) hold.$(c)) \
  hold.slow_passives_bcs_hot \
  $(foreach c,$(CROSSINGS) slow_passives_bcs_cold fast_passives_wcs_cold,startup.$(c))

crossed-corners: extracted
	@rm -rf build/crossed
	@$(MAKE) --no-print-directory -j 2 $(CROSSED_RUNS:%=build/crossed/%.txt)
	@{ echo "# crossed corners, drawn core from its merged extraction, switch_driver and bias schematic, no mismatch, written by make crossed-corners ($$(date -u +%Y-%m-%d))"; \
	  echo "# signoff sim $(CROSSED_CONFIG) BENCH --corner CROSSING --at vdd=ITS_SUPPLY --samples 0"; \
	  for run in $(CROSSED_RUNS); do echo; cat build/crossed/$$run.txt; done; } > runs/crossed_corners.txt
	@cat runs/crossed_corners.txt

# one bench at one crossing; a missed row or a failed run is written down with signoff's exit status
# The crossing's own supply is passed with --at, because some rows carry a supply of their own.
build/crossed/%.txt:
	@mkdir -p build/crossed
	@bench=$(basename $*); crossing=$(patsubst .%,%,$(suffix $*)); \
	supply=$$(sed -n "/^name = \"$$crossing\"/,/^vdd/s/^vdd = //p" $(CROSSED_CONFIG)); \
	signoff sim -j 1 $(CROSSED_CONFIG) $$bench --corner $$crossing --at vdd=$$supply --samples 0 \
	  --out build/crossed/$* > $@.log 2>&1; \
	status=$$?; \
	{ echo "## $$bench at $$crossing"; \
	  deck=$$(find build/crossed/$* -name run.sp | sort | head -1); \
	  if [ -n "$$deck" ]; then head -1 $$deck; else echo "no deck written"; fi; \
	  cat $@.log; \
	  if [ $$status -ne 0 ]; then echo "signoff exit status $$status"; fi; } > $@

clean:
	rm -rf build

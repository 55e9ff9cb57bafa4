# ============================================================================
# Makefile : tests, sign-off and design runs of the receive lane
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= .venv/bin/python
CONFIG  := signoff/lane.toml
CORNER  ?= tt
RUN     ?= build/signoff/lane
VALUES  ?= $(RUN)/spec/values.csv
RUN_NAME ?= the closing CI run of this revision
LANE_OUT ?= build/signoff/lane
LANE_PROGRESS = $(LANE_OUT)/spec/lane/$(CORNER)/progress.log

.PHONY: setup test unit signoff pending lane bench flow gds wire2 lane800 lane2 slice-timing afe-shares crossed plots results budget model-powerup drift-table smoke clean

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------

# The pending list is printed whatever the verdict, then a FAIL or ERROR
# verdict fails the target.
test: unit
	@mkdir -p build
	@signoff run $(CONFIG) 2>&1 | tee build/signoff.log; true
	@$(MAKE) --no-print-directory pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

unit:
	$(PYTHON) -m pytest tests -q

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

setup:
	rm -rf .venv
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt

# Both levels at CORNER: signoff sim judges every row of the bench at the
# corner it runs, and the 800 mVppd rows read the second deck's figures.
# signoff sim prints the figures only when the bench ends, so the bench's
# progress file is followed meanwhile; the target exits with signoff's status.
lane:
	@rm -f $(LANE_PROGRESS)
	@signoff sim $(CONFIG) lane --corner $(CORNER) -D lane800_corners=$(CORNER) \
	  --out $(LANE_OUT) & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LANE_PROGRESS) 2>/dev/null & \
	wait $$sim; status=$$?; wait; exit $$status

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# OpenROAD flow of rx_logic and its routed timing, about 13 minutes on its
# two threads
flow:
	signoff sim $(CONFIG) flow

# The flow bench stops before the GDS merge. This streams the GDS of the
# routed design in RUN's flow folder as it stands, for the layout plot.
gds:
	flow/run.sh $(RUN)/spec/flow/tt do-gds

# signoff runs the doubled-wire lanes at ss alone; this records one of them
# (lane_vga2 unless BENCH is given) at CORNER, about 15 minutes a run
wire2:
	signoff sim $(CONFIG) $(or $(BENCH),lane_vga2) --corner $(CORNER) -D wire2_corners=$(CORNER)

# signoff runs the lane's 800 mVppd deck at ss alone; this records it at tt
# and ff, one after the other in build/lane800/CORNER, as lane runs whose
# 800 mVppd deck runs beside the 200 mVppd one, about 25 minutes a run.
# Both corners run before a failure of either fails the target.
lane800:
	@status=0; for corner in tt ff; do \
	  signoff sim $(CONFIG) lane --corner $$corner -D lane800_corners=$$corner \
	    --out build/lane800/$$corner || status=1; \
	done; exit $$status

# signoff runs the two-lane bench at ss alone; this records it at CORNER in
# build/lane2/CORNER
lane2:
	signoff sim $(CONFIG) lane2 --corner $(CORNER) -D lane2_corners=$(CORNER) \
	  --out build/lane2/$(CORNER)

# Runs that feed no row, at CORNER: the comparator bench with the slice's
# held-level timing and currents, and afe_offset with each cell's share of
# the offset, into build/records/BENCH/CORNER
slice-timing:
	COMPARATOR_TIMING=1 signoff sim $(CONFIG) comparator --corner $(CORNER) \
	  --out build/records/comparator/$(CORNER)

afe-shares:
	AFE_OFFSET_SHARES=1 signoff sim $(CONFIG) afe_offset --corner $(CORNER) \
	  --out build/records/afe_offset/$(CORNER)

# Block benches, gain_room and the model's training cases at the crossed
# corners of crossed/crossed.toml, two at a time, outside CI. Writes
# crossed/results.md and fails on a run that could not be judged.
# CROSSED_ARGS passes options, e.g. --benches gain_room --crossings ss_cold
# with --out and --results outside the tree for a partial run.
crossed:
	$(PYTHON) crossed/run.py $(CROSSED_ARGS)

model-powerup:
	$(PYTHON) benches/model_powerup.py

# model/params/drift.csv from drift bench runs, one folder a corner, tt, ss
# and ff at least, e.g. RUNS="build/sim/drift_tt build/sim/drift_ss
# build/sim/drift_ff" COMMIT=<the commit they ran on>
drift-table:
	@test -n "$(RUNS)" -a -n "$(COMMIT)" || { echo "drift-table needs RUNS and COMMIT" >&2; exit 1; }
	$(PYTHON) -m rxlane.drift_table --commit $(COMMIT) $(RUNS)

smoke:
	@mkdir -p build/smoke
	iverilog -g2012 -I tb -o build/smoke/tb_smoke rtl/*.sv tb/tb_smoke.sv
	vvp -n build/smoke/tb_smoke

# tables of README.md and the datasheet, with the link budget, from the run
# in RUN (a whole `signoff run`, such as CI's), and the two-lane table with
# the make lane2 runs of LANE2_RECORDS beside it
LANE2_RECORDS ?= tt=build/lane2/tt ff=build/lane2/ff
results:
	$(PYTHON) doc/results.py $(VALUES) --run $(RUN) --run-name "$(RUN_NAME)" \
	  $(foreach record,$(LANE2_RECORDS),--lane2-record $(record))

budget:
	$(PYTHON) doc/link_budget.py $(RUN) --name "$(RUN_NAME)"

plots: gds
	$(PYTHON) doc/plots/channel_loss.py
	for corner in tt ss ff; do $(PYTHON) doc/plots/lane_eye.py $$corner --run $(RUN)/spec/lane/$$corner/lane; done
	$(PYTHON) doc/plots/lane_eye.py ss --run $(RUN)/spec/lane/ss/lane_800
	$(PYTHON) doc/plots/lane2_eye.py ss --run $(RUN)/spec/lane2/ss --label "$(RUN_NAME)"
	$(PYTHON) doc/link_budget.py $(RUN) --name "$(RUN_NAME)"
	$(PYTHON) doc/plots/training_trace.py
	$(PYTHON_EXE) doc/plots/layout.py $(RUN)/spec/flow/tt --label "$(RUN_NAME)"

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Makefile : benches, plots and sign-off of naiad-step
# ----------------------------------------------------------------------------
CONFIG  := signoff/naiad_step.toml
CORNER  ?= tt
PYTHON  ?= python3
BLOCKS  := pfd pump lpf vi ring div bias outbuf
# cores of the machine, shared as benches side by side times each bench's pool
JOBS    ?= $(shell nproc)
POOL    ?= $(shell [ $(JOBS) -ge 2 ] && echo 2 || echo 1)
export NAIAD_POOL = $(POOL)
# Benches side by side: half as many again as JOBS / POOL, since a bench runs
# one deck at a time through part of its run (at JOBS / POOL, 4 on 8 cores,
# a clean-clone CI run averaged a load of 5 on the 8 cores). The benches
# beside the loop bench run at a lower priority, so it keeps its cores.
BENCHES ?= $(shell echo $$(( ($(JOBS) + $(JOBS) / 2) / $(POOL) > 1 ? ($(JOBS) + $(JOBS) / 2) / $(POOL) : 1 )))
SIMDIR  := build/signoff/naiad_step.sim
FULLDIR := build/loop_full
TABLES  := build/band_table

.PHONY: deps test unit signoff run loop loop-full plots blocks vco model pump-mc preset divider spur \
        ring-pd clkgate logic lock-copy band-table offset slowdown

# ----------------------------------------------------------------------------
# CI entry
# ----------------------------------------------------------------------------
test: deps unit signoff

# Python packages of the model, benches and tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit:
	$(PYTHON) -m pytest

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	signoff run -j $(BENCHES) $(CONFIG)

# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
run: deps loop plots

# settling run and the two transistor runs started in lock
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The whole transistor run stops where the corner's settling run stops
# (the model's settling time plus two windows, capped) and takes hours at its
# 3 ps step limit, more than a bench may take, so the bench only writes its
# deck and ngspice runs it here.
# The bench prints no row in this mode, so signoff sim's verdict is ignored
# and the written deck is checked instead.
loop-full:
	rm -rf $(FULLDIR)/$(CORNER)
	-NAIAD_LOOP_FULL=$(FULLDIR)/$(CORNER) signoff sim $(CONFIG) loop --corner $(CORNER)
	test -f $(FULLDIR)/$(CORNER)/full.sp
	(cd $(FULLDIR)/$(CORNER) && ngspice -b full.sp > full.log 2>&1); run=$$?; \
	$(PYTHON) benches/loop.py --report $(FULLDIR)/$(CORNER) > $(FULLDIR)/$(CORNER)/figures.txt; \
	report=$$?; cat $(FULLDIR)/$(CORNER)/figures.txt; test $$run -eq 0 -a $$report -eq 0

plots:
	$(PYTHON) -m model.plots $(SIMDIR).loop/spec/loop/$(CORNER) doc/plots/lock_transient_$(CORNER).png

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
blocks:
	@for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

vco:
	signoff sim $(CONFIG) vco --corner $(CORNER)

# Every band at every control point from 0 V to vdd, for the band tables in
# tests/cases. It takes 15 to 25 CPU-minutes a corner on one core, close to
# the bench's 30 minutes, so the CI run measures the tuning window's edges only.
band-table:
	NAIAD_VCO_TABLE=1 signoff sim $(CONFIG) vco --corner $(CORNER) --out $(TABLES)/$(CORNER)
	$(PYTHON) benches/vco.py --table $(TABLES)/$(CORNER)/spec/vco/$(CORNER) \
		tests/cases/band_table_$(CORNER).csv

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# cocotb bench around the model, and the Icarus reset test
logic:
	signoff sim $(CONFIG) logic

# ----------------------------------------------------------------------------
# Pump mismatch run and filter preset
# ----------------------------------------------------------------------------
pump-mc:
	signoff sim $(CONFIG) pump_mc --corner $(CORNER)

preset:
	signoff sim $(CONFIG) preset --corner $(CORNER)

# ----------------------------------------------------------------------------
# Phase-domain model
# ----------------------------------------------------------------------------
# block runs at the corner, margins, bandwidths, relock and, at ss, jitter
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# ----------------------------------------------------------------------------
# Divider and reference spur
# ----------------------------------------------------------------------------
divider:
	signoff sim $(CONFIG) divider --corner $(CORNER)

spur:
	signoff sim $(CONFIG) spur --corner $(CORNER)

# static phase error of the loop by source, at tt only and outside sign-off
offset:
	signoff sim $(CONFIG) offset --corner tt --out build/offset

# ----------------------------------------------------------------------------
# Ring power-down and output gate
# ----------------------------------------------------------------------------
# clk_out edges after pd rises on the running ring
ring-pd:
	signoff sim $(CONFIG) ring_pd --corner $(CORNER)

# runt pulses with clk_en stepped across a ring period
clkgate:
	signoff sim $(CONFIG) clkgate --corner $(CORNER)

# ----------------------------------------------------------------------------
# Locked limits
# ----------------------------------------------------------------------------
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

# ----------------------------------------------------------------------------
# Ring slowdown
# ----------------------------------------------------------------------------
# Largest slowdown of every band that the committed band tables still cover,
# with the fast gear at the lock points it leaves, from the model bench's
# figures of the CI run. MODEL_RUN names a model bench run (CORNER/command.log
# and CORNER/pump.csv) to take its own figures and pump curves instead.
slowdown:
	$(PYTHON) -m model.slowdown $(if $(MODEL_RUN),--model-run $(MODEL_RUN))
